// Grid refinement of the index lists
#include "kit/refinement.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

#include <nlohmann/json.hpp>
#include <toml++/toml.hpp>

#include "base/error.h"
#include "base/paths.h"
#include "io/output.h"

namespace ugli {

namespace {

using nlohmann::json;

// Index i of the interval axis[i] to axis[i + 1] that holds the value
std::size_t interval(const std::vector<double>& axis, double value, const std::string& name)
{
    if (axis.size() < 2)
        throw InputError(name + " has " + std::to_string(axis.size()) + " values, and a lookup needs two or more");
    for (std::size_t i = 1; i < axis.size(); ++i)
        if (!(axis[i] > axis[i - 1]))
            throw InputError(name + " is not ascending: " + list_text(axis));
    if (!(value >= axis.front() && value <= axis.back())) {
        const std::string shown = std::isfinite(value) ? number_text(value) : "a value that is not a number";
        throw InputError(shown + " lies outside " + name + " (" + number_text(axis.front()) + " to " +
                         number_text(axis.back()) + "), and a table is never extrapolated");
    }

    // The last point belongs to the last interval, as in OpenSTA's axis search
    const auto upper = std::upper_bound(axis.begin(), axis.end(), value);
    return std::min(static_cast<std::size_t>(upper - axis.begin()) - 1, axis.size() - 2);
}

void check_tables(const ArcTables& tables, const std::string& what)
{
    for (std::size_t table = 0; table < nldm_tables.size(); ++table)
        if (tables.values[table].size() != tables.slews_ns.size() * tables.loads_pf.size())
            throw std::logic_error(what + " " + nldm_tables[table] + " holds " +
                                   std::to_string(tables.values[table].size()) + " values for " +
                                   std::to_string(tables.slews_ns.size()) + " slews and " +
                                   std::to_string(tables.loads_pf.size()) + " loads");
}

// Give the missing intervals of one axis their points, the worst first while the list has room
void take_missing(const std::string& axis, std::size_t list_size, const std::vector<double>& centres,
                  const std::vector<std::vector<MidpointFigure>>& figures, std::size_t limit,
                  RefinementDecision& decision)
{
    std::vector<RefinedPoint> missing;
    for (std::size_t interval = 0; interval < figures.size(); ++interval) {
        const auto& worst = worst_figure(figures[interval]);
        if (worst.misses())
            missing.push_back(RefinedPoint{axis, centres[interval], 0, worst});
    }
    std::stable_sort(missing.begin(), missing.end(), [](const RefinedPoint& left, const RefinedPoint& right) {
        return left.figure.bound_share() > right.figure.bound_share();
    });
    const std::size_t room = limit > list_size ? limit - list_size : 0;
    std::vector<RefinedPoint> taken;
    for (std::size_t index = 0; index < missing.size(); ++index) {
        if (index < room)
            taken.push_back(missing[index]);
        else
            decision.left.push_back(missing[index].figure);
    }
    std::sort(taken.begin(), taken.end(),
              [](const RefinedPoint& left, const RefinedPoint& right) { return left.value < right.value; });
    decision.added.insert(decision.added.end(), taken.begin(), taken.end());
}

// Figures are written to 0.1 fs and 0.01%, which is all that a reader needs
double rounded(double value, double per_unit)
{
    return std::round(value * per_unit) / per_unit;
}

json figure_json(const MidpointFigure& figure)
{
    return {{"table", figure.table},
            {"slew_ns", figure.slew_ns},
            {"load_pf", figure.load_pf},
            {"interpolated_s", figure.interpolated_s},
            {"simulated_s", figure.simulated_s},
            {"error_pct", figure.error_pct()}};
}

MidpointFigure figure_from_json(const json& node)
{
    MidpointFigure figure;
    figure.table = node.at("table").get<std::string>();
    figure.slew_ns = node.at("slew_ns").get<double>();
    figure.load_pf = node.at("load_pf").get<double>();
    figure.interpolated_s = node.at("interpolated_s").get<double>();
    figure.simulated_s = node.at("simulated_s").get<double>();
    if (std::find(nldm_tables.begin(), nldm_tables.end(), figure.table) == nldm_tables.end())
        throw std::runtime_error("a figure of the table \"" + figure.table + "\", which is not an NLDM table");
    return figure;
}

json point_json(const RefinedPoint& point)
{
    return {{"axis", point.axis}, {"value", point.value}, {"pass", point.pass}, {"figure", figure_json(point.figure)}};
}

RefinedPoint point_from_json(const json& node)
{
    RefinedPoint point;
    point.axis = node.at("axis").get<std::string>();
    point.value = node.at("value").get<double>();
    point.pass = node.at("pass").get<int>();
    point.figure = figure_from_json(node.at("figure"));
    if (point.axis != "slew" && point.axis != "load")
        throw std::runtime_error("a point on the axis \"" + point.axis + "\", which is neither slew nor load");
    return point;
}

std::string figure_toml(const MidpointFigure& figure)
{
    return "table = " + quoted_string(figure.table) + "\n" + "slew_ns = " + number_text(figure.slew_ns) + "\n" +
           "load_pf = " + number_text(figure.load_pf) + "\n" +
           "interpolated_ps = " + number_text(rounded(figure.interpolated_s * 1e12, 1e4)) + "\n" +
           "simulated_ps = " + number_text(rounded(figure.simulated_s * 1e12, 1e4)) + "\n" +
           "error_pct = " + number_text(rounded(figure.error_pct(), 100)) + "\n";
}

// Reads data/refinement.toml with messages that name the file and the line
class RefinementReader {
public:
    explicit RefinementReader(const std::filesystem::path& file) : file_(file) {}

    [[noreturn]] void fail(const toml::node& node, const std::string& what) const
    {
        throw InputError(input_place(file_, node.source().begin.line) + ": " + what);
    }

    const toml::node& field(const toml::table& table, const std::string& key, const std::string& where) const
    {
        const auto* node = table.get(key);
        if (!node)
            fail(table, where + " has no " + key);
        return *node;
    }

    std::string text(const toml::table& table, const std::string& key, const std::string& where) const
    {
        const auto& node = field(table, key, where);
        const auto value = node.value<std::string>();
        if (!value || value->empty())
            fail(node, where + " has a " + key + " that is not a string");
        return *value;
    }

    double number(const toml::table& table, const std::string& key, const std::string& where) const
    {
        const auto& node = field(table, key, where);
        const auto value = node.value<double>();
        if (!value || !std::isfinite(*value))
            fail(node, where + " has a " + key + " that is not a number");
        return *value;
    }

    std::int64_t integer(const toml::table& table, const std::string& key, const std::string& where) const
    {
        const auto& node = field(table, key, where);
        const auto value = node.value_exact<std::int64_t>();
        if (!value)
            fail(node, where + " has a " + key + " that is not a whole number");
        return *value;
    }

    bool flag(const toml::table& table, const std::string& key, const std::string& where) const
    {
        const auto& node = field(table, key, where);
        const auto value = node.value_exact<bool>();
        if (!value)
            fail(node, where + " has a " + key + " that is neither true nor false");
        return *value;
    }

    std::vector<double> list(const toml::table& table, const std::string& key, const std::string& where) const
    {
        const auto& node = field(table, key, where);
        const auto* array = node.as_array();
        if (!array)
            fail(node, where + " has a " + key + " that is not a list");
        std::vector<double> values;
        for (const auto& item : *array) {
            const auto value = item.value<double>();
            if (!value || !std::isfinite(*value))
                fail(item, where + " holds a value in " + key + " that is not a number");
            if (!values.empty() && !(*value > values.back()))
                fail(item, where + " " + key + " is not ascending");
            values.push_back(*value);
        }
        return values;
    }

    const toml::table& table_at(const toml::node& node, const std::string& where) const
    {
        const auto* table = node.as_table();
        if (!table)
            fail(node, where + " is not a table");
        return *table;
    }

    MidpointFigure figure(const toml::table& table, const std::string& where) const
    {
        MidpointFigure figure;
        figure.table = text(table, "table", where);
        if (std::find(nldm_tables.begin(), nldm_tables.end(), figure.table) == nldm_tables.end())
            fail(field(table, "table", where), where + " names the table \"" + figure.table +
                                                   "\", which is not an NLDM table");
        figure.slew_ns = number(table, "slew_ns", where);
        figure.load_pf = number(table, "load_pf", where);
        figure.interpolated_s = number(table, "interpolated_ps", where) * 1e-12;
        figure.simulated_s = number(table, "simulated_ps", where) * 1e-12;
        number(table, "error_pct", where);
        return figure;
    }

private:
    std::filesystem::path file_;
};

}  // namespace

double table_lookup(const std::vector<double>& index_1, const std::vector<double>& index_2,
                    const std::vector<double>& values, double at_1, double at_2)
{
    if (values.size() != index_1.size() * index_2.size())
        throw InputError("a table of " + std::to_string(values.size()) + " values does not match its indexes of " +
                         std::to_string(index_1.size()) + " by " + std::to_string(index_2.size()));
    const std::size_t i = interval(index_1, at_1, "index_1");
    const std::size_t j = interval(index_2, at_2, "index_2");
    const std::size_t columns = index_2.size();
    const double dx = (at_1 - index_1[i]) / (index_1[i + 1] - index_1[i]);
    const double dy = (at_2 - index_2[j]) / (index_2[j + 1] - index_2[j]);
    return (1 - dx) * (1 - dy) * values[i * columns + j] + dx * (1 - dy) * values[(i + 1) * columns + j] +
           (1 - dx) * dy * values[i * columns + j + 1] + dx * dy * values[(i + 1) * columns + j + 1];
}

double MidpointFigure::error_s() const
{
    return std::fabs(interpolated_s - simulated_s);
}

double MidpointFigure::error_pct() const
{
    return 100 * error_s() / std::fabs(simulated_s);
}

double MidpointFigure::bound_share() const
{
    return error_s() / std::max(midpoint_share * std::fabs(simulated_s), midpoint_floor_s);
}

bool MidpointFigure::misses() const
{
    return !(bound_share() <= 1);
}

const MidpointFigure& worst_figure(const std::vector<MidpointFigure>& figures)
{
    if (figures.empty())
        throw std::logic_error("no midpoint figure to pick the worst of");
    const MidpointFigure* worst = &figures.front();
    for (const auto& figure : figures)
        if (figure.bound_share() > worst->bound_share())
            worst = &figure;
    return *worst;
}

std::vector<double> midpoints(const std::vector<double>& values)
{
    std::vector<double> centres;
    for (std::size_t i = 1; i < values.size(); ++i)
        centres.push_back((values[i - 1] + values[i]) / 2);
    return centres;
}

RefinementDecision decide_refinement(const ArcTables& grid, const ArcTables& slew_midpoints,
                                     const ArcTables& load_midpoints, const ArcTables& centres, std::size_t limit)
{
    const auto& slews = grid.slews_ns;
    const auto& loads = grid.loads_pf;
    const auto slew_centres = midpoints(slews);
    const auto load_centres = midpoints(loads);
    check_tables(grid, "the grid's");
    check_tables(slew_midpoints, "the slew midpoints'");
    check_tables(load_midpoints, "the load midpoints'");
    check_tables(centres, "the centres'");
    if (slew_midpoints.slews_ns != slew_centres || slew_midpoints.loads_pf != loads)
        throw std::logic_error("the slew midpoints' tables are not at the grid's slew midpoints and loads");
    if (load_midpoints.slews_ns != slews || load_midpoints.loads_pf != load_centres)
        throw std::logic_error("the load midpoints' tables are not at the grid's slews and load midpoints");
    if (centres.slews_ns != slew_centres || centres.loads_pf != load_centres)
        throw std::logic_error("the centres' tables are not at the grid's slew and load midpoints");

    // Compare every midpoint and centre of every table with the grid's interpolation
    std::vector<std::vector<MidpointFigure>> slew_intervals(slew_centres.size()), load_intervals(load_centres.size());
    RefinementDecision decision;
    for (std::size_t table = 0; table < nldm_tables.size(); ++table) {
        std::vector<MidpointFigure> figures;
        const auto compare = [&](double slew, double load, double simulated) {
            figures.push_back(MidpointFigure{nldm_tables[table], slew, load,
                                             table_lookup(slews, loads, grid.values[table], slew, load), simulated});
            return figures.back();
        };
        std::vector<MidpointFigure> at_slew_midpoints, at_load_midpoints;
        for (std::size_t row = 0; row < slew_centres.size(); ++row)
            for (std::size_t column = 0; column < loads.size(); ++column) {
                at_slew_midpoints.push_back(compare(slew_centres[row], loads[column],
                                                    slew_midpoints.values[table][row * loads.size() + column]));
                slew_intervals[row].push_back(at_slew_midpoints.back());
            }
        for (std::size_t row = 0; row < slews.size(); ++row)
            for (std::size_t column = 0; column < load_centres.size(); ++column) {
                at_load_midpoints.push_back(compare(slews[row], load_centres[column],
                                                    load_midpoints.values[table][row * load_centres.size() + column]));
                load_intervals[column].push_back(at_load_midpoints.back());
            }

        // A centre lies off both lists. It counts against the axis whose own midpoints on the sides of its cell
        // use more of their bound, because the bend of that axis is what the centre's error holds most of,
        // and against the slew on equal shares.
        for (std::size_t row = 0; row < slew_centres.size(); ++row)
            for (std::size_t column = 0; column < load_centres.size(); ++column) {
                const auto centre = compare(slew_centres[row], load_centres[column],
                                            centres.values[table][row * load_centres.size() + column]);
                const double slew_share =
                    std::max(at_slew_midpoints[row * loads.size() + column].bound_share(),
                             at_slew_midpoints[row * loads.size() + column + 1].bound_share());
                const double load_share =
                    std::max(at_load_midpoints[row * load_centres.size() + column].bound_share(),
                             at_load_midpoints[(row + 1) * load_centres.size() + column].bound_share());
                (slew_share >= load_share ? slew_intervals[row] : load_intervals[column]).push_back(centre);
            }
        decision.worst.push_back(worst_figure(figures));
    }

    // Split the missing intervals
    take_missing("slew", slews.size(), slew_centres, slew_intervals, limit, decision);
    take_missing("load", loads.size(), load_centres, load_intervals, limit, decision);
    return decision;
}

std::vector<double> RefinedArc::added(const std::string& axis) const
{
    std::vector<double> values;
    for (const auto& point : points)
        if (point.axis == axis)
            values.push_back(point.value);
    std::sort(values.begin(), values.end());
    return values;
}

std::string RefinedArc::name() const
{
    return cell + " " + pin + " to " + output + " at " + corner;
}

RefinedArc refine_arc(const ArcIndex& kit_arc, const std::string& corner, const ArcSimulation& simulate,
                      const std::function<void(const RefinementPass&)>& progress, std::size_t limit)
{
    RefinedArc arc;
    arc.corner = corner;
    arc.cell = kit_arc.cell;
    arc.pin = kit_arc.pin;
    arc.output = kit_arc.output;
    std::vector<double> slews = kit_arc.slews_ns, loads = kit_arc.loads_pf;
    if (slews.size() < 2 || loads.size() < 2)
        throw InputError("arc " + arc.name() + " needs two or more slews and loads to be refined");

    for (int number = 1;; ++number) {
        // Simulate the grid, both sets of midpoints and the centres
        RefinementPass pass;
        pass.number = number;
        pass.slews_ns = slews;
        pass.loads_pf = loads;
        const auto grid = simulate(slews, loads);
        const auto at_slew_midpoints = simulate(midpoints(slews), loads);
        const auto at_load_midpoints = simulate(slews, midpoints(loads));
        const auto at_centres = simulate(midpoints(slews), midpoints(loads));
        pass.decision = decide_refinement(grid, at_slew_midpoints, at_load_midpoints, at_centres, limit);

        // Add the midpoints of the missing intervals
        for (auto& point : pass.decision.added) {
            point.pass = number;
            auto& list = point.axis == "slew" ? slews : loads;
            list.insert(std::lower_bound(list.begin(), list.end(), point.value), point.value);
            arc.points.push_back(point);
        }
        arc.passes = number;
        arc.history.push_back(pass);
        if (progress)
            progress(pass);
        if (pass.decision.added.empty()) {
            if (!pass.decision.left.empty())
                arc.missing = worst_figure(pass.decision.left);
            return arc;
        }
    }
}

ArcIndex without_added_points(ArcIndex arc)
{
    const auto drop = [](std::vector<double>& list, const std::vector<double>& added) {
        list.erase(std::remove_if(list.begin(), list.end(),
                                  [&](double value) {
                                      return std::find(added.begin(), added.end(), value) != added.end();
                                  }),
                   list.end());
    };
    drop(arc.slews_ns, arc.added_slews_ns);
    drop(arc.loads_pf, arc.added_loads_pf);
    arc.added_slews_ns.clear();
    arc.added_loads_pf.clear();
    return arc;
}

void write_refined_cell(const RefinedCell& cell, const std::filesystem::path& out)
{
    json arcs = json::array();
    for (const auto& arc : cell.arcs) {
        json passes = json::array();
        for (const auto& pass : arc.history) {
            json worst = json::array(), added = json::array(), left = json::array();
            for (const auto& figure : pass.decision.worst)
                worst.push_back(figure_json(figure));
            for (const auto& point : pass.decision.added)
                added.push_back(point_json(point));
            for (const auto& figure : pass.decision.left)
                left.push_back(figure_json(figure));
            passes.push_back({{"pass", pass.number},
                              {"slews_ns", pass.slews_ns},
                              {"loads_pf", pass.loads_pf},
                              {"worst", worst},
                              {"added", added},
                              {"left", left}});
        }
        json points = json::array();
        for (const auto& point : arc.points)
            points.push_back(point_json(point));
        arcs.push_back({{"pin", arc.pin},
                        {"output", arc.output},
                        {"passes", passes},
                        {"points", points},
                        {"settled", arc.settled()},
                        {"added_slews_ns", arc.added("slew")},
                        {"added_loads_pf", arc.added("load")},
                        {"missing", arc.missing ? figure_json(*arc.missing) : json()}});
    }
    const json document = {{"kit", cell.kit},
                           {"corner", cell.corner},
                           {"view", cell.view},
                           {"cell", cell.cell},
                           {"commit", cell.commit},
                           {"local_changes", cell.local_changes},
                           {"run", cell.run},
                           {"ngspice", cell.ngspice},
                           {"transients", cell.transients},
                           {"cache_hits", cell.cache_hits},
                           {"cpu_seconds", cell.cpu_seconds},
                           {"wall_seconds", cell.wall_seconds},
                           {"arcs", arcs}};
    write_atomically(out, document.dump(1) + "\n");
}

RefinedCell read_refined_cell(const std::filesystem::path& file)
{
    std::ifstream stream(file, std::ios::binary);
    if (!stream)
        throw InputError("missing refinement result " + file.string() + " (ugli refine writes it)");
    RefinedCell cell;
    cell.source = file;
    try {
        const json document = json::parse(stream);
        cell.kit = document.at("kit").get<std::string>();
        cell.corner = document.at("corner").get<std::string>();
        cell.view = document.at("view").get<std::string>();
        cell.cell = document.at("cell").get<std::string>();
        cell.commit = document.at("commit").get<std::string>();
        cell.local_changes = document.at("local_changes").get<bool>();
        cell.run = document.at("run").get<std::string>();
        cell.ngspice = document.at("ngspice").get<std::string>();
        cell.transients = document.at("transients").get<int>();
        cell.cache_hits = document.at("cache_hits").get<int>();
        cell.cpu_seconds = document.at("cpu_seconds").get<double>();
        cell.wall_seconds = document.at("wall_seconds").get<double>();
        if (cell.commit.empty())
            throw std::runtime_error("no commit");
        for (const auto& node : document.at("arcs")) {
            RefinedArc arc;
            arc.corner = cell.corner;
            arc.cell = cell.cell;
            arc.pin = node.at("pin").get<std::string>();
            arc.output = node.at("output").get<std::string>();
            arc.passes = static_cast<int>(node.at("passes").size());
            for (const auto& point : node.at("points"))
                arc.points.push_back(point_from_json(point));
            if (!node.at("missing").is_null())
                arc.missing = figure_from_json(node.at("missing"));
            if (arc.passes < 1 || node.at("settled").get<bool>() != arc.settled())
                throw std::runtime_error("arc " + arc.name() + " has no pass or a settled flag that its figures deny");
            cell.arcs.push_back(arc);
        }
    } catch (const InputError&) {
        throw;
    } catch (const std::exception& error) {
        throw InputError("garbled refinement result " + file.string() + ": " + error.what());
    }
    return cell;
}

std::string Refinement::run_text() const
{
    std::string corners_text;
    for (std::size_t i = 0; i < corners.size(); ++i)
        corners_text += (i == 0 ? "" : i + 1 == corners.size() ? " and " : ", ") + corners[i];
    return "commit " + commit + (local_changes ? " with local changes" : "") + ", at " + corners_text;
}

const RefinedArc* Refinement::find(const std::string& cell, const std::string& pin, const std::string& corner) const
{
    for (const auto& arc : arcs)
        if (arc.cell == cell && arc.pin == pin && arc.corner == corner)
            return &arc;
    return nullptr;
}

bool Refinement::holds(const std::string& cell, const std::string& pin, const std::string& axis, double value) const
{
    for (const auto& arc : arcs)
        if (arc.cell == cell && arc.pin == pin)
            for (const auto& point : arc.points)
                if (point.axis == axis && std::fabs(point.value - value) <= 1e-9 * std::fabs(point.value))
                    return true;
    return false;
}

Refinement merge_refined_cells(const std::vector<RefinedCell>& cells)
{
    if (cells.empty())
        throw InputError("no refinement result to merge");
    Refinement refinement;
    refinement.commit = cells.front().commit;
    refinement.local_changes = cells.front().local_changes;
    std::map<std::string, std::set<std::string>> cells_at;
    for (const auto& cell : cells) {
        if (cell.commit != refinement.commit || cell.local_changes != refinement.local_changes)
            throw InputError("refinement result " + cell.source.string() + " was made at commit " + cell.commit +
                             (cell.local_changes ? " with local changes" : "") + ", and " +
                             cells.front().source.string() + " at " + refinement.commit +
                             (refinement.local_changes ? " with local changes" : ""));
        if (cell.kit != cells.front().kit || cell.view != cells.front().view)
            throw InputError("refinement result " + cell.source.string() + " is of kit " + cell.kit + " in the " +
                             cell.view + " view, and " + cells.front().source.string() + " of kit " +
                             cells.front().kit + " in the " + cells.front().view + " view");
        if (!cells_at[cell.corner].insert(cell.cell).second)
            throw InputError("refinement result " + cell.source.string() + " holds " + cell.cell + " at " +
                             cell.corner + " a second time");
        if (std::find(refinement.corners.begin(), refinement.corners.end(), cell.corner) == refinement.corners.end())
            refinement.corners.push_back(cell.corner);
        for (auto arc : cell.arcs) {
            arc.history.clear();
            refinement.arcs.push_back(arc);
        }
    }
    for (const auto& [corner, names] : cells_at)
        if (names != cells_at.begin()->second)
            throw InputError("the refinement results at " + corner + " hold other cells than those at " +
                             cells_at.begin()->first);
    return refinement;
}

void write_refinement(const Refinement& refinement, const std::filesystem::path& out, const std::string& command)
{
    std::ostringstream text;
    text << "# Generated file, written by " << command << "\n"
         << "# from the refinement runs at " << refinement.run_text() << ".\n"
         << "# Do not edit it. Run make refine to regenerate it and the index lists.\n"
         << "# Slews are in ns and loads in pF on the kit's index, the total output net capacitance. Each point\n"
         << "# is the midpoint of an interval in which the table missed a simulation by more than 5% or 2 ps,\n"
         << "# whichever is larger, and its figures are those of the worst midpoint or cell centre that counted\n"
         << "# against the interval in the pass that added it.\n"
         << "\n"
         << "commit = " << quoted_string(refinement.commit) << "\n"
         << "local_changes = " << (refinement.local_changes ? "true" : "false") << "\n"
         << "corners = [";
    for (std::size_t i = 0; i < refinement.corners.size(); ++i)
        text << (i ? ", " : "") << quoted_string(refinement.corners[i]);
    text << "]\n";
    for (const auto& arc : refinement.arcs) {
        text << "\n[[arc]]\n"
             << "corner = " << quoted_string(arc.corner) << "\n"
             << "cell = " << quoted_string(arc.cell) << "\n"
             << "pin = " << quoted_string(arc.pin) << "\n"
             << "output = " << quoted_string(arc.output) << "\n"
             << "passes = " << arc.passes << "\n"
             << "settled = " << (arc.settled() ? "true" : "false") << "\n"
             << "added_slews_ns = " << list_text(arc.added("slew")) << "\n"
             << "added_loads_pf = " << list_text(arc.added("load")) << "\n";
        for (const auto& point : arc.points)
            text << "\n[[arc.point]]\n"
                 << "axis = " << quoted_string(point.axis) << "\n"
                 << "value = " << number_text(point.value) << "\n"
                 << "pass = " << point.pass << "\n"
                 << figure_toml(point.figure);
        if (arc.missing)
            text << "\n[arc.missing]\n" << figure_toml(*arc.missing);
    }
    write_atomically(out, text.str());
}

Refinement read_refinement(const std::filesystem::path& file)
{
    if (!std::filesystem::is_regular_file(file))
        throw InputError("missing refinement " + file.string() + " (make refine writes it)");
    toml::table document;
    try {
        document = toml::parse_file(file.string());
    } catch (const toml::parse_error& error) {
        const auto& begin = error.source().begin;
        throw InputError(toml_parse_message(file, begin.line, begin.column, error.description()));
    }

    // The run's commit and corners
    const RefinementReader reader(file);
    Refinement refinement;
    refinement.source = file;
    refinement.commit = reader.text(document, "commit", "the refinement");
    refinement.local_changes = reader.flag(document, "local_changes", "the refinement");
    const auto& corners_node = reader.field(document, "corners", "the refinement");
    const auto* corners = corners_node.as_array();
    if (!corners || corners->empty())
        reader.fail(corners_node, "the refinement's corners are not a list of corners");
    for (const auto& item : *corners) {
        const auto corner = item.value<std::string>();
        if (!corner || corner->empty())
            reader.fail(item, "the refinement's corners hold an entry that is not a corner's name");
        refinement.corners.push_back(*corner);
    }
    const auto& arcs_node = reader.field(document, "arc", "the refinement");
    const auto* arcs = arcs_node.as_array();
    if (!arcs || arcs->empty())
        reader.fail(arcs_node, "the refinement holds no [[arc]] table");

    for (std::size_t number = 0; number < arcs->size(); ++number) {
        const auto& table = reader.table_at((*arcs)[number], "arc " + std::to_string(number + 1));

        // Name the arc first, so that every later message can
        RefinedArc arc;
        const std::string first = "arc " + std::to_string(number + 1);
        arc.corner = reader.text(table, "corner", first);
        arc.cell = reader.text(table, "cell", first);
        arc.pin = reader.text(table, "pin", first);
        arc.output = reader.text(table, "output", first);
        const std::string where = "arc " + arc.name();
        if (std::find(refinement.corners.begin(), refinement.corners.end(), arc.corner) == refinement.corners.end())
            reader.fail(table, where + " is at a corner that the refinement's corners do not list");
        if (refinement.find(arc.cell, arc.pin, arc.corner))
            reader.fail(table, where + " appears twice");
        const auto passes = reader.integer(table, "passes", where);
        if (passes < 1)
            reader.fail(reader.field(table, "passes", where), where + " has no pass");
        arc.passes = static_cast<int>(passes);

        // Read the points with their figures
        if (const auto* points_node = table.get("point")) {
            const auto* points = points_node->as_array();
            if (!points)
                reader.fail(*points_node, where + " has points that are not a list of tables");
            for (std::size_t index = 0; index < points->size(); ++index) {
                const std::string at = where + " point " + std::to_string(index + 1);
                const auto& point_table = reader.table_at((*points)[index], at);
                RefinedPoint point;
                point.axis = reader.text(point_table, "axis", at);
                if (point.axis != "slew" && point.axis != "load")
                    reader.fail(point_table, at + " is on the axis \"" + point.axis + "\", neither slew nor load");
                point.value = reader.number(point_table, "value", at);
                const auto pass = reader.integer(point_table, "pass", at);
                if (pass < 1 || pass > arc.passes)
                    reader.fail(point_table, at + " names the pass " + std::to_string(pass) + " of " +
                                                 std::to_string(arc.passes));
                point.pass = static_cast<int>(pass);
                point.figure = reader.figure(point_table, at);
                arc.points.push_back(point);
            }
        }

        // The lists, the settled flag and the missing figure must agree with the points
        if (reader.list(table, "added_slews_ns", where) != arc.added("slew"))
            reader.fail(table, where + " has added_slews_ns that differ from its slew points");
        if (reader.list(table, "added_loads_pf", where) != arc.added("load"))
            reader.fail(table, where + " has added_loads_pf that differ from its load points");
        if (const auto* missing = table.get("missing"))
            arc.missing = reader.figure(reader.table_at(*missing, where + " missing"), where + " missing");
        if (reader.flag(table, "settled", where) != arc.settled())
            reader.fail(table, where + (arc.settled() ? " is not settled but has no missing figure"
                                                      : " is settled but has a missing figure"));
        refinement.arcs.push_back(arc);
    }
    return refinement;
}

IndexLists add_refinement(IndexLists lists, const Refinement& refinement)
{
    const std::string file = refinement.source.string();
    for (const auto& arc : refinement.arcs) {
        bool known = false;
        for (const auto& listed : lists.arcs)
            known = known || (listed.cell == arc.cell && listed.pin == arc.pin && listed.output == arc.output);
        if (!known)
            throw InputError("refinement " + file + " holds the arc " + arc.name() + ", which the index lists lack");
    }

    // Take every corner's points once, and add them with the checks of a point given by hand
    std::vector<std::string> points;
    for (const auto& listed : lists.arcs) {
        std::set<std::pair<std::string, double>> taken;
        for (const auto& corner : refinement.corners) {
            const auto* arc = refinement.find(listed.cell, listed.pin, corner);
            if (!arc)
                throw InputError("refinement " + file + " has no arc " + listed.name() + " at " + corner);
            for (const auto& point : arc->points)
                if (taken.insert({point.axis, point.value}).second)
                    points.push_back(listed.cell + ":" + listed.pin + ":" + point.axis + ":" + number_text(point.value));
        }
    }
    try {
        lists = add_points(lists, points);
    } catch (const InputError& error) {
        throw InputError("refinement " + file + ": " + error.what());
    }
    lists.refinement = shown_path(refinement.source) + " (" + refinement.run_text() + ")";
    return lists;
}

}  // namespace ugli
