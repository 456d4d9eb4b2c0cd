#define DOCTEST_CONFIG_IMPLEMENT_WITH_MAIN
#include <doctest/doctest.h>

#include "linktable.hpp"
#include "tables.hpp"

#include <algorithm>
#include <array>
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

std::string heading_of(const std::string& pu, const std::string& pd, const std::string& rate)
{
    return "corner ss, temp 25 C, vdd 0.63 V, vs 0.4275 V, pu_code " + pu + ", pd_code " + pd + ", rate " + rate +
           ", schematic";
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
    const std::string codes = heading_of("115", "113", "any");
    CHECK(run_tool({"setup", "--vdd", "0.665", "--vs", "0.4275", "--cscale", "1.2", "--rscale", "1.2", "--pu", "115",
                    "--pd", "113", "--about", codes, "--out", out}) == 0);
    model::Table setup = model::read_table(out + "/setup.txt", model::table_shape("setup.txt"));
    CHECK(setup.rows[0][4] == 115);
    CHECK(setup.about == codes);

    // a code outside 0 to 255, vs above vdd, or codes that the heading does not name are refused
    CHECK(run_tool({"setup", "--vdd", "0.665", "--vs", "0.4275", "--cscale", "1.2", "--rscale", "1.2", "--pu", "300",
                    "--pd", "113", "--about", codes, "--out", out}) == 1);
    CHECK(run_tool({"setup", "--vdd", "0.4", "--vs", "0.4275", "--cscale", "1.2", "--rscale", "1.2", "--pu", "30",
                    "--pd", "113", "--about", codes, "--out", out}) == 1);
    CHECK(run_tool({"setup", "--vdd", "0.665", "--vs", "0.4275", "--cscale", "1.2", "--rscale", "1.2", "--pu", "113",
                    "--pd", "115", "--about", codes, "--out", out},
                   &error) == 1);
    CHECK(error.find("pu_code") != std::string::npos);

    const std::string any = heading_of("any", "any", "any");
    CHECK(run_tool({"driver-iv", "--sweep", cases + "/iv_garbled.txt", "--units", "64", "--about", any, "--out", out},
                   &error) == 1);
    CHECK(error.find("iv_garbled.txt line 4") != std::string::npos);
    CHECK(run_tool({"driver-iv", "--sweep", cases + "/missing.txt", "--units", "64", "--about", any, "--out", out},
                   &error) == 1);
    CHECK(error.find("missing.txt") != std::string::npos);
    CHECK(run_tool({"comparator", "--run", "2," + cases + "/levels.txt," + cases + "/wave_truncated.txt", "--vdd",
                    "0.7", "--from", "1.5e-9", "--delay", "0.5e-9", "--about", any, "--out", out}) == 1);
    CHECK(run_tool({"comparator", "--run", "0," + cases + "/levels.txt," + cases + "/wave_truncated.txt", "--vdd",
                    "0.7", "--from", "1.5e-9", "--delay", "0.5e-9", "--about", any, "--out", out},
                   &error) == 1);
    CHECK(error.find("wave_truncated.txt line 5") != std::string::npos);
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

TEST_CASE("the slice pattern holds every five-bit history once and an edge in every cell")
{
    const std::string pattern = slice_pattern();
    CHECK(pattern.size() == 32);
    CHECK(every_history_once(pattern));
    auto counts = cell_counts(pattern);
    for (int cell = 0; cell < cells; ++cell) {
        CAPTURE(cell);
        CHECK(counts[size_t(cell)] == 1);
    }

    // rotations by whole windows keep the cells, a rotation by one UI or a sequence that repeats a
    // history does not
    std::string by_word = pattern.substr(8) + pattern.substr(0, 8);
    auto word_counts = cell_counts(by_word);
    CHECK(std::count(word_counts.begin(), word_counts.end(), 1) == cells);
    const std::string other = "00000100011001010011101011011111";
    CHECK(every_history_once(other));
    auto other_counts = cell_counts(other);
    CHECK(std::count(other_counts.begin(), other_counts.end(), 0) > 0);
    CHECK_FALSE(every_history_once("01010101010101010101010101010101"));
    CHECK_THROWS_AS(cell_counts("0101"), Failure);
    CHECK_THROWS_AS(cell_counts("0000010001100101001110101101111x"), Failure);
}

TEST_CASE("slice words send the pattern from its lead, bit 0 first, the post set one bit later")
{
    const std::string pattern = "00000100111001010001101011111011";
    auto words = slice_words(pattern, 16, 3);
    REQUIRE(words.size() == 3);
    // word 0 holds pattern bits 16 to 23 (00011010), word 1 bits 24 to 31 (11111011)
    CHECK(words[0].dm == 0x58);
    CHECK(words[1].dm == 0xdf);
    CHECK(words[2].dm == 0x20);
    CHECK(words[0].dp == 0xb0);
    CHECK(words[1].dp == ((0xdf << 1) & 0xff));
    CHECK(words[2].dp == (0x40 | 1));
    CHECK_THROWS_AS(slice_words(pattern, 12, 3), Failure);
}

namespace {

// raised-cosine ramp from 0 to 1 over width, centred at 0
double ramp(double x, double width)
{
    if (x <= -width / 2)
        return 0;
    if (x >= width / 2)
        return 1;
    return 0.5 + 0.5 * std::sin(M_PI * x / width);
}

struct Synthetic {
    SliceRun run;
    double swing = 0.4;
    double low = -0.2;
    double delay = 47.3e-12;
    double rising_at = 1.5e-12, falling_at = -1.5e-12;  // half-swing times of the steps
    double rising_width = 24e-12, falling_width = 30e-12;
    std::array<double, cells> shift{};                   // per cell, zero mean in each direction
    double jitter = 0.4e-12;                             // second period, alternating sign
    long flipped = -1;                                   // a sent bit that the waveform gets wrong

    double rising(double tau) const { return swing * ramp(tau - rising_at, rising_width); }
    double falling(double tau) const { return -swing * ramp(tau - falling_at, falling_width); }

    void wave(std::vector<double>& time, std::vector<double>& diff) const
    {
        const long period = 32, end = run.lead + 2 * period + 6;
        auto sent = [&](long n) {
            int bit = run.pattern[size_t(((n - run.lead) % period + period) % period)] - '0';
            return n == flipped ? 1 - bit : bit;
        };
        std::vector<std::pair<double, bool>> edges;
        long check = 0;
        for (long n = 1; n < end; ++n) {
            if (sent(n) == sent(n - 1))
                continue;
            double at = run.grid + double(n) * run.ui + delay +
                        shift[size_t(cell_of(int(n % 4), sent(n) == 1, sent(n - 4)))];
            if (n >= run.lead + period && n < run.lead + 2 * period)
                at += (check++ % 2 ? 1 : -1) * jitter;
            edges.push_back({at, sent(n) == 1});
        }
        time.clear();
        diff.clear();
        const double stop = run.grid + double(end) * run.ui;
        for (double t = 0; t <= stop; t += 0.25e-12) {
            double v = low + swing * sent(0);
            for (const auto& [at, up] : edges)
                v += up ? rising(t - at) : falling(t - at);
            time.push_back(t);
            diff.push_back(v);
        }
    }
};

Synthetic synthetic(double ui)
{
    Synthetic s;
    s.run.pattern = slice_pattern();
    s.run.lead = 16;
    s.run.ui = ui;
    s.run.grid = 520e-12;
    s.run.delay_max = 4 * ui;
    double mean[2] = {0, 0};
    for (int cell = 0; cell < cells; ++cell) {
        s.shift[size_t(cell)] = 0.25e-12 * double((cell * 7) % 9 - 4) + (cell == 6 ? 1.1e-12 : 0);
        mean[(cell >> 1) & 1] += s.shift[size_t(cell)] / 8;
    }
    for (int cell = 0; cell < cells; ++cell)
        s.shift[size_t(cell)] -= mean[(cell >> 1) & 1];
    return s;
}

}  // namespace

TEST_CASE("the slice's steps, duty distortion and edge cells come back from a known waveform")
{
    for (double ui : {62.5e-12, 50e-12}) {
        CAPTURE(ui);
        Synthetic s = synthetic(ui);
        std::vector<double> time, diff;
        s.wave(time, diff);
        SliceTables tables = slice_tables(time, diff, s.run);

        CHECK(tables.swing == near(0.4, 1e-4));
        CHECK(tables.low == near(-0.2, 1e-4));
        CHECK(tables.delay == near(s.delay, 0.01e-12));
        CHECK(tables.fit_edges == 16);
        CHECK(tables.check_edges == 16);

        // the duty distortion once, in the steps' own placement, and none of it in the table
        CHECK(tables.duty_distortion == near(3e-12, 0.01e-12));
        CHECK(tables.rising_mean == near(1.5e-12, 0.01e-12));
        CHECK(tables.falling_mean == near(-1.5e-12, 0.01e-12));
        REQUIRE(tables.edges.size() == 16);
        double direction_sum[2] = {0, 0};
        for (int cell = 0; cell < cells; ++cell) {
            CAPTURE(cell);
            const auto& row = tables.edges[size_t(cell)];
            CHECK(row[0] == cell / 4);
            CHECK(row[1] == ((cell >> 1) & 1));
            CHECK(row[2] == (cell & 1));
            CHECK(row[3] == near(s.shift[size_t(cell)], 0.01e-12));
            CHECK(row[4] == 1);
            direction_sum[(cell >> 1) & 1] += row[3];
        }
        CHECK(direction_sum[0] == near(0, 1e-15));
        CHECK(direction_sum[1] == near(0, 1e-15));

        // steps on the ideal grid: 0 to +swing and 0 to -swing, each at half swing at its own placement
        const auto& steps = tables.steps;
        REQUIRE(steps.size() == (ui > 60e-12 ? 561 : 461));
        CHECK(steps.front()[0] == near(-30e-12, 1e-18));
        CHECK(steps.back()[0] >= 4 * ui - 1e-18);
        CHECK(steps.front()[1] == 0);
        CHECK(steps.front()[2] == 0);
        CHECK(steps.back()[1] == tables.swing);
        CHECK(steps.back()[2] == -tables.swing);
        double worst = 0;
        for (const auto& row : steps) {
            worst = std::max(worst, std::abs(row[1] - s.rising(row[0])));
            worst = std::max(worst, std::abs(row[2] - s.falling(row[0])));
        }
        CHECK(worst < 0.5e-3);
        CHECK(tables.fit_rms < 0.1e-3);
        auto at = [&](double t, int column) {
            for (const auto& row : steps)
                if (std::abs(row[0] - t) < 1e-16)
                    return row[column];
            FAIL("no row at " << t);
            return 0.0;
        };
        CHECK(at(1.5e-12, 1) == near(0.2, 0.5e-3));
        CHECK(at(-1.5e-12, 2) == near(-0.2, 0.5e-3));
        CHECK(at(-1.5e-12, 1) < 0.2 - 0.01);

        // the residual of the second period: its alternating +-0.4 ps
        CHECK(tables.residual_rms == near(0.4e-12, 0.01e-12));
        CHECK(tables.residual_pp == near(0.8e-12, 0.02e-12));
        REQUIRE(tables.jitter.size() == 1);
        CHECK(tables.jitter[0][0] == tables.residual_rms);
        CHECK(tables.jitter[0][4] == tables.duty_distortion);
    }
}

TEST_CASE("a swapped duty distortion and a doubled shift show in the slice tables")
{
    Synthetic s = synthetic(62.5e-12);
    s.rising_at = -2e-12;
    s.falling_at = 2e-12;
    for (auto& shift : s.shift)
        shift *= 2;
    std::vector<double> time, diff;
    s.wave(time, diff);
    SliceTables tables = slice_tables(time, diff, s.run);
    CHECK(tables.duty_distortion == near(-4e-12, 0.01e-12));
    for (int cell = 0; cell < cells; ++cell)
        CHECK(tables.edges[size_t(cell)][3] == near(s.shift[size_t(cell)], 0.01e-12));

    // the pads swapped: every crossing has the wrong direction
    for (auto& v : diff)
        v = -v;
    CHECK_THROWS_AS(slice_tables(time, diff, s.run), Failure);
}

TEST_CASE("a slice waveform with a wrong bit, a short record or too short a lead fails")
{
    Synthetic s = synthetic(62.5e-12);
    s.flipped = 40;
    std::vector<double> time, diff;
    s.wave(time, diff);
    CHECK_THROWS_AS(slice_tables(time, diff, s.run), Failure);

    s.flipped = -1;
    s.wave(time, diff);
    std::vector<double> short_time(time.begin(), time.end() - 2000), short_diff(diff.begin(), diff.end() - 2000);
    CHECK_THROWS_AS(slice_tables(short_time, short_diff, s.run), Failure);

    SliceRun early = s.run;
    early.lead = 8;
    CHECK_THROWS_AS(slice_tables(time, diff, early), Failure);
    SliceRun uncovered = s.run;
    uncovered.pattern = "00000100011001010011101011011111";
    CHECK_THROWS_AS(slice_tables(time, diff, uncovered), Failure);

    diff[20000] = NAN;
    CHECK_THROWS_AS(slice_tables(time, diff, s.run), Failure);
}

TEST_CASE("slice-edges writes steps, edges and jitter with the heading, and refuses bad input")
{
    Synthetic s = synthetic(62.5e-12);
    std::vector<double> time, diff;
    s.wave(time, diff);
    const std::string out = scratch + "/slice";
    std::system(("mkdir -p " + out).c_str());
    const std::string wave = out + "/wave.txt";
    {
        std::ofstream file(wave);
        file.precision(12);
        file << " time v(txp) v(txn)\n";
        for (size_t i = 0; i < time.size(); ++i)
            file << " " << time[i] << " " << 0.2 + diff[i] / 2 << " " << 0.2 - diff[i] / 2 << "\n";
    }
    for (const char* file : {"steps.txt", "edges.txt", "jitter.txt"})
        std::remove((out + "/" + file).c_str());
    const std::string line = heading_of("115", "113", "16 Gb/s");
    auto command = [&](const std::string& path, const std::string& about) {
        return std::vector<std::string>{"slice-edges", "--wave", path, "--pos", "v(txp)", "--neg", "v(txn)",
                                        "--pattern", s.run.pattern, "--lead", "16", "--grid", "520e-12", "--ui",
                                        "62.5e-12", "--delay-max", "250e-12", "--about", about, "--out", out};
    };
    std::string error;
    REQUIRE(run_tool(command(wave, line), &error) == 0);
    for (const char* file : {"steps.txt", "edges.txt", "jitter.txt"}) {
        CAPTURE(file);
        model::Table table = model::read_table(out + "/" + file, slice_shape(file));
        CHECK(table.about == line);
    }
    model::Table edges = model::read_table(out + "/edges.txt", slice_shape("edges.txt"));
    CHECK(edges.rows[6][3] == near(s.shift[6], 0.01e-12));
    model::Table jitter = model::read_table(out + "/jitter.txt", slice_shape("jitter.txt"));
    CHECK(jitter.rows[0][4] == near(3e-12, 0.01e-12));

    // the steps depend on the codes and the rate, which the heading must name
    CHECK(run_tool(command(wave, heading_of("any", "any", "16 Gb/s")), &error) == 1);
    CHECK(error.find("pu_code") != std::string::npos);
    CHECK(run_tool(command(wave, heading_of("115", "113", "any")), &error) == 1);
    CHECK(run_tool(command(cases + "/missing.txt", line), &error) == 1);
    CHECK(error.find("missing.txt") != std::string::npos);
    CHECK(run_tool(command(cases + "/slice_garbled.txt", line), &error) == 1);
    CHECK(error.find("slice_garbled.txt line 4") != std::string::npos);
    CHECK(run_tool(command(cases + "/wave_truncated.txt", line), &error) == 1);
}

TEST_CASE("headings name corner, temperature, supplies, codes and rate in order")
{
    const std::string line = heading_of("115", "113", "16 Gb/s");
    CHECK(checked_heading(line, true, true) == line);
    CHECK(checked_heading(heading_of("any", "any", "any"), false, false) == heading_of("any", "any", "any"));
    CHECK(checked_heading("corner ff, temp -40 C, vdd 0.77 V, vs 0.4725 V, pu_code 0, pd_code 255, rate 20 Gb/s, "
                          "schematic",
                          true, true)
              .size() > 0);

    CHECK_THROWS_AS(checked_heading(line, false, true), Failure);
    CHECK_THROWS_AS(checked_heading(line, true, false), Failure);
    CHECK_THROWS_AS(checked_heading(heading_of("any", "113", "16 Gb/s"), true, true), Failure);
    CHECK_THROWS_AS(checked_heading(heading_of("115", "113", "any"), true, true), Failure);
    CHECK_THROWS_AS(checked_heading(heading_of("300", "113", "16 Gb/s"), true, true), Failure);
    CHECK_THROWS_AS(checked_heading(heading_of("115", "113", "16"), true, true), Failure);
    CHECK_THROWS_AS(checked_heading("temp 25 C, corner ss, vdd 0.63 V, vs 0.4275 V, pu_code 115, pd_code 113, rate "
                                    "16 Gb/s, schematic",
                                    true, true),
                    Failure);
    CHECK_THROWS_AS(checked_heading("corner ss, temp 25 C, vdd 0.63 V, vs 0.4275 V, pu_code 115, pd_code 113, rate "
                                    "16 Gb/s",
                                    true, true),
                    Failure);
    CHECK_THROWS_AS(checked_heading("corner ss, temp ? C, vdd 0.63 V, vs 0.4275 V, pu_code 115, pd_code 113, rate "
                                    "16 Gb/s, schematic",
                                    true, true),
                    Failure);
    CHECK_THROWS_AS(checked_heading("corner ss,temp 25 C, vdd 0.63 V, vs 0.4275 V, pu_code 115, pd_code 113, rate "
                                    "16 Gb/s, schematic",
                                    true, true),
                    Failure);
    CHECK_THROWS_AS(checked_heading("corner ss, temp 25 C, vdd 0.63, vs 0.4275 V, pu_code 115, pd_code 113, rate "
                                    "16 Gb/s, schematic",
                                    true, true),
                    Failure);
}

TEST_CASE("a channel's step response is read every step per volt of pad step")
{
    // the pads follow a 1 ps ramp to the pad step and hold it, as the launch check asks
    auto channel_wave = [](double pad_step) {
        measure::Wave wave;
        wave.source = "test channel";
        wave.names = {"time", "vdiff", "vpads"};
        wave.columns.resize(3);
        for (double t = 0; t <= 2.75e-9; t += 0.7e-12) {
            wave.columns[0].push_back(t);
            wave.columns[1].push_back(t < 0.5e-9 ? 0 : 0.8 * pad_step * (1 - std::exp(-(t - 0.5e-9) / 100e-12)));
            wave.columns[2].push_back(pad_step * std::min(1.0, t / 1e-12));
        }
        return wave;
    };
    measure::Wave wave = channel_wave(1.0);
    Rows rows = channel_rows(wave, "vdiff", "vpads", 1.0, 500e-12, 1e-12, 2.7e-9);
    REQUIRE(rows.size() == 2701);
    CHECK(rows[1][0] == near(1e-12, 1e-18));
    CHECK(rows[600][1] == near(0.8 * (1 - std::exp(-1.0)), 1e-4));
    CHECK(rows.back()[1] == near(0.8, 1e-6));
    Rows halved = channel_rows(channel_wave(2.0), "vdiff", "vpads", 2.0, 500e-12, 1e-12, 2.7e-9);
    CHECK(halved[600][1] == near(rows[600][1], 1e-12));

    CHECK_THROWS_AS(channel_rows(wave, "vdiff", "vpads", 1.0, 500e-12, 1e-12, 5.2e-9), Failure);
    CHECK_THROWS_AS(channel_rows(wave, "missing", "vpads", 1.0, 500e-12, 1e-12, 2.7e-9), Failure);
    CHECK_THROWS_AS(channel_rows(wave, "vdiff", "missing", 1.0, 500e-12, 1e-12, 2.7e-9), Failure);
    CHECK_THROWS_AS(channel_rows(wave, "vdiff", "vpads", 1.0, 1e-12, 1e-12, 2.7e-9), Failure);
    CHECK_THROWS_AS(channel_rows(wave, "vdiff", "vpads", 1.0, 3e-9, 1e-12, 2.7e-9), Failure);

    // pads at half or twice the step, or slowed by an uncharged near-end capacitance of 10 ps
    for (double scale : {0.5, 2.0}) {
        measure::Wave wrong = wave;
        for (auto& v : wrong.columns[2])
            v *= scale;
        CHECK_THROWS_AS(channel_rows(wrong, "vdiff", "vpads", 1.0, 500e-12, 1e-12, 2.7e-9), Failure);
    }
    measure::Wave slow = wave;
    for (size_t i = 0; i < slow.columns[0].size(); ++i)
        slow.columns[2][i] = 1 - std::exp(-slow.columns[0][i] / 10e-12);
    CHECK_THROWS_AS(channel_rows(slow, "vdiff", "vpads", 1.0, 500e-12, 1e-12, 2.7e-9), Failure);
    // a wave that comes back before the check's end is seen
    measure::Wave echo = wave;
    for (size_t i = 0; i < echo.columns[0].size(); ++i)
        if (echo.columns[0][i] > 400e-12)
            echo.columns[2][i] = 0.98;
    CHECK_THROWS_AS(channel_rows(echo, "vdiff", "vpads", 1.0, 500e-12, 1e-12, 2.7e-9), Failure);
    CHECK_NOTHROW(channel_rows(echo, "vdiff", "vpads", 1.0, 390e-12, 1e-12, 2.7e-9));

    for (auto& v : wave.columns[1])
        v = -v;
    CHECK_THROWS_AS(channel_rows(wave, "vdiff", "vpads", 1.0, 500e-12, 1e-12, 2.7e-9), Failure);
}

TEST_CASE("two slice table sets differ by their largest step and deviation differences")
{
    SliceTableSet reference{{{-1e-12, 0, 0}, {0, 0.2, -0.19}, {1e-12, 0.4, -0.4}},
                            {{0, 0, 0, 1e-13, 1}, {0, 0, 1, -2e-13, 1}},
                            {{1e-13, 3e-13, 16, 16, 2e-12}}};
    SliceTableSet trial = reference;
    trial.steps[1][2] = -0.185;
    trial.steps[2][1] = 0.401;
    trial.steps[2][2] = -0.401;
    trial.edges[1][3] = -5e-13;
    trial.edges[0][3] = 0;
    trial.jitter[0][4] = 1.5e-12;
    trial.jitter[0][0] = 2e-13;
    SliceDifference forward = slice_difference(reference, trial);
    CHECK(forward.steps == near(0.005, 1e-12));
    CHECK(forward.deviation == near(3e-13, 1e-18));
    CHECK(forward.swing == near(0.001, 1e-12));
    CHECK(forward.duty == near(-0.5e-12, 1e-18));
    CHECK(forward.residual == near(1e-13, 1e-18));
    SliceDifference backward = slice_difference(trial, reference);
    CHECK(backward.steps == forward.steps);
    CHECK(backward.deviation == forward.deviation);
    CHECK(backward.duty == near(0.5e-12, 1e-18));

    SliceTableSet shifted = trial;
    shifted.steps[1][0] = 0.5e-12;
    CHECK_THROWS_AS(slice_difference(reference, shifted), Failure);
    SliceTableSet reordered = trial;
    std::swap(reordered.edges[0], reordered.edges[1]);
    CHECK_THROWS_AS(slice_difference(reference, reordered), Failure);
    CHECK(run_tool({"compare-slice", "--reference", cases + "/missing", "--trial", cases + "/missing"}) == 1);
}
