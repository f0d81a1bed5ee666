// Point result store
#pragma once

#include "cache/digest.h"

#include <cstddef>
#include <filesystem>
#include <map>
#include <optional>
#include <string>

namespace ugli {

// A directory of entries, one file per cache key. Entries are written to a temporary
// name in the same directory and renamed, so a reader never sees a partial entry.
class Store {
public:
    explicit Store(std::filesystem::path directory);

    const std::filesystem::path& directory() const { return directory_; }

    // The stored value, or nothing for an unknown key. A read error throws.
    std::optional<std::string> get(const std::string& key) const;

    // Holds an entry in memory until commit
    void stage(const std::string& key, const std::string& value);

    // Writes every staged entry when the digests taken before loading equal those taken at the end.
    // Otherwise writes nothing, drops the staged entries and throws std::runtime_error naming the changed files.
    void commit(const DigestSet& before, const DigestSet& after);

    std::size_t staged() const { return staged_.size(); }

private:
    std::filesystem::path entry(const std::string& key) const;

    std::filesystem::path directory_;
    std::map<std::string, std::string> staged_;
};

}  // namespace ugli
