// Cells and their input states
#include "logic/cell.h"

#include <algorithm>
#include <cctype>
#include <cstddef>

#include "base/error.h"

namespace ugli {

namespace {

// Recursive descent over a Liberty boolean expression
class ExpressionParser {
public:
    ExpressionParser(const std::string& text, const std::map<std::string, bool>& values)
        : text_(text), values_(values) {}

    bool parse()
    {
        bool result = parse_or();
        skip_space();
        if (position_ != text_.size())
            fail("unexpected character");
        return result;
    }

private:
    bool parse_or()
    {
        bool result = parse_xor();
        while (true) {
            skip_space();
            if (peek('|') || peek('+')) {
                ++position_;
                bool right = parse_xor();
                result = result || right;
            } else {
                return result;
            }
        }
    }

    bool parse_xor()
    {
        bool result = parse_and();
        while (true) {
            skip_space();
            if (peek('^')) {
                ++position_;
                bool right = parse_and();
                result = result != right;
            } else {
                return result;
            }
        }
    }

    bool parse_and()
    {
        bool result = parse_unary();
        while (true) {
            skip_space();
            if (peek('&') || peek('*')) {
                ++position_;
                bool right = parse_unary();
                result = result && right;
            } else if (position_ < text_.size() && (std::isalpha(static_cast<unsigned char>(text_[position_])) ||
                                                    text_[position_] == '(' || text_[position_] == '!')) {
                bool right = parse_unary();
                result = result && right;
            } else {
                return result;
            }
        }
    }

    bool parse_unary()
    {
        skip_space();
        bool result;
        if (peek('!')) {
            ++position_;
            result = !parse_unary();
        } else if (peek('(')) {
            ++position_;
            result = parse_or();
            skip_space();
            if (!peek(')'))
                fail("missing )");
            ++position_;
        } else {
            std::size_t start = position_;
            while (position_ < text_.size() &&
                   (std::isalnum(static_cast<unsigned char>(text_[position_])) || text_[position_] == '_'))
                ++position_;
            if (start == position_)
                fail("expected a pin name");
            std::string name = text_.substr(start, position_ - start);
            if (name == "1")
                result = true;
            else if (name == "0")
                result = false;
            else {
                auto found = values_.find(name);
                if (found == values_.end())
                    fail("unknown pin " + name);
                result = found->second;
            }
        }
        skip_space();
        while (peek('\'')) {
            ++position_;
            result = !result;
            skip_space();
        }
        return result;
    }

    bool peek(char c) const { return position_ < text_.size() && text_[position_] == c; }

    void skip_space()
    {
        while (position_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[position_])))
            ++position_;
    }

    [[noreturn]] void fail(const std::string& what) const
    {
        throw InputError("expression \"" + text_ + "\": " + what);
    }

    const std::string& text_;
    const std::map<std::string, bool>& values_;
    std::size_t position_ = 0;
};

}  // namespace

bool evaluate(const std::string& expression, const std::map<std::string, bool>& values)
{
    return ExpressionParser(expression, values).parse();
}

std::vector<std::map<std::string, bool>> input_vectors(const Cell& cell)
{
    std::vector<std::map<std::string, bool>> vectors;
    const std::size_t count = cell.inputs.size();
    for (std::size_t code = 0; code < (std::size_t{1} << count); ++code) {
        std::map<std::string, bool> vector;
        for (std::size_t bit = 0; bit < count; ++bit)
            vector[cell.inputs[bit]] = (code >> (count - 1 - bit)) & 1;
        vectors.push_back(vector);
    }
    return vectors;
}

std::vector<std::map<std::string, bool>> other_input_states(const Cell& cell, const std::string& pin)
{
    Cell others = cell;
    others.inputs.erase(std::remove(others.inputs.begin(), others.inputs.end(), pin), others.inputs.end());
    return input_vectors(others);
}

std::string when_string(const Cell& cell, const std::map<std::string, bool>& vector)
{
    std::string when;
    for (const auto& input : cell.inputs) {
        if (!when.empty())
            when += "&";
        when += (vector.at(input) ? "" : "!") + input;
    }
    return when;
}

}  // namespace ugli
