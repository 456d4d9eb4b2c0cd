#define DOCTEST_CONFIG_IMPLEMENT_WITH_MAIN
#include <doctest/doctest.h>

#include "cputable.hpp"

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <sstream>

using namespace cputable;
namespace fs = std::filesystem;

namespace {

const std::string cases = CPUTABLE_CASES;
const std::string known = cases + "/run";

// a copy of the known run in the scratch folder, for a test to spoil
std::string copy_of_known(const std::string& name)
{
    auto folder = fs::path(CPUTABLE_SCRATCH) / name;
    fs::remove_all(folder);
    fs::create_directories(folder);
    fs::copy(known, folder, fs::copy_options::recursive);
    return folder.string();
}

void replace(const std::string& folder, const std::string& path, const std::string& case_file)
{
    fs::copy_file(cases + "/" + case_file, fs::path(folder) / path, fs::copy_options::overwrite_existing);
}

struct Outcome {
    int status;
    std::string out;
    std::string err;
    std::string table;
};

Outcome table_of(const std::string& folder)
{
    auto table = fs::path(CPUTABLE_SCRATCH) / (fs::path(folder).filename().string() + ".rst");
    fs::create_directories(table.parent_path());
    fs::remove(table);
    std::ostringstream out, err;
    int status = run_command({"--cpu", folder + "/cpu", "--signoff", folder + "/signoff/tx", "--out", table.string()},
                             out, err);
    std::ifstream in(table);
    std::ostringstream text;
    if (in) text << in.rdbuf();
    return {status, out.str(), err.str(), text.str()};
}

bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

// prose with its line breaks as spaces
std::string flat(std::string text)
{
    std::replace(text.begin(), text.end(), '\n', ' ');
    return text;
}

// the cells of the first table line whose cells begin with LEADING, split at runs of two or more spaces
std::vector<std::string> row_with(const std::string& table, const std::vector<std::string>& leading)
{
    std::istringstream in(table);
    std::string line;
    while (std::getline(in, line)) {
        std::vector<std::string> cells;
        size_t start = 0;
        while (start < line.size()) {
            auto gap = line.find("  ", start);
            cells.push_back(line.substr(start, gap - start));
            if (gap == std::string::npos) break;
            start = line.find_first_not_of(' ', gap);
        }
        if (cells.size() >= leading.size() && std::equal(leading.begin(), leading.end(), cells.begin())) return cells;
    }
    return {};
}

std::vector<std::string> row(const std::string& table, const std::string& first)
{
    return row_with(table, {first});
}

Step step_case(const std::string& name)
{
    std::ifstream in(cases + "/" + name);
    REQUIRE(in);
    return read_step(in, name);
}

BenchRun log_case(const std::string& name)
{
    std::ifstream in(cases + "/" + name);
    REQUIRE(in);
    return read_bench_log(in, name);
}

}

TEST_CASE("a line of times in seconds, minutes counted as 60 s")
{
    auto [user, system] = parse_times_line("2m30.500s 0m1.250s", "line");
    CHECK(user == doctest::Approx(150.5));
    CHECK(system == doctest::Approx(1.25));
    auto [long_user, long_system] = parse_times_line("118m0.000s 4m0.000s", "line");
    CHECK(long_user == doctest::Approx(7080));
    CHECK(long_system == doctest::Approx(240));
    CHECK_THROWS_AS(parse_times_line("2m30.500 0m1.250s", "line"), Failure);
    CHECK_THROWS_AS(parse_times_line("2m75.000s 0m1.250s", "line"), Failure);
    CHECK_THROWS_AS(parse_times_line("-2m3.000s 0m1.250s", "line"), Failure);
    CHECK_THROWS_AS(parse_times_line("2m3.000s", "line"), Failure);
}

TEST_CASE("a step's record: shell and children, user and system apart")
{
    std::ifstream in(known + "/cpu/whole.txt");
    REQUIRE(in);
    auto whole = read_step(in, "whole.txt");
    CHECK(whole.times.user() == doctest::Approx(7080.5));
    CHECK(whole.times.system() == doctest::Approx(240.1));
    CHECK(whole.times.total() == doctest::Approx(7320.6));
    CHECK(whole.wall_s == doctest::Approx(2400));
    CHECK(whole.cores == 8);
    CHECK(whole.commit == "aa44a80");
}

TEST_CASE("garbled, short or unparsed step records fail")
{
    CHECK_THROWS_AS(step_case("garbled_times.txt"), Failure);
    CHECK_THROWS_AS(step_case("one_times_line.txt"), Failure);
    CHECK_THROWS_AS(step_case("unparsed_line.txt"), Failure);
    CHECK_THROWS_AS(step_case("nan_wall.txt"), Failure);
}

TEST_CASE("a bench's figures among its own output")
{
    std::ifstream in(known + "/signoff/tx/spec/zout/ss/command.log");
    REQUIRE(in);
    auto zout = read_bench_log(in, "zout");
    CHECK(zout.cpu_s == doctest::Approx(900));
    CHECK(zout.cal_cpu_s == doctest::Approx(540));
    CHECK(zout.cal_runs == 9);
    CHECK(zout.lines.size() == 3);
}

TEST_CASE("a bench log without its CPU, or with a bad one, fails")
{
    CHECK_THROWS_WITH_AS(log_case("no_bench_cpu.log"), doctest::Contains("no bench_cpu_s"), Failure);
    CHECK_THROWS_AS(log_case("negative_bench_cpu.log"), Failure);
    CHECK_THROWS_AS(log_case("nan_bench_cpu.log"), Failure);
    CHECK_THROWS_AS(log_case("twice_bench_cpu.log"), Failure);
    CHECK_THROWS_AS(log_case("garbled_cal_cpu.log"), Failure);
    CHECK_THROWS_AS(log_case("cal_over_bench.log"), Failure);
}

TEST_CASE("the known run's totals")
{
    auto run = read_run(known + "/cpu", known + "/signoff/tx");
    REQUIRE(run.benches.size() == 7);
    auto summary = summarise(run);
    CHECK(summary.benches_s == doctest::Approx(5790));
    CHECK(summary.bench_runs == 5);
    CHECK(summary.calibration_s == doctest::Approx(1269));
    CHECK(summary.calibration_runs == 20);
    CHECK(summary.faults_s == doctest::Approx(540));
    CHECK(summary.fault_runs == 2);
    CHECK(summary.signoff_other_s == doctest::Approx(103.8));
    CHECK(summary.sum_s == doctest::Approx(7309.8));
    CHECK(summary.outside_s == doctest::Approx(10.8));
    CHECK(run.steps.at("whole").times.total() == doctest::Approx(7320.6));
}

TEST_CASE("the known run's table")
{
    auto outcome = table_of(copy_of_known("table"));
    REQUIRE(outcome.status == 0);
    CHECK(outcome.err.empty());
    CHECK(contains(outcome.out, "whole_cpu_min = 122.01"));
    const auto& table = outcome.table;
    CHECK(contains(flat(table), "of commit aa44a80"));
    CHECK(contains(flat(table), "The host had 8 cores, and the run took 40.00 minutes."));
    CHECK(contains(flat(table), "The whole run used 122.01 CPU minutes, 67.8% of the 180 CPU minutes"));
    CHECK(row(table, "Whole run (.ci/run)") == std::vector<std::string>{"Whole run (.ci/run)", "122.01"});
    CHECK(row(table, "Sum of the steps") == std::vector<std::string>{"Sum of the steps", "121.83"});
    CHECK(row(table, "Build (make tools)") == std::vector<std::string>{"Build (make tools)", "9.60"});
    CHECK(row(table, "Unit tests (make test)") == std::vector<std::string>{"Unit tests (make test)", "5.00"});
    CHECK(row(table, "Sign-off outside the benches") == std::vector<std::string>{"Sign-off outside the benches", "1.73"});
    CHECK(row(table, "Calibration within the benches, 20 runs") ==
          std::vector<std::string>{"Calibration within the benches, 20 runs", "21.15"});
    CHECK(row(table, "Fault reruns, 2 bench runs") == std::vector<std::string>{"Fault reruns, 2 bench runs", "9.00"});
    CHECK(row(table, "Outside the steps") == std::vector<std::string>{"Outside the steps", "0.18"});

    // user and system in their own columns, unequal
    CHECK(row(table, ".ci/run") == std::vector<std::string>{".ci/run", "118.01", "4.00", "122.01", "40.00"});
    CHECK(row(table, "make tools") == std::vector<std::string>{"make tools", "9.00", "0.60", "9.60", "2.50"});

    CHECK(row_with(table, {"zout", "ss temp=-40"}) == std::vector<std::string>{"zout", "ss temp=-40", "16.00", "10.00", "9"});
    CHECK(row_with(table, {"lane", "ss"}) == std::vector<std::string>{"lane", "ss", "35.00", "1.15", "1"});
    CHECK(row(table, "replica_base_slip") ==
          std::vector<std::string>{"replica_base_slip", "model", "tt", "5.00", "0.83", "1"});
    CHECK(!contains(table, "wire_load_missing"));
}

TEST_CASE("a run over the budget says so")
{
    auto folder = copy_of_known("over");
    {
        std::ofstream whole(folder + "/cpu/whole.txt");
        whole << "0m0.500s 0m0.100s\n190m0.000s 4m0.000s\n";
    }
    auto outcome = table_of(folder);
    REQUIRE(outcome.status == 0);
    CHECK(contains(flat(outcome.table), "The whole run used 194.01 CPU minutes, 107.8% of the 180 CPU minutes"));
    CHECK(contains(flat(outcome.table), "is over the budget"));
    CHECK(row(outcome.table, ".ci/run") == std::vector<std::string>{".ci/run", "190.01", "4.00", "194.01", "not recorded"});
}

TEST_CASE("a bench at a corner without its CPU fails the table")
{
    auto folder = copy_of_known("no_bench_cpu");
    replace(folder, "signoff/tx/spec/lane/ss/command.log", "no_bench_cpu.log");
    auto outcome = table_of(folder);
    CHECK(outcome.status == 1);
    CHECK(contains(outcome.err, "lane/ss/command.log"));
    CHECK(contains(outcome.err, "no bench_cpu_s"));
    CHECK(outcome.table.empty());
}

TEST_CASE("a fault's rerun without its CPU fails the table")
{
    auto folder = copy_of_known("fault_no_bench_cpu");
    replace(folder, "signoff/tx/faults/replica_base_slip/run/spec/model/tt/command.log", "no_bench_cpu.log");
    auto outcome = table_of(folder);
    CHECK(outcome.status == 1);
    CHECK(contains(outcome.err, "replica_base_slip"));
}

TEST_CASE("a bench that began and left no log fails the table")
{
    auto folder = copy_of_known("no_log");
    fs::create_directories(folder + "/signoff/tx/spec/swing/ss");
    auto outcome = table_of(folder);
    CHECK(outcome.status == 1);
    CHECK(contains(outcome.err, "swing"));
}

TEST_CASE("garbled times fail the table")
{
    auto folder = copy_of_known("garbled_times");
    replace(folder, "cpu/tools.txt", "garbled_times.txt");
    auto outcome = table_of(folder);
    CHECK(outcome.status == 1);
    CHECK(contains(outcome.err, "tools.txt"));
    CHECK(outcome.table.empty());
}

TEST_CASE("a missing whole-run record fails the table")
{
    auto folder = copy_of_known("no_whole");
    fs::remove(folder + "/cpu/whole.txt");
    auto outcome = table_of(folder);
    CHECK(outcome.status == 1);
    CHECK(contains(outcome.err, "whole.txt"));
    CHECK(outcome.table.empty());
}

TEST_CASE("a step record that is no step of the run fails the table")
{
    auto folder = copy_of_known("unknown_step");
    fs::copy_file(known + "/cpu/test.txt", folder + "/cpu/lint.txt");
    auto outcome = table_of(folder);
    CHECK(outcome.status == 1);
    CHECK(contains(outcome.err, "lint"));
}

TEST_CASE("records of different runs fail the table")
{
    auto benches = copy_of_known("benches_over_signoff");
    {
        std::ofstream signoff(benches + "/cpu/signoff.txt");
        signoff << "0m1.200s 0m0.600s\n95m0.000s 2m12.000s\n";
    }
    auto outcome = table_of(benches);
    CHECK(outcome.status == 1);
    CHECK(contains(outcome.err, "not of one run"));

    auto whole = copy_of_known("whole_under_steps");
    {
        std::ofstream file(whole + "/cpu/whole.txt");
        file << "0m0.500s 0m0.100s\n100m0.000s 4m0.000s\n";
    }
    outcome = table_of(whole);
    CHECK(outcome.status == 1);
    CHECK(contains(outcome.err, "not of one run"));
}

TEST_CASE("a kept copy gives the same table")
{
    auto kept = fs::path(CPUTABLE_SCRATCH) / "kept";
    fs::remove_all(kept);
    std::ostringstream out, err;
    REQUIRE(run_command({"--cpu", known + "/cpu", "--signoff", known + "/signoff/tx", "--keep", kept.string()}, out,
                        err) == 0);
    std::ifstream log(kept / "signoff/tx/faults/drv_post_select/run/spec/deemph/ss/command.log");
    REQUIRE(log);
    std::ostringstream text;
    text << log.rdbuf();
    CHECK(text.str() == "bench_cpu_s = 240.0\ncal_cpu_s = 45.0\ncal_runs = 1\n");
    CHECK(!fs::exists(kept / "signoff/tx/faults/wire_load_missing"));

    auto original = table_of(copy_of_known("original"));
    auto copied = table_of(kept.string());
    REQUIRE(original.status == 0);
    REQUIRE(copied.status == 0);
    CHECK(original.out == copied.out);
    CHECK(row(copied.table, "Whole run (.ci/run)") == row(original.table, "Whole run (.ci/run)"));
}
