// Liberty statement parser
#include "kit/liberty_statements.h"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <utility>

#include "base/error.h"

namespace ugli::liberty {

std::vector<const Statement*> Statement::all(const std::string& wanted) const
{
    std::vector<const Statement*> found;
    for (const auto& child : children)
        if (child.name == wanted)
            found.push_back(&child);
    return found;
}

std::string trim(const std::string& text)
{
    const auto first = text.find_first_not_of(" \t\r\n");
    if (first == std::string::npos)
        return "";
    const auto last = text.find_last_not_of(" \t\r\n");
    return text.substr(first, last - first + 1);
}

std::string unquote(const std::string& text)
{
    if (text.size() >= 2 && text.front() == '"' && text.back() == '"')
        return text.substr(1, text.size() - 2);
    return text;
}

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

bool parse_number(const std::string& text, double& number)
{
    if (text.empty() || std::isspace(static_cast<unsigned char>(text.front())))
        return false;
    errno = 0;
    char* end = nullptr;
    number = std::strtod(text.c_str(), &end);
    return errno == 0 && end == text.c_str() + text.size() && std::isfinite(number);
}

bool parse_number_list(const std::string& list, std::vector<double>& numbers, std::string& bad_item)
{
    numbers.clear();
    std::size_t start = 0;
    while (start <= list.size()) {
        auto comma = list.find(',', start);
        if (comma == std::string::npos)
            comma = list.size();
        const auto item = trim(list.substr(start, comma - start));
        double number = 0;
        if (!parse_number(item, number)) {
            bad_item = item;
            return false;
        }
        numbers.push_back(number);
        start = comma + 1;
    }
    return true;
}

StatementParser::StatementParser(std::string text, std::filesystem::path file)
    : text_(std::move(text)), file_(std::move(file)), limit_(text_.size())
{
}

std::size_t StatementParser::line(std::size_t position) const
{
    return 1 + std::count(text_.begin(), text_.begin() + std::min(position, text_.size()), '\n');
}

void StatementParser::fail(std::size_t position, const std::string& what) const
{
    throw InputError("kit Liberty " + file_.string() + " line " + std::to_string(line(position)) + ": " + what);
}

void StatementParser::blank_comments()
{
    bool in_string = false;
    for (std::size_t i = 0; i < text_.size(); ++i) {
        if (in_string) {
            if (text_[i] == '"')
                in_string = false;
            continue;
        }
        if (text_[i] == '"') {
            in_string = true;
            continue;
        }
        if (text_.compare(i, 2, "/*") != 0)
            continue;
        const auto close = text_.find("*/", i + 2);
        if (close == std::string::npos)
            fail(i, "unterminated comment");
        for (std::size_t j = i; j < close + 2; ++j)
            if (text_[j] != '\n')
                text_[j] = ' ';
        i = close + 1;
    }
}

Statement StatementParser::library(std::size_t limit)
{
    limit_ = std::min(limit, text_.size());
    position_ = 0;
    skip_space();
    Statement library = parse_statement(true);
    if (library.name != "library" || !library.group)
        fail(0, "the file does not open with a library group");
    limit_ = text_.size();
    return library;
}

Statement StatementParser::statement_at(std::size_t position)
{
    limit_ = text_.size();
    position_ = position;
    return parse_statement();
}

// Skip blanks, backslash line continuations and comments
void StatementParser::skip_space()
{
    while (!at_end()) {
        const char c = text_[position_];
        if (std::isspace(static_cast<unsigned char>(c)) || c == '\\') {
            ++position_;
        } else if (text_.compare(position_, 2, "/*") == 0) {
            const auto close = text_.find("*/", position_ + 2);
            if (close == std::string::npos)
                fail(position_, "unterminated comment");
            position_ = close + 2;
        } else {
            break;
        }
    }
}

// A simple attribute may leave out its ';' at the end of the line or before the group's '}'
std::string StatementParser::read_until(char stop)
{
    const auto start = position_;
    bool in_string = false;
    int depth = 0;
    while (!at_end()) {
        const char c = text_[position_];
        if (in_string) {
            if (c == '"')
                in_string = false;
        } else if (c == '"') {
            in_string = true;
        } else if (stop == ')' && c == '(') {
            ++depth;
        } else if (c == stop && depth == 0) {
            return text_.substr(start, position_ - start);
        } else if (stop == ')' && c == ')') {
            --depth;
        } else if (stop == ';' && (c == '\n' || c == '}')) {
            return text_.substr(start, position_ - start);
        }
        ++position_;
    }
    fail(start, std::string("missing '") + stop + "'");
}

Statement StatementParser::parse_statement(bool outermost)
{
    // Read the name
    Statement statement;
    statement.begin = position_;
    while (!at_end() && (std::isalnum(static_cast<unsigned char>(text_[position_])) ||
                         text_[position_] == '_' || text_[position_] == '.'))
        statement.name += text_[position_++];
    if (statement.name.empty())
        fail(position_, "expected an attribute or group name");
    skip_space();
    if (at_end())
        fail(position_, "statement " + statement.name + " is cut short");

    // Read a simple attribute
    if (text_[position_] == ':') {
        ++position_;
        statement.value = unquote(trim(read_until(';')));
        if (!at_end() && text_[position_] == ';')
            ++position_;
        statement.end = position_;
        return statement;
    }

    // Read the arguments
    if (text_[position_] != '(')
        fail(position_, "statement " + statement.name + " has neither ':' nor '('");
    ++position_;
    statement.arguments = trim(read_until(')'));
    ++position_;
    skip_space();

    // Read a group body. Only the library group may stay open, at the limit of a header read.
    if (!at_end() && text_[position_] == '{') {
        ++position_;
        statement.group = true;
        while (true) {
            skip_space();
            if (at_end()) {
                if (!outermost)
                    fail(statement.begin, "group " + statement.name + " is not closed");
                break;
            }
            if (text_[position_] == '}') {
                ++position_;
                break;
            }
            statement.children.push_back(parse_statement());
        }
        statement.end = position_;
        return statement;
    }

    // Close a complex attribute
    if (!at_end() && text_[position_] == ';')
        ++position_;
    statement.end = position_;
    return statement;
}

GroupBalance::GroupBalance(std::filesystem::path file) : file_(std::move(file)) {}

void GroupBalance::fail(std::size_t line, const std::string& what) const
{
    throw InputError("kit Liberty " + file_.string() + " line " + std::to_string(line) + ": " + what);
}

void GroupBalance::read(std::string_view piece)
{
    const auto lines_in = [&](std::size_t from, std::size_t to) {
        return static_cast<std::size_t>(std::count(piece.begin() + from, piece.begin() + to, '\n'));
    };
    std::size_t position = 0;
    while (position < piece.size()) {
        // Skip to the end of a string or comment in one step; the end may fall in a later piece
        if (in_string_) {
            const auto close = piece.find('"', position);
            const auto stop = close == std::string_view::npos ? piece.size() : close + 1;
            line_ += lines_in(position, stop);
            in_string_ = close == std::string_view::npos;
            previous_ = '"';
            position = stop;
            continue;
        }
        if (in_comment_) {
            if (previous_ == '*' && piece[position] == '/') {
                in_comment_ = false;
                previous_ = 0;
                ++position;
                continue;
            }
            const auto close = piece.find("*/", position);
            const auto stop = close == std::string_view::npos ? piece.size() : close + 2;
            line_ += lines_in(position, stop);
            in_comment_ = close == std::string_view::npos;
            previous_ = in_comment_ ? piece.back() : 0;
            position = stop;
            continue;
        }

        const char c = piece[position++];
        if (c == '\n')
            ++line_;
        if (previous_ == '/' && c == '*') {
            in_comment_ = true;
            opened_line_ = line_;
            previous_ = 0;
            continue;
        }
        previous_ = c;
        if (c == '"') {
            in_string_ = true;
            opened_line_ = line_;
            continue;
        }

        // Keep the name before a '(' to name the group that follows it
        if (std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '.') {
            word_ += c;
            continue;
        }
        if (!word_.empty()) {
            last_word_.swap(word_);
            word_.clear();
        }
        if (c == '(') {
            group_name_ = last_word_;
        } else if (c == '{') {
            open_.push_back({group_name_, line_});
            group_name_.clear();
        } else if (c == '}') {
            if (open_.empty())
                fail(line_, "'}' closes no group");
            open_.pop_back();
            group_name_.clear();
        } else if (c == ';') {
            group_name_.clear();
        }
    }
}

void GroupBalance::finish() const
{
    if (in_comment_)
        fail(opened_line_, "the comment is not closed by the end of the file");
    if (in_string_)
        fail(opened_line_, "the string is not closed by the end of the file");
    if (!open_.empty()) {
        const auto& group = open_.back();
        fail(group.line, (group.name.empty() ? "a group" : "group " + group.name) +
                             " is not closed by the end of the file");
    }
}

void check_groups_close(std::string_view text, const std::filesystem::path& file)
{
    GroupBalance balance(file);
    balance.read(text);
    balance.finish();
}

}  // namespace ugli::liberty
