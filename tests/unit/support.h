// Unit test support
#pragma once

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <stdlib.h>

#include <algorithm>
#include <cctype>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "base/error.h"
#include "base/paths.h"
#include "logic/cell.h"

namespace test_support {

// A fresh temporary folder, removed afterwards
class Scratch {
public:
    explicit Scratch(const std::string& name)
    {
        std::string pattern = (std::filesystem::temp_directory_path() / ("ugli_" + name + "_XXXXXX")).string();
        if (!mkdtemp(pattern.data()))
            throw std::runtime_error("cannot make a temporary folder " + pattern);
        root_ = pattern;
    }

    ~Scratch() { std::filesystem::remove_all(root_); }

    Scratch(const Scratch&) = delete;
    Scratch& operator=(const Scratch&) = delete;

    const std::filesystem::path& root() const { return root_; }
    std::filesystem::path operator/(const std::string& name) const { return root_ / name; }

private:
    std::filesystem::path root_;
};

// Number of the line that holds the first needle at or after the text after
inline std::size_t line_number(const std::string& text, const std::string& needle, const std::string& after = "")
{
    const auto from = text.find(after);
    REQUIRE(from != std::string::npos);
    const auto position = text.find(needle, from);
    REQUIRE(position != std::string::npos);
    const auto before = text.begin() + static_cast<std::ptrdiff_t>(position);
    return 1 + static_cast<std::size_t>(std::count(text.begin(), before, '\n'));
}

// The whole line that holds needle
inline std::string line_holding(const std::string& text, const std::string& needle)
{
    const auto position = text.find(needle);
    REQUIRE(position != std::string::npos);
    const auto start = text.rfind('\n', position);
    const auto begin = start == std::string::npos ? 0 : start + 1;
    return text.substr(begin, text.find('\n', position) - begin);
}

// A cell of the catalogue's shape, with no function
inline ugli::Cell make_cell(const std::string& name, const std::vector<std::string>& inputs, const std::string& output,
                            const std::string& three_state = "")
{
    ugli::Cell cell;
    cell.name = name;
    cell.inputs = inputs;
    cell.output = output;
    cell.three_state = three_state;
    return cell;
}

// Runs read, which must throw InputError naming each of named, and prints the message after label
template <typename Read>
void require_input_error(const std::string& label, Read read, const std::vector<std::string>& named)
{
    try {
        read();
        FAIL(label << " read without error");
    } catch (const ugli::InputError& error) {
        std::cout << label << " refused: " << error.what() << std::endl;
        for (const auto& name : named)
            CHECK_THAT(error.what(), Catch::Matchers::ContainsSubstring(name));
    }
}

// The kit's shipped tt Liberty
inline std::filesystem::path kit_tt_liberty()
{
    return ugli::default_pdk_root() / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" /
           "sky130_fd_sc_hd__tt_025C_1v80.lib";
}

// Lower-case copy of a text
inline std::string lower(std::string text)
{
    for (auto& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

inline std::string read_text(const std::filesystem::path& path)
{
    std::ifstream stream(path, std::ios::binary);
    if (!stream)
        throw std::runtime_error("cannot read " + path.string());
    std::ostringstream text;
    text << stream.rdbuf();
    return text.str();
}

inline void write_text(const std::filesystem::path& path, const std::string& text)
{
    std::ofstream stream(path, std::ios::binary | std::ios::trunc);
    stream << text;
    if (!stream)
        throw std::runtime_error("cannot write " + path.string());
}

inline void append_text(const std::filesystem::path& path, const std::string& text)
{
    std::ofstream stream(path, std::ios::binary | std::ios::app);
    stream << text;
    if (!stream)
        throw std::runtime_error("cannot append to " + path.string());
}

// Replace the first occurrence, which must exist
inline std::string replace_once(std::string text, const std::string& from, const std::string& to)
{
    const auto position = text.find(from);
    REQUIRE(position != std::string::npos);
    return text.replace(position, from.size(), to);
}

}  // namespace test_support
