// Deck templates with named placeholders
#include "deck/template.h"

#include <algorithm>
#include <cctype>
#include <cstdio>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

#include "base/error.h"
#include "base/paths.h"

namespace ugli {

DeckTemplate DeckTemplate::load(const std::filesystem::path& path)
{
    std::ifstream in(path);
    if (!in)
        throw InputError("missing deck template " + path.string());
    std::stringstream text;
    text << in.rdbuf();
    return from_text(path.filename().string(), text.str());
}

DeckTemplate DeckTemplate::from_text(const std::string& name, const std::string& text)
{
    DeckTemplate deck;
    deck.name_ = name;
    deck.text_ = text;
    return deck;
}

std::string DeckTemplate::render(const std::map<std::string, std::string>& values) const
{
    std::string out;
    std::set<std::string> used;
    std::size_t position = 0;
    while (true) {
        auto open = text_.find("{{", position);
        if (open == std::string::npos) {
            out.append(text_, position, std::string::npos);
            break;
        }
        auto close = text_.find("}}", open + 2);
        if (close == std::string::npos)
            throw std::runtime_error("template " + name_ + " has an unclosed placeholder");
        const std::string key = text_.substr(open + 2, close - open - 2);
        auto found = values.find(key);
        if (found == values.end())
            throw std::runtime_error("template " + name_ + " placeholder " + key + " has no value");
        out.append(text_, position, open - position);
        out += found->second;
        used.insert(key);
        position = close + 2;
    }
    for (const auto& [key, value] : values)
        if (!used.count(key))
            throw std::runtime_error("template " + name_ + " has no placeholder " + key);
    return out;
}

std::filesystem::path decks_dir()
{
    return source_dir() / "decks";
}

std::string spice_number(double value)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.12g", value);
    return text;
}

std::string lowercase(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

}  // namespace ugli
