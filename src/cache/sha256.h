// SHA-256 digests
#pragma once

#include <filesystem>
#include <string>

namespace ugli {

// Lowercase hex SHA-256 of a byte string
std::string sha256_hex(const std::string& bytes);

// Lowercase hex SHA-256 of a file's content. A missing or unreadable file throws InputError naming it.
std::string sha256_file(const std::filesystem::path& path);

}  // namespace ugli
