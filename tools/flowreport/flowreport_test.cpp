#define DOCTEST_CONFIG_IMPLEMENT_WITH_MAIN
#include <doctest/doctest.h>

#include "flowreport.hpp"

#include <fstream>
#include <sstream>

using namespace flowreport;

namespace {

const std::string cases = FLOWREPORT_CASES;

std::string read_case(const std::string& name)
{
    std::ifstream in(cases + "/" + name);
    REQUIRE(in);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

Corner corner_case(const std::string& name)
{
    std::ifstream in(cases + "/" + name);
    REQUIRE(in);
    return read_corner(in, name);
}

long route_case(const std::string& name)
{
    std::ifstream in(cases + "/" + name);
    REQUIRE(in);
    return read_route_violations(in, name);
}

struct Outcome {
    int status;
    std::string out;
    std::string err;
};

Outcome run_files(const std::string& slow, const std::string& fast, const std::string& route)
{
    std::ostringstream out, err;
    int status = run({"--slow", cases + "/" + slow, "--fast", cases + "/" + fast, "--route", cases + "/" + route},
                     out, err);
    return {status, out.str(), err.str()};
}

bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

}

TEST_CASE("a corner's report with a known answer")
{
    auto slow = corner_case("corner_slow.rpt");
    CHECK(slow.setup.slack_ps == doctest::Approx(13.7));
    CHECK(slow.setup.endpoint == "dp[1]");
    CHECK(slow.hold.slack_ps == doctest::Approx(12.25));
    CHECK(slow.hold.startpoint == "fe_d[3]");
    CHECK(slow.latest.endpoint == "dp[7]");
    CHECK(slow.latest.arrival_ps - slow.latest.launch_ps == doctest::Approx(187.0));
    CHECK(slow.earliest.endpoint == "dm[3]");
    CHECK(slow.earliest.launch_ps == doctest::Approx(500.0));
    CHECK(slow.earliest.arrival_ps - slow.earliest.launch_ps == doctest::Approx(98.5));
    CHECK(slow.derate_pct == doctest::Approx(5.0));
    CHECK(slow.area_um2 == doctest::Approx(2231));
    CHECK(slow.cells == 8800);
}

TEST_CASE("the least derate of the four counts")
{
    auto fast = corner_case("corner_fast.rpt");
    CHECK(fast.derate_pct == doctest::Approx(5.0));
    CHECK(parse_derate("set_timing_derate -early 0.96\nset_timing_derate -late 1.05\n", "text") ==
          doctest::Approx(4.0));
    CHECK(parse_derate("set_timing_derate -late 1.05\nset_timing_derate -early 0.95\n"
                       "set_timing_derate -late -net_delay -data 1.02\n",
                       "text") == doctest::Approx(2.0));
    CHECK_THROWS_AS(corner_case("corner_cell_derate_only.rpt"), Failure);
    CHECK_THROWS_AS(parse_derate("", "text"), Failure);
    CHECK_THROWS_AS(parse_derate("set_timing_derate -late 1.05 [get_cells u1]\n", "text"), Failure);
}

TEST_CASE("the worst slack is found wherever it stands")
{
    auto first = parse_paths(read_case("setup_negative_first.txt"), "first");
    auto last = parse_paths(read_case("setup_negative_last.txt"), "last");
    REQUIRE(first.size() == 4);
    REQUIRE(last.size() == 4);
    for (const auto* paths : {&first, &last}) {
        double worst = 1e9;
        std::string endpoint;
        for (const auto& path : *paths)
            if (path.slack_ps < worst) {
                worst = path.slack_ps;
                endpoint = path.endpoint;
            }
        CHECK(worst == doctest::Approx(-42.125));
        CHECK(endpoint == "pu_code[1]");
    }
}

TEST_CASE("figures over both corners")
{
    auto outcome = run_files("corner_slow.rpt", "corner_fast.rpt", "route_clean.log");
    CHECK(outcome.status == 0);
    CHECK(outcome.err.empty());
    CHECK(contains(outcome.out, "setup_slack_slow_ns = 0.01370\n"));
    CHECK(contains(outcome.out, "hold_slack_slow_ns = 0.01225\n"));
    CHECK(contains(outcome.out, "setup_slack_fast_ns = 0.09000\n"));
    CHECK(contains(outcome.out, "hold_slack_fast_ns = 0.00750\n"));
    CHECK(contains(outcome.out, "route_violations = 0\n"));
    CHECK(contains(outcome.out, "derate_pct = 5.000\n"));
    CHECK(contains(outcome.out, "cells = 8800\n"));
    CHECK(contains(outcome.out, "area_um2 = 2231.0\n"));
    CHECK(contains(outcome.out, "output_arrival_min_ps = 60.2\n"));
    CHECK(contains(outcome.out, "output_arrival_max_ps = 187.0\n"));

    // the corners swapped give the same window
    auto swapped = run_files("corner_fast.rpt", "corner_slow.rpt", "route_clean.log");
    CHECK(swapped.status == 0);
    CHECK(contains(swapped.out, "output_arrival_min_ps = 60.2\n"));
    CHECK(contains(swapped.out, "output_arrival_max_ps = 187.0\n"));
    CHECK(contains(swapped.out, "setup_slack_slow_ns = 0.09000\n"));
}

TEST_CASE("a missing, short or garbled report fails and names itself")
{
    for (const char* name : {"corner_no_hold.rpt", "corner_short.rpt", "corner_garbled.rpt", "empty.rpt",
                             "corner_missing_port.rpt", "no_such.rpt"}) {
        auto outcome = run_files(name, "corner_fast.rpt", "route_clean.log");
        CHECK(outcome.status == 1);
        CHECK(contains(outcome.err, name));
        CHECK(!contains(outcome.out, "setup_slack_slow_ns"));
    }
    CHECK_THROWS_WITH_AS(corner_case("corner_no_hold.rpt"), doctest::Contains("no section hold"), Failure);
    CHECK_THROWS_WITH_AS(corner_case("corner_garbled.rpt"), doctest::Contains("'13.7O0'"), Failure);
    CHECK_THROWS_WITH_AS(corner_case("corner_missing_port.rpt"), doctest::Contains("no path to dp[7]"), Failure);
    CHECK_THROWS_WITH_AS(corner_case("corner_short.rpt"), doctest::Contains("stops short"), Failure);
    CHECK_THROWS_AS(corner_case("empty.rpt"), Failure);
}

TEST_CASE("the router's last count")
{
    CHECK(route_case("route_clean.log") == 0);
    CHECK(route_case("route_left.log") == 3);
    CHECK_THROWS_WITH_AS(route_case("route_unfinished.log"), doctest::Contains("did not complete"), Failure);
    CHECK_THROWS_WITH_AS(route_case("route_garbled.log"), doctest::Contains("'O'"), Failure);
    CHECK_THROWS_AS(route_case("empty.rpt"), Failure);

    auto left = run_files("corner_slow.rpt", "corner_fast.rpt", "route_left.log");
    CHECK(left.status == 0);
    CHECK(contains(left.out, "route_violations = 3\n"));
    auto unfinished = run_files("corner_slow.rpt", "corner_fast.rpt", "route_unfinished.log");
    CHECK(unfinished.status == 1);
    CHECK(contains(unfinished.err, "route_unfinished.log"));
}

TEST_CASE("a slack line that contradicts its verdict fails")
{
    const std::string path = "Startpoint: a\nEndpoint: b\n   0.000   0.000   clock ck500 (rise edge)\n"
                             "   10.000   data arrival time\n";
    CHECK_THROWS_AS(parse_paths(path + "   -1.000   slack (MET)\n", "text"), Failure);
    CHECK_THROWS_AS(parse_paths(path + "   1.000   slack (VIOLATED)\n", "text"), Failure);
    CHECK(parse_paths(path + "   -0.000   slack (VIOLATED)\n", "text").at(0).slack_ps < 0);
    CHECK_THROWS_AS(parse_paths(path, "text"), Failure);
    CHECK_THROWS_AS(parse_paths("No paths found.\n", "text"), Failure);
}

TEST_CASE("a port's name stands alone as its start or end")
{
    const std::string path = "Startpoint: cmp_out (input port clocked by ck500)\n"
                             "Endpoint: zcal.product[16]$_DFFE_PN0P_\n"
                             "          (rising edge-triggered flip-flop clocked by ck500)\n"
                             "   0.000   0.000   clock ck500 (rise edge)\n"
                             " 700.000 700.000   input external delay\n"
                             "        1797.700   data arrival time\n"
                             "         318.200   slack (MET)\n";
    auto paths = parse_paths(path, "text");
    REQUIRE(paths.size() == 1);
    CHECK(paths[0].startpoint == "cmp_out");
    CHECK(paths[0].endpoint == "zcal.product[16]$_DFFE_PN0P_");
    CHECK(paths[0].arrival_ps == doctest::Approx(1797.7));
    CHECK(paths[0].launch_clock == "ck500");
}
