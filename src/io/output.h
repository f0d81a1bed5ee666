// Output files
#pragma once

#include <filesystem>
#include <string>

namespace ugli {

// A name beside path that no other process or call uses: .NAME.tmp.PID.COUNT
std::filesystem::path temporary_path(const std::filesystem::path& path);

// Writes text to a temporary name beside path and renames it onto path, so a reader or a killed
// writer leaves the old file or the new one, and two writers never share a temporary. The folder is
// made when missing. Throws std::runtime_error with the operating system's reason; on failure the
// temporary is removed and path is left as it was.
void write_atomically(const std::filesystem::path& path, const std::string& text);

}  // namespace ugli
