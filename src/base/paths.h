// Project paths and input places
#pragma once

#include <cstddef>
#include <filesystem>
#include <string>
#include <string_view>

namespace ugli {

std::filesystem::path default_pdk_root();
std::filesystem::path source_dir();

// A path as $PDK_ROOT/... or relative to the project, never this machine's absolute path;
// throws InputError for a path outside both
std::string portable_path(const std::filesystem::path& path, const std::filesystem::path& pdk_root);

// A file below the working folder relative to it, any other as given
std::string shown_path(const std::filesystem::path& file);

// Where a message places a line of an input file, as FILE:LINE or FILE:LINE:COLUMN. A file below the
// working folder is shown relative to it, so that data/corners.toml reads as the user types it.
std::string input_place(const std::filesystem::path& file, std::size_t line, std::size_t column = 0);

// The message of a TOML parse error: its place, "garbled TOML" and the parser's description
std::string toml_parse_message(const std::filesystem::path& file, std::size_t line, std::size_t column,
                               std::string_view description);

}  // namespace ugli
