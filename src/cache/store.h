// Point result store
#pragma once

#include "cache/digest.h"

#include <cstddef>
#include <filesystem>
#include <functional>
#include <set>
#include <stdexcept>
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

// A directory of entries, one file per cache key. An entry is written at once, to a temporary
// name of this process in the same directory and renamed, so a reader or a killed worker never
// leaves a partial entry. Each entry starts with a line that names its own key, so a file copied or
// renamed onto another key is refused, and a line with the SHA-256 of its value, so an edited value
// is refused.
// A store that cannot keep a point: model files changed under the session, or an entry cannot be
// written. A bench never records it as a failed point, because the worker must stop.
class StoreError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

class Store {
public:
    explicit Store(std::filesystem::path directory);

    const std::filesystem::path& directory() const { return directory_; }

    // The stored value of a key. An entry without its key line, whose key line names another key,
    // or whose content line is missing or does not match its value, is rejected. A file that
    // cannot be read throws.
    Lookup find(const std::string& key) const;

    // Writes an entry now. When a file of digests has changed on disk since the set was taken, it
    // writes nothing, removes every entry written before and throws StoreError naming the files.
    // A failed write throws StoreError too.
    void put(const std::string& key, const std::string& value, const DigestSet& digests);

    // Keeps the entries written when the digests taken before loading equal those taken at the end.
    // Otherwise removes every entry that put wrote and throws std::runtime_error naming the changed files.
    void commit(const DigestSet& before, const DigestSet& after);

    // Entries written since the store was made or last committed
    std::size_t written() const { return written_.size(); }

    // The first line of an entry
    static std::string key_line(const std::string& key);

    // The second line of an entry
    static std::string content_line(const std::string& value);

private:
    std::filesystem::path entry(const std::string& key) const;

    // Removes every entry written, and returns a note naming any that could not be removed
    std::string remove_written();

    std::filesystem::path directory_;
    std::set<std::string> written_;
};

// Reads a stored entry with read, which throws on content that it cannot use. Returns true for a
// usable entry. An entry that the store or read refuses is a miss, and its key and reason are
// added to rejected.
bool read_entry(const Store& store, const std::string& key, const std::function<void(const std::string&)>& read,
                std::vector<std::string>& rejected);

}  // namespace ugli
