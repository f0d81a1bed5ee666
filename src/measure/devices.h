// One-transistor sweeps of the stack studies
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "kit/catalogue.h"
#include "measure/stack.h"

namespace ugli {

class Session;
class Store;
class DigestSet;

// A transistor as the cells size it
struct DeviceSize {
    std::string model;          // sky130_fd_pr__nfet_01v8, or a .model name
    bool n_type = true;
    double w_um = 0;
    double l_um = 0;
    bool subcircuit = true;     // the kit's devices are subcircuits sized in microns through its scale option
    std::string source;         // where the size was read, for example "nand3_1's NMOS stack"
};

// The devices of the stacks the studies read: nand3_1's NMOS stack and nor4_1's PMOS stack,
// from the kit's netlist. Throws when a stack mixes models or sizes.
std::vector<DeviceSize> stack_device_sizes(const Kit& kit);

// Bias ranges of the fits, in the NMOS sense
struct SweepPlan {
    double swing_from_v = -0.1;   // vgs, at vds = VDD and vsb = 0
    double swing_to_v = 0.2;
    double eta_from_v = 0.1;      // vds up to VDD, at vgs = 0 and vsb = 0
    double k_gamma_to_v = 0.2;    // vsb from 0, at vgs = 0 and vds = VDD
    double step_v = 0.02;
    std::string options = "gmin=1e-17 reltol=1e-5 abstol=1e-18";
};

// One DC sweep as read back: bias in the NMOS sense, BSIM4's channel current and threshold
struct DeviceSweep {
    std::string swept;     // vgs, vds or vsb
    std::vector<double> bias_v;
    std::vector<double> id_a;
    std::vector<double> vth_v;
};

struct DeviceParameters {
    DeviceSize device;
    double ioff_a = 0;     // channel current at vgs = 0, vds = VDD, vsb = 0
    double vth_v = 0;      // BSIM4's vth at that bias
    SweepFit swing, eta, k_gamma;
    bool ok = false;
    std::string failure;
};

// The lecture's model of one device
SubthresholdModel device_model(const DeviceParameters& device, double vdd_v);

struct DeviceStudy {
    std::string kit;
    std::string corner;
    std::string section;
    double vdd = 0;
    double temperature = 0;
    std::string ngspice_version;
    std::string run;
    std::string options;
    std::map<std::string, std::string> model_digests;   // path (section) -> SHA-256
    int circuit_loads = 0;
    int sweeps = 0;
    int cache_hits = 0;
    int cache_rejected = 0;
    std::vector<DeviceParameters> devices;
    bool ok = false;
};

// Where a bench's devices come from: the kit's library at a corner, or a file of cards
struct DeviceContext {
    Corner corner;
    std::string models_line;    // the deck's .lib or .include line
    std::filesystem::path base_dir;   // resolves relative model paths
    Session* session = nullptr;       // null: standalone rendering only
    Store* store = nullptr;
    const DigestSet* digests = nullptr;
    std::string measurement_digest;
    std::filesystem::path run_dir;
    SweepPlan plan;
    std::vector<std::string> rejected;   // cache entries refused and simulated again, with their reasons
};

// Every device in one circuit, each with its own four sources. A sweep sets every source and
// runs one DC analysis. The session loads the circuit at the first sweep the cache does not hold.
class DeviceBench {
public:
    DeviceBench(DeviceContext& context, std::vector<DeviceSize> devices);

    // The circuit with every device at rest, as the session loads it
    std::string text() const;
    // Standalone deck of one sweep
    std::string render(std::size_t device, const std::string& swept) const;
    // ngspice path of a device's inner transistor
    std::string path(std::size_t device) const;

    DeviceSweep sweep(std::size_t device, const std::string& swept);
    DeviceParameters measure(std::size_t device);

    const std::vector<DeviceSize>& devices() const { return devices_; }
    int sweeps() const { return sweeps_; }
    int cache_hits() const { return cache_hits_; }

private:
    struct Bias {
        double vgs = 0, vds = 0, vsb = 0;
    };
    // Source levels of a device at a bias in the NMOS sense
    std::map<std::string, double> levels(std::size_t device, const Bias& bias) const;
    // Every device at zero bias
    std::map<std::string, double> rest_levels() const;
    std::string circuit(const std::map<std::string, double>& levels) const;
    std::string analysis(std::size_t device, const std::string& swept) const;
    std::vector<std::string> saved(std::size_t device) const;
    std::string control(std::size_t device, const std::string& swept) const;
    std::map<std::string, double> sweep_levels(std::size_t device, const std::string& swept) const;

    DeviceContext& context_;
    std::vector<DeviceSize> devices_;
    bool loaded_ = false;
    int sweeps_ = 0;
    int cache_hits_ = 0;
};

void to_json(nlohmann::json& j, const SweepFit& v);
void from_json(const nlohmann::json& j, SweepFit& v);
void to_json(nlohmann::json& j, const DeviceSize& v);
void from_json(const nlohmann::json& j, DeviceSize& v);
void to_json(nlohmann::json& j, const DeviceParameters& v);
void from_json(const nlohmann::json& j, DeviceParameters& v);
void to_json(nlohmann::json& j, const DeviceStudy& v);
void from_json(const nlohmann::json& j, DeviceStudy& v);

DeviceStudy read_device_study(const std::string& path);
void write_device_study(const DeviceStudy& study, const std::string& path);

}  // namespace ugli
