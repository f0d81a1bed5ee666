// Point result store
#include "cache/store.h"

#include "cache/sha256.h"
#include "io/output.h"

#include <algorithm>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <system_error>

namespace ugli {

Store::Store(std::filesystem::path directory) : directory_(std::move(directory))
{
    std::filesystem::create_directories(directory_);
}

std::filesystem::path Store::entry(const std::string& key) const
{
    // Keep a key to one plain file name, because temporary names start with a dot
    if (key.empty() || key.front() == '.' || key.find('/') != std::string::npos ||
        key.find('\0') != std::string::npos)
        throw std::invalid_argument("cache key '" + key + "' is not a plain file name");
    return directory_ / key;
}

namespace {

const std::string key_prefix = "ugli cache entry ";
const std::string content_prefix = "content sha256 ";

}  // namespace

std::string Store::key_line(const std::string& key)
{
    return key_prefix + key + "\n";
}

std::string Store::content_line(const std::string& value)
{
    return content_prefix + sha256_hex(value) + "\n";
}

Lookup Store::find(const std::string& key) const
{
    const std::filesystem::path path = entry(key);
    Lookup lookup;

    std::error_code error;
    const auto status = std::filesystem::status(path, error);
    if (status.type() == std::filesystem::file_type::not_found)
        return lookup;
    if (error || status.type() != std::filesystem::file_type::regular)
        throw std::runtime_error("cannot read cache entry " + path.string());

    std::ifstream stream(path, std::ios::binary);
    std::ostringstream content;
    if (stream)
        content << stream.rdbuf();
    if (!stream || stream.bad())
        throw std::runtime_error("cannot read cache entry " + path.string());

    // The first line must name this very key
    const std::string text = content.str();
    const std::string expected = key_line(key);
    if (text.compare(0, expected.size(), expected) != 0) {
        lookup.status = Lookup::Status::rejected;
        const auto end = text.find('\n');
        const std::string first = text.substr(0, std::min<std::size_t>(end, 120));
        lookup.reason = first.rfind(key_prefix, 0) == 0 ? "its key line names " + first.substr(key_prefix.size())
                                                         : "it has no key line";
        return lookup;
    }

    // The second line must hold the digest of the value below it
    const std::size_t content_begin = expected.size();
    const std::size_t content_end = text.find('\n', content_begin);
    if (content_end == std::string::npos || text.compare(content_begin, content_prefix.size(), content_prefix) != 0) {
        lookup.status = Lookup::Status::rejected;
        lookup.reason = "it has no content line";
        return lookup;
    }
    const std::size_t digest_begin = content_begin + content_prefix.size();
    const std::string recorded = text.substr(digest_begin, content_end - digest_begin);
    std::string value = text.substr(content_end + 1);
    if (recorded != sha256_hex(value)) {
        lookup.status = Lookup::Status::rejected;
        lookup.reason = "its value does not match the digest on its content line";
        return lookup;
    }

    lookup.status = Lookup::Status::hit;
    lookup.value = std::move(value);
    return lookup;
}

namespace {

std::string changed_message(const std::string& opening, const std::vector<std::string>& changed)
{
    std::string message = opening;
    if (changed.empty())
        message += " the two digest sets come from different decks";
    for (const std::string& path : changed)
        message += " " + path;
    return message;
}

}  // namespace

std::string Store::remove_written()
{
    std::string kept;
    for (const std::string& key : written_) {
        std::error_code error;
        std::filesystem::remove(entry(key), error);
        if (error)
            kept += " " + entry(key).string() + " (" + error.message() + ")";
    }
    written_.clear();
    return kept.empty() ? kept : "; cannot remove" + kept;
}

void Store::put(const std::string& key, const std::string& value, const DigestSet& digests)
{
    const std::filesystem::path path = entry(key);

    // Refuse results once a model file has changed under the session, and drop the earlier ones
    const std::vector<std::string> changed = digests.changed_since_taken();
    if (!changed.empty()) {
        const std::string kept = remove_written();
        throw StoreError(changed_message("model files changed during the run, nothing stored:", changed) + kept);
    }

    try {
        write_atomically(path, key_line(key) + content_line(value) + value);
    } catch (const std::runtime_error& error) {
        throw StoreError(error.what());
    }
    written_.insert(key);
}

void Store::commit(const DigestSet& before, const DigestSet& after)
{
    // Remove results made with other model files
    if (before != after) {
        const std::string kept = remove_written();
        throw std::runtime_error(
            changed_message("model files changed during the run, nothing stored:", before.differences(after)) + kept);
    }
    written_.clear();
}

bool read_entry(const Store& store, const std::string& key, const std::function<void(const std::string&)>& read,
                std::vector<std::string>& rejected)
{
    const Lookup lookup = store.find(key);
    if (lookup.status == Lookup::Status::rejected) {
        rejected.push_back(key + ": " + lookup.reason);
        return false;
    }
    if (!lookup.hit())
        return false;
    try {
        read(lookup.value);
    } catch (const std::exception& error) {
        rejected.push_back(key + ": its content does not parse (" + std::string(error.what()) + ")");
        return false;
    }
    return true;
}

}  // namespace ugli
