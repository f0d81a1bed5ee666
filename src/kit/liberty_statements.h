// Liberty statement parser
#pragma once

#include <cstddef>
#include <filesystem>
#include <string>
#include <string_view>
#include <vector>

namespace ugli::liberty {

// One Liberty statement with its children
struct Statement {
    std::string name;
    std::string value;      // simple attribute, unquoted
    std::string arguments;  // complex attribute or group, between the parentheses
    bool group = false;
    std::size_t begin = 0;  // offset of the name in the parsed text
    std::size_t end = 0;    // offset just past the statement's ';' or '}'
    std::vector<Statement> children;

    std::vector<const Statement*> all(const std::string& wanted) const;
};

std::string trim(const std::string& text);
std::string unquote(const std::string& text);
std::string lower(std::string text);

// Reads the whole text as one finite number, with no leading blank
bool parse_number(const std::string& text, double& number);

// Splits a comma-separated list of numbers. On an item that is not a number, returns false
// and leaves that item in bad_item.
bool parse_number_list(const std::string& list, std::vector<double>& numbers, std::string& bad_item);

// Parses the statements of a Liberty text held in memory. Errors throw InputError with
// the file name and the line.
class StatementParser {
public:
    StatementParser(std::string text, std::filesystem::path file);

    const std::string& text() const { return text_; }
    const std::filesystem::path& file() const { return file_; }
    std::size_t line(std::size_t position) const;
    [[noreturn]] void fail(std::size_t position, const std::string& what) const;

    // Replaces every comment outside a string by blanks, keeping the offsets and line breaks
    void blank_comments();

    // The library group that opens the text, read up to limit, where it may stay open
    Statement library(std::size_t limit = std::string::npos);

    // The statement that starts at position, read up to the end of the text
    Statement statement_at(std::size_t position);

private:
    bool at_end() const { return position_ >= limit_; }
    void skip_space();
    std::string read_until(char stop);
    Statement parse_statement(bool outermost = false);

    std::string text_;
    std::filesystem::path file_;
    std::size_t position_ = 0;
    std::size_t limit_ = 0;
};

// Checks that every group of a Liberty file closes by its end, reading the text in pieces so that a
// large file need not be held. Braces in strings and comments do not count. Errors throw InputError
// with the file and the line where the unclosed group, string or comment opens.
class GroupBalance {
public:
    explicit GroupBalance(std::filesystem::path file);

    void read(std::string_view piece);
    void finish() const;

private:
    struct OpenGroup {
        std::string name;
        std::size_t line = 0;
    };

    [[noreturn]] void fail(std::size_t line, const std::string& what) const;

    std::filesystem::path file_;
    std::vector<OpenGroup> open_;
    std::size_t line_ = 1;
    std::size_t opened_line_ = 0;  // line of the string or comment being read
    bool in_string_ = false;
    bool in_comment_ = false;
    char previous_ = 0;
    std::string word_;
    std::string last_word_;
    std::string group_name_;
};

// The whole text at once, for a file already held in memory
void check_groups_close(std::string_view text, const std::filesystem::path& file);

}  // namespace ugli::liberty
