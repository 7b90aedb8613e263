// Deck result cache
#include "run/cache.h"
#include "common/text_file.h"

#include <openssl/evp.h>
#include <unistd.h>

#include <algorithm>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <vector>

namespace fsig {

namespace fs = std::filesystem;

namespace {

// Entries of format 1 came from runs that read a .spiceinit, so they are never served
const char* const entry_magic = "fsig-cache 2\n";

class Hasher {
public:
    Hasher() : context_(EVP_MD_CTX_new()) {
        if (!context_ || EVP_DigestInit_ex(context_, EVP_sha256(), nullptr) != 1)
            throw std::runtime_error("SHA-256 is not available");
    }
    ~Hasher() { EVP_MD_CTX_free(context_); }
    Hasher(const Hasher&) = delete;
    Hasher& operator=(const Hasher&) = delete;

    void add(const std::string& text) {
        EVP_DigestUpdate(context_, text.data(), text.size());
    }

    std::string hex() {
        unsigned char digest[EVP_MAX_MD_SIZE];
        unsigned int length = 0;
        EVP_DigestFinal_ex(context_, digest, &length);
        static const char* digits = "0123456789abcdef";
        std::string out;
        for (unsigned int i = 0; i < length; ++i) {
            out += digits[digest[i] >> 4];
            out += digits[digest[i] & 15];
        }
        return out;
    }

private:
    EVP_MD_CTX* context_;
};

}  // namespace

std::string sha256_hex(const std::string& text) {
    Hasher hasher;
    hasher.add(text);
    return hasher.hex();
}

std::string folder_fingerprint(const fs::path& folder) {
    if (!fs::is_directory(folder))
        throw std::runtime_error("model folder " + folder.string() + " does not exist");
    std::vector<fs::path> files;
    for (const auto& entry : fs::recursive_directory_iterator(folder))
        if (entry.is_regular_file()) files.push_back(entry.path());
    std::sort(files.begin(), files.end());

    Hasher hasher;
    for (const auto& file : files) {
        hasher.add(fs::relative(file, folder).string());
        hasher.add(std::string(1, '\0'));
        hasher.add(read_text_file(file));
    }
    return hasher.hex();
}

void place_model_link(const fs::path& run_folder, const fs::path& model_folder) {
    const fs::path target = fs::absolute(model_folder);
    if (!fs::is_directory(target))
        throw std::runtime_error("model folder " + target.string() + " does not exist");
    const fs::path link = run_folder / model_link;
    if (fs::exists(fs::symlink_status(link)) && !fs::is_symlink(fs::symlink_status(link)))
        throw std::runtime_error(link.string() + " exists and is not a link, so the models cannot be linked there");

    // Make the new link under a private name and rename it over the old one
    fs::create_directories(run_folder);
    const fs::path temporary = run_folder / (std::string(model_link) + ".tmp." + std::to_string(::getpid()));
    std::error_code ignored;
    fs::remove(temporary, ignored);
    try {
        fs::create_directory_symlink(target, temporary);
        fs::rename(temporary, link);
    } catch (...) {
        fs::remove(temporary, ignored);
        throw;
    }
}

DeckCache::DeckCache(fs::path root) : root_(std::move(root)) {}

std::string DeckCache::key_of(const std::string& deck_text) { return sha256_hex(deck_text); }

fs::path DeckCache::path_of(const std::string& key) const {
    return root_ / key.substr(0, 2) / (key + ".txt");
}

std::optional<std::string> DeckCache::get(const std::string& key) const {
    const fs::path path = path_of(key);
    if (!fs::exists(path)) return std::nullopt;

    // Read only complete entries; a torn file lacks the closing line
    std::string text = read_text_file(path);
    const std::string magic = entry_magic;
    const std::string closing = "end " + key + "\n";
    if (text.compare(0, magic.size(), magic) != 0 || text.size() < magic.size() + closing.size() ||
        text.compare(text.size() - closing.size(), closing.size(), closing) != 0)
        return std::nullopt;
    return text.substr(magic.size(), text.size() - magic.size() - closing.size());
}

void DeckCache::put(const std::string& key, const std::string& measurements) const {
    const fs::path path = path_of(key);
    fs::create_directories(path.parent_path());

    // Write to a private name, then rename into place
    const fs::path temporary =
        path.parent_path() / (key + ".tmp." + std::to_string(::getpid()) + "." +
                              std::to_string(reinterpret_cast<std::uintptr_t>(&measurements)));
    try {
        {
            std::ofstream out(temporary, std::ios::binary | std::ios::trunc);
            if (!out) throw std::runtime_error("cannot write cache entry " + temporary.string());
            out << entry_magic << measurements;
            if (!measurements.empty() && measurements.back() != '\n') out << '\n';
            out << "end " << key << "\n";
            out.flush();
            if (!out) throw std::runtime_error("cannot write cache entry " + temporary.string());
        }
        fs::rename(temporary, path);
    } catch (...) {
        std::error_code ignored;
        fs::remove(temporary, ignored);
        throw;
    }
}

}  // namespace fsig
