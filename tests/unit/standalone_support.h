// Single-threaded standalone ngspice runs
#pragma once

#include "bench_support.h"

#include <fcntl.h>
#include <sys/wait.h>
#include <unistd.h>

#include <deque>
#include <filesystem>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace standalone_support {

// One deck and the folder it runs in
struct StandaloneJob {
    std::filesystem::path deck;
    std::filesystem::path folder;
};

// Runs each deck with ngspice -b in its folder, two at a time, and returns each run's output.
// Every folder gets a .spiceinit that sets one thread, because the OpenMP build of ngspice
// otherwise starts two per run. A run that does not exit with status 0 throws.
inline std::vector<std::string> run_single_threaded(const std::vector<StandaloneJob>& jobs)
{
    // Prepare each folder and the child's arguments before forking
    const std::string pdk_root = "PDK_ROOT=" + ugli::default_pdk_root().string();
    const std::string threads = "OMP_NUM_THREADS=1";
    for (const auto& job : jobs) {
        if (!std::filesystem::is_regular_file(job.deck))
            throw std::runtime_error("missing deck " + job.deck.string());
        std::filesystem::create_directories(job.folder);
        test_support::write_text(job.folder / ".spiceinit", "set num_threads=1\n");
    }

    // Start a run, in which the child only changes folder, redirects and executes
    auto start = [&](std::size_t index) {
        const std::string folder = jobs[index].folder.string();
        const std::string deck = std::filesystem::absolute(jobs[index].deck).string();
        const pid_t pid = fork();
        if (pid < 0)
            throw std::runtime_error("cannot start ngspice");
        if (pid == 0) {
            if (chdir(folder.c_str()) != 0)
                _exit(126);
            const int output = open("output.txt", O_WRONLY | O_CREAT | O_TRUNC, 0644);
            if (output < 0)
                _exit(126);
            dup2(output, 1);
            dup2(output, 2);
            execlp("env", "env", pdk_root.c_str(), threads.c_str(), "ngspice", "-b", deck.c_str(),
                   static_cast<char*>(nullptr));
            _exit(127);
        }
        return pid;
    };

    // Keep two runs going until every deck has run
    std::deque<std::pair<pid_t, std::size_t>> running;
    std::vector<std::string> failures;
    std::size_t next = 0;
    while (next < jobs.size() || !running.empty()) {
        while (running.size() < 2 && next < jobs.size()) {
            running.emplace_back(start(next), next);
            ++next;
        }
        const auto [pid, index] = running.front();
        running.pop_front();
        int status = 0;
        if (waitpid(pid, &status, 0) != pid || !WIFEXITED(status) || WEXITSTATUS(status) != 0)
            failures.push_back(jobs[index].folder.string() + " (status " + std::to_string(status) + ")");
    }
    if (!failures.empty())
        throw std::runtime_error("ngspice -b failed in " + failures.front());

    std::vector<std::string> outputs;
    for (const auto& job : jobs)
        outputs.push_back(test_support::read_text(job.folder / "output.txt"));
    return outputs;
}

}  // namespace standalone_support
