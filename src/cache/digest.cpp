// Model file digests and cache keys
#include "cache/digest.h"

#include "base/error.h"
#include "base/paths.h"
#include "cache/sha256.h"
#include "deck/template.h"

#include <sys/stat.h>

#include <algorithm>
#include <cctype>
#include <fstream>
#include <functional>
#include <optional>
#include <set>
#include <stdexcept>
#include <string_view>

namespace ugli {

namespace {

// A reference and the span of its line in the scanned text
struct Reference {
    std::size_t begin = 0;
    std::size_t end = 0;
    IncludeRef include;
};

bool is_space(char c)
{
    return c == ' ' || c == '\t' || c == '\r' || c == '\v' || c == '\f';
}

// Read one bare or quoted word
std::string_view next_word(std::string_view line, std::size_t& position)
{
    while (position < line.size() && is_space(line[position]))
        ++position;
    if (position == line.size())
        return {};

    const char quote = line[position];
    if (quote == '"' || quote == '\'') {
        const std::size_t close = line.find(quote, position + 1);
        const std::size_t stop = close == std::string_view::npos ? line.size() : close;
        std::string_view word = line.substr(position + 1, stop - position - 1);
        position = std::min(line.size(), stop + 1);
        return word;
    }

    const std::size_t start = position;
    while (position < line.size() && !is_space(line[position]))
        ++position;
    return line.substr(start, position - start);
}

// Accept .inc, .include and the spellings between
bool is_include(const std::string& keyword)
{
    static const std::string full = ".include";
    return keyword.size() >= 4 && keyword.size() <= full.size() && full.compare(0, keyword.size(), keyword) == 0;
}

std::filesystem::path resolve(const std::filesystem::path& base_dir, std::string_view word)
{
    std::filesystem::path path{std::string(word)};
    if (path.is_relative())
        path = base_dir / path;
    return path.lexically_normal();
}

std::vector<Reference> scan(const std::string& text, const std::filesystem::path& base_dir,
                            const std::string& section, const std::string& source)
{
    const std::string wanted = lowercase(std::string(section));
    std::vector<Reference> references;
    bool inside = false;
    bool selected = false;
    bool found = false;

    std::size_t begin = 0;
    while (begin < text.size()) {
        std::size_t end = text.find('\n', begin);
        if (end == std::string::npos)
            end = text.size();
        const std::string_view line(text.data() + begin, end - begin);
        const std::size_t line_begin = begin;
        begin = end + 1;

        // Skip everything but dot cards
        std::size_t position = 0;
        while (position < line.size() && is_space(line[position]))
            ++position;
        if (position == line.size() || line[position] != '.')
            continue;

        const std::string keyword = lowercase(std::string(next_word(line, position)));
        const bool followed = wanted.empty() ? !inside : selected;

        if (is_include(keyword)) {
            const std::string_view file = next_word(line, position);
            if (file.empty())
                throw InputError(keyword + " without a file name in " + source);
            if (followed)
                references.push_back({line_begin, end, {resolve(base_dir, file), ""}});
        } else if (keyword == ".lib") {
            const std::string_view first = next_word(line, position);
            const std::string_view second = next_word(line, position);
            if (first.empty())
                throw InputError(".lib without a file or section name in " + source);

            // Open a section definition
            if (second.empty()) {
                if (inside)
                    throw InputError("section " + std::string(first) + " opens inside another section in " + source);
                inside = true;
                selected = !wanted.empty() && lowercase(std::string(first)) == wanted;
                found = found || selected;
            } else if (followed) {
                references.push_back({line_begin, end, {resolve(base_dir, first), lowercase(std::string(second))}});
            }
        } else if (keyword == ".endl") {
            inside = false;
            selected = false;
        }
    }

    if (!wanted.empty() && !found)
        throw InputError("section " + section + " not found in " + source);
    return references;
}

std::string read_model_file(const std::filesystem::path& path, const std::string& includer)
{
    std::error_code error;
    if (!std::filesystem::is_regular_file(path, error))
        throw InputError("missing file " + path.string() + ", included from " + includer);

    std::ifstream stream(path, std::ios::binary);
    std::string content;
    if (stream) {
        stream.seekg(0, std::ios::end);
        const std::streamoff size = stream.tellg();
        stream.seekg(0, std::ios::beg);
        if (size >= 0) {
            content.resize(static_cast<std::size_t>(size));
            stream.read(content.data(), size);
        }
    }
    if (!stream)
        throw InputError("cannot read " + path.string() + ", included from " + includer);
    return content;
}

std::optional<FileIdentity> identity_of(const std::string& path)
{
    struct stat status {};
    if (::stat(path.c_str(), &status) != 0)
        return std::nullopt;
    FileIdentity identity;
    identity.size = static_cast<std::uintmax_t>(status.st_size);
    identity.modified_ns = static_cast<std::int64_t>(status.st_mtim.tv_sec) * 1000000000 + status.st_mtim.tv_nsec;
    identity.inode = static_cast<std::uintmax_t>(status.st_ino);
    return identity;
}

std::string entry_line(const FileDigest& file)
{
    return file.path + '\t' + file.section + '\t' + file.sha256;
}

std::string field(const std::string& name, const std::string& value)
{
    return name + ' ' + std::to_string(value.size()) + '\n' + value + '\n';
}

}  // namespace

std::vector<IncludeRef> find_includes(const std::string& text, const std::filesystem::path& base_dir,
                                      const std::string& section, const std::string& source)
{
    std::vector<IncludeRef> includes;
    for (const Reference& reference : scan(text, base_dir, section, source))
        includes.push_back(reference.include);
    return includes;
}

DigestSet DigestSet::take(const std::string& deck_text, const std::filesystem::path& base_dir)
{
    const std::filesystem::path base = std::filesystem::absolute(base_dir).lexically_normal();
    DigestSet set;
    for (const Reference& reference : scan(deck_text, base, "", "the deck"))
        set.visit(reference.include, "the deck");
    return set;
}

std::size_t DigestSet::visit(const IncludeRef& reference, const std::string& includer)
{
    const std::string path = reference.path.string();
    const auto key = std::make_pair(path, reference.section);
    if (const auto known = positions_.find(key); known != positions_.end())
        return known->second;

    // Note the identity before reading, so that a rewrite during the read shows as a change
    const std::optional<FileIdentity> identity = identity_of(path);
    const std::string content = read_model_file(reference.path, includer);
    if (!identity)
        throw InputError("cannot read " + path + ", included from " + includer);

    // Record the file before its includes, so a cycle ends here
    const std::size_t position = files_.size();
    files_.push_back({path, reference.section, sha256_hex(content)});
    identities_.push_back(*identity);
    reaches_.emplace_back();
    positions_.emplace(key, position);

    // Follow its includes
    for (const Reference& child : scan(content, reference.path.parent_path(), reference.section, path)) {
        const std::size_t reached = visit(child.include, path);
        reaches_[position].push_back(reached);
    }
    return position;
}

std::size_t DigestSet::index(const std::string& path, const std::string& section) const
{
    const auto known = positions_.find({path, section});
    if (known == positions_.end())
        throw std::invalid_argument("no digest for " + path + (section.empty() ? "" : " section " + section) +
                                    ", so the digests were taken from another deck");
    return known->second;
}

std::string DigestSet::combined() const
{
    std::string text;
    for (const FileDigest& file : files_)
        text += entry_line(file) + '\n';
    return sha256_hex(text);
}

bool DigestSet::operator==(const DigestSet& other) const
{
    const auto same = [](const FileDigest& a, const FileDigest& b) {
        return a.path == b.path && a.section == b.section && a.sha256 == b.sha256;
    };
    return files_.size() == other.files_.size() &&
           std::equal(files_.begin(), files_.end(), other.files_.begin(), same) && reaches_ == other.reaches_;
}

std::vector<std::string> DigestSet::differences(const DigestSet& other) const
{
    std::map<std::string, std::string> mine;
    std::map<std::string, std::string> theirs;
    for (const FileDigest& file : files_)
        mine.emplace(file.path, file.sha256);
    for (const FileDigest& file : other.files_)
        theirs.emplace(file.path, file.sha256);

    std::vector<std::string> paths;
    std::set<std::string> listed;

    // Collect changed and vanished files
    for (const FileDigest& file : files_) {
        const auto match = theirs.find(file.path);
        if ((match == theirs.end() || match->second != file.sha256) && listed.insert(file.path).second)
            paths.push_back(file.path);
    }

    // Collect appeared files
    for (const FileDigest& file : other.files_) {
        if (mine.count(file.path) == 0 && listed.insert(file.path).second)
            paths.push_back(file.path);
    }
    return paths;
}

std::vector<std::string> DigestSet::changed_since_taken() const
{
    std::vector<std::string> paths;
    std::set<std::string> listed;
    for (std::size_t position = 0; position < files_.size(); ++position) {
        const std::string& path = files_[position].path;
        const std::optional<FileIdentity> now = identity_of(path);
        if ((!now || *now != identities_[position]) && listed.insert(path).second)
            paths.push_back(path);
    }
    return paths;
}

std::string DigestSet::replacement(const std::string& path, const std::string& section) const
{
    const std::size_t start = index(std::filesystem::path(path).lexically_normal().string(), lowercase(std::string(section)));

    // Walk the reached files depth first
    std::vector<bool> seen(files_.size(), false);
    std::string text;
    std::function<void(std::size_t)> append = [&](std::size_t position) {
        if (seen[position])
            return;
        seen[position] = true;
        if (!text.empty())
            text += '\n';
        text += entry_line(files_[position]);
        for (std::size_t reached : reaches_[position])
            append(reached);
    };
    append(start);
    return text;
}

std::string portable_names(std::string text, const std::filesystem::path& pdk_root,
                           const std::filesystem::path& project_root)
{
    // Name the PDK root first, because a test's stand-in kit may lie inside the project
    for (const auto& [root, name] : {std::pair{pdk_root, std::string("$PDK_ROOT/")},
                                     std::pair{project_root, std::string("$UGLI_ROOT/")}}) {
        const std::string prefix = std::filesystem::absolute(root).lexically_normal().string() + "/";
        if (prefix.size() < 2)
            continue;
        for (auto at = text.find(prefix); at != std::string::npos; at = text.find(prefix, at + name.size()))
            text.replace(at, prefix.size(), name);
    }
    return text;
}

std::string cache_key(const std::string& rendered_deck, const std::filesystem::path& base_dir, const DigestSet& digests,
                      const std::string& ngspice_version, const std::string& options_line,
                      const std::string& measurement_digest)
{
    const std::filesystem::path base = std::filesystem::absolute(base_dir).lexically_normal();

    // Replace every reference line, naming its files below the PDK root or the project, so that a copy
    // of the project, such as a planted fault's, finds the results of the same files
    std::string deck;
    std::size_t copied = 0;
    for (const Reference& reference : scan(rendered_deck, base, "", "the deck")) {
        deck.append(rendered_deck, copied, reference.begin - copied);
        deck += portable_names(digests.replacement(reference.include.path.string(), reference.include.section),
                               base.parent_path(), source_dir());
        copied = reference.end;
    }
    deck.append(rendered_deck, copied, std::string::npos);

    // Hash with the solver identity
    return sha256_hex(field("deck", deck) + field("ngspice", ngspice_version) + field("options", options_line) +
                      field("measurement", measurement_digest));
}

}  // namespace ugli
