// Run manifest
#pragma once

#include <string>

#include "kit/catalogue.h"
#include "measure/results.h"

namespace ugli {

struct KitHeader;
struct SolverOptions;
class DigestSet;

Manifest make_manifest(const Catalogue& catalogue, const Corner& corner, const KitHeader& header,
                       const DigestSet& models, const std::string& ngspice_version, const SolverOptions& options,
                       const std::string& run);

// Two manifests describe the same inputs; the command line may differ
bool same_inputs(const Manifest& left, const Manifest& right);

// Manifest as comment lines, for the Liberty header and the report
std::string manifest_text(const Manifest& manifest);

// SHA-256 over the bench's own sources, deck templates and catalogue
std::string bench_digest();

}  // namespace ugli
