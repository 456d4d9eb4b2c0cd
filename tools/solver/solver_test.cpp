#define DOCTEST_CONFIG_IMPLEMENT_WITH_MAIN
#include <doctest/doctest.h>

#include "solver.hpp"

#include <functional>
#include <sstream>

using namespace solver;

namespace {

const std::string cases = SOLVER_CASES;

std::string path(const std::string& name)
{
    return cases + "/" + name;
}

doctest::Approx near(double value, double tolerance = 1e-9)
{
    return doctest::Approx(value).epsilon(tolerance).scale(0);
}

std::string failure_text(const std::function<void()>& action)
{
    try {
        action();
    } catch (const std::exception& failure) {
        return failure.what();
    }
    return "";
}

struct Run {
    int status = 0;
    std::string out;
    std::string err;
};

Run cli(const std::vector<std::string>& args)
{
    std::ostringstream out, err;
    int status = run_solver(args, out, err);
    return {status, out.str(), err.str()};
}

// the lane at 16 Gb/s: 184 UI of 62.5 ps
const double span = 11.5e-9;
const double ui = 62.5e-12;

}

TEST_CASE("rusage of a known log")
{
    Rusage counts = read_rusage(path("known.log"));
    CHECK(counts.iterations == 120000);
    CHECK(counts.accepted == 30000);
    CHECK(counts.rejected == 500);

    Effort found = effort(counts, span, ui);
    CHECK(found.simulated_ui == near(184));
    CHECK(found.points_per_ui == near(30000.0 / 184));
    CHECK(found.iterations_per_point == near(4));
}

TEST_CASE("twice the iterations or twice the span")
{
    Effort known = effort(read_rusage(path("known.log")), span, ui);
    Effort iterations = effort(read_rusage(path("double_iterations.log")), span, ui);
    CHECK(iterations.iterations_per_point == near(2 * known.iterations_per_point));
    CHECK(iterations.points_per_ui == near(known.points_per_ui));

    Effort longer = effort(read_rusage(path("known.log")), 2 * span, ui);
    CHECK(longer.points_per_ui == near(known.points_per_ui / 2));
    CHECK(longer.simulated_ui == near(368));
}

TEST_CASE("a log without its counts is refused")
{
    CHECK(failure_text([] { read_rusage(path("no_accepted.log")); }).find("Accepted timepoints") != std::string::npos);
    CHECK(failure_text([] { read_rusage(path("no_iterations.log")); }).find("Transient iterations") != std::string::npos);
    CHECK(failure_text([] { read_rusage(path("no_rusage.log")); }).find("rusage all") != std::string::npos);
    CHECK(failure_text([] { read_rusage(path("garbled_count.log")); }).find("not an integer") != std::string::npos);
    CHECK(failure_text([] { read_rusage(path("float_count.log")); }).find("not an integer") != std::string::npos);
    CHECK(failure_text([] { read_rusage(path("two_transients.log")); }).find("twice") != std::string::npos);
    CHECK(failure_text([] { read_rusage(path("no_points.log")); }).find("no accepted") != std::string::npos);
    CHECK(failure_text([] { read_rusage(path("fewer_iterations.log")); }).find("fewer iterations") != std::string::npos);
    CHECK(failure_text([] { read_rusage(path("missing.log")); }).find("cannot open") != std::string::npos);

    Rusage counts = read_rusage(path("known.log"));
    CHECK_THROWS(effort(counts, span, 0));
    CHECK_THROWS(effort(counts, ui / 2, ui));
    CHECK_THROWS(effort(counts, -span, ui));
}

TEST_CASE("CPU a simulated UI and a compared bit")
{
    Cost known = cost(368, span, ui, 133);
    CHECK(known.per_ui == near(2));
    CHECK(known.per_bit == near(368.0 / 133));

    Cost doubled = cost(736, span, ui, 133);
    CHECK(doubled.per_ui == near(4));
    CHECK(doubled.per_bit == near(2 * known.per_bit));
    CHECK(cost(368, 2 * span, ui, 266).per_ui == near(1));
    CHECK(cost(368, 2 * span, ui, 266).per_bit == near(known.per_bit / 2));

    CHECK_THROWS(cost(0, span, ui, 133));
    CHECK_THROWS(cost(-368, span, ui, 133));
    CHECK_THROWS(cost(368, span, ui, 0));
    CHECK_THROWS(cost(368, span, 0, 133));
}

TEST_CASE("a trial against its reference")
{
    auto reference = read_figures(path("reference.txt"));
    auto slice = read_figures(path("slice.txt"));
    Difference found = difference(reference, read_figures(path("trial.txt")), slice);
    CHECK(found.eye_height_mv == near(0.3));
    CHECK(found.eye_width_ui == near(0.004));
    CHECK(found.edges_ps == near(0.04));
    CHECK(within(found, Rule{}));

    // both orders give the same magnitudes
    Difference swapped = difference(read_figures(path("trial.txt")), reference, slice);
    CHECK(swapped.eye_height_mv == near(found.eye_height_mv));
    CHECK(swapped.eye_width_ui == near(found.eye_width_ui));

    // twice the change is twice the difference, and 0.6 mV breaks the rule
    Difference doubled = difference(reference, read_figures(path("trial_double.txt")), read_figures(path("slice_double.txt")));
    CHECK(doubled.eye_height_mv == near(2 * found.eye_height_mv));
    CHECK(doubled.eye_width_ui == near(2 * found.eye_width_ui));
    CHECK(doubled.edges_ps == near(2 * found.edges_ps));
    CHECK(!within(doubled, Rule{}));

    // each limit alone
    Rule rule;
    CHECK(!within({0.51, 0, 0}, rule));
    CHECK(!within({0, 0.011, 0}, rule));
    CHECK(!within({0, 0, 0.11}, rule));
    CHECK(within({0.5, 0.01, 0.1}, rule));
}

TEST_CASE("garbled or missing figures are refused")
{
    auto reference = read_figures(path("reference.txt"));
    auto slice = read_figures(path("slice.txt"));
    CHECK(failure_text([] { read_figures(path("garbled_height.txt")); }).find("not a finite number") != std::string::npos);
    CHECK(failure_text([] { read_figures(path("height_twice.txt")); }).find("given twice") != std::string::npos);
    CHECK(failure_text([] { read_figures(path("no_equals.txt")); }).find("name = value") != std::string::npos);
    CHECK(failure_text([] { read_figures(path("slice_nan.txt")); }).find("not a finite number") != std::string::npos);
    CHECK(failure_text([&] { difference(reference, read_figures(path("no_width.txt")), slice); }).find("eye_width_ui") !=
          std::string::npos);
    CHECK(failure_text([&] { difference(read_figures(path("no_width.txt")), reference, slice); }).find("eye_width_ui") !=
          std::string::npos);
    CHECK(failure_text([&] { difference(reference, reference, read_figures(path("slice_no_deviation.txt"))); })
              .find("deviation_max_difference_ps") != std::string::npos);
}

TEST_CASE("tx_solver command")
{
    Run rusage = cli({"rusage", "--log", path("known.log"), "--span", "11.5e-9", "--ui", "62.5e-12"});
    CHECK(rusage.status == 0);
    CHECK(rusage.out == "simulated_ui = 184\npoints_per_ui = 163.043\niterations_per_point = 4\n");

    Run cost_run = cli({"cost", "--cpu", "368", "--span", "11.5e-9", "--ui", "62.5e-12", "--bits", "133"});
    CHECK(cost_run.status == 0);
    CHECK(cost_run.out == "cpu_per_ui_s = 2\ncpu_per_bit_s = 2.76692\n");

    Run compare = cli({"compare", "--reference", path("reference.txt"), "--trial", path("trial_double.txt"), "--slice",
                       path("slice.txt")});
    CHECK(compare.status == 0);
    CHECK(compare.out == "eye_height_difference_mv = 0.6\neye_width_difference_ui = 0.008\n"
                         "edge_table_difference_ps = 0.04\nwithin_rule = 0\n");

    // a failure prints no figure
    for (const auto& args : std::vector<std::vector<std::string>>{
             {"rusage", "--log", path("no_accepted.log"), "--span", "11.5e-9", "--ui", "62.5e-12"},
             {"rusage", "--log", path("known.log"), "--span", "11.5e-9"},
             {"cost", "--cpu", "3x", "--span", "11.5e-9", "--ui", "62.5e-12", "--bits", "133"},
             {"cost", "--cpu", "368", "--span", "11.5e-9", "--ui", "62.5e-12", "--bits", "13.3"},
             {"compare", "--reference", path("reference.txt"), "--trial", path("garbled_height.txt"), "--slice",
              path("slice.txt")},
             {"compare", "--reference", path("reference.txt"), "--trial", path("trial.txt")},
             {"scale"},
             {}}) {
        Run run = cli(args);
        CHECK(run.status == 1);
        CHECK(run.out.empty());
        CHECK(run.err.rfind("tx_solver: ", 0) == 0);
    }
}
