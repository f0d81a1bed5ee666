// Model file digests and cache keys
#pragma once

#include <cstddef>
#include <cstdint>
#include <filesystem>
#include <map>
#include <string>
#include <utility>
#include <vector>

namespace ugli {

// One .lib or .include reference with its path resolved (the section is empty for .include)
struct IncludeRef {
    std::filesystem::path path;
    std::string section;
};

struct FileDigest {
    std::string path;
    std::string section;
    std::string sha256;
};

// What the file system reports for a file, which changes whenever the file is rewritten or replaced
struct FileIdentity {
    std::uintmax_t size = 0;
    std::int64_t modified_ns = 0;
    std::uintmax_t inode = 0;

    bool operator==(const FileIdentity& other) const
    {
        return size == other.size && modified_ns == other.modified_ns && inode == other.inode;
    }
    bool operator!=(const FileIdentity& other) const { return !(*this == other); }
};

// The references a deck or a library file makes. With a section, only the lines between
// `.lib SECTION` and `.endl` are read. Without one, only the lines outside every section are read.
// Relative paths resolve against base_dir, and `source` names the text in error messages.
std::vector<IncludeRef> find_includes(const std::string& text, const std::filesystem::path& base_dir,
                                      const std::string& section = "", const std::string& source = "the deck");

class DigestSet {
public:
    // Digests every file the deck reaches through .lib and .include, recursively,
    // in first-seen order. A file reached by `.lib FILE SECTION` is digested whole,
    // but only that section is followed. Throws InputError naming a missing file and its includer.
    static DigestSet take(const std::string& deck_text, const std::filesystem::path& base_dir);

    const std::vector<FileDigest>& files() const { return files_; }

    // SHA-256 over every entry, for the manifest
    std::string combined() const;

    bool operator==(const DigestSet& other) const;
    bool operator!=(const DigestSet& other) const { return !(*this == other); }

    // Paths whose digest changed, appeared or vanished from this set to the other
    std::vector<std::string> differences(const DigestSet& other) const;

    // Paths whose size, modification time or inode now differ from those recorded before each file
    // was read, or that can no longer be found. Costs one stat per file and reads no content. A
    // rewrite of the same size within the file system's timestamp granularity can pass unseen, so
    // the digests must still be taken again at the end of a run.
    std::vector<std::string> changed_since_taken() const;

    // Text that stands for one reference line in a cache key: its path, section and digest,
    // then those of every file it reaches. Throws std::invalid_argument for a file not in the set.
    std::string replacement(const std::string& path, const std::string& section) const;

private:
    std::size_t visit(const IncludeRef& reference, const std::string& includer);
    std::size_t index(const std::string& path, const std::string& section) const;

    std::vector<FileDigest> files_;
    std::vector<FileIdentity> identities_;
    std::vector<std::vector<std::size_t>> reaches_;
    std::map<std::pair<std::string, std::string>, std::size_t> positions_;
};

// Text with every path below the PDK root or the project named $PDK_ROOT/... or $UGLI_ROOT/...
std::string portable_names(std::string text, const std::filesystem::path& pdk_root,
                           const std::filesystem::path& project_root);

// Cache key of a rendered deck. Every .lib and .include line is replaced by
// DigestSet::replacement with portable names (base_dir's parent is the PDK root), and the ngspice
// version, the option line and the digest of the sources that turn ngspice output into a result
// are appended.
// Throws std::invalid_argument when a referenced file is not in the digest set.
std::string cache_key(const std::string& rendered_deck, const std::filesystem::path& base_dir, const DigestSet& digests,
                      const std::string& ngspice_version, const std::string& options_line,
                      const std::string& measurement_digest);

}  // namespace ugli
