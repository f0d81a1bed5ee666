// Run manifest
#include "measure/manifest.h"

#include <algorithm>
#include <fstream>
#include <sstream>

#include "cache/digest.h"
#include "cache/sha256.h"
#include "deck/template.h"
#include "kit/liberty_header.h"
#include "kit/netlist.h"
#include "measure/bench.h"

namespace ugli {

namespace {

// Hash every file of the named project folders in a fixed order, less the files named in skipped
std::string folders_digest(const std::vector<std::string>& folders, const std::vector<std::string>& skipped = {})
{
    std::vector<std::filesystem::path> files;
    for (const auto& folder : folders) {
        const auto root = source_dir() / folder;
        if (!std::filesystem::is_directory(root))
            throw InputError("missing bench folder " + root.string());
        for (const auto& entry : std::filesystem::recursive_directory_iterator(root)) {
            const std::string name = std::filesystem::relative(entry.path(), source_dir()).generic_string();
            if (entry.is_regular_file() && std::find(skipped.begin(), skipped.end(), name) == skipped.end())
                files.push_back(entry.path());
        }
    }
    std::sort(files.begin(), files.end());
    std::string listing;
    for (const auto& file : files)
        listing += std::filesystem::relative(file, source_dir()).string() + " " + sha256_file(file) + "\n";
    return sha256_hex(listing);
}

}  // namespace

std::string bench_digest()
{
    return folders_digest({"src", "decks", "data"});
}

std::string measurement_digest()
{
    return folders_digest({"src/measure", "src/results", "src/ngspice", "src/deck"});
}

std::string measurement_digest(const std::string& kind)
{
    // Each kind's own sources, which no other kind's result depends on
    const std::map<std::string, std::vector<std::string>> own{
        {"leakage", {"src/measure/leakage.cpp", "src/measure/split.cpp", "src/measure/split.h", "src/results/split.cpp",
                     "src/results/split.h"}},
        {"capacitance", {"src/measure/capacitance.cpp"}},
        {"timing", {"src/measure/timing.cpp", "src/measure/timing.h"}},
    };
    if (!own.count(kind))
        throw std::logic_error("no measurement kind " + kind);
    std::vector<std::string> skipped;
    for (const auto& [other, files] : own)
        if (other != kind)
            skipped.insert(skipped.end(), files.begin(), files.end());
    for (const auto& file : own.at(kind))
        if (!std::filesystem::is_regular_file(source_dir() / file))
            throw InputError("missing bench source " + (source_dir() / file).string());
    return folders_digest({"src/measure", "src/results", "src/ngspice", "src/deck"}, skipped);
}

std::map<std::string, std::string> model_digests(const DigestSet& digests, const std::filesystem::path& pdk_root,
                                                 const std::filesystem::path& skip)
{
    const std::string skipped = skip.empty() ? "" : std::filesystem::absolute(skip).lexically_normal().string();
    std::map<std::string, std::string> named;
    std::string listing;
    for (const auto& file : digests.files()) {
        if (!skipped.empty() && std::filesystem::path(file.path).lexically_normal().string() == skipped)
            continue;
        const std::string name = portable_path(file.path, pdk_root) + (file.section.empty() ? "" : " " + file.section);
        named[name] = file.sha256;
        listing += name + " " + file.sha256 + "\n";
    }
    named["all model files"] = sha256_hex(listing);
    return named;
}

Manifest make_manifest(const Catalogue& catalogue, const Corner& corner, const KitHeader& header,
                       const DigestSet& digests, const std::string& ngspice_version, const SolverOptions& options,
                       const ManifestView& view, const std::string& run)
{
    const auto pdk_root = catalogue.kit.root.parent_path();
    const auto netlist = std::filesystem::absolute(view.netlist).lexically_normal().string();

    Manifest manifest;
    manifest.kit = catalogue.kit.name;
    manifest.view = view.name;
    manifest.corner = corner.name;
    manifest.section = corner.section;
    manifest.vdd = corner.vdd;
    manifest.temperature = corner.temperature;
    manifest.ngspice_version = ngspice_version;
    manifest.op_options = options.op_text();
    manifest.tran_options = options.tran_options;

    // Model files apart from the cell's netlist, which differs from worker to worker in the extracted view
    manifest.model_digests = model_digests(digests, pdk_root, netlist);

    manifest.netlist_files[view.cell] = portable_path(view.netlist, pdk_root);
    manifest.netlist_digests[view.cell] = sha256_file(view.netlist);
    manifest.template_digests["fixture.sp"] = sha256_file(decks_dir() / "fixture.sp");
    manifest.kit_header_digest = sha256_hex(header.digest_text);
    manifest.bench_digest = bench_digest();
    manifest.measurement_digest = measurement_digest();
    manifest.run = run;
    return manifest;
}

bool same_inputs(const Manifest& left, const Manifest& right)
{
    return left.kit == right.kit && left.view == right.view && left.corner == right.corner &&
           left.section == right.section && left.vdd == right.vdd && left.temperature == right.temperature &&
           left.ngspice_version == right.ngspice_version && left.op_options == right.op_options &&
           left.tran_options == right.tran_options && left.model_digests == right.model_digests &&
           left.template_digests == right.template_digests && left.kit_header_digest == right.kit_header_digest &&
           left.index_lists_digest == right.index_lists_digest && left.bench_digest == right.bench_digest &&
           left.measurement_digest == right.measurement_digest;
}

void merge_netlists(Manifest& into, const Manifest& from)
{
    for (const auto& [cell, digest] : from.netlist_digests) {
        auto found = into.netlist_digests.find(cell);
        if (found != into.netlist_digests.end() && found->second != digest)
            throw InputError("two shards characterised " + cell + " from different netlists");
        into.netlist_digests[cell] = digest;
    }
    for (const auto& [cell, path] : from.netlist_files)
        into.netlist_files[cell] = path;
}

std::string manifest_text(const Manifest& manifest)
{
    std::ostringstream out;
    out << "Manifest\n";
    out << "  kit " << manifest.kit << ", " << manifest.view << " view, corner " << manifest.corner << ", section " << manifest.section
        << ", VDD " << manifest.vdd << " V, temperature " << manifest.temperature << " C\n";
    out << "  ngspice " << manifest.ngspice_version << "\n";
    out << "  operating point options " << manifest.op_options << "\n";
    out << "  transient options " << manifest.tran_options << "\n";
    out << "  model files (SHA-256)\n";
    for (const auto& [path, digest] : manifest.model_digests)
        out << "    " << digest << " " << path << "\n";
    out << "  cell netlists (SHA-256)\n";
    for (const auto& [name, digest] : manifest.netlist_digests) {
        auto file = manifest.netlist_files.find(name);
        out << "    " << digest << " " << name
            << (file == manifest.netlist_files.end() ? "" : " " + file->second) << "\n";
    }
    out << "  deck templates (SHA-256)\n";
    for (const auto& [name, digest] : manifest.template_digests)
        out << "    " << digest << " " << name << "\n";
    out << "  kit Liberty header " << manifest.kit_header_digest << "\n";
    if (!manifest.index_lists_digest.empty())
        out << "  index lists " << manifest.index_lists_digest << "\n";
    out << "  bench sources " << manifest.bench_digest << "\n";
    out << "  measurement sources " << manifest.measurement_digest << "\n";
    return out.str();
}

}  // namespace ugli
