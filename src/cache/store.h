// Point result store
#pragma once

#include "cache/digest.h"

#include <cstddef>
#include <filesystem>
#include <map>
#include <functional>
#include <string>
#include <vector>

namespace ugli {

// What a look-up found: a usable entry, nothing, or an entry that cannot be used
struct Lookup {
    enum class Status { hit, miss, rejected };
    Status status = Status::miss;
    std::string value;     // the stored value of a hit
    std::string reason;    // why a rejected entry cannot be used

    bool hit() const { return status == Status::hit; }
};

// A directory of entries, one file per cache key. Entries are written to a temporary
// name in the same directory and renamed, so a reader never sees a partial entry.
// Each entry starts with a line that names its own key, so a file copied or renamed
// onto another key is refused.
class Store {
public:
    explicit Store(std::filesystem::path directory);

    const std::filesystem::path& directory() const { return directory_; }

    // The stored value of a key. An entry without its key line, or whose key line names
    // another key, is rejected. A file that cannot be read throws.
    Lookup find(const std::string& key) const;

    // Holds an entry in memory until commit
    void stage(const std::string& key, const std::string& value);

    // Writes every staged entry when the digests taken before loading equal those taken at the end.
    // Otherwise writes nothing, drops the staged entries and throws std::runtime_error naming the changed files.
    void commit(const DigestSet& before, const DigestSet& after);

    std::size_t staged() const { return staged_.size(); }

    // The first line of an entry
    static std::string key_line(const std::string& key);

private:
    std::filesystem::path entry(const std::string& key) const;

    std::filesystem::path directory_;
    std::map<std::string, std::string> staged_;
};

// Reads a stored entry with read, which throws on content that it cannot use. Returns true for a
// usable entry. An entry that the store or read refuses is a miss, and its key and reason are
// added to rejected.
bool read_entry(const Store& store, const std::string& key, const std::function<void(const std::string&)>& read,
                std::vector<std::string>& rejected);

}  // namespace ugli
