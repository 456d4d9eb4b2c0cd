#pragma once

#include <istream>
#include <map>
#include <ostream>
#include <stdexcept>
#include <string>
#include <vector>

namespace cputable {

// a record that is missing, garbled or inconsistent; the message names it
struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// both lines of bash's times builtin, in seconds
struct Times {
    double shell_user = 0;
    double shell_system = 0;
    double child_user = 0;
    double child_system = 0;

    double user() const { return shell_user + child_user; }
    double system() const { return shell_system + child_system; }
    double total() const { return user() + system(); }
};

// build/cpu/STEP.txt: times, then wall_s, cores and commit where recorded
struct Step {
    Times times;
    double wall_s = -1;
    long cores = 0;
    std::string commit;
};

// one bench at one point of the sign-off run, or of a fault's rerun
struct BenchRun {
    std::string fault;
    std::string bench;
    std::string point;
    double cpu_s = 0;
    double cal_cpu_s = 0;
    long cal_runs = 0;
    std::vector<std::string> lines;  // the figure lines as printed, for the kept copy
};

struct Run {
    std::map<std::string, Step> steps;  // tools, test, signoff, whole
    std::vector<BenchRun> benches;      // the sign-off run's, then the faults'
};

struct Summary {
    double benches_s = 0;
    long bench_runs = 0;
    double calibration_s = 0;
    long calibration_runs = 0;
    double faults_s = 0;
    long fault_runs = 0;
    double signoff_other_s = 0;
    double sum_s = 0;
    double outside_s = 0;
};

constexpr double budget_minutes = 180;

// "12m3.456s 0m7.890s": user and system seconds
std::pair<double, double> parse_times_line(const std::string& line, const std::string& where);

Step read_step(std::istream& in, const std::string& where);

// the CPU figures of one bench's output; every other line is the bench's own
BenchRun read_bench_log(std::istream& in, const std::string& where);

// CPU: the folder of STEP.txt files; SIGNOFF: signoff's output folder (spec/ and faults/)
Run read_run(const std::string& cpu, const std::string& signoff);

Summary summarise(const Run& run);

void write_table(std::ostream& out, const Run& run, const Summary& summary, const std::string& cpu,
                 const std::string& signoff);

// the records that the table reads, into FOLDER/cpu and FOLDER/signoff/tx
void keep(const Run& run, const std::string& cpu, const std::string& folder);

int run_command(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}
