// Stack studies section of the corner report
#include "report/report.h"
#include "report/text.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <optional>
#include <tuple>
#include <sstream>
#include <stdexcept>

namespace ugli {

namespace {

// A lecture vector's devices from the top of the stack, true for ON
std::vector<bool> device_states(const std::string& bits)
{
    std::vector<bool> on;
    for (char bit : bits)
        on.push_back(bit == '1');
    return on;
}

std::string milli(double volts)
{
    return format("%.4g", volts * 1e3);
}

const CellResult* find_cell(const CornerResults* results, const std::string& name)
{
    if (!results)
        return nullptr;
    for (const auto& cell : results->cells)
        if (cell.cell == name)
            return &cell;
    return nullptr;
}

const LeakagePoint* find_point(const CellResult* cell, const std::map<std::string, bool>& inputs,
                               std::string* when = nullptr)
{
    if (!cell)
        return nullptr;
    for (const auto& vector : cell->leakage)
        if (vector.inputs == inputs) {
            if (vector.points.size() != 1)
                throw std::runtime_error(cell->cell + " " + vector.when + " has " +
                                         std::to_string(vector.points.size()) + " points, and a stack study needs one");
            if (when)
                *when = vector.when;
            return &vector.points.front();
        }
    return nullptr;
}

// The cell's stack of one type from its output to the network's rail
std::vector<TransistorTerminals> chain_of(const CellResult& cell, bool n_type)
{
    if (cell.transistors.empty())
        throw std::runtime_error("the results of " + cell.cell + " hold no transistor nets; characterise it again");
    return stack_chain(cell.transistors, cell.output, n_type ? "VGND" : "VPWR", n_type);
}

// The measured stack of a point, or nothing for a failed point
std::optional<MeasuredStack> stack_at(const CellResult* cell, bool n_type, const std::map<std::string, bool>& inputs)
{
    const LeakagePoint* point = find_point(cell, inputs);
    if (!point || !point->ok)
        return std::nullopt;
    return measure_stack(chain_of(*cell, n_type), n_type, inputs, point->transistors);
}

std::string ratio_text(double ratio)
{
    return format("%.4g", ratio);
}

// One view's name and results, in the order they are printed
struct View {
    std::string name;
    const CornerResults* results;
};

const DeviceParameters* study_device(const DeviceStudy* study, const std::string& model)
{
    if (!study)
        return nullptr;
    for (const auto& device : study->devices)
        if (device.device.model == model)
            return &device;
    return nullptr;
}

void lecture_model_part(std::ostringstream& out, const StackReferences& references)
{
    const auto& model = references.lecture;
    out << "### The lecture's model with its own parameters\n\n";
    out << "The lecture on subthreshold and gate leakage current models a stacked OFF device's subthreshold current "
           "as Ioff 10^((Vgs + eta (Vds - VDD) - k_gamma Vsb) / S), with the body at the rail. The parameters "
           "below are the lecture's, as `data/stack_studies.toml` reads them and says where they are printed.\n\n";
    out << "| parameter | value | where the lecture gives it |\n|---|---|---|\n";
    const std::vector<std::tuple<std::string, std::string, double>> rows{
        {"S (V per decade)", "swing", model.swing_v}, {"eta", "eta", model.eta},
        {"k_gamma", "k_gamma", model.k_gamma},       {"Vt (V)", "vt", model.vt_v},
        {"VDD (V)", "vdd", model.vdd_v}};
    for (const auto& [name, key, value] : rows)
        out << "| " << name << " | " << format("%g", value) << " | " << references.lecture_sources.at(key) << " |\n";
    out << "\n";
    out << "Each stack is reduced as the lecture reduces it. ON devices at the output's end pass VDD - Vt, ON "
           "devices at the rail pass 0 V, and an ON device between two OFF devices joins their nodes. Every OFF "
           "device then carries the same current, which fixes the node voltages. Every exponent is linear in "
           "the node voltages, so the solve is exact. Nodes are given from the output's end down, in volts above "
           "the rail.\n\n";
    out << "| lecture | OFF devices | upper node (V) | lower node (V) | node the lecture prints (V) | factor (I / Ioff) "
           "| factor the lecture prints | solved against printed |\n";
    out << "|---|---|---|---|---|---|---|---|\n";
    for (const auto& bits : lecture_vectors()) {
        const auto solution = solve_stack(model, device_states(bits));
        auto node = references.printed_nodes.find(bits);
        auto factor = references.printed_factors.find(bits);
        out << "| " << bits << " | " << solution.off_devices << " | " << format("%.4g", solution.nodes_v[0]) << " | "
            << format("%.4g", solution.nodes_v[1]) << " | "
            << (node == references.printed_nodes.end()
                    ? std::string("none")
                    : node->second.text + " (lower node, " + node->second.where + ", " +
                          against_printed(solution.nodes_v[1], node->second.text) + ")")
            << " | " << ratio_text(solution.factor) << " | "
            << (factor == references.printed_factors.end() ? std::string("none")
                                                           : factor->second.text + " (" + factor->second.where + ")")
            << " | "
            << (factor == references.printed_factors.end() ? std::string("nothing to compare")
                                                           : against_printed(solution.factor, factor->second.text))
            << " |\n";
    }
    out << "\n";
    for (const auto& bits : lecture_vectors()) {
        auto note = references.notes.find(bits);
        if (note != references.notes.end())
            out << "- " << bits << ": " << note->second << "\n";
    }
    out << "\n";
}

void device_part(std::ostringstream& out, const DeviceStudy* study, const CornerResults& results)
{
    out << "### sky130's own parameters\n\n";
    if (!study) {
        out << "No device sweeps were given to this report, so sky130's parameters are not given.\n\n";
        return;
    }
    if (study->corner != results.manifest.corner)
        throw std::runtime_error("the device sweeps are of corner " + study->corner + ", not " +
                                 results.manifest.corner);
    auto mine = results.manifest.model_digests.find("all model files");
    auto theirs = study->model_digests.find("all model files");
    if (mine == results.manifest.model_digests.end() || theirs == study->model_digests.end() ||
        mine->second != theirs->second)
        throw std::runtime_error("the device sweeps were made from other model files than the results");

    out << "Each device was swept alone by `" << study->run << "` (" << study->circuit_loads << " circuit loads, "
        << study->sweeps << " DC sweeps run, " << study->cache_hits << " from the cache, " << study->cache_rejected
        << " cache entries refused) at the size of the stacks' "
        << "devices, and the base-10 logarithm of BSIM4's channel current (`@m...[id]`) was fitted with a "
        << "least-squares line over each range below. S is the inverse slope against vgs, eta is S times the "
        << "slope against vds, and k_gamma is minus S times the slope against vsb, all in the NMOS sense. Ioff "
        << "and BSIM4's vth are read at vgs = 0, vds = VDD and vsb = 0, and vth stands for the lecture's Vt.\n\n";
    out << "| device | W / L (um) | stands for | Ioff (fA) | vth (V) | S (mV per decade) | eta | k_gamma |\n";
    out << "|---|---|---|---|---|---|---|---|\n";
    for (const auto& device : study->devices) {
        out << "| " << device.device.model << " | " << format("%g", device.device.w_um) << " / "
            << format("%g", device.device.l_um) << " | " << device.device.source << " | ";
        if (!device.ok) {
            out << "failed: " << device.failure << " | | | | |\n";
            continue;
        }
        out << femto(device.ioff_a) << " | " << format("%.4g", std::fabs(device.vth_v)) << " | "
            << format("%.4g", device.swing.value * 1e3) << " | " << format("%.4g", device.eta.value) << " | "
            << format("%.4g", device.k_gamma.value) << " |\n";
    }
    out << "\n| device | parameter | swept | range (V) | held at | points | change across the range (decades) | "
           "worst residual (decades) |\n|---|---|---|---|---|---|---|---|\n";
    for (const auto& device : study->devices) {
        if (!device.ok)
            continue;
        const std::string vdd = format("%g", study->vdd);
        const std::vector<std::pair<const SweepFit*, std::string>> fits{
            {&device.swing, "vds = " + vdd + " V, vsb = 0"},
            {&device.eta, "vgs = 0, vsb = 0"},
            {&device.k_gamma, "vgs = 0, vds = " + vdd + " V"}};
        for (const auto& [fit, held] : fits)
            out << "| " << device.device.model << " | " << fit->parameter << " | " << fit->swept << " | "
                << format("%g", fit->from_v) << " to " << format("%g", fit->to_v) << " | " << held << " | "
                << fit->points << " | " << format("%.3g", fit->decades) << " | " << format("%.2g", fit->worst_residual)
                << " |\n";
    }
    out << "\n";
}

// Sentence on why two views' ratios differ
std::string view_difference(const std::string& bits, const std::string& when, const std::vector<View>& views,
                            const std::vector<std::optional<MeasuredStack>>& stacks,
                            const std::vector<double>& ratios)
{
    const double apart = std::fabs(ratios[1] / ratios[0] - 1);
    if (apart <= 0.2)
        return "";
    auto lost = [](const MeasuredStack& stack) {
        double sum = 0;
        for (double into : stack.junction_a)
            sum -= into;
        return sum;
    };
    auto nodes = [](const MeasuredStack& stack) {
        std::vector<std::string> text;
        for (double volts : stack.nodes_v)
            text.push_back(milli(volts));
        return join(text, " and ");
    };
    std::ostringstream text;
    text << "For " << bits << " (" << when << ") the " << views[1].name << " view's ratio is "
         << ratio_text(ratios[1]) << " against " << ratio_text(ratios[0]) << " in the " << views[0].name
         << " view, " << format("%.0f", 100 * apart) << "% apart. The junctions take " << femto(lost(*stacks[1]))
         << " fA out of the intermediate nodes in the " << views[1].name << " view against "
         << femto(lost(*stacks[0])) << " fA in the " << views[0].name << " view";
    const CellResult* plain = nullptr;
    for (std::size_t index = 0; index < views.size(); ++index)
        if (const auto* cell = find_cell(views[index].results, "nand3_1"); cell && cell->junction_geometry == "default")
            plain = cell;
    if (plain)
        text << " (the " << (plain == find_cell(views[1].results, "nand3_1") ? views[1].name : views[0].name)
             << " view's transistors have no diffusion geometry, so BSIM4 gives each junction 1e-14 A)";
    text << ", and the nodes sit at " << nodes(*stacks[1]) << " mV against " << nodes(*stacks[0]) << " mV.";
    return text.str();
}

void ratio_part(std::ostringstream& out, const std::vector<View>& views, const DeviceStudy* study,
                const StackReferences& references, double vdd)
{
    out << "### nand3_1 against the lecture\n\n";
    const CellResult* cell = find_cell(views[0].results, "nand3_1");
    if (!cell) {
        out << "nand3_1 is not in these results, so its ratios are not given.\n\n";
        return;
    }
    const auto chain = chain_of(*cell, true);
    for (std::size_t index = 1; index < views.size(); ++index) {
        const CellResult* other = find_cell(views[index].results, "nand3_1");
        if (!other)
            throw std::runtime_error("the " + views[index].name + " results hold no nand3_1");
        if (series_stack(other->transistors, other->output, "VGND", true) !=
            series_stack(cell->transistors, cell->output, "VGND", true))
            throw std::runtime_error("nand3_1's NMOS stack differs between the " + views[0].name + " and " +
                                     views[index].name + " netlists");
    }
    std::vector<std::string> gates;
    for (const auto& transistor : chain)
        gates.push_back(transistor.gate);

    // The lecture's Ioff is the one OFF device of 011
    std::vector<double> ioff;
    for (const auto& view : views) {
        auto stack = stack_at(find_cell(view.results, "nand3_1"), true, lecture_inputs("011", gates));
        ioff.push_back(stack ? stack->channel_a : 0.0);
    }

    // The lecture's model with the nfet's own parameters
    const DeviceParameters* nfet = study_device(study, chain.front().model);
    std::optional<SubthresholdModel> sky130;
    if (nfet && nfet->ok)
        sky130 = device_model(*nfet, vdd);

    std::vector<std::string> names;
    for (const auto& view : views)
        names.push_back(view.name);
    out << "The stack current of each vector is the channel current of its OFF device nearest VGND, read from "
           "BSIM4 at gmin 1e-17, and the ratio divides it by the channel current of the one OFF device of 011, "
           "which the lecture takes as Ioff (";
    for (std::size_t index = 0; index < views.size(); ++index)
        out << (index ? ", " : "") << (ioff[index] > 0 ? femto(ioff[index]) + " fA" : std::string("failed")) << " "
            << views[index].name;
    out << "). The lecture's factor uses its own parameters, and the sky130 column solves the same model with "
        << (sky130 ? "the parameters of " + chain.front().model + " above and VDD = " + format("%g", vdd) + " V"
                   : std::string("sky130's parameters, which were not given"))
        << ".\n\n";

    out << "| lecture | when | gate of the OFF device nearest VGND |";
    for (const auto& name : names)
        out << " ratio, " << name << " |";
    out << " lecture's factor | lecture's model with sky130's parameters |\n|---|---|---|";
    for (std::size_t index = 0; index < names.size() + 2; ++index)
        out << "---|";
    out << "\n";

    std::vector<std::string> sentences;
    std::vector<std::vector<std::optional<MeasuredStack>>> all;
    std::vector<std::string> whens;
    for (const auto& bits : lecture_vectors()) {
        const auto inputs = lecture_inputs(bits, gates);
        std::string when;
        find_point(cell, inputs, &when);
        whens.push_back(when);
        std::vector<std::optional<MeasuredStack>> stacks;
        std::vector<double> ratios;
        for (std::size_t index = 0; index < views.size(); ++index) {
            stacks.push_back(stack_at(find_cell(views[index].results, "nand3_1"), true, inputs));
            ratios.push_back(stacks.back() && ioff[index] > 0 ? stacks.back()->channel_a / ioff[index] : 0.0);
        }
        all.push_back(stacks);
        const auto on = device_states(bits);
        out << "| " << bits << " | " << when << " | "
            << (stacks[0] ? gates[stacks[0]->picked] : std::string("failed")) << " |";
        for (double ratio : ratios)
            out << " " << (ratio > 0 ? ratio_text(ratio) : std::string("failed")) << " |";
        out << " " << ratio_text(solve_stack(references.lecture, on).factor) << " | "
            << (sky130 ? ratio_text(solve_stack(*sky130, on).factor) : std::string("not given")) << " |\n";
        if (views.size() > 1 && ratios[0] > 0 && ratios[1] > 0)
            if (auto sentence = view_difference(bits, when, views, stacks, ratios); !sentence.empty())
                sentences.push_back(sentence);
    }
    out << "\n";

    // Currents and nodes in each view
    out << "The nodes are the stack's intermediate nodes from Y down, in millivolts above VGND, and each junction "
           "current is what the diffusions at that node carry into it from the well (negative: out of the node).\n\n";
    out << "| lecture | view | channel current (fA) | upper node (mV) | lower node (mV) | junctions into the upper node "
           "(fA) | junctions into the lower node (fA) |\n|---|---|---|---|---|---|---|\n";
    for (std::size_t row = 0; row < lecture_vectors().size(); ++row) {
        const auto& bits = lecture_vectors()[row];
        for (std::size_t index = 0; index < views.size(); ++index) {
            const auto& stack = all[row][index];
            out << "| " << bits << " | " << views[index].name << " | ";
            if (!stack) {
                out << "failed | | | | |\n";
                continue;
            }
            out << femto(stack->channel_a) << " | " << milli(stack->nodes_v[0]) << " | " << milli(stack->nodes_v[1])
                << " | " << femto(stack->junction_a[0]) << " | " << femto(stack->junction_a[1]) << " |\n";
        }
        if (sky130) {
            const auto solution = solve_stack(*sky130, device_states(bits));
            out << "| " << bits << " | lecture's model, sky130's parameters | " << femto(solution.factor * nfet->ioff_a)
                << " | " << milli(solution.nodes_v[0]) << " | " << milli(solution.nodes_v[1]) << " | | |\n";
        }
    }
    out << "\n";

    // The level an ON device at Y passes, measured and in the lecture's model
    if (sky130) {
        std::vector<std::string> passed, gate_source;
        bool below_threshold = true;
        for (std::size_t row = 0; row < lecture_vectors().size(); ++row)
            if (lecture_vectors()[row].front() == '1' && all[row][0]) {
                const double node = all[row][0]->nodes_v[0];
                passed.push_back(milli(node) + " mV in " + lecture_vectors()[row]);
                gate_source.push_back(milli(vdd - node) + " mV");
                below_threshold = below_threshold && vdd - node < sky130->vt_v;
            }
        if (!passed.empty()) {
            out << "With " << gates.front() << " ON, the node below it sits at " << join(passed, " and ") << " in the "
                << views[0].name << " view, against VDD - Vt = " << milli(vdd - sky130->vt_v) << " mV in the model.";
            if (below_threshold)
                out << " The ON device has only the stack's current to pass, which it carries at a vgs of "
                    << join(gate_source, " and ") << ", under its vth of " << milli(sky130->vt_v)
                    << " mV, so the lecture's VDD - Vt understates the node.";
            out << "\n\n";
        }
    }
    if (views.size() > 1) {
        if (sentences.empty())
            out << "The two views' ratios lie within 20% of each other for every vector.\n\n";
        for (const auto& sentence : sentences)
            out << sentence << "\n\n";
    }
}

// Cells whose stacks the depth table reads
const std::vector<std::string>& depth_cells()
{
    static const std::vector<std::string> cells{"inv_1", "nand2_1", "nand3_1", "nor4_1"};
    return cells;
}

// Factor by which each value falls to the next
std::vector<double> falls(const std::vector<double>& values)
{
    std::vector<double> steps;
    for (std::size_t index = 1; index < values.size(); ++index)
        steps.push_back(values[index] > 0 ? values[index - 1] / values[index] : 0.0);
    return steps;
}

// Factors as a sentence lists them, "17.7, 1.38 and 1.14"
std::string listed(const std::vector<double>& steps)
{
    std::vector<std::string> text;
    for (double step : steps)
        text.push_back(format("%.3g", step));
    if (text.size() < 2)
        return join(text, "");
    const std::string last = text.back();
    text.pop_back();
    return join(text, ", ") + " and " + last;
}

bool largest_first(const std::vector<double>& steps)
{
    return !steps.empty() && std::max_element(steps.begin(), steps.end()) == steps.begin();
}

// The document's trend, and whether its largest fall is at the first added device in every process
std::string document_trend(const StackReferences& references, bool& first_largest)
{
    std::vector<std::string> columns;
    first_largest = true;
    int index = 0;
    for (const auto& [process, values] : references.paper_subthreshold_na) {
        const auto steps = falls(values);
        columns.push_back(listed(steps) + " times in its " + (++index == 1 ? "first" : "second") + " process");
        first_largest = first_largest && largest_first(steps);
    }
    return "In the document's Table 3 the NMOS stack's subthreshold current falls with each added OFF device, by " +
           join(columns, " and ") + ", while its gate current grows with every device.";
}

std::string view_trend(const std::vector<DepthRow>& rows, const View& view, bool document_first_largest)
{
    // Subthreshold current by depth: the NMOS rows, and nor4_1's PMOS rows
    std::map<bool, std::vector<double>> currents;
    for (const auto& row : rows) {
        if (!row.n_type && row.cell != "nor4_1")
            continue;
        auto stack = stack_at(find_cell(view.results, row.cell), row.n_type, row.inputs);
        if (!stack || !(stack->channel_a > 0))
            return "A stack point of the " + view.name + " view failed, so its trend is not given.";
        currents[row.n_type].push_back(stack->channel_a);
    }
    const auto nmos = falls(currents[true]);
    const auto pmos = falls(currents[false]);
    const auto all_fall = [](const std::vector<double>& steps) {
        return std::all_of(steps.begin(), steps.end(), [](double step) { return step > 1; });
    };

    auto change = [&](const std::vector<double>& steps) {
        return all_fall(steps) ? "falls by " + listed(steps) + " times"
                               : "changes by the factors " + listed(steps) + " (under 1 is a rise)";
    };
    std::ostringstream text;
    text << "In the " << view.name << " view the NMOS stack's current " << change(nmos) << " from depth 1 to "
         << nmos.size() + 1 << ", and nor4_1's PMOS stack's " << change(pmos) << " from depth 1 to "
         << pmos.size() + 1 << ". ";
    if (all_fall(nmos) && largest_first(nmos) == document_first_largest)
        text << "The NMOS trend is the document's, falling at every added device and most at the first.";
    else if (all_fall(nmos))
        text << "The NMOS current falls at every added device as in the document, but its largest fall is "
             << (largest_first(nmos) ? "" : "not ") << "at the first added device.";
    else
        text << "Unlike the document, the NMOS current does not fall at every added device.";
    text << (all_fall(pmos) ? " The PMOS current falls at every added device too, in a stack the document's table "
                              "does not hold."
                            : " The PMOS current does not fall at every added device.");
    return text.str();
}

void depth_part(std::ostringstream& out, const std::vector<View>& views, const StackReferences& references)
{
    out << "### The paper's stack-depth table\n\n";

    // Every stack cell must be in every view
    for (const auto& view : views) {
        std::vector<std::string> missing;
        for (const auto& name : depth_cells())
            if (!find_cell(view.results, name))
                missing.push_back(name);
        if (!missing.empty()) {
            out << "The table needs inv_1, nand2_1, nand3_1 and nor4_1, and the " << view.name << " results lack "
                << join(missing, ", ") << ", so it is not given.\n\n";
            return;
        }
    }

    // Rows from the first view's netlists; every view must hold the same stacks
    std::map<std::string, std::vector<TransistorTerminals>> nmos, pmos;
    for (const auto& name : depth_cells()) {
        const CellResult* cell = find_cell(views[0].results, name);
        if (name != "nor4_1")
            nmos[name] = chain_of(*cell, true);
        if (name == "inv_1" || name == "nor4_1")
            pmos[name] = chain_of(*cell, false);
        for (std::size_t index = 1; index < views.size(); ++index) {
            const CellResult* other = find_cell(views[index].results, name);
            for (bool n_type : {true, false}) {
                auto& chains = n_type ? nmos : pmos;
                if (!chains.count(name))
                    continue;
                std::vector<std::string> mine, theirs;
                for (const auto& transistor : chains[name])
                    mine.push_back(transistor.gate);
                for (const auto& transistor : chain_of(*other, n_type))
                    theirs.push_back(transistor.gate);
                if (mine != theirs)
                    throw std::runtime_error(name + "'s stack differs between the " + views[0].name + " and " +
                                             views[index].name + " netlists");
            }
        }
    }
    const auto rows = depth_rows(nmos, pmos);

    out << "The paper on gate oxide leakage and subthreshold current analysis (section 4, Table 3) counts gate and "
           "subthreshold current against the number of stacked OFF devices. The table repeats it up to the deepest "
           "stack of these cells: NMOS depth 1 to 3 (inv_1 with A low, nand2_1 and nand3_1 with every input low) "
           "and PMOS depth 1 to 4 (inv_1 with A high, and nor4_1 with the devices nearest VPWR high and the rest "
           "low). The subthreshold current is the channel current of the stack's OFF device nearest its own rail "
           "(VGND for NMOS, VPWR for PMOS), read from BSIM4, because the n-well injects current into every "
           "intermediate node of a PMOS stack. Gate, junction, GIDL and total are the cell's leakage split and "
           "delivered power at that vector, each as an equivalent supply current (power over VDD), as in the "
           "leakage split above. The document's own figures are for other processes and are not compared number "
           "by number.\n\n";
    bool document_first_largest = true;
    out << document_trend(references, document_first_largest);
    for (const auto& view : views)
        out << " " << view_trend(rows, view, document_first_largest);
    out << "\n\n";

    for (const auto& view : views) {
        const double vdd = view.results->manifest.vdd;
        out << "#### " << view.name << " view\n\n";
        out << "| stack | depth | cell and vector | subthreshold (fA) | gate (fA) | junction (fA) | GIDL (fA) | total (fA) |\n";
        out << "|---|---|---|---|---|---|---|---|\n";
        for (const auto& row : rows) {
            const CellResult* cell = find_cell(view.results, row.cell);
            std::string when;
            const LeakagePoint* point = find_point(cell, row.inputs, &when);
            if (!point)
                throw std::runtime_error("the " + view.name + " results of " + row.cell +
                                         " hold no vector for a stack-depth row");
            out << "| " << (row.n_type ? "NMOS" : "PMOS") << " | " << row.depth << " | " << row.cell << " " << when
                << " | ";
            if (!point->ok) {
                out << "failed | | | | |\n";
                continue;
            }
            const auto stack = measure_stack(chain_of(*cell, row.n_type), row.n_type, row.inputs, point->transistors);
            out << femto(stack.channel_a) << " | "
                << (point->split.gate_modelled ? femto(point->split.gate_w / vdd) : std::string("not modelled"))
                << " | " << femto(point->split.junction_w / vdd) << " | " << femto(point->split.gidl_w / vdd) << " | "
                << femto(point->power_w / vdd) << " |\n";
        }
        out << "\n";
    }
    bool modelled = false;
    for (const auto& view : views)
        for (const auto& name : depth_cells())
            modelled = modelled || find_cell(view.results, name)->gate_current_modelled;
    if (!modelled)
        out << "No card of these cells models gate current (igcmod = igbmod = 0), so the document's rise of gate "
               "current with depth cannot be repeated here.\n\n";
}

}  // namespace

std::string against_printed(double solved, const std::string& printed)
{
    char* end = nullptr;
    const double value = std::strtod(printed.c_str(), &end);
    if (printed.empty() || *end != '\0')
        throw std::runtime_error("the printed figure '" + printed + "' is not a number");

    // One unit of the last printed digit
    const auto point = printed.find('.');
    const int digits = point == std::string::npos ? 0 : static_cast<int>(printed.size() - point - 1);
    const double unit = std::pow(10.0, -digits);
    if (std::fabs(solved - value) < unit)
        return "agrees to the printed digits";
    return "differs by " + format("%+.2g", 100 * (solved - value) / value) + "%";
}

std::string stack_studies(const CornerResults& results, const CornerResults* other_view, const DeviceStudy* devices,
                          const StackReferences* references)
{
    std::ostringstream out;
    out << "## Stack studies\n\n";
    if (!references)
        throw std::runtime_error("the stack studies need the references of data/stack_studies.toml");

    std::vector<View> views{{results.manifest.view, &results}};
    if (other_view) {
        if (other_view->manifest.view == results.manifest.view)
            throw std::runtime_error("the results to compare are of the same view, " + results.manifest.view);
        if (other_view->manifest.corner != results.manifest.corner)
            throw std::runtime_error("the " + other_view->manifest.view + " results are of corner " +
                                     other_view->manifest.corner + ", not " + results.manifest.corner);
        views.push_back({other_view->manifest.view, other_view});
    }

    out << "These studies repeat the stack analyses of the two reference documents on the cells. They are reports, "
           "and no figure here is a pass mark. The " << views[0].name << " figures come from `" << results.manifest.run
        << "`";
    if (other_view)
        out << ", the " << views[1].name << " figures from `" << other_view->manifest.run << "`";
    else
        out << ", and no other view was given, so only the " << views[0].name << " view is shown";
    out << ". All are at " << results.manifest.corner << " with " << results.manifest.ngspice_version << ".\n\n";

    lecture_model_part(out, *references);
    device_part(out, devices, results);
    ratio_part(out, views, devices, *references, results.manifest.vdd);
    depth_part(out, views, *references);
    return out.str();
}

}  // namespace ugli
