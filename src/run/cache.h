// Deck result cache
#pragma once

#include <filesystem>
#include <optional>
#include <string>

namespace fsig {

std::string sha256_hex(const std::string& text);

// Hash every file under a folder, in sorted path order, names and contents alike
std::string folder_fingerprint(const std::filesystem::path& folder);

// Every deck loads its models through this link in its run folder, so that neither the deck text nor its
// cache key holds the place of the tree. The model fingerprint in the deck stands for the folder's content.
inline constexpr const char* model_link = "models";

// Point the model link of a run folder at a model folder, replacing the link that is there
void place_model_link(const std::filesystem::path& run_folder, const std::filesystem::path& model_folder);

class DeckCache {
public:
    explicit DeckCache(std::filesystem::path root);

    static std::string key_of(const std::string& deck_text);

    std::optional<std::string> get(const std::string& key) const;
    void put(const std::string& key, const std::string& measurements) const;
    std::filesystem::path path_of(const std::string& key) const;

private:
    std::filesystem::path root_;
};

}  // namespace fsig
