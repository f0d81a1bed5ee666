// Checker figures for the corner report

#include "report/fresh_runs.h"

#include <cmath>
#include <fstream>
#include <map>
#include <sstream>

#include <nlohmann/json.hpp>

#include "base/error.h"
#include "report/text.h"

namespace ugli {

namespace {

using nlohmann::json;

json read_json(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw InputError("cannot read the checker's figures " + path);
    try {
        return json::parse(in);
    } catch (const json::exception& error) {
        throw InputError(path + " is not JSON: " + error.what());
    }
}

double finite(const json& item, const char* key)
{
    const double value = item.at(key).get<double>();
    if (!std::isfinite(value))
        throw InputError(std::string(key) + " is not a finite number");
    return value;
}

// The head that both files share, checked against the corner of the report
template <typename Figures>
void read_head(const json& data, const std::string& path, const std::string& corner, Figures& figures)
{
    figures.source = path;
    figures.command = data.at("command").get<std::string>();
    figures.corner = data.at("corner").get<std::string>();
    figures.library = data.at("library").get<std::string>();
    figures.passed = data.at("passed").get<bool>();
    if (figures.corner != corner)
        throw InputError(path + " holds the checker's figures of " + figures.corner + ", not of " + corner);
}

std::string percent(double fraction)
{
    return format("%+.2f", fraction * 100) + "%";
}

std::string picoseconds(double value)
{
    return format("%.4g", value);
}

// The worst entry of a kind, or what stands in its place
std::string worst_text(const CheckedTable* worst)
{
    if (!worst)
        return "none checked";
    return worst->table + " " + worst->arc + " at " + picoseconds(worst->slew_ps) + " ps and " +
           format("%.4g", worst->load_ff) + " fF: " + picoseconds(worst->written_ps) + " ps written, " +
           picoseconds(worst->checker_ps) + " ps simulated (" + percent(worst->relative) + ", " +
           format("%.2f", worst->usage()) + " of the limit)";
}

}  // namespace

CheckedTiming read_checked_timing(const std::string& path, const std::string& corner)
{
    const json data = read_json(path);
    CheckedTiming figures;
    try {
        read_head(data, path, corner, figures);
        for (const auto& item : data.at("tables")) {
            CheckedTable table;
            table.kind = item.at("kind").get<std::string>();
            if (table.kind != "entries" && table.kind != "unseen")
                throw InputError("a table of kind " + table.kind + ", where entries or unseen is expected");
            table.cell = item.at("cell").get<std::string>();
            table.arc = item.at("arc").get<std::string>();
            table.table = item.at("table").get<std::string>();
            table.count = item.at("count").get<int>();
            table.failed = item.at("failed").get<int>();
            const json& worst = item.at("worst");
            table.slew_ps = finite(worst, "slew_ps");
            table.load_ff = finite(worst, "load_ff");
            table.external_ff = finite(worst, "external_ff");
            table.state = worst.at("state").get<std::string>();
            table.written_ps = finite(worst, "written_ps");
            table.checker_ps = finite(worst, "checker_ps");
            table.error_ps = finite(worst, "error_ps");
            table.relative = finite(worst, "relative");
            table.limit_ps = finite(worst, "limit_ps");
            table.passed = worst.at("passed").get<bool>();
            if (table.count <= 0 || table.failed < 0 || table.failed > table.count || !(table.limit_ps > 0))
                throw InputError(table.cell + " " + table.arc + " " + table.table + " has counts " +
                                 std::to_string(table.failed) + " of " + std::to_string(table.count) +
                                 " or a limit that cannot be");
            figures.tables.push_back(table);
        }
    } catch (const json::exception& error) {
        throw InputError(path + " lacks a figure of the checker: " + error.what());
    } catch (const InputError& error) {
        throw InputError(path + ": " + error.what());
    }
    if (figures.tables.empty())
        throw InputError(path + " holds no table");
    return figures;
}

CheckedPaths read_checked_paths(const std::string& path, const std::string& corner)
{
    const json data = read_json(path);
    CheckedPaths figures;
    try {
        read_head(data, path, corner, figures);
        figures.netlist = data.at("netlist").get<std::string>();
        for (const auto& item : data.at("paths")) {
            TimedPath timed;
            timed.name = item.at("name").get<std::string>();
            timed.start = item.at("start").get<std::string>();
            timed.end = item.at("end").get<std::string>();
            timed.input_edge = item.at("input_edge").get<std::string>();
            timed.output_edge = item.at("output_edge").get<std::string>();
            timed.cells = item.at("cells").get<std::vector<std::string>>();
            timed.slew_ps = finite(item, "slew_ps");
            timed.sta_ps = finite(item, "sta_ps");
            timed.ngspice_ps = finite(item, "ngspice_ps");
            timed.relative = finite(item, "relative");
            timed.passed = item.at("passed").get<bool>();
            timed.listed_miss = item.at("listed_miss").get<bool>();
            figures.paths.push_back(timed);
        }
    } catch (const json::exception& error) {
        throw InputError(path + " lacks a figure of the checker: " + error.what());
    } catch (const InputError& error) {
        throw InputError(path + ": " + error.what());
    }
    if (figures.paths.empty())
        throw InputError(path + " holds no path");
    return figures;
}

const CheckedTable* worst_table(const std::vector<const CheckedTable*>& rows)
{
    const CheckedTable* worst = nullptr;
    for (const CheckedTable* row : rows)
        if (!worst || row->usage() > worst->usage() ||
            (row->usage() == worst->usage() && std::fabs(row->relative) > std::fabs(worst->relative)))
            worst = row;
    return worst;
}

std::string fresh_runs_section(const CheckedTiming* timing, const CheckedPaths* paths)
{
    std::ostringstream out;
    out << "### Against fresh runs\n\n";

    // Grid entries and unseen points
    if (!timing) {
        out << "This report was written without the checker's figures, so it gives no error against fresh runs. "
               "`make sample` runs the checker and writes the report with them.\n\n";
    } else {
        out << "The checker re-simulated every delay and transition entry of every table in every side state that "
               "sensitises the arc, and the unseen points of `tests/cases/unseen/points.toml`, interpolated as "
               "OpenSTA does. Each must lie within 5% or 2 ps, whichever is larger. The worst entry of a cell is "
               "the one with the largest error over its limit. The run was `"
            << timing->command << "`, and it " << (timing->passed ? "passed" : "failed") << ".\n\n";
        std::map<std::string, std::map<std::string, std::vector<const CheckedTable*>>> by_cell;
        for (const auto& table : timing->tables)
            by_cell[table.cell][table.kind].push_back(&table);
        out << "| cell | entries | failed | worst entry | unseen entries | failed | worst unseen entry |\n";
        out << "|---|---|---|---|---|---|---|\n";
        std::map<std::string, std::vector<const CheckedTable*>> corner;
        for (const auto& [cell, kinds] : by_cell) {
            out << "| " << cell << " | ";
            for (const std::string kind : {"entries", "unseen"}) {
                auto found = kinds.find(kind);
                const std::vector<const CheckedTable*> rows =
                    found == kinds.end() ? std::vector<const CheckedTable*>() : found->second;
                int count = 0, failed = 0;
                for (const auto* row : rows) {
                    count += row->count;
                    failed += row->failed;
                    corner[kind].push_back(row);
                }
                out << count << " | " << failed << " | " << worst_text(worst_table(rows)) << " |";
                if (kind == "entries")
                    out << " ";
            }
            out << "\n";
        }
        out << "\n";
        for (const std::string kind : {"entries", "unseen"}) {
            const CheckedTable* worst = worst_table(corner[kind]);
            out << "The worst " << (kind == "entries" ? "grid entry" : "unseen point") << " of "
                << timing->corner << " is ";
            out << (worst ? worst->cell + " " + worst_text(worst) : std::string("none, because none was checked"))
                << ".\n\n";
        }
    }

    // Timed paths
    if (!paths) {
        out << "This report was written without the timed paths. `make paths` runs them.\n\n";
    } else {
        out << "Each timed path of `tests/cases/paths/paths.toml` runs through the mapped test design `"
            << paths->netlist << "`. OpenSTA times it with the written Liberty, and one ngspice transient of "
               "the same gate netlist built from the extracted cell netlists gives input 50% to output 50%. "
               "Each must agree within 10%, and an edge that misses while a miss:path row of signoff/pending names it "
               "is a listed miss. The run was `"
            << paths->command << "`, and it " << (paths->passed ? "passed" : "failed") << ".\n\n";
        out << "| path | cells | input | output | input slew (ps) | OpenSTA (ps) | ngspice (ps) | error | status |\n";
        out << "|---|---|---|---|---|---|---|---|---|\n";
        for (const auto& path : paths->paths)
            out << "| " << path.name << " | " << join(path.cells, ", ") << " | " << path.start << " "
                << path.input_edge << " | " << path.end << " " << path.output_edge << " | "
                << picoseconds(path.slew_ps) << " | " << picoseconds(path.sta_ps) << " | "
                << picoseconds(path.ngspice_ps) << " | " << percent(path.relative) << " | "
                << (path.passed ? "pass" : path.listed_miss ? "listed miss" : "FAIL") << " |\n";
        out << "\n";
    }
    return out.str();
}

}  // namespace ugli
