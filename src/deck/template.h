// Deck templates with named placeholders
#pragma once

#include <filesystem>
#include <map>
#include <string>

namespace ugli {

// A plain SPICE template whose placeholders are written {{name}}
class DeckTemplate {
public:
    static DeckTemplate load(const std::filesystem::path& path);
    static DeckTemplate from_text(const std::string& name, const std::string& text);

    // Fill every placeholder; a placeholder without a value, or a value
    // without a placeholder, throws so that a deck never runs half-rendered
    std::string render(const std::map<std::string, std::string>& values) const;

    const std::string& name() const { return name_; }
    const std::string& text() const { return text_; }

private:
    std::string name_;
    std::string text_;
};

std::filesystem::path decks_dir();

// Number formatting for decks: enough digits that a rendered deck reproduces the point
std::string spice_number(double value);

// ngspice names vectors in lower case
std::string lowercase(std::string text);

}  // namespace ugli
