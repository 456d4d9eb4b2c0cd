#define DOCTEST_CONFIG_IMPLEMENT_WITH_MAIN
#include <doctest/doctest.h>

#include "linktable.hpp"
#include "tables.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <fstream>
#include <sstream>

using namespace linktable;

namespace {

const std::string cases = LINKTABLE_CASES;
const std::string scratch = LINKTABLE_SCRATCH;
const double ui = 62.5e-12;

// within tolerance, absolute for small values
doctest::Approx near(double expected, double tolerance = 1e-9)
{
    return doctest::Approx(expected).scale(1).epsilon(tolerance);
}

calmeas::Sweep sweep_of(const std::vector<std::string>& names, const std::vector<double>& scale,
                        const std::function<double(size_t, double)>& value)
{
    calmeas::Sweep sweep;
    sweep.source = "test sweep";
    sweep.names = {"v-sweep"};
    sweep.columns = {scale};
    for (size_t k = 0; k < names.size(); ++k) {
        sweep.names.push_back(names[k]);
        std::vector<double> column;
        for (double v : scale)
            column.push_back(value(k, v));
        sweep.columns.push_back(column);
    }
    return sweep;
}

std::vector<std::string> legs(const std::string& prefix, bool half)
{
    std::vector<std::string> names{prefix + "_base"};
    for (int bit = 0; bit < 8; ++bit)
        names.push_back(prefix + "_b" + std::to_string(bit));
    if (half)
        names.push_back(prefix + "_half");
    return names;
}

std::vector<double> volts(int points, double top)
{
    std::vector<double> v;
    for (int i = 0; i < points; ++i)
        v.push_back(top * i / (points - 1));
    return v;
}

int run_tool(const std::vector<std::string>& args, std::string* error = nullptr)
{
    std::ostringstream out, err;
    int status = run(args, out, err);
    if (error)
        *error = err.str();
    return status;
}

}  // namespace

TEST_CASE("replica rows map PU1 from zq and PU2 and PD from ri, in the model's column order")
{
    auto scale = volts(11, 0.45);
    // each leg a resistor of its own value: pull-ups from vs, the pull-down to vss
    auto zq_names = legs("up1", true);
    zq_names.push_back("tap");
    zq_names.push_back("vs");
    auto zq = sweep_of(zq_names, scale, [](size_t k, double v) {
        return k < 10 ? (0.45 - v) / (1000.0 * (k + 1)) : k == 10 ? 0.2170 : 0.45;
    });
    auto ri_names = legs("up2", false);
    for (const auto& name : legs("dn", true))
        ri_names.push_back(name);
    auto ri = sweep_of(ri_names, scale, [](size_t k, double v) {
        return k < 9 ? (0.45 - v) / (2000.0 * (k + 1)) : v / (3000.0 * (k - 8));
    });

    Rows rows = replica_rows(zq, ri);
    REQUIRE(rows.size() == 11);
    REQUIRE(rows[0].size() == model::table_shape("replica_iv.txt").columns.size());
    CHECK(rows[2][0] == near(0.09));
    CHECK(rows[2][1] == near(0.36 / 1000));    // pu1_base
    CHECK(rows[2][10] == near(0.36 / 10000));  // pu1_half
    CHECK(rows[2][11] == near(0.36 / 2000));   // pu2_base
    CHECK(rows[2][20] == near(0.09 / 3000));   // pd_base
    CHECK(rows[2][29] == near(0.09 / 30000));  // pd_half
    CHECK(divider_tap(zq) == near(0.2170));

    // a pull-up read with the wrong sign, or sweeps over other node voltages, fail
    auto flipped = sweep_of(zq_names, scale, [](size_t k, double v) { return k < 10 ? (v - 0.45) / 1000 : 0.2; });
    CHECK_THROWS_AS(replica_rows(flipped, ri), Failure);
    auto shorter = sweep_of(ri_names, volts(10, 0.45), [](size_t, double v) { return v + 1e-3; });
    CHECK_THROWS_AS(replica_rows(zq, shorter), Failure);
    auto drifting = sweep_of({"tap"}, scale, [](size_t, double v) { return 0.2 + v; });
    CHECK_THROWS_AS(divider_tap(drifting), Failure);
}

TEST_CASE("comparator rows join every staircase, exact where decided, interpolated between")
{
    // direct threshold between 1.0 and 1.1 mV (rising), swapped between -1.2 and -1.1 mV (falling)
    Staircase coarse_direct{false, {-0.004, -0.002, 0, 0.002, 0.004}, {0, 0, 0, 1, 1}};
    Staircase fine_direct{false, {0.0009, 0.0010, 0.0011, 0.0012}, {0, 0, 1, 1}};
    Staircase coarse_swapped{true, {-0.004, -0.002, 0, 0.002, 0.004}, {1, 1, 0, 0, 0}};
    Staircase fine_swapped{true, {-0.0013, -0.0012, -0.0011}, {1, 1, 0}};

    for (bool reversed : {false, true}) {
        std::vector<Staircase> runs{coarse_direct, fine_direct, coarse_swapped, fine_swapped};
        if (reversed)
            std::reverse(runs.begin(), runs.end());
        Rows rows = comparator_rows(runs);
        REQUIRE(rows.size() == 12);
        auto at = [&](double level) {
            for (const auto& row : rows)
                if (std::abs(row[0] - level) < 1e-12)
                    return row;
            FAIL("no row at " << level);
            return std::vector<double>{};
        };
        CHECK(at(0.0010)[1] == 0.0);
        CHECK(at(0.0011)[1] == 1.0);
        CHECK(at(-0.0012)[2] == 1.0);
        CHECK(at(-0.0011)[2] == 0.0);
        // a swapped level that the direct state never decided: 0 between its 0 at -2 mV and 0 at 0 V
        CHECK(at(-0.0012)[1] == 0.0);
        // a direct level inside the swapped state's coarse step from 0 (at 0 V) to 0 (at 2 mV)
        CHECK(at(0.0010)[2] == 0.0);
        // between the swapped 1 at -2 mV and 1 at -1.3 mV, then down to 0 at -1.1 mV
        CHECK(at(-0.004)[2] == 1.0);
        CHECK(rows.front()[0] < rows.back()[0]);
    }

    // a level between a state's 0 and 1 takes the straight line between them
    Rows mixed = comparator_rows({{false, {-0.002, 0.002}, {0, 1}}, {true, {-0.002, 0, 0.002}, {1, 0, 0}}});
    CHECK(mixed[1][1] == near(0.5));

    // a state whose decisions never change has no threshold
    CHECK_THROWS_AS(comparator_rows({coarse_direct, {true, {-0.002, 0.002}, {1, 1}}}), Failure);
    CHECK_THROWS_AS(comparator_rows({{false, {0.0, 0.001}, {0}}}), Failure);
}

TEST_CASE("driver rows are per unit, pull-up groups before pull-down")
{
    auto names = legs("pu", false);
    for (const auto& name : legs("pd", false))
        names.push_back(name);
    auto sweep = sweep_of(names, volts(11, 0.45),
                          [](size_t k, double v) { return k < 9 ? 64 * (0.45 - v) / 100.0 : 64 * v * (k - 8) / 1e3; });
    Rows rows = driver_iv_rows(sweep, 64);
    REQUIRE(rows[10].size() == model::table_shape("driver_iv.txt").columns.size());
    CHECK(rows[0][1] == near(0.45 / 100));
    CHECK(rows[10][10] == near(0.45 / 1e3));
    CHECK(rows[10][18] == near(0.45 * 9 / 1e3));
    CHECK_THROWS_AS(driver_iv_rows(sweep, 0), Failure);

    auto reversed = sweep_of(names, volts(11, 0.45), [](size_t, double v) { return -v; });
    CHECK_THROWS_AS(driver_iv_rows(reversed, 64), Failure);
}

TEST_CASE("a pulse starts at the input's rising crossing and steps uniformly")
{
    // input falls at 50 ps and rises through vdd/2 at 200 ps; output a triangle peaking 400 ps later
    measure::Wave wave;
    wave.source = "test wave";
    wave.names = {"time", "sm", "vdiff"};
    wave.columns.resize(3);
    for (double t = 0; t <= 1.5e-9 + 1e-15; t += 3e-12) {
        wave.columns[0].push_back(t);
        double in = t < 50e-12 ? 0.7 : t < 150e-12 ? 0.0 : t < 250e-12 ? 0.7 * (t - 150e-12) / 100e-12 : 0.7;
        wave.columns[1].push_back(in);
        double from_peak = std::abs(t - 600e-12);
        wave.columns[2].push_back(-0.1 + (from_peak < 100e-12 ? 0.2 * (1 - from_peak / 100e-12) : 0));
    }
    Rows rows = pulse_rows(wave, "sm", "vdiff", 0.7, 1e-12);
    CHECK(rows[0][0] == 0.0);
    CHECK(rows[1][0] == near(1e-12));
    CHECK(rows[0][1] == near(-0.1));
    CHECK(rows[400][1] == near(0.1, 1e-6));
    CHECK(rows[350][1] == near(0.0, 1e-6));
    CHECK(rows.size() == 1301);
    CHECK_THROWS_AS(pulse_rows(wave, "sm", "vdiff", 2.0, 1e-12), Failure);
    CHECK_THROWS_AS(pulse_rows(wave, "sm", "missing", 0.7, 1e-12), Failure);
}

TEST_CASE("a window's mean follows the waveform's trapezoids")
{
    std::vector<double> time{0, 1, 2, 3}, value{0, 2, 4, 0};
    CHECK(mean_over(time, value, 0.5, 1.5) == near(2));
    CHECK(mean_over(time, value, 0, 3) == near(2));
    CHECK(mean_over(time, value, 1, 2.5) == near(3));
    CHECK(mean_over(time, value, 2, 3) == near(2));
    CHECK_THROWS_AS(mean_over(time, value, 2, 3.5), Failure);
    CHECK_THROWS_AS(mean_over(time, value, 2, 2), Failure);
}

TEST_CASE("Vs current per pattern and post code, measured and interpolated")
{
    const std::string pattern = "00010111";
    const std::vector<int> codes{0, 8, 16, 23};
    const int lead = 3;
    const double edge = 100e-12;
    for (double delay : {20e-12, 1.3 * ui}) {
        CAPTURE(delay);
        auto amps = [](int code, int index) { return 1e-3 * (2 + 0.1 * code + 0.002 * code * code + 0.05 * index); };

        // the first rising input edge is bit 3; each bit's current steps at its window's start, a
        // quarter UI before the pads cross, and holds over the window
        const long bits = long(codes.size()) * (lead + 8);
        const double start = edge - 3 * ui;
        auto window = [&](long n) { return start + double(n) * ui + delay - 0.25 * ui; };
        auto current_of = [&](long n) {
            if (n < 0 || n >= bits)
                return 0.0;
            auto bit = [&](long k) { return pattern[size_t(((k % 8) + 8) % 8)] - '0'; };
            return amps(codes[n / (lead + 8)], 4 * bit(n - 2) + 2 * bit(n - 1) + bit(n));
        };
        auto ramp = [](double t, double at, double half, double low, double high) {
            return t <= at - half ? low : t >= at + half ? high : low + (high - low) * (t - at + half) / (2 * half);
        };
        std::vector<std::pair<double, double>> points;  // time and the current from there on
        for (long n = -1; n <= bits; ++n) {
            points.push_back({window(n), current_of(n - 1)});
            points.push_back({window(n) + 1e-16, current_of(n)});
        }
        for (double t : {0.0, edge - 5e-12, edge + 5e-12, edge + delay - 1e-12, edge + delay + 1e-12}) {
            long n = long(std::floor((t - window(0)) / ui));
            points.push_back({t, current_of(n)});
        }
        std::sort(points.begin(), points.end());
        measure::Wave wave;
        wave.source = "test vs wave";
        wave.names = {"time", "sm", "vdiff", "ivs"};
        wave.columns.resize(4);
        for (const auto& [t, current] : points) {
            if (t < 0)
                continue;
            wave.columns[0].push_back(t);
            wave.columns[1].push_back(ramp(t, edge, 5e-12, 0, 0.7));
            wave.columns[2].push_back(ramp(t, edge + delay, 1e-12, -0.2, 0.2));
            wave.columns[3].push_back(current);
        }

        VsRun run;
        run.pattern = pattern;
        run.codes = codes;
        run.lead = lead;
        VsCurrent result = vs_current_rows(wave, "sm", "vdiff", "ivs", run);
        CHECK(result.delay == near(delay, 1e-16));
        REQUIRE(result.rows.size() == 24);
        for (int code : {0, 5, 8, 13, 20, 23})
            for (int index : {0, 3, 5, 7}) {
                CAPTURE(code);
                CAPTURE(index);
                CHECK(result.rows[code][1 + index] == near(amps(code, index), 1e-9));
            }

        VsRun lacking = run;
        lacking.pattern = "00110011";
        CHECK_THROWS_AS(vs_current_rows(wave, "sm", "vdiff", "ivs", lacking), Failure);
        VsRun short_lead = run;
        short_lead.lead = 1;
        CHECK_THROWS_AS(vs_current_rows(wave, "sm", "vdiff", "ivs", short_lead), Failure);
        VsRun short_codes = run;
        short_codes.codes = {0, 23};
        CHECK_THROWS_AS(vs_current_rows(wave, "sm", "vdiff", "ivs", short_codes), Failure);
        VsRun past_end = run;
        past_end.lead = 5;
        CHECK_THROWS_AS(vs_current_rows(wave, "sm", "vdiff", "ivs", past_end), Failure);

        // past the pattern's next rising bit (two UI after the first) the crossing is refused
        VsRun slow = run;
        slow.ui = delay / 2.05;
        if (delay > ui)
            CHECK_THROWS_AS(vs_current_rows(wave, "sm", "vdiff", "ivs", slow), Failure);
    }
}

TEST_CASE("written tables read back with the model's reader, and bad inputs fail with the file and line")
{
    std::string error;
    const std::string out = scratch + "/tables";
    std::remove((out + "/setup.txt").c_str());
    std::system(("mkdir -p " + out).c_str());
    CHECK(run_tool({"setup", "--vdd", "0.665", "--vs", "0.4275", "--cscale", "1.2", "--rscale", "1.2", "--pu", "115",
                    "--pd", "113", "--about", "corner ss, test", "--out", out}) == 0);
    model::Table setup = model::read_table(out + "/setup.txt", model::table_shape("setup.txt"));
    CHECK(setup.rows[0][4] == 115);

    // a code outside 0 to 255, or vs above vdd, is refused
    CHECK(run_tool({"setup", "--vdd", "0.665", "--vs", "0.4275", "--cscale", "1.2", "--rscale", "1.2", "--pu", "300",
                    "--pd", "113", "--about", "corner ss, test", "--out", out}) == 1);
    CHECK(run_tool({"setup", "--vdd", "0.4", "--vs", "0.4275", "--cscale", "1.2", "--rscale", "1.2", "--pu", "30",
                    "--pd", "113", "--about", "corner ss, test", "--out", out}) == 1);

    CHECK(run_tool({"driver-iv", "--sweep", cases + "/iv_garbled.txt", "--units", "64", "--about", "corner tt",
                    "--out", out},
                   &error) == 1);
    CHECK(error.find("iv_garbled.txt line 4") != std::string::npos);
    CHECK(run_tool({"driver-iv", "--sweep", cases + "/missing.txt", "--units", "64", "--about", "corner tt", "--out",
                    out},
                   &error) == 1);
    CHECK(error.find("missing.txt") != std::string::npos);
    CHECK(run_tool({"pulse", "--wave", cases + "/pulse_truncated.txt", "--input", "sm", "--output", "vdiff", "--vdd",
                    "0.7", "--step", "1e-12", "--channel", "short", "--about", "corner tt", "--out", out},
                   &error) == 1);
    CHECK(error.find("pulse_truncated.txt line 5") != std::string::npos);
    CHECK(run_tool({"comparator", "--run", "2," + cases + "/levels.txt," + cases + "/pulse_truncated.txt", "--vdd",
                    "0.7", "--from", "1.5e-9", "--delay", "0.5e-9", "--about", "corner tt", "--out", out}) == 1);
    CHECK(run_tool({"unknown"}) == 1);
}

TEST_CASE("nodesets take every node voltage at the given time and skip internal nodes")
{
    measure::Wave wave;
    wave.source = "test wave";
    wave.names = {"time", "vdd", "n.xbuf.nm0#di", "xdrv.x_main.x_pup0.mid", "vdd#branch"};
    wave.columns = {{0, 1e-10, 2e-10}, {0, 0.7, 0.7}, {0, 0.1, 0.2}, {0, 0.2, 0.4}, {0, 1e-3, 2e-3}};
    CHECK(nodesets(wave, 1.5e-10) == ".nodeset v(vdd)=0.7\n.nodeset v(xdrv.x_main.x_pup0.mid)=0.3\n");
    CHECK_THROWS_AS(nodesets(wave, 3e-10), Failure);
    wave.names[1] = "v(vdd)";
    CHECK_THROWS_AS(nodesets(wave, 1e-10), Failure);

    // "wrdata all" repeats the time column, which the command sets aside
    const std::string path = scratch + "/nodeset.sp";
    std::remove(path.c_str());
    CHECK(run_tool({"nodeset", "--wave", cases + "/powerup_all.txt", "--at", "5e-11", "--out", path}) == 0);
    std::ifstream in(path);
    std::stringstream text;
    text << in.rdbuf();
    CHECK(text.str() == ".nodeset v(vdd)=0.35\n.nodeset v(xdrv.mid)=0.1\n");
    CHECK(run_tool({"nodeset", "--wave", cases + "/missing.txt", "--at", "5e-11", "--out", path}) == 1);
}
