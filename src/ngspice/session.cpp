// ngspice session on the shared library
#include "ngspice/session.h"

#include <algorithm>
#include <atomic>
#include <cctype>
#include <chrono>
#include <cstring>
#include <ctime>
#include <stdexcept>

#include <ngspice/sharedspice.h>

#include "deck/template.h"

namespace ugli {

namespace {

std::atomic<Session*> active_session{nullptr};

int send_char(char* text, int, void* user)
{
    static_cast<Session*>(user)->on_output(text ? text : "");
    return 0;
}

int send_stat(char*, int, void*)
{
    return 0;
}

int controlled_exit(int status, NG_BOOL, NG_BOOL, int, void* user)
{
    static_cast<Session*>(user)->on_exit(status);
    return 0;
}

int background_running(NG_BOOL not_running, int, void* user)
{
    static_cast<Session*>(user)->on_background(!not_running);
    return 0;
}

double process_cpu_seconds()
{
    timespec now{};
    clock_gettime(CLOCK_PROCESS_CPUTIME_ID, &now);
    return static_cast<double>(now.tv_sec) + 1e-9 * static_cast<double>(now.tv_nsec);
}

bool contains(const std::string& text, const char* word)
{
    return text.find(word) != std::string::npos;
}

}  // namespace

Session::Session()
{
    Session* expected = nullptr;
    if (!active_session.compare_exchange_strong(expected, this))
        throw std::logic_error("a process holds one ngspice session only");

    ngSpice_Init(send_char, send_stat, controlled_exit, nullptr, nullptr, background_running, this);

    command("set num_threads=1");
    command("version -s");
    for (const auto& line : take_output()) {
        auto position = line.find("ngspice-");
        if (position != std::string::npos) {
            version_ = line.substr(position);
            while (!version_.empty() && std::isspace(static_cast<unsigned char>(version_.back())))
                version_.pop_back();
            break;
        }
    }
    if (version_.empty())
        throw std::runtime_error("ngspice did not report its version");
}

Session::~Session()
{
    if (!exited_)
        ngSpice_Command(const_cast<char*>("remcirc"));
    active_session = nullptr;
}

void Session::on_output(const std::string& line)
{
    std::lock_guard<std::mutex> lock(mutex_);
    output_.push_back(line);
}

void Session::on_exit(int status)
{
    std::lock_guard<std::mutex> lock(mutex_);
    exited_ = true;
    exit_status_ = status;
    changed_.notify_all();
}

void Session::on_background(bool running)
{
    std::lock_guard<std::mutex> lock(mutex_);
    if (!running)
        ++background_ends_;
    changed_.notify_all();
}

std::vector<std::string> Session::take_output()
{
    std::lock_guard<std::mutex> lock(mutex_);
    std::vector<std::string> lines;
    lines.swap(output_);
    return lines;
}

std::string Session::first_error(const std::vector<std::string>& lines)
{
    for (const auto& line : lines) {
        const std::string text = lowercase(line);
        if (contains(text, "error") || contains(text, "aborted") || contains(text, "fatal") ||
            contains(text, "timestep too small") || contains(text, "singular matrix") ||
            contains(text, "could not find") || contains(text, "unknown") || contains(text, "no such"))
            return line;
    }
    return {};
}

void Session::load(const std::string& deck_text)
{
    if (exited_)
        throw std::runtime_error("ngspice has exited");
    std::vector<std::string> lines;
    std::size_t start = 0;
    while (start <= deck_text.size()) {
        auto end = deck_text.find('\n', start);
        if (end == std::string::npos)
            end = deck_text.size();
        lines.push_back(deck_text.substr(start, end - start));
        start = end + 1;
    }
    std::vector<char*> pointers;
    for (auto& line : lines)
        pointers.push_back(line.data());
    pointers.push_back(nullptr);

    take_output();
    ++circuit_loads_;
    int status = ngSpice_Circ(pointers.data());
    auto output = take_output();
    const std::string error = first_error(output);
    if (status != 0 || exited_ || !error.empty())
        throw std::runtime_error("ngspice refused the deck: " + (error.empty() ? "status " + std::to_string(status) : error));
}

void Session::command(const std::string& text)
{
    if (exited_)
        throw std::runtime_error("ngspice has exited");
    take_output();
    int status = ngSpice_Command(const_cast<char*>(text.c_str()));
    auto output = take_output();
    const std::string error = first_error(output);
    if (status != 0 || exited_ || !error.empty())
        throw std::runtime_error("ngspice command '" + text + "' failed: " +
                                 (error.empty() ? "status " + std::to_string(status) : error));
    // Keep the output for callers that read it, such as the version query
    std::lock_guard<std::mutex> lock(mutex_);
    output_ = std::move(output);
}

std::vector<std::string> Session::query(const std::string& text)
{
    command(text);
    return take_output();
}

AnalysisOutcome Session::run(const std::string& analysis)
{
    AnalysisOutcome outcome;
    if (exited_) {
        outcome.failure = "ngspice has exited";
        return outcome;
    }
    take_output();

    int ends_before;
    {
        std::lock_guard<std::mutex> lock(mutex_);
        ends_before = background_ends_;
    }
    const double cpu_start = process_cpu_seconds();
    const std::string background = "bg_" + analysis;
    int status = ngSpice_Command(const_cast<char*>(background.c_str()));
    if (status != 0) {
        outcome.failure = "ngspice did not start '" + analysis + "'";
        outcome.output = take_output();
        return outcome;
    }

    // Wait for the background thread's own end signal
    {
        std::unique_lock<std::mutex> lock(mutex_);
        changed_.wait(lock, [&] { return background_ends_ > ends_before || exited_; });
    }
    outcome.cpu_seconds = process_cpu_seconds() - cpu_start;
    outcome.output = take_output();

    if (exited_) {
        outcome.failure = "ngspice exited with status " + std::to_string(exit_status_);
        return outcome;
    }
    const std::string error = first_error(outcome.output);
    if (!error.empty()) {
        outcome.failure = "ngspice error: " + error;
        return outcome;
    }
    outcome.ok = true;
    return outcome;
}

std::optional<std::vector<double>> Session::vector(const std::string& name) const
{
    pvector_info info = ngGet_Vec_Info(const_cast<char*>(name.c_str()));
    if (!info || !info->v_realdata || info->v_length <= 0)
        return std::nullopt;
    return std::vector<double>(info->v_realdata, info->v_realdata + info->v_length);
}

int Session::voltage_count() const
{
    char** names = ngSpice_AllVecs(ngSpice_CurPlot());
    int count = 0;
    for (int index = 0; names && names[index]; ++index) {
        pvector_info info = ngGet_Vec_Info(names[index]);
        // SV_VOLTAGE is 3 in ngspice's simulation vector types
        if (info && info->v_type == 3)
            ++count;
    }
    return count;
}

void Session::destroy_plots()
{
    command("destroy all");
}

bool stepping_failed(const std::vector<std::string>& lines, std::string* reason)
{
    // The last gmin or source stepping message decides. A dynamic gmin failure
    // followed by a completed source stepping converges. The transient op that
    // ngspice tries after all stepping failed ends at a state that is not a DC
    // solution, so its success does not count.
    std::string last_failure;
    bool failed = false;
    for (const auto& line : lines) {
        const std::string text = lowercase(line);
        if (contains(text, "iteration limit") || contains(text, "too many iterations")) {
            if (reason)
                *reason = line;
            return true;
        }
        if (contains(text, "transient op"))
            continue;
        if (contains(text, "stepping failed") || contains(text, "gmin step failed")) {
            failed = true;
            last_failure = line;
        } else if (contains(text, "stepping completed")) {
            failed = false;
        }
    }
    if (failed && reason)
        *reason = last_failure;
    return failed;
}

}  // namespace ugli
