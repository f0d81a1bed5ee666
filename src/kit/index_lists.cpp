// Index lists of the data arcs
#include "kit/index_lists.h"

#include <algorithm>
#include <cctype>
#include <charconv>
#include <cmath>
#include <fstream>
#include <map>
#include <optional>
#include <set>
#include <sstream>

#include <toml++/toml.hpp>

#include "io/output.h"
#include "kit/liberty_statements.h"

namespace ugli {

namespace {

using liberty::lower;
using liberty::parse_number;
using liberty::parse_number_list;
using liberty::Statement;
using liberty::trim;
using liberty::unquote;

// Identifiers of a Liberty expression, for example TE_B in "(TE_B)"
std::vector<std::string> expression_pins(const std::string& expression)
{
    std::vector<std::string> pins;
    std::size_t position = 0;
    while (position < expression.size()) {
        const auto c = static_cast<unsigned char>(expression[position]);
        if (!std::isalpha(c) && c != '_') {
            ++position;
            continue;
        }
        const auto start = position;
        while (position < expression.size() &&
               (std::isalnum(static_cast<unsigned char>(expression[position])) || expression[position] == '_'))
            ++position;
        pins.push_back(expression.substr(start, position - start));
    }
    return pins;
}

// The kit's Liberty held in memory, parsed one group at a time
class LibertyFile {
public:
    explicit LibertyFile(const std::filesystem::path& path) : parser_(read(path), path)
    {
        liberty::check_groups_close(parser_.text(), path);
    }

    [[noreturn]] void fail(std::size_t position, const std::string& what) const { parser_.fail(position, what); }

    // The library group up to its first cell, left open
    Statement header() { return parser_.library(find_statement("cell", 0)); }

    // The whole group of a named cell; throws when it is missing or appears twice
    Statement cell(const std::string& name)
    {
        const std::string& text = parser_.text();
        const auto found = find_cell(name, 0);
        if (found == std::string::npos)
            throw InputError("kit Liberty " + parser_.file().string() + " has no cell " + name);
        const auto again = find_cell(name, text.find(name, found) + name.size());
        if (again != std::string::npos)
            fail(again, "cell " + name + " appears a second time");
        Statement cell = parser_.statement_at(found);
        if (!cell.group)
            fail(found, "cell " + name + " is not a group");
        return cell;
    }

private:
    static std::string read(const std::filesystem::path& path)
    {
        std::ifstream in(path, std::ios::binary);
        if (!in)
            throw InputError("cannot read kit Liberty " + path.string());
        std::ostringstream text;
        text << in.rdbuf();
        return text.str();
    }

    // Offset of the next statement with the given name, such as "cell (", at the start of a line
    std::size_t find_statement(const std::string& name, std::size_t from) const
    {
        const std::string& text = parser_.text();
        for (auto position = text.find(name, from); position != std::string::npos;
             position = text.find(name, position + 1)) {
            auto before = position;
            while (before > 0 && (text[before - 1] == ' ' || text[before - 1] == '\t'))
                --before;
            if (before > 0 && text[before - 1] != '\n')
                continue;
            auto after = position + name.size();
            while (after < text.size() && std::isspace(static_cast<unsigned char>(text[after])))
                ++after;
            if (after < text.size() && text[after] == '(')
                return position;
        }
        return std::string::npos;
    }

    // Offset of "cell" in cell ("name") or cell (name)
    std::size_t find_cell(const std::string& name, std::size_t from) const
    {
        const std::string& text = parser_.text();
        for (auto position = text.find(name, from); position != std::string::npos;
             position = text.find(name, position + 1)) {
            const auto end = position + name.size();
            if (end >= text.size() || (text[end] != '"' && text[end] != ')' && !std::isspace(static_cast<unsigned char>(text[end]))))
                continue;
            auto before = position;
            if (before > 0 && text[before - 1] == '"')
                --before;
            while (before > 0 && std::isspace(static_cast<unsigned char>(text[before - 1])))
                --before;
            if (before == 0 || text[before - 1] != '(')
                continue;
            --before;
            while (before > 0 && std::isspace(static_cast<unsigned char>(text[before - 1])))
                --before;
            if (before < 4 || text.compare(before - 4, 4, "cell") != 0)
                continue;
            const auto start = before - 4;
            if (start > 0 && (std::isalnum(static_cast<unsigned char>(text[start - 1])) || text[start - 1] == '_'))
                continue;
            return start;
        }
        return std::string::npos;
    }

    liberty::StatementParser parser_;
};

// Reads the lists of one arc with messages that name the file, cell and arc
class ArcReader {
public:
    ArcReader(const LibertyFile& file, const std::map<std::string, const Statement*>& templates,
              const std::string& where)
        : file_(file), templates_(templates), where_(where) {}

    [[noreturn]] void fail(const Statement& statement, const std::string& what) const
    {
        file_.fail(statement.begin, where_ + ": " + what);
    }

    const Statement& only(const Statement& group, const std::string& name, const std::string& owner) const
    {
        const auto found = group.all(name);
        if (found.empty())
            fail(group, owner + " has no " + name);
        if (found.size() > 1)
            fail(*found[1], owner + " has more than one " + name);
        return *found.front();
    }

    // A quoted list of ascending positive numbers
    std::vector<double> index(const Statement& table, const std::string& name) const
    {
        const Statement& statement = only(table, name, table.name);
        const std::string owner = table.name + " " + name;
        const auto& text = statement.arguments;
        if (text.size() < 2 || text.front() != '"' || text.back() != '"' ||
            text.find('"', 1) != text.size() - 1)
            fail(statement, owner + " is not one quoted list: (" + text + ")");
        const std::string list = text.substr(1, text.size() - 2);
        std::vector<double> values;
        std::string item;
        if (!parse_number_list(list, values, item))
            fail(statement, owner + " holds a value that is not a number: \"" + item + "\"");
        for (std::size_t i = 1; i < values.size(); ++i)
            if (!(values[i] > values[i - 1]))
                fail(statement, owner + " is not ascending: \"" + list + "\"");
        if (!(values.front() > 0))
            fail(statement, owner + " starts at " + number_text(values.front()) + ", not above 0");
        return values;
    }

    // The table's template must put the slew on index_1 and the load on index_2
    void check_template(const Statement& table) const
    {
        const std::string name = unquote(table.arguments);
        const auto found = templates_.find(name);
        if (found == templates_.end())
            fail(table, table.name + " names no lu_table_template of the library: \"" + name + "\"");
        const auto variable = [&](const std::string& key) {
            const auto values = found->second->all(key);
            return values.size() == 1 ? values.front()->value : std::string();
        };
        if (variable("variable_1") != "input_net_transition" ||
            variable("variable_2") != "total_output_net_capacitance")
            fail(table, "template " + name + " is not indexed by input_net_transition and "
                                            "total_output_net_capacitance");
    }

private:
    const LibertyFile& file_;
    const std::map<std::string, const Statement*>& templates_;
    std::string where_;
};

[[noreturn]] void fail_committed(const std::filesystem::path& file, const toml::node& node, const std::string& what)
{
    throw InputError(input_place(file, node.source().begin.line) + ": " + what);
}

std::vector<double> committed_list(const toml::table& table, const std::string& key,
                                   const std::filesystem::path& file, const std::string& where, bool may_be_empty)
{
    const auto* node = table.get(key);
    if (!node)
        fail_committed(file, table, where + " has no list " + key);
    const auto* array = node->as_array();
    if (!array)
        fail_committed(file, *node, where + " has no list " + key);
    if (array->empty() && !may_be_empty)
        fail_committed(file, *node, where + " has an empty list " + key);
    std::vector<double> values;
    for (const auto& item : *array) {
        const auto value = item.value<double>();
        if (!value || !std::isfinite(*value))
            fail_committed(file, item, where + " holds a value in " + key + " that is not a number");
        if (!values.empty() && !(*value > values.back()))
            fail_committed(file, item, where + " " + key + " is not ascending");
        values.push_back(*value);
    }
    return values;
}

void check_added(const toml::table& table, const std::string& key, const std::vector<double>& added,
                 const std::vector<double>& list, const std::filesystem::path& file, const std::string& where)
{
    for (const double value : added)
        if (!std::binary_search(list.begin(), list.end(), value))
            fail_committed(file, *table.get(key),
                           where + " records the added point " + number_text(value) + ", which its list lacks");
}

}  // namespace

std::string number_text(double value)
{
    char buffer[400];
    const auto [end, error] = std::to_chars(buffer, buffer + sizeof buffer, value, std::chars_format::fixed);
    if (error != std::errc())
        throw std::runtime_error("cannot print the number " + std::to_string(value));
    std::string text(buffer, end);
    if (text.find('.') == std::string::npos)
        text += ".0";
    return text;
}

std::string list_text(const std::vector<double>& values)
{
    std::string text = "[";
    for (std::size_t i = 0; i < values.size(); ++i)
        text += (i ? ", " : "") + number_text(values[i]);
    return text + "]";
}

std::string quoted_string(const std::string& text)
{
    std::string quoted = "\"";
    for (const char c : text) {
        if (c == '"' || c == '\\')
            quoted += '\\';
        quoted += c;
    }
    return quoted + "\"";
}

std::string ArcIndex::name() const
{
    return cell + " " + pin + " to " + output;
}

std::vector<double> ArcIndex::external_loads_pf() const
{
    std::vector<double> loads;
    for (const double load : loads_pf) {
        const double external = load - kit_z_pf;
        if (!(external > 0))
            throw InputError("arc " + name() + ": the load index " + number_text(load) + " pF less the kit's Z " +
                             number_text(kit_z_pf) + " pF leaves no external load");
        loads.push_back(external);
    }
    return loads;
}

std::vector<double> ArcIndex::written_loads_pf(double written_z_pf) const
{
    if (!std::isfinite(written_z_pf) || written_z_pf < 0)
        throw std::invalid_argument("arc " + name() + ": written Z " + number_text(written_z_pf) + " pF");
    if (!three_state() && written_z_pf != 0)
        throw std::invalid_argument("arc " + name() + " has a static output, which carries no written Z");
    auto loads = external_loads_pf();
    for (auto& load : loads)
        load += written_z_pf;
    return loads;
}

const ArcIndex& IndexLists::arc(const std::string& cell, const std::string& pin) const
{
    for (const auto& arc : arcs)
        if (arc.cell == cell && arc.pin == pin)
            return arc;
    throw InputError("index lists " + source.string() + " have no arc from " + cell + " pin " + pin +
                     " (make index-lists writes them)");
}

std::vector<std::string> data_pins(const Cell& cell)
{
    std::set<std::string> enables;
    for (const auto& pin : expression_pins(cell.three_state)) {
        if (std::find(cell.inputs.begin(), cell.inputs.end(), pin) == cell.inputs.end())
            throw InputError("cell " + cell.name + ": three_state \"" + cell.three_state + "\" names " + pin +
                             ", which is not an input");
        enables.insert(pin);
    }
    if (cell.is_three_state() && enables.empty())
        throw InputError("cell " + cell.name + ": three_state \"" + cell.three_state + "\" names no enable pin");

    std::vector<std::string> pins;
    for (const auto& input : cell.inputs)
        if (!enables.count(input))
            pins.push_back(input);
    return pins;
}

IndexLists read_kit_index_lists(const std::filesystem::path& kit_liberty, const std::string& prefix,
                                const std::vector<Cell>& cells)
{
    LibertyFile file(kit_liberty);
    IndexLists lists;
    lists.source = kit_liberty;
    lists.kit_liberty = portable_path(kit_liberty, default_pdk_root());

    // Check the units and collect the table templates
    const Statement library = file.header();
    const auto time_units = library.all("time_unit");
    if (time_units.size() != 1 || time_units.front()->value != "1ns")
        file.fail(library.begin, "the time unit must be 1ns, as the slews are read in ns");
    const auto load_units = library.all("capacitive_load_unit");
    const auto comma = load_units.size() == 1 ? load_units.front()->arguments.find(',') : std::string::npos;
    double load_scale = 0;
    if (comma == std::string::npos || !parse_number(trim(load_units.front()->arguments.substr(0, comma)), load_scale) ||
        load_scale != 1 || lower(unquote(trim(load_units.front()->arguments.substr(comma + 1)))) != "pf")
        file.fail(library.begin, "the capacitive load unit must be (1, pf), as the loads are read in pF");
    std::map<std::string, const Statement*> templates;
    for (const auto* group : library.all("lu_table_template"))
        templates[unquote(group->arguments)] = group;

    for (const auto& cell : cells) {
        const Statement group = file.cell(prefix + cell.name);
        const std::string cell_where = "cell " + cell.name;

        // Find the output pin and, for a three-state output, its capacitance
        const Statement* output = nullptr;
        for (const auto* pin : group.all("pin"))
            if (unquote(pin->arguments) == cell.output)
                output = pin;
        if (!output)
            file.fail(group.begin, cell_where + " has no pin " + cell.output);
        double kit_z = 0;
        if (cell.is_three_state()) {
            const auto capacitances = output->all("capacitance");
            if (capacitances.size() != 1 || !parse_number(capacitances.front()->value, kit_z) || !(kit_z > 0))
                file.fail(output->begin, cell_where + " pin " + cell.output +
                                             " has no positive capacitance, which a three-state output needs");
        }

        for (const auto& pin : data_pins(cell)) {
            ArcIndex arc;
            arc.cell = cell.name;
            arc.pin = pin;
            arc.output = cell.output;
            arc.kit_z_pf = kit_z;
            const ArcReader reader(file, templates, cell_where + ", arc " + arc.pin + " to " + arc.output);

            // Find the pin's combinational timing group. A group without timing_type is combinational,
            // as Liberty defines it.
            const Statement* timing = nullptr;
            for (const auto* candidate : output->all("timing")) {
                const auto related = candidate->all("related_pin");
                if (related.size() != 1)
                    reader.fail(*candidate, "a timing group of pin " + cell.output + " has no single related_pin");
                const auto pins = expression_pins(related.front()->value);
                if (std::find(pins.begin(), pins.end(), pin) == pins.end())
                    continue;
                const auto types = candidate->all("timing_type");
                if (!types.empty() && types.front()->value != "combinational")
                    continue;
                if (timing)
                    reader.fail(*candidate, "more than one combinational timing group");
                timing = candidate;
            }
            if (!timing)
                reader.fail(*output, "no combinational timing group");

            // Read the lists of the four tables, which must agree
            std::string first;
            for (const auto& name : nldm_tables) {
                const Statement& table = reader.only(*timing, name, "the timing group");
                reader.check_template(table);
                const auto slews = reader.index(table, "index_1");
                const auto loads = reader.index(table, "index_2");
                if (first.empty()) {
                    first = name;
                    arc.slews_ns = slews;
                    arc.loads_pf = loads;
                    continue;
                }
                if (slews != arc.slews_ns)
                    reader.fail(table, name + " index_1 differs from " + first + " index_1");
                if (loads != arc.loads_pf)
                    reader.fail(table, name + " index_2 differs from " + first + " index_2");
            }
            if (!(arc.loads_pf.front() - kit_z > 0))
                reader.fail(*timing, "the first load " + number_text(arc.loads_pf.front()) + " pF less the kit's Z " +
                                         number_text(kit_z) + " pF leaves no external load");
            lists.arcs.push_back(arc);
        }
    }
    return lists;
}

IndexLists read_index_lists(const std::filesystem::path& committed)
{
    if (!std::filesystem::is_regular_file(committed))
        throw InputError("missing index lists " + committed.string() + " (make index-lists writes them)");
    toml::table document;
    try {
        document = toml::parse_file(committed.string());
    } catch (const toml::parse_error& error) {
        const auto& begin = error.source().begin;
        throw InputError(toml_parse_message(committed, begin.line, begin.column, error.description()));
    }

    IndexLists lists;
    lists.source = committed;
    const auto kit_liberty = document["kit_liberty"].value<std::string>();
    if (!kit_liberty) {
        const auto* node = document.get("kit_liberty");
        fail_committed(committed, node ? *node : document, "the index lists name no kit_liberty");
    }
    lists.kit_liberty = *kit_liberty;
    const auto* arcs_node = document.get("arc");
    const auto* arcs = arcs_node ? arcs_node->as_array() : nullptr;
    if (!arcs || arcs->empty())
        fail_committed(committed, arcs_node ? *arcs_node : document, "the index lists hold no [[arc]] table");

    for (std::size_t number = 0; number < arcs->size(); ++number) {
        const auto& node = (*arcs)[number];
        const auto* table = node.as_table();
        if (!table)
            fail_committed(committed, node, "arc " + std::to_string(number + 1) + " is not a table");

        // Name the arc first, so that every later message can
        ArcIndex arc;
        std::string where = "arc " + std::to_string(number + 1);
        for (const auto& [key, field] : {std::pair{std::string("cell"), &arc.cell},
                                         std::pair{std::string("pin"), &arc.pin},
                                         std::pair{std::string("output"), &arc.output}}) {
            const auto* found = table->get(key);
            const auto value = found ? found->value<std::string>() : std::nullopt;
            if (!value || value->empty())
                fail_committed(committed, found ? *found : *table, where + " has no " + key);
            *field = *value;
        }
        where = "arc " + arc.name();
        for (const auto& earlier : lists.arcs)
            if (earlier.cell == arc.cell && earlier.pin == arc.pin)
                fail_committed(committed, *table, where + " appears twice");

        // Read the lists and the kit's Z
        arc.slews_ns = committed_list(*table, "slews_ns", committed, where, false);
        arc.loads_pf = committed_list(*table, "loads_pf", committed, where, false);
        arc.added_slews_ns = committed_list(*table, "added_slews_ns", committed, where, true);
        arc.added_loads_pf = committed_list(*table, "added_loads_pf", committed, where, true);
        if (!(arc.slews_ns.front() > 0))
            fail_committed(committed, *table->get("slews_ns"), where + " slews_ns does not start above 0");
        if (const auto* kit_z_node = table->get("kit_z_pf")) {
            const auto kit_z = kit_z_node->value<double>();
            if (!kit_z || !(*kit_z > 0) || !std::isfinite(*kit_z))
                fail_committed(committed, *kit_z_node, where + " has a kit_z_pf that is not a positive number");
            arc.kit_z_pf = *kit_z;
        }
        check_added(*table, "added_slews_ns", arc.added_slews_ns, arc.slews_ns, committed, where + " slews_ns");
        check_added(*table, "added_loads_pf", arc.added_loads_pf, arc.loads_pf, committed, where + " loads_pf");
        try {
            arc.external_loads_pf();
        } catch (const InputError& error) {
            fail_committed(committed, *table, error.what());
        }
        lists.arcs.push_back(arc);
    }
    return lists;
}

void write_index_lists(const IndexLists& lists, const std::filesystem::path& out, const std::string& command)
{
    std::ostringstream text;
    text << "# Generated file, written by " << command << "\n"
         << "# from the kit's Liberty " << lists.kit_liberty << ".\n";
    if (!lists.refinement.empty())
        text << "# The added points are those of the grid refinement in " << lists.refinement << ".\n";
    text << "# Do not edit it. Run the command again to regenerate it.\n"
         << "# Slews are in ns and loads in pF. The loads are the kit's total output net capacitance,\n"
         << "# which on a three-state arc includes the output's own kit_z_pf.\n"
         << "\n"
         << "kit_liberty = " << quoted_string(lists.kit_liberty) << "\n";
    for (const auto& arc : lists.arcs) {
        text << "\n[[arc]]\n"
             << "cell = " << quoted_string(arc.cell) << "\n"
             << "pin = " << quoted_string(arc.pin) << "\n"
             << "output = " << quoted_string(arc.output) << "\n"
             << "slews_ns = " << list_text(arc.slews_ns) << "\n"
             << "loads_pf = " << list_text(arc.loads_pf) << "\n";
        if (arc.three_state())
            text << "kit_z_pf = " << number_text(arc.kit_z_pf) << "\n";
        text << "added_slews_ns = " << list_text(arc.added_slews_ns) << "\n"
             << "added_loads_pf = " << list_text(arc.added_loads_pf) << "\n";
    }

    // Replace the file in one step, so that a failed write leaves the old lists
    write_atomically(out, text.str());
}

IndexLists add_points(IndexLists lists, const std::vector<std::string>& refinements)
{
    for (const auto& refinement : refinements) {
        const std::string where = "index point " + refinement;

        // Split CELL:PIN:AXIS:VALUE
        std::vector<std::string> fields;
        std::stringstream stream(refinement);
        std::string field;
        while (std::getline(stream, field, ':'))
            fields.push_back(field);
        if (fields.size() != 4 || refinement.back() == ':')
            throw InputError(where + " is not CELL:PIN:slew:VALUE or CELL:PIN:load:VALUE");
        double value = 0;
        if (!parse_number(fields[3], value))
            throw InputError(where + ": \"" + fields[3] + "\" is not a number");

        // Find the arc and the axis
        ArcIndex* arc = nullptr;
        for (auto& candidate : lists.arcs)
            if (candidate.cell == fields[0] && candidate.pin == fields[1])
                arc = &candidate;
        if (!arc)
            throw InputError(where + " names no arc: " + fields[0] + " pin " + fields[1] + " is not a data arc");
        std::vector<double>* list = nullptr;
        std::vector<double>* added = nullptr;
        if (fields[2] == "slew") {
            list = &arc->slews_ns;
            added = &arc->added_slews_ns;
        } else if (fields[2] == "load") {
            list = &arc->loads_pf;
            added = &arc->added_loads_pf;
        } else {
            throw InputError(where + " names the axis \"" + fields[2] + "\", which is neither slew nor load");
        }

        // Insert a point strictly inside the list
        if (!(value > list->front() && value < list->back()))
            throw InputError(where + " lies outside the list's range " + number_text(list->front()) + " to " +
                             number_text(list->back()));
        const auto position = std::lower_bound(list->begin(), list->end(), value);
        if (*position == value)
            throw InputError(where + " is already in the list");
        list->insert(position, value);
        added->insert(std::lower_bound(added->begin(), added->end(), value), value);
    }
    return lists;
}

}  // namespace ugli
