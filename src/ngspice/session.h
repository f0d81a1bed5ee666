// ngspice session on the shared library
#pragma once

#include <atomic>
#include <condition_variable>
#include <mutex>
#include <optional>
#include <string>
#include <vector>

namespace ugli {

struct AnalysisOutcome {
    bool ok = false;
    std::string failure;               // first reason the analysis does not count
    std::vector<std::string> output;   // every line ngspice sent during the analysis
    double cpu_seconds = 0;
};

// One libngspice instance in this process. libngspice keeps global state, so a
// second Session in the same process is refused.
class Session {
public:
    Session();
    ~Session();
    Session(const Session&) = delete;
    Session& operator=(const Session&) = delete;

    // Load a circuit; an ngspice error line during parsing throws
    void load(const std::string& deck_text);

    // Run a control command in the foreground; an error line throws
    void command(const std::string& text);

    // Run a control command and return the lines it printed
    std::vector<std::string> query(const std::string& text);

    // Run an analysis in the background thread and wait for its end
    AnalysisOutcome run(const std::string& analysis);

    // Real vector of the current plot, empty when absent
    std::optional<std::vector<double>> vector(const std::string& name) const;

    // Number of node voltages in the current plot
    int voltage_count() const;

    // Drop every plot so memory stays flat
    void destroy_plots();

    std::string version() const { return version_; }

    // Circuits loaded into this session so far
    int circuit_loads() const { return circuit_loads_; }

    // Callbacks from libngspice
    void on_output(const std::string& line);
    void on_exit(int status);
    void on_background(bool running);

private:
    std::vector<std::string> take_output();
    static std::string first_error(const std::vector<std::string>& lines);

    mutable std::mutex mutex_;
    std::condition_variable changed_;
    std::vector<std::string> output_;
    int background_ends_ = 0;
    std::atomic<bool> exited_{false};
    int exit_status_ = 0;
    std::string version_;
    int circuit_loads_ = 0;
};

// True when the stepping messages of an operating point say it did not converge:
// the last stepping method reported failure, or an iteration limit was hit
bool stepping_failed(const std::vector<std::string>& lines, std::string* reason);

}  // namespace ugli
