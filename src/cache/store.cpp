// Point result store
#include "cache/store.h"

#include <unistd.h>

#include <algorithm>
#include <atomic>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <system_error>

namespace ugli {

namespace {

std::string temporary_name(const std::string& key)
{
    static std::atomic<unsigned long> counter{0};
    return "." + key + ".tmp." + std::to_string(::getpid()) + "." + std::to_string(counter++);
}

}  // namespace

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

}  // namespace

std::string Store::key_line(const std::string& key)
{
    return key_prefix + key + "\n";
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
    lookup.status = Lookup::Status::hit;
    lookup.value = text.substr(expected.size());
    return lookup;
}

void Store::stage(const std::string& key, const std::string& value)
{
    // Reject a key that is not a plain file name
    entry(key);

    staged_[key] = value;
}

void Store::commit(const DigestSet& before, const DigestSet& after)
{
    // Refuse results made with other model files
    if (before != after) {
        staged_.clear();
        std::string message = "model files changed during the run, nothing stored:";
        const std::vector<std::string> changed = before.differences(after);
        if (changed.empty())
            message += " the two digest sets come from different decks";
        for (const std::string& path : changed)
            message += " " + path;
        throw std::runtime_error(message);
    }

    // Write each entry and rename it into place
    for (const auto& [key, value] : staged_) {
        const std::filesystem::path temporary = directory_ / temporary_name(key);
        {
            std::ofstream stream(temporary, std::ios::binary | std::ios::trunc);
            const std::string line = key_line(key);
            stream.write(line.data(), static_cast<std::streamsize>(line.size()));
            stream.write(value.data(), static_cast<std::streamsize>(value.size()));
            stream.close();
            if (!stream) {
                std::error_code ignored;
                std::filesystem::remove(temporary, ignored);
                throw std::runtime_error("cannot write cache entry " + temporary.string());
            }
        }

        std::error_code error;
        std::filesystem::rename(temporary, entry(key), error);
        if (error) {
            std::error_code ignored;
            std::filesystem::remove(temporary, ignored);
            throw std::runtime_error("cannot rename " + temporary.string() + " to " + entry(key).string() + ": " +
                                     error.message());
        }
    }
    staged_.clear();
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
