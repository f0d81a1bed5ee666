// Run manifest
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "kit/catalogue.h"
#include "results/results.h"

namespace ugli {

struct KitHeader;
struct SolverOptions;
class DigestSet;

// The netlist view of one worker
struct ManifestView {
    std::string name;                 // extracted or plain
    std::string cell;
    std::filesystem::path netlist;    // the file that holds the cell
};

// Digest of each model file by its portable name, and of them all, leaving out the file skip names
std::map<std::string, std::string> model_digests(const DigestSet& digests, const std::filesystem::path& pdk_root,
                                                 const std::filesystem::path& skip = {});

Manifest make_manifest(const Catalogue& catalogue, const Corner& corner, const KitHeader& header,
                       const DigestSet& digests, const std::string& ngspice_version, const SolverOptions& options,
                       const ManifestView& view, const std::string& run);

// Two manifests describe the same inputs; the command line and the cell netlists may differ
bool same_inputs(const Manifest& left, const Manifest& right);

// Adds the other manifest's cell netlists; throws InputError when a cell has two digests
void merge_netlists(Manifest& into, const Manifest& from);

// Manifest as comment lines, for the Liberty header and the report
std::string manifest_text(const Manifest& manifest);

// SHA-256 over the bench's own sources, deck templates and catalogue
std::string bench_digest();

// SHA-256 over the sources that turn ngspice output into a result, for the manifest
std::string measurement_digest();

// The same for one kind of point (leakage, capacitance or timing), without the other kinds' own sources,
// a part of each cache key of that kind
std::string measurement_digest(const std::string& kind);

}  // namespace ugli
