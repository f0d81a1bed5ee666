// Run manifest
#include "measure/manifest.h"

#include <algorithm>
#include <fstream>
#include <sstream>

#include "cache/digest.h"
#include "cache/sha256.h"
#include "deck/template.h"
#include "kit/netlist.h"
#include "liberty/header.h"
#include "measure/bench.h"

namespace ugli {

std::string bench_digest()
{
    // Hash every source, template and catalogue file in a fixed order
    std::vector<std::filesystem::path> files;
    for (const char* folder : {"src", "decks", "data"}) {
        const auto root = source_dir() / folder;
        if (!std::filesystem::is_directory(root))
            throw InputError("missing bench folder " + root.string());
        for (const auto& entry : std::filesystem::recursive_directory_iterator(root))
            if (entry.is_regular_file())
                files.push_back(entry.path());
    }
    std::sort(files.begin(), files.end());
    std::string listing;
    for (const auto& file : files)
        listing += std::filesystem::relative(file, source_dir()).string() + " " + sha256_file(file) + "\n";
    return sha256_hex(listing);
}

Manifest make_manifest(const Catalogue& catalogue, const Corner& corner, const KitHeader& header,
                       const DigestSet& models, const std::string& ngspice_version, const SolverOptions& options,
                       const std::string& run)
{
    Manifest manifest;
    manifest.kit = catalogue.kit.name;
    manifest.corner = corner.name;
    manifest.section = corner.section;
    manifest.vdd = corner.vdd;
    manifest.temperature = corner.temperature;
    manifest.ngspice_version = ngspice_version;
    manifest.op_options = options.op_line(options.written_gmin) + " (gmin steps 1e-15 to 1e-18)";
    manifest.tran_options = options.tran_options;
    for (const auto& file : models.files())
        manifest.model_digests[file.path + (file.section.empty() ? "" : " " + file.section)] = file.sha256;
    manifest.model_digests["all model files"] = models.combined();
    for (const auto& [name, cell] : catalogue.cells)
        manifest.netlist_digests[name] = sha256_hex(read_subcircuit(catalogue.kit.netlist, catalogue.kit.prefix + name).text);
    for (const char* name : {"leakage.sp", "capacitance.sp"})
        manifest.template_digests[name] = sha256_file(decks_dir() / name);
    manifest.kit_header_digest = sha256_hex(header.digest_text);
    manifest.bench_digest = bench_digest();
    manifest.run = run;
    return manifest;
}

bool same_inputs(const Manifest& left, const Manifest& right)
{
    return left.kit == right.kit && left.corner == right.corner && left.section == right.section &&
           left.vdd == right.vdd && left.temperature == right.temperature &&
           left.ngspice_version == right.ngspice_version && left.op_options == right.op_options &&
           left.tran_options == right.tran_options && left.model_digests == right.model_digests &&
           left.netlist_digests == right.netlist_digests && left.template_digests == right.template_digests &&
           left.kit_header_digest == right.kit_header_digest && left.bench_digest == right.bench_digest;
}

std::string manifest_text(const Manifest& manifest)
{
    std::ostringstream out;
    out << "Manifest\n";
    out << "  kit " << manifest.kit << ", corner " << manifest.corner << ", section " << manifest.section
        << ", VDD " << manifest.vdd << " V, temperature " << manifest.temperature << " C\n";
    out << "  ngspice " << manifest.ngspice_version << "\n";
    out << "  operating point options " << manifest.op_options << "\n";
    out << "  transient options " << manifest.tran_options << "\n";
    out << "  model files (SHA-256)\n";
    for (const auto& [path, digest] : manifest.model_digests)
        out << "    " << digest << " " << path << "\n";
    out << "  cell netlists (SHA-256 of each subcircuit)\n";
    for (const auto& [name, digest] : manifest.netlist_digests)
        out << "    " << digest << " " << name << "\n";
    out << "  deck templates (SHA-256)\n";
    for (const auto& [name, digest] : manifest.template_digests)
        out << "    " << digest << " " << name << "\n";
    out << "  kit Liberty header " << manifest.kit_header_digest << "\n";
    out << "  bench sources " << manifest.bench_digest << "\n";
    return out.str();
}

}  // namespace ugli
