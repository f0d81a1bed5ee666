// Point result store
#include "cache/store.h"

#include <unistd.h>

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

std::optional<std::string> Store::get(const std::string& key) const
{
    const std::filesystem::path path = entry(key);

    std::error_code error;
    const auto status = std::filesystem::status(path, error);
    if (status.type() == std::filesystem::file_type::not_found)
        return std::nullopt;
    if (error || status.type() != std::filesystem::file_type::regular)
        throw std::runtime_error("cannot read cache entry " + path.string());

    std::ifstream stream(path, std::ios::binary);
    std::ostringstream value;
    if (stream)
        value << stream.rdbuf();
    if (!stream || stream.bad())
        throw std::runtime_error("cannot read cache entry " + path.string());
    return value.str();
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

}  // namespace ugli
