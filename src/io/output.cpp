// Output files
#include "io/output.h"

#include <fcntl.h>
#include <unistd.h>

#include <atomic>
#include <cerrno>
#include <cstdio>
#include <cstring>
#include <stdexcept>
#include <system_error>

namespace ugli {

namespace {

std::string reason(int error)
{
    return std::strerror(error);
}

// Remove a temporary, keeping the first error's reason
void discard(const std::filesystem::path& temporary)
{
    std::error_code ignored;
    std::filesystem::remove(temporary, ignored);
}

}  // namespace

std::filesystem::path temporary_path(const std::filesystem::path& path)
{
    static std::atomic<unsigned long> counter{0};
    const std::string name = "." + path.filename().string() + ".tmp." + std::to_string(::getpid()) + "." +
                             std::to_string(counter++);
    return path.parent_path() / name;
}

void write_atomically(const std::filesystem::path& path, const std::string& text)
{
    // Make the folder
    const auto folder = path.parent_path();
    if (!folder.empty()) {
        std::error_code error;
        std::filesystem::create_directories(folder, error);
        if (error)
            throw std::runtime_error("cannot make folder " + folder.string() + " for " + path.string() + ": " +
                                     error.message());
    }

    // Write the temporary
    const std::filesystem::path temporary = temporary_path(path);
    const int descriptor = ::open(temporary.c_str(), O_WRONLY | O_CREAT | O_EXCL | O_CLOEXEC, 0644);
    if (descriptor < 0)
        throw std::runtime_error("cannot write " + path.string() + ": " + reason(errno));
    std::size_t written = 0;
    while (written < text.size()) {
        const ssize_t count = ::write(descriptor, text.data() + written, text.size() - written);
        if (count < 0 && errno == EINTR)
            continue;
        if (count <= 0) {
            const int error = count < 0 ? errno : EIO;
            ::close(descriptor);
            discard(temporary);
            throw std::runtime_error("cannot write " + path.string() + ": " + reason(error));
        }
        written += static_cast<std::size_t>(count);
    }
    if (::close(descriptor) != 0) {
        const int error = errno;
        discard(temporary);
        throw std::runtime_error("cannot write " + path.string() + ": " + reason(error));
    }

    // Rename it into place
    if (std::rename(temporary.c_str(), path.c_str()) != 0) {
        const int error = errno;
        discard(temporary);
        throw std::runtime_error("cannot write " + path.string() + ": " + reason(error));
    }
}

}  // namespace ugli
