// Reduced model sections for the tests
#pragma once

#include "support.h"

#include <algorithm>
#include <filesystem>
#include <map>
#include <mutex>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace reduced_section {

// The section's model files that a standard cell's devices reach, besides its parameter files
inline const std::vector<std::string> kept_models = {"models_global.spice", "models_fet.spice"};

inline std::vector<std::string> words_of(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> words;
    for (std::string word; stream >> word;)
        words.push_back(word);
    return words;
}

// Copy of a model file without the subcircuits named in dropped; a name that the file does not
// define throws, so a typing error cannot leave the device in
inline std::string without_subcircuits(const std::filesystem::path& file, const std::vector<std::string>& dropped)
{
    std::istringstream lines(test_support::read_text(file));
    std::ostringstream kept;
    std::map<std::string, bool> found;
    bool skipping = false;
    for (std::string line; std::getline(lines, line);) {
        const auto words = words_of(test_support::lower(line));
        if (!skipping && words.size() >= 2 && words[0] == ".subckt")
            for (const auto& device : dropped)
                if (words[1] == test_support::lower(device)) {
                    skipping = true;
                    found[device] = true;
                }
        if (!skipping)
            kept << line << "\n";
        if (skipping && !words.empty() && words[0] == ".ends")
            skipping = false;
    }
    for (const auto& device : dropped)
        if (!found.count(device))
            throw std::runtime_error(file.string() + " defines no subcircuit " + device);
    return kept.str();
}

// Writes one section of the kit's combined model library with only its .param lines, its
// parameter files, models_global.spice and models_fet.spice into folder, and returns the file,
// which holds the section under its own name. The subcircuits named in dropped are left out of
// the FET models. A library without the section, or a section that reaches none of the kept
// files, throws.
inline std::filesystem::path render(const std::filesystem::path& library, const std::string& section,
                                    const std::filesystem::path& folder,
                                    const std::vector<std::string>& dropped = {})
{
    // Find the section
    std::istringstream lines(test_support::read_text(library));
    std::vector<std::string> body;
    bool inside = false, closed = false;
    for (std::string line; std::getline(lines, line);) {
        const auto words = words_of(test_support::lower(line));
        if (!inside && words.size() == 2 && words[0] == ".lib" && words[1] == test_support::lower(section)) {
            inside = true;
            continue;
        }
        if (inside && !words.empty() && words[0] == ".endl") {
            closed = true;
            break;
        }
        if (inside)
            body.push_back(line);
    }
    if (!inside || !closed)
        throw std::runtime_error(library.string() + " has no closed section " + section);

    // Keep its parameters and the files a standard cell reaches
    std::filesystem::create_directories(folder);
    std::ostringstream text;
    text << "* " << section << " section of " << library.string() << " with its parameters, "
         << "global and FET models only, rendered by the unit tests\n.lib " << section << "\n";
    std::map<std::string, bool> reached;
    for (const auto& line : body) {
        const auto words = words_of(line);
        if (words.empty())
            continue;
        if (test_support::lower(words[0]) == ".param") {
            text << line << "\n";
            continue;
        }
        if (test_support::lower(words[0]) != ".include" || words.size() != 2)
            continue;
        const std::filesystem::path file = (library.parent_path() / words[1]).lexically_normal();
        const std::string name = file.filename().string();
        const bool model = std::find(kept_models.begin(), kept_models.end(), name) != kept_models.end();
        if (!model && name.rfind("parameters_", 0) != 0)
            continue;
        if (!std::filesystem::is_regular_file(file))
            throw std::runtime_error(library.string() + " section " + section + " includes the missing file " +
                                     file.string());
        reached[model ? name : "parameters"] = true;
        if (name == "models_fet.spice" && !dropped.empty()) {
            const auto copy = folder / ("models_fet_" + section + ".spice");
            test_support::write_text(copy, without_subcircuits(file, dropped));
            text << ".include " << copy.string() << "\n";
            continue;
        }
        text << ".include " << file.string() << "\n";
    }
    for (const std::string& name : {std::string("parameters"), kept_models[0], kept_models[1]})
        if (!reached.count(name))
            throw std::runtime_error(library.string() + " section " + section + " reaches no " + name);
    text << ".endl " << section << "\n";

    const auto path = folder / ("reduced_" + section + ".lib.spice");
    test_support::write_text(path, text.str());
    return path;
}

// The reduced section of the kit's library, rendered once per process into a folder of its own
inline std::filesystem::path shared(const std::filesystem::path& library, const std::string& section)
{
    static std::mutex guard;
    static test_support::Scratch folder("reduced_models");
    static std::map<std::string, std::filesystem::path> rendered;
    const std::lock_guard<std::mutex> lock(guard);
    const std::string key = library.string() + "\n" + section;
    if (!rendered.count(key))
        rendered[key] = render(library, section, folder / std::to_string(rendered.size()));
    return rendered.at(key);
}

}  // namespace reduced_section
