// Project paths and input places
#include "base/paths.h"

#include <cctype>
#include <cstdlib>
#include <utility>

#include "base/error.h"

namespace ugli {

std::filesystem::path default_pdk_root()
{
    const char* root = std::getenv("PDK_ROOT");
    return root && *root ? std::filesystem::path(root) : std::filesystem::path("/opt/pdk");
}

std::filesystem::path source_dir()
{
    // A copy of the project, such as a planted fault's, runs the binary with its own root
    const char* root = std::getenv("UGLI_ROOT");
    return root && *root ? std::filesystem::path(root) : std::filesystem::path(UGLI_SOURCE_DIR);
}

std::string portable_path(const std::filesystem::path& path, const std::filesystem::path& pdk_root)
{
    const auto normal = std::filesystem::absolute(path).lexically_normal();
    for (const auto& [base, name] : {std::pair{pdk_root, std::string("$PDK_ROOT")},
                                     std::pair{source_dir(), std::string()}}) {
        const auto root = std::filesystem::absolute(base).lexically_normal();
        const auto relative = normal.lexically_relative(root);
        if (!relative.empty() && *relative.begin() != "..")
            return name.empty() ? relative.string() : name + "/" + relative.string();
    }
    throw InputError("path " + path.string() + " lies neither under $PDK_ROOT nor in the project");
}

std::string shown_path(const std::filesystem::path& file)
{
    std::error_code error;
    const auto here = std::filesystem::current_path(error);
    if (!file.is_absolute() || error)
        return file.string();
    const auto relative = file.lexically_normal().lexically_relative(here);
    if (relative.empty() || *relative.begin() == "..")
        return file.string();
    return relative.string();
}

std::string input_place(const std::filesystem::path& file, std::size_t line, std::size_t column)
{
    std::string shown = shown_path(file) + ":" + std::to_string(line);
    if (column > 0)
        shown += ":" + std::to_string(column);
    return shown;
}

std::string toml_parse_message(const std::filesystem::path& file, std::size_t line, std::size_t column,
                               std::string_view description)
{
    std::string text(description);
    if (!text.empty())
        text.front() = static_cast<char>(std::tolower(static_cast<unsigned char>(text.front())));
    return input_place(file, line, column) + ": garbled TOML, " + text;
}

}  // namespace ugli
