// Liberty reader
#include "liberty/reader.h"

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <string_view>

#include <fmt/format.h>

namespace fsig {

namespace {

enum class TokenKind { word, string, open_paren, close_paren, open_brace, close_brace, colon,
                       semicolon, comma, end };

struct Token {
    TokenKind kind = TokenKind::end;
    std::string_view text;
    int line = 0;
};

std::string describe(const Token& token) {
    switch (token.kind) {
    case TokenKind::word: return fmt::format("'{}'", token.text);
    case TokenKind::string: return fmt::format("\"{}\"", token.text);
    case TokenKind::end: return "end of file";
    default: return fmt::format("'{}'", token.text);
    }
}

bool is_punctuation(char c) {
    return c == '(' || c == ')' || c == '{' || c == '}' || c == ':' || c == ';' || c == ',' || c == '"';
}

bool is_space(char c) {
    return c == ' ' || c == '\t' || c == '\r' || c == '\f' || c == '\v';
}

class Parser {
public:
    Parser(const std::string& text, LibertyFile& file) : text_(text), file_(file) {}

    void parse() {
        Token first = next();
        if (first.kind != TokenKind::word || first.text != "library")
            fail(first.line, fmt::format("expected 'library', found {}", describe(first)));
        expect(TokenKind::open_paren, "after 'library'");
        LibertyGroup& library = file_.library;
        library.type = "library";
        library.line = first.line;
        library.args = read_arguments(first.line);
        expect(TokenKind::open_brace, "after the library name");
        read_body(library);

        Token rest = next();
        if (rest.kind != TokenKind::end)
            fail(rest.line, fmt::format("unexpected {} after the library group", describe(rest)));
    }

private:
    [[noreturn]] void fail(int line, const std::string& message) const {
        throw LibertyError(fmt::format("{}: {}", file_.where(line), message));
    }

    // Skip a backslash line continuation at pos_, if there is one
    bool skip_continuation() {
        if (text_[pos_] != '\\')
            return false;
        std::size_t look = pos_ + 1;
        while (look < text_.size() && is_space(text_[look]))
            ++look;
        if (look < text_.size() && text_[look] == '\n') {
            pos_ = look + 1;
            ++line_;
            return true;
        }
        return false;
    }

    bool skip_comment() {
        if (text_[pos_] != '/' || pos_ + 1 >= text_.size() || text_[pos_ + 1] != '*')
            return false;
        int start = line_;
        std::size_t close = text_.find("*/", pos_ + 2);
        if (close == std::string::npos)
            fail(start, "comment is not closed");
        for (std::size_t index = pos_; index < close; ++index)
            if (text_[index] == '\n')
                ++line_;
        pos_ = close + 2;
        return true;
    }

    void skip_blank() {
        while (pos_ < text_.size()) {
            char c = text_[pos_];
            if (c == '\n') {
                ++line_;
                ++pos_;
            } else if (is_space(c)) {
                ++pos_;
            } else if (!skip_continuation() && !skip_comment()) {
                return;
            }
        }
    }

    // Read a quoted string whose opening quote is at pos_
    std::string_view read_quoted(std::string* joined) {
        int start = line_;
        std::size_t begin = ++pos_;
        bool continued = false;
        while (pos_ < text_.size() && text_[pos_] != '"') {
            if (text_[pos_] == '\n')
                ++line_;
            if (text_[pos_] == '\\' && pos_ + 1 < text_.size() && text_[pos_ + 1] != '\n' &&
                text_[pos_ + 1] != '\r')
                ++pos_;
            else if (text_[pos_] == '\\')
                continued = true;
            ++pos_;
        }
        if (pos_ >= text_.size())
            fail(start, "quoted string is not closed");
        std::string_view inner(text_.data() + begin, pos_ - begin);
        ++pos_;
        if (!continued || joined == nullptr)
            return inner;

        // Drop backslash line continuations inside the string
        joined->clear();
        for (std::size_t index = 0; index < inner.size(); ++index) {
            if (inner[index] == '\\') {
                std::size_t look = index + 1;
                while (look < inner.size() && is_space(inner[look]))
                    ++look;
                if (look < inner.size() && inner[look] == '\n') {
                    index = look;
                    continue;
                }
            }
            joined->push_back(inner[index]);
        }
        return *joined;
    }

    Token next() {
        skip_blank();
        Token token;
        token.line = line_;
        if (pos_ >= text_.size())
            return token;

        char c = text_[pos_];
        switch (c) {
        case '(': token.kind = TokenKind::open_paren; break;
        case ')': token.kind = TokenKind::close_paren; break;
        case '{': token.kind = TokenKind::open_brace; break;
        case '}': token.kind = TokenKind::close_brace; break;
        case ':': token.kind = TokenKind::colon; break;
        case ';': token.kind = TokenKind::semicolon; break;
        case ',': token.kind = TokenKind::comma; break;
        case '"':
            token.kind = TokenKind::string;
            token.text = read_quoted(&scratch_);
            return token;
        default: {
            std::size_t begin = pos_;
            while (pos_ < text_.size()) {
                char d = text_[pos_];
                if (is_space(d) || d == '\n' || is_punctuation(d))
                    break;
                if (d == '\\' && skip_continuation_ahead())
                    break;
                if (d == '/' && pos_ + 1 < text_.size() && text_[pos_ + 1] == '*')
                    break;
                ++pos_;
            }
            token.kind = TokenKind::word;
            token.text = std::string_view(text_.data() + begin, pos_ - begin);
            return token;
        }
        }
        token.text = std::string_view(text_.data() + pos_, 1);
        ++pos_;
        return token;
    }

    bool skip_continuation_ahead() {
        std::size_t look = pos_ + 1;
        while (look < text_.size() && is_space(text_[look]))
            ++look;
        return look < text_.size() && text_[look] == '\n';
    }

    Token peek() {
        std::size_t saved_pos = pos_;
        int saved_line = line_;
        Token token = next();
        pos_ = saved_pos;
        line_ = saved_line;
        return token;
    }

    void expect(TokenKind kind, const char* context) {
        Token token = next();
        if (token.kind != kind) {
            const char* wanted = kind == TokenKind::open_paren    ? "'('"
                                 : kind == TokenKind::open_brace  ? "'{'"
                                 : kind == TokenKind::close_paren ? "')'"
                                                                  : "';'";
            fail(token.line, fmt::format("expected {} {}, found {}", wanted, context, describe(token)));
        }
    }

    // Read arguments up to the closing parenthesis
    std::vector<std::string> read_arguments(int line) {
        std::vector<std::string> args;
        std::string current;
        bool have_current = false;
        while (true) {
            Token token = next();
            switch (token.kind) {
            case TokenKind::word:
            case TokenKind::string:
                if (have_current)
                    current += ' ';
                current.append(token.text.data(), token.text.size());
                have_current = true;
                break;
            case TokenKind::comma:
                if (!have_current)
                    fail(token.line, "empty argument before ','");
                args.push_back(std::move(current));
                current.clear();
                have_current = false;
                break;
            case TokenKind::close_paren:
                if (have_current)
                    args.push_back(std::move(current));
                else if (!args.empty())
                    fail(token.line, "empty argument before ')'");
                return args;
            case TokenKind::end:
                fail(line, "argument list is not closed");
            default:
                fail(token.line, fmt::format("unexpected {} in an argument list", describe(token)));
            }
        }
    }

    // Read a simple attribute value up to ';' on the same line
    std::string read_simple_value(const Token& name) {
        std::string value;
        int quoted = 0;
        bool bare = false;
        std::string quoted_text;
        while (true) {
            if (pos_ >= text_.size())
                fail(name.line, fmt::format("missing ';' after attribute '{}'", name.text));
            char c = text_[pos_];
            if (c == ';') {
                ++pos_;
                break;
            }
            if (c == '\n' || c == '{' || c == '}')
                fail(name.line, fmt::format("missing ';' after attribute '{}'", name.text));
            if (c == '"') {
                std::string_view inner = read_quoted(&scratch_);
                quoted_text.assign(inner.data(), inner.size());
                value += '"';
                value.append(inner.data(), inner.size());
                value += '"';
                ++quoted;
                continue;
            }
            if (skip_continuation() || skip_comment()) {
                value += ' ';
                continue;
            }
            if (!is_space(c))
                bare = true;
            value += c;
            ++pos_;
        }

        if (quoted == 1 && !bare)
            return quoted_text;
        std::size_t first = value.find_first_not_of(" \t\r");
        if (first == std::string::npos)
            fail(name.line, fmt::format("attribute '{}' has no value", name.text));
        std::size_t last = value.find_last_not_of(" \t\r");
        return value.substr(first, last - first + 1);
    }

    void read_body(LibertyGroup& group) {
        while (true) {
            Token name = next();
            if (name.kind == TokenKind::close_brace)
                return;
            if (name.kind == TokenKind::semicolon)
                continue;
            if (name.kind == TokenKind::end)
                fail(group.line, fmt::format("group {} ({}) is not closed", group.type,
                                             group.args.empty() ? "" : group.args.front()));
            if (name.kind != TokenKind::word)
                fail(name.line, fmt::format("expected an attribute or group name, found {}", describe(name)));

            Token after = next();
            if (after.kind == TokenKind::colon) {
                skip_inline_blank();
                LibertyAttribute attribute;
                attribute.name.assign(name.text.data(), name.text.size());
                attribute.line = name.line;
                attribute.values.push_back(read_simple_value(name));
                group.attributes.push_back(std::move(attribute));
            } else if (after.kind == TokenKind::open_paren) {
                std::vector<std::string> args = read_arguments(name.line);
                Token following = peek();
                if (following.kind == TokenKind::open_brace) {
                    next();
                    LibertyGroup child;
                    child.type.assign(name.text.data(), name.text.size());
                    child.args = std::move(args);
                    child.line = name.line;
                    group.groups.push_back(std::move(child));
                    read_body(group.groups.back());
                } else {
                    if (following.kind == TokenKind::semicolon)
                        next();
                    LibertyAttribute attribute;
                    attribute.name.assign(name.text.data(), name.text.size());
                    attribute.values = std::move(args);
                    attribute.complex = true;
                    attribute.line = name.line;
                    group.attributes.push_back(std::move(attribute));
                }
            } else {
                fail(after.line, fmt::format("expected ':' or '(' after '{}', found {}", name.text,
                                             describe(after)));
            }
        }
    }

    // Skip blanks after ':' without crossing a line end
    void skip_inline_blank() {
        while (pos_ < text_.size()) {
            if (is_space(text_[pos_]))
                ++pos_;
            else if (!skip_continuation())
                return;
        }
    }

    const std::string& text_;
    LibertyFile& file_;
    std::size_t pos_ = 0;
    int line_ = 1;
    std::string scratch_;
};

}  // namespace

const LibertyAttribute* LibertyGroup::attribute(const std::string& attribute_name) const {
    for (const LibertyAttribute& candidate : attributes)
        if (candidate.name == attribute_name)
            return &candidate;
    return nullptr;
}

std::vector<const LibertyAttribute*> LibertyGroup::attributes_named(const std::string& attribute_name) const {
    std::vector<const LibertyAttribute*> found;
    for (const LibertyAttribute& candidate : attributes)
        if (candidate.name == attribute_name)
            found.push_back(&candidate);
    return found;
}

std::vector<const LibertyGroup*> LibertyGroup::children(const std::string& group_type) const {
    std::vector<const LibertyGroup*> found;
    for (const LibertyGroup& candidate : groups)
        if (candidate.type == group_type)
            found.push_back(&candidate);
    return found;
}

std::string LibertyFile::where(int line) const {
    return fmt::format("{}:{}", path, line);
}

LibertyFile parse_liberty(const std::string& text, const std::string& source) {
    LibertyFile file;
    file.path = source;
    Parser parser(text, file);
    parser.parse();
    return file;
}

LibertyFile read_liberty(const std::string& path) {
    std::FILE* stream = std::fopen(path.c_str(), "rb");
    if (stream == nullptr)
        throw LibertyError(fmt::format("{}: cannot open Liberty file ({})", path, std::strerror(errno)));

    std::string text;
    char buffer[1 << 16];
    std::size_t count;
    while ((count = std::fread(buffer, 1, sizeof buffer, stream)) > 0)
        text.append(buffer, count);
    bool failed = std::ferror(stream) != 0;
    std::fclose(stream);
    if (failed)
        throw LibertyError(fmt::format("{}: read error", path));

    return parse_liberty(text, path);
}

const LibertyAttribute& require_attribute(const LibertyFile& file, const LibertyGroup& group,
                                          const std::string& name) {
    const LibertyAttribute* attribute = group.attribute(name);
    if (attribute == nullptr)
        throw LibertyError(fmt::format("{}: {} ({}) lacks '{}'", file.where(group.line), group.type,
                                       group.name(), name));
    return *attribute;
}

std::string simple_text(const LibertyFile& file, const LibertyAttribute& attribute) {
    if (attribute.complex || attribute.values.size() != 1)
        throw LibertyError(fmt::format("{}: '{}' must be a simple attribute", file.where(attribute.line),
                                       attribute.name));
    return attribute.values.front();
}

double parse_number(const LibertyFile& file, int line, const std::string& text) {
    const char* begin = text.c_str();
    while (is_space(*begin))
        ++begin;
    char* end = nullptr;
    errno = 0;
    double value = std::strtod(begin, &end);
    while (end != nullptr && is_space(*end))
        ++end;
    if (end == begin || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw LibertyError(fmt::format("{}: '{}' is not a number", file.where(line), text));
    return value;
}

double simple_number(const LibertyFile& file, const LibertyAttribute& attribute) {
    return parse_number(file, attribute.line, simple_text(file, attribute));
}

std::vector<double> parse_number_list(const LibertyFile& file, int line, const std::string& text) {
    std::vector<double> numbers;
    std::size_t pos = 0;
    while (true) {
        std::size_t comma = text.find(',', pos);
        std::string item = text.substr(pos, comma == std::string::npos ? std::string::npos : comma - pos);
        numbers.push_back(parse_number(file, line, item));
        if (comma == std::string::npos)
            return numbers;
        pos = comma + 1;
    }
}

std::vector<double> complex_number_list(const LibertyFile& file, const LibertyAttribute& attribute,
                                        std::size_t argument) {
    if (!attribute.complex || argument >= attribute.values.size())
        throw LibertyError(fmt::format("{}: '{}' needs a quoted list of numbers", file.where(attribute.line),
                                       attribute.name));
    return parse_number_list(file, attribute.line, attribute.values[argument]);
}

}  // namespace fsig
