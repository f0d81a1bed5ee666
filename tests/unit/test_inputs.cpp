// Bad input tests
#include "support.h"

#include "io/output.h"
#include "kit/catalogue.h"
#include "kit/index_lists.h"
#include "kit/liberty_header.h"
#include "kit/liberty_statements.h"
#include "measure/bench.h"
#include "measure/stack.h"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <atomic>
#include <chrono>
#include <fstream>
#include <iostream>
#include <set>
#include <thread>

using namespace ugli;
using namespace test_support;
using Catch::Matchers::ContainsSubstring;

namespace {

std::filesystem::path cases()
{
    return source_dir() / "tests" / "cases" / "inputs";
}

const std::vector<Cell> case_cells = {make_cell("inv_1", {"A"}, "Y"), make_cell("nand2_1", {"A", "B"}, "Y")};

// Replace the first line that holds needle after the text after, and give its number
std::size_t replace_line(std::string& text, const std::string& needle, const std::string& replacement,
                         const std::string& after = "")
{
    const auto number = line_number(text, needle, after);
    const auto position = text.find(needle, text.find(after));
    const auto start = text.rfind('\n', position);
    const auto begin = start == std::string::npos ? 0 : start + 1;
    text.replace(begin, text.find('\n', position) - begin, replacement);
    return number;
}

template <typename Read>
std::string refusal(const std::string& what, Read read)
{
    try {
        read();
    } catch (const InputError& error) {
        std::cout << "inputs: " << what << " refused: " << error.what() << std::endl;
        return error.what();
    }
    FAIL(what << " read without error");
    return "";
}

std::string liberty_place(const std::filesystem::path& file, std::size_t line)
{
    return "kit Liberty " + file.string() + " line " + std::to_string(line) + ": ";
}

// Every file name in a folder
std::set<std::string> listing(const std::filesystem::path& folder)
{
    std::set<std::string> names;
    for (const auto& entry : std::filesystem::directory_iterator(folder))
        names.insert(entry.path().filename().string());
    return names;
}

}  // namespace

TEST_CASE("an input place is FILE:LINE, relative to the working folder inside it", "[inputs]")
{
    const auto here = std::filesystem::current_path();
    CHECK(input_place(here / "data" / "corners.toml", 9) == "data/corners.toml:9");
    CHECK(input_place(here / "data" / ".." / "data" / "corners.toml", 7, 5) == "data/corners.toml:7:5");
    CHECK(input_place("/nokit/corners.toml", 3, 4) == "/nokit/corners.toml:3:4");
    CHECK(input_place("corners.toml", 1) == "corners.toml:1");
    CHECK(toml_parse_message("corners.toml", 2, 11, "Error while parsing key-value pair: expected a comment") ==
          "corners.toml:2:11: garbled TOML, error while parsing key-value pair: expected a comment");
}

TEST_CASE("a garbled line of the committed index lists gives its file, line and column", "[inputs]")
{
    const Scratch scratch("inputs");
    const auto path = scratch / "index_lists.toml";
    std::string text = read_text(source_dir() / "data" / "index_lists.toml");

    SECTION("garbled TOML")
    {
        const std::string line = line_holding(text, "slews_ns = ");
        const auto number = replace_line(text, "slews_ns = ", line + " 2");
        write_text(path, text);
        const auto message = refusal("index lists", [&] { read_index_lists(path); });
        CHECK_THAT(message, ContainsSubstring(path.string() + ":" + std::to_string(number) + ":" +
                                              std::to_string(line.size() + 2) + ": garbled TOML"));
    }
    SECTION("a value that is not a number")
    {
        const auto number = replace_line(text, "loads_pf = ", "loads_pf = [0.0005, \"x\", 0.003]", "pin = \"B\"");
        write_text(path, text);
        const auto message = refusal("index lists", [&] { read_index_lists(path); });
        CHECK_THAT(message, ContainsSubstring(path.string() + ":" + std::to_string(number) +
                                              ": arc nand3_1 B to Y holds a value in loads_pf that is not a number"));
    }
    SECTION("a descending list")
    {
        const auto number = replace_line(text, "slews_ns = ", "slews_ns = [0.01, 0.2, 0.1]");
        write_text(path, text);
        const auto message = refusal("index lists", [&] { read_index_lists(path); });
        CHECK_THAT(message, ContainsSubstring(path.string() + ":" + std::to_string(number) +
                                              ": arc nand3_1 A to Y slews_ns is not ascending"));
    }
    SECTION("an arc without its cell")
    {
        const auto table = line_number(text, "[[arc]]");
        replace_line(text, "cell = ", "");
        write_text(path, text);
        const auto message = refusal("index lists", [&] { read_index_lists(path); });
        CHECK_THAT(message, ContainsSubstring(path.string() + ":" + std::to_string(table) + ": arc 1 has no cell"));
    }
    SECTION("the same text is read without error")
    {
        write_text(path, text);
        CHECK(read_index_lists(path).arcs.size() > 10);
    }
}

TEST_CASE("a garbled line of the stack studies' references gives its file, line and column", "[inputs]")
{
    const std::string source = "stack_studies.toml";
    std::string text = read_text(source_dir() / "data" / "stack_studies.toml");
    const auto model_line = line_number(text, "[lecture.model]");

    SECTION("garbled TOML")
    {
        const std::string line = line_holding(text, "eta = 0.1");
        const auto number = replace_line(text, "eta = 0.1", "eta = 0.1 0.2");
        const auto message = refusal("references", [&] { read_stack_references(text, source); });
        const auto column = line.find("0.1") + 5;
        CHECK_THAT(message, ContainsSubstring(source + ":" + std::to_string(number) + ":" + std::to_string(column) +
                                              ": garbled TOML"));
    }
    SECTION("a parameter that is not a number")
    {
        const auto number = replace_line(text, "eta = 0.1", "eta = \"0.1x\"");
        const auto message = refusal("references", [&] { read_stack_references(text, source); });
        CHECK_THAT(message, ContainsSubstring(source + ":" + std::to_string(number) +
                                              ": [lecture.model] gives eta as something other than a number"));
    }
    SECTION("a missing parameter is placed at its table")
    {
        const auto vt = text.find("vt = 0.3");
        REQUIRE(vt != std::string::npos);
        text.erase(vt, text.find('\n', vt) + 1 - vt);
        const auto message = refusal("references", [&] { read_stack_references(text, source); });
        CHECK_THAT(message, ContainsSubstring(source + ":" + std::to_string(model_line) +
                                              ": [lecture.model] gives no vt"));
    }
    SECTION("a parameter out of range is placed at its table")
    {
        replace_line(text, "vt = 0.3", "vt = 1.3");
        CHECK_THROWS_WITH(read_stack_references(text, source),
                          ContainsSubstring(source + ":" + std::to_string(model_line) + ": [lecture.model]: Vt must "
                                                                                         "lie between 0 and VDD"));
    }
    SECTION("a note that is not a string")
    {
        const auto number = replace_line(text, "\"000\" = \"", "\"000\" = 3", "[lecture.notes]");
        const auto message = refusal("references", [&] { read_stack_references(text, source); });
        CHECK_THAT(message, ContainsSubstring(source + ":" + std::to_string(number) +
                                              ": [lecture.notes] gives 000 as something other than a string"));
    }
    SECTION("a paper value that is not positive")
    {
        const auto number =
            replace_line(text, "gate_na = ", "gate_na = [[0.110, -0.228, 0.346], [0.283, 0.602, 0.922]]");
        const auto message = refusal("references", [&] { read_stack_references(text, source); });
        CHECK_THAT(message, ContainsSubstring(source + ":" + std::to_string(number) +
                                              ": [paper] gives paper.gate_na with a value that is not a positive"));
    }
    SECTION("the project's file is named as the user would type it")
    {
        const auto path = std::filesystem::current_path() / "data" / "stack_studies.toml";
        replace_line(text, "eta = 0.1", "eta = 0.1 0.2");
        const auto message = refusal("references", [&] { read_stack_references(text, path.string()); });
        CHECK(message.rfind("data/stack_studies.toml:", 0) == 0);
    }
}

TEST_CASE("a kit Liberty with braces in strings and comments is read whole", "[inputs]")
{
    const auto path = cases() / "small_kit.lib";
    const KitHeader header = read_kit_header(path);
    CHECK(header.time_unit == "1ns");
    CHECK(header.groups.size() == 4);
    CHECK(read_nom_voltage(path) == 1.8);

    const auto lists = read_kit_index_lists(path, "ugli_case__", case_cells);
    REQUIRE(lists.arcs.size() == 3);
    CHECK(lists.arcs[2].name() == "nand2_1 B to Y");
    CHECK(lists.arcs[2].slews_ns == std::vector<double>{0.01, 1.5});
}

TEST_CASE("a kit Liberty cut inside a cell group is refused with the line of the open group", "[inputs]")
{
    const auto path = cases() / "cut_in_cell.lib";
    const auto line = line_number(read_text(path), "pin (\"Y\")", "cell (\"ugli_case__nand2_1\")");
    const std::string expected = liberty_place(path, line) + "group pin is not closed by the end of the file";
    CHECK_THAT(refusal("header", [&] { read_kit_header(path); }), ContainsSubstring(expected));
    CHECK_THAT(refusal("index lists", [&] { read_kit_index_lists(path, "ugli_case__", case_cells); }),
               ContainsSubstring(expected));
}

TEST_CASE("a kit Liberty cut inside the header's first group is refused with its line", "[inputs]")
{
    const auto path = cases() / "cut_in_first_group.lib";
    const auto line = line_number(read_text(path), "operating_conditions (");
    CHECK_THAT(refusal("header", [&] { read_kit_header(path); }),
               ContainsSubstring(liberty_place(path, line) + "group operating_conditions is not closed"));
    CHECK_THAT(refusal("index lists", [&] { read_kit_index_lists(path, "ugli_case__", case_cells); }),
               ContainsSubstring(liberty_place(path, line) + "group operating_conditions is not closed"));
    CHECK_THAT(refusal("nom_voltage", [&] { read_nom_voltage(path); }),
               ContainsSubstring(liberty_place(path, line) + "group operating_conditions is not closed"));
}

TEST_CASE("a kit Liberty that is unbalanced after its header is refused", "[inputs]")
{
    const Scratch scratch("inputs");
    const auto path = scratch / "variant.lib";
    const std::string text = read_text(cases() / "small_kit.lib");
    const auto first_cell = text.find("    cell (");
    REQUIRE(first_cell != std::string::npos);
    const auto end_line = 1 + static_cast<std::size_t>(std::count(text.begin(), text.end(), '\n'));

    SECTION("a library group left open before any cell")
    {
        write_text(path, text.substr(0, first_cell));
        CHECK_THAT(refusal("header", [&] { read_kit_header(path); }),
                   ContainsSubstring(liberty_place(path, 2) + "group library is not closed"));
    }
    SECTION("a '}' that closes no group")
    {
        write_text(path, text + "}\n");
        CHECK_THAT(refusal("header", [&] { read_kit_header(path); }),
                   ContainsSubstring(liberty_place(path, end_line) + "'}' closes no group"));
    }
    SECTION("a comment left open at the end")
    {
        write_text(path, text + "/* the end }\n");
        CHECK_THAT(refusal("header", [&] { read_kit_header(path); }),
                   ContainsSubstring(liberty_place(path, end_line) + "the comment is not closed"));
    }
    SECTION("a string left open at the end")
    {
        write_text(path, text.substr(0, text.rfind('}')) + "comment : \"}\n");
        const auto line = line_number(read_text(path), "comment : \"}");
        CHECK_THAT(refusal("header", [&] { read_kit_header(path); }),
                   ContainsSubstring(liberty_place(path, line) + "the string is not closed"));
    }
    SECTION("a cell without its closing brace leaves the library open")
    {
        // A brace count cannot tell which group lost its brace, so the group left open at the end is named
        const auto inv_end = text.find("\n    }\n", first_cell);
        REQUIRE(inv_end != std::string::npos);
        write_text(path, text.substr(0, inv_end) + text.substr(inv_end + 6));
        CHECK_THAT(refusal("header", [&] { read_kit_header(path); }),
                   ContainsSubstring(liberty_place(path, 2) + "group library is not closed"));
    }
}

TEST_CASE("the group scan gives the same outcome in pieces of any size", "[inputs]")
{
    const std::string closed = read_text(cases() / "small_kit.lib");
    const std::string cut = read_text(cases() / "cut_in_cell.lib");
    std::string whole_message;
    try {
        liberty::check_groups_close(cut, "cut_in_cell.lib");
        FAIL("the cut case passed the scan");
    } catch (const InputError& error) {
        whole_message = error.what();
    }
    for (std::size_t size = 1; size <= 7; ++size) {
        INFO("pieces of " << size << " characters");
        liberty::GroupBalance balance("small_kit.lib");
        for (std::size_t start = 0; start < closed.size(); start += size)
            balance.read(std::string_view(closed).substr(start, size));
        CHECK_NOTHROW(balance.finish());

        liberty::GroupBalance cut_balance("cut_in_cell.lib");
        for (std::size_t start = 0; start < cut.size(); start += size)
            cut_balance.read(std::string_view(cut).substr(start, size));
        CHECK_THROWS_WITH(cut_balance.finish(), whole_message);
    }
    CHECK_NOTHROW(liberty::check_groups_close("a () { /*/ } */ }", "slash.lib"));
    CHECK_NOTHROW(liberty::check_groups_close("a (\"{\") { /* { */ b : \"}\"; }", "quoted.lib"));
    CHECK_THROWS_WITH(liberty::check_groups_close("a () {\n/* } */\n", "open.lib"),
                      "kit Liberty open.lib line 1: group a is not closed by the end of the file");
    CHECK_THROWS_WITH(liberty::check_groups_close("a () {\n b (1);\n c {\n", "nameless.lib"),
                      "kit Liberty nameless.lib line 3: a group is not closed by the end of the file");
    CHECK_THROWS_WITH(liberty::check_groups_close("a () {\n}\n}\n", "stray.lib"),
                      "kit Liberty stray.lib line 3: '}' closes no group");
}

TEST_CASE("the group scan of the kit's tt Liberty", "[inputs]")
{
    // Time the scan alone and the whole header read; the times are printed, never compared
    const auto start = std::chrono::steady_clock::now();
    std::ifstream in(kit_tt_liberty(), std::ios::binary);
    REQUIRE(in);
    liberty::GroupBalance balance(kit_tt_liberty());
    std::string piece(1 << 20, '\0');
    std::size_t bytes = 0;
    while (in) {
        in.read(piece.data(), static_cast<std::streamsize>(piece.size()));
        bytes += static_cast<std::size_t>(in.gcount());
        balance.read(std::string_view(piece.data(), static_cast<std::size_t>(in.gcount())));
    }
    CHECK_NOTHROW(balance.finish());
    const auto scanned = std::chrono::steady_clock::now();
    const KitHeader header = read_kit_header(kit_tt_liberty());
    const auto read = std::chrono::steady_clock::now();
    const auto milliseconds = [](auto from, auto to) {
        return std::chrono::duration<double, std::milli>(to - from).count();
    };
    std::cout << "inputs: group scan of " << bytes << " bytes of " << kit_tt_liberty().filename().string() << " took "
              << milliseconds(start, scanned) << " ms, read_kit_header took " << milliseconds(scanned, read) << " ms"
              << std::endl;
    CHECK(bytes > 12000000);
    CHECK(header.time_unit == "1ns");
}

TEST_CASE("write_atomically gives the operating system's reason and leaves nothing behind", "[inputs]")
{
    const Scratch scratch("inputs");
    const auto plain = scratch / "plain";
    write_text(plain, "a regular file\n");
    const auto message = [&] {
        try {
            write_atomically(plain / "out.txt", "text\n");
        } catch (const std::runtime_error& error) {
            std::cout << "inputs: write refused: " << error.what() << std::endl;
            return std::string(error.what());
        }
        FAIL("write under a regular file succeeded");
        return std::string();
    }();
    CHECK_THAT(message, ContainsSubstring("Not a directory"));
    CHECK_THAT(message, ContainsSubstring((plain / "out.txt").string()));
    CHECK(listing(scratch.root()) == std::set<std::string>{"plain"});
    CHECK(read_text(plain) == "a regular file\n");
}

TEST_CASE("two threads writing one path never share a temporary", "[inputs]")
{
    const Scratch scratch("inputs");
    const auto path = scratch / "shared.txt";
    const std::string first(65536, 'a');
    const std::string second(65536, 'b');
    std::atomic<int> failures{0};
    std::atomic<int> writes{0};
    const auto writer = [&](const std::string& content) {
        for (int count = 0; count < 200; ++count) {
            try {
                write_atomically(path, content);
                ++writes;
            } catch (const std::exception& error) {
                ++failures;
                std::cerr << "inputs: " << error.what() << std::endl;
            }
        }
    };
    std::thread one(writer, std::cref(first));
    std::thread two(writer, std::cref(second));
    one.join();
    two.join();
    std::cout << "inputs: " << writes << " writes, " << failures << " failures" << std::endl;
    CHECK(failures == 0);
    CHECK(writes == 400);
    const std::string content = read_text(path);
    CHECK((content == first || content == second));
    CHECK(listing(scratch.root()) == std::set<std::string>{"shared.txt"});
}

TEST_CASE("a failed deck is kept in the run folder or the write fails with the reason", "[inputs]")
{
    const Scratch scratch("inputs");
    keep_failed_deck(scratch / "run", "nand3_1_A1", "* deck\n.end\n");
    CHECK(read_text(scratch / "run" / "failed" / "nand3_1_A1.sp") == "* deck\n.end\n");

    const auto plain = scratch / "plain";
    write_text(plain, "a regular file\n");
    try {
        keep_failed_deck(plain / "run", "nand3_1_A1", "* deck\n.end\n");
        FAIL("a deck was written under a regular file");
    } catch (const std::runtime_error& error) {
        std::cout << "inputs: deck refused: " << error.what() << std::endl;
        CHECK_THAT(error.what(), ContainsSubstring("Not a directory"));
        CHECK_THAT(error.what(), ContainsSubstring("nand3_1_A1.sp"));
    }
    CHECK(read_text(plain) == "a regular file\n");
}
