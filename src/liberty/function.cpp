// Liberty function expressions
#include "liberty/function.h"

#include <algorithm>
#include <cctype>
#include <stdexcept>

namespace fsig {

struct BoolExpr::Node {
    enum Kind { Variable, Constant, Not, And, Or, Xor } kind;
    std::string name;
    bool constant = false;
    std::shared_ptr<const Node> left;
    std::shared_ptr<const Node> right;
};

namespace {

using NodePtr = std::shared_ptr<const BoolExpr::Node>;

NodePtr make(BoolExpr::Node::Kind kind, NodePtr left, NodePtr right = nullptr) {
    auto node = std::make_shared<BoolExpr::Node>();
    node->kind = kind;
    node->left = std::move(left);
    node->right = std::move(right);
    return node;
}

// Recursive descent with OpenSTA's precedence: or := and ('|' and)*, and := xor (['&'] xor)*,
// xor := unary ('^' unary)*
class Parser {
public:
    Parser(const std::string& text, std::vector<std::string>& variables)
        : text_(text), variables_(variables) {}

    NodePtr parse() {
        NodePtr node = parse_or();
        skip_space();
        if (position_ != text_.size()) fail("unexpected '" + std::string(1, text_[position_]) + "'");
        return node;
    }

private:
    void skip_space() {
        while (position_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[position_])))
            ++position_;
    }

    char peek() {
        skip_space();
        return position_ < text_.size() ? text_[position_] : '\0';
    }

    [[noreturn]] void fail(const std::string& message) {
        throw std::runtime_error("function \"" + text_ + "\": " + message + " at column " +
                                 std::to_string(position_ + 1));
    }

    NodePtr parse_or() {
        NodePtr node = parse_and();
        while (peek() == '|' || peek() == '+') {
            ++position_;
            node = make(BoolExpr::Node::Or, node, parse_and());
        }
        return node;
    }

    NodePtr parse_and() {
        NodePtr node = parse_xor();
        for (;;) {
            const char next = peek();
            if (next == '&' || next == '*') {
                ++position_;
                node = make(BoolExpr::Node::And, node, parse_xor());
            } else if (next == '!' || next == '(' || std::isalnum(static_cast<unsigned char>(next)) ||
                       next == '_') {
                node = make(BoolExpr::Node::And, node, parse_xor());
            } else {
                return node;
            }
        }
    }

    NodePtr parse_xor() {
        NodePtr node = parse_unary();
        while (peek() == '^') {
            ++position_;
            node = make(BoolExpr::Node::Xor, node, parse_unary());
        }
        return node;
    }

    NodePtr parse_unary() {
        const char next = peek();
        NodePtr node;
        if (next == '!') {
            ++position_;
            node = make(BoolExpr::Node::Not, parse_unary());
        } else if (next == '(') {
            ++position_;
            node = parse_or();
            if (peek() != ')') fail("missing ')'");
            ++position_;
        } else if (std::isalnum(static_cast<unsigned char>(next)) || next == '_') {
            const std::size_t start = position_;
            while (position_ < text_.size() &&
                   (std::isalnum(static_cast<unsigned char>(text_[position_])) || text_[position_] == '_'))
                ++position_;
            const std::string name = text_.substr(start, position_ - start);
            auto leaf = std::make_shared<BoolExpr::Node>();
            if (name == "0" || name == "1") {
                leaf->kind = BoolExpr::Node::Constant;
                leaf->constant = name == "1";
            } else {
                leaf->kind = BoolExpr::Node::Variable;
                leaf->name = name;
                if (std::find(variables_.begin(), variables_.end(), name) == variables_.end())
                    variables_.push_back(name);
            }
            node = leaf;
        } else {
            fail(next == '\0' ? "unexpected end" : "unexpected '" + std::string(1, next) + "'");
        }

        // Apply postfix complements
        while (peek() == '\'') {
            ++position_;
            node = make(BoolExpr::Node::Not, node);
        }
        return node;
    }

    const std::string& text_;
    std::vector<std::string>& variables_;
    std::size_t position_ = 0;
};

bool evaluate(const BoolExpr::Node& node, const std::map<std::string, bool>& values) {
    switch (node.kind) {
    case BoolExpr::Node::Variable: {
        const auto found = values.find(node.name);
        if (found == values.end()) throw std::runtime_error("function needs a value for " + node.name);
        return found->second;
    }
    case BoolExpr::Node::Constant: return node.constant;
    case BoolExpr::Node::Not: return !evaluate(*node.left, values);
    case BoolExpr::Node::And: return evaluate(*node.left, values) && evaluate(*node.right, values);
    case BoolExpr::Node::Or: return evaluate(*node.left, values) || evaluate(*node.right, values);
    case BoolExpr::Node::Xor: return evaluate(*node.left, values) != evaluate(*node.right, values);
    }
    throw std::logic_error("bad function node");
}

}  // namespace

BoolExpr BoolExpr::parse(const std::string& text) {
    BoolExpr expr;
    Parser parser(text, expr.variables_);
    expr.root_ = parser.parse();
    return expr;
}

bool BoolExpr::eval(const std::map<std::string, bool>& values) const { return evaluate(*root_, values); }

std::vector<std::string> function_variables(const std::string& expression) {
    auto names = BoolExpr::parse(expression).variables();
    std::sort(names.begin(), names.end());
    return names;
}

bool evaluate_function(const std::string& expression, const std::map<std::string, bool>& values) {
    return BoolExpr::parse(expression).eval(values);
}

bool same_function(const std::string& first, const std::string& second) {
    const BoolExpr left = BoolExpr::parse(first);
    const BoolExpr right = BoolExpr::parse(second);

    // Walk the union of both variable sets
    std::vector<std::string> names = left.variables();
    for (const auto& name : right.variables())
        if (std::find(names.begin(), names.end(), name) == names.end()) names.push_back(name);
    if (names.size() > 20) throw std::runtime_error("functions with more than 20 variables are not compared");

    for (unsigned long code = 0; code < (1ul << names.size()); ++code) {
        std::map<std::string, bool> values;
        for (std::size_t k = 0; k < names.size(); ++k) values[names[k]] = (code >> k) & 1ul;
        if (left.eval(values) != right.eval(values)) return false;
    }
    return true;
}

}  // namespace fsig
