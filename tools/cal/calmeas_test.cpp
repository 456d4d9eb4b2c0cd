#define DOCTEST_CONFIG_IMPLEMENT_WITH_MAIN
#include <doctest/doctest.h>

#include "calmeas.hpp"

#include <cmath>
#include <fstream>
#include <functional>
#include <sstream>

using namespace calmeas;

namespace {

const std::string cases = CAL_CASES;
const std::string scratch = CAL_SCRATCH;

doctest::Approx near(double expected, double tolerance = 1e-6)
{
    return doctest::Approx(expected).epsilon(tolerance).scale(0);
}

const double vdd = 0.7;
const double period = 2e-9;

struct Trace {
    std::vector<double> time, clock, qn;
};

// clock rising at 1 ns + k period; the flop output after edge k holds the inverse of bits[k], changing
// 40 ps after the edge
Trace flop_trace(const std::vector<int>& bits)
{
    Trace trace;
    double stop = 1e-9 + (static_cast<double>(bits.size()) + 1) * period;
    for (double t = 0; t <= stop; t += 5e-12) {
        trace.time.push_back(t);
        double phase = std::fmod(t + period - 1e-9, period);
        trace.clock.push_back(phase < 10e-12 ? vdd * phase / 10e-12 : phase < 1e-9 ? vdd : phase < 1.01e-9 ?
                              vdd * (1 - (phase - 1e-9) / 10e-12) : 0);
        long edge = static_cast<long>(std::floor((t - 1e-9 - 40e-12) / period));
        int held = edge >= 0 && edge < static_cast<long>(bits.size()) ? bits[edge] : 0;
        trace.qn.push_back(held ? 0 : vdd);
    }
    return trace;
}

}

TEST_CASE("a sweep file is read column by column")
{
    auto sweep = read_sweep(cases + "/sweep_good.txt");
    CHECK(sweep.names.front() == "v-sweep");
    CHECK(sweep.scale().size() == 3);
    CHECK(sweep.column("up1_b0")[1] == near(7.5e-5));
    CHECK_THROWS_AS(sweep.column("up1_b7"), Failure);
}

TEST_CASE("a missing, garbled, truncated or backwards sweep fails")
{
    CHECK_THROWS_AS(read_sweep(cases + "/no_such_file.txt"), Failure);
    CHECK_THROWS_AS(read_sweep(cases + "/sweep_garbled.txt"), Failure);
    CHECK_THROWS_AS(read_sweep(cases + "/sweep_truncated.txt"), Failure);
    CHECK_THROWS_AS(read_sweep(cases + "/sweep_backwards.txt"), Failure);
    CHECK_THROWS_AS(read_sweep(cases + "/sweep_header_only.txt"), Failure);
    CHECK_THROWS_AS(read_sweep(cases + "/sweep_empty.txt"), Failure);
    std::istringstream twice("a b a\n0 1 2\n1 2 3\n");
    CHECK_THROWS_AS(parse_sweep(twice, "twice"), Failure);
}

TEST_CASE("decisions are read after each rising edge from the flop's inverted output")
{
    std::vector<int> bits = {1, 0, 0, 1, 1, 0};
    auto trace = flop_trace(bits);
    auto got = decisions(trace.time, trace.clock, trace.qn, vdd, 0.9e-9, 6, 0.5e-9);
    CHECK(got == bits);

    // read before the flop has switched, each decision is the one before: the edge must not be missed
    auto early = decisions(trace.time, trace.clock, trace.qn, vdd, 0.9e-9, 6, 20e-12);
    CHECK(early != bits);

    CHECK_THROWS_AS(decisions(trace.time, trace.clock, trace.qn, vdd, 0.9e-9, 9, 0.5e-9), Failure);
    CHECK_THROWS_AS(decisions(trace.time, trace.clock, trace.qn, vdd, 0.9e-9, 0, 0.5e-9), Failure);
    auto halfway = trace;
    for (auto& v : halfway.qn)
        v = 0.5 * vdd;
    CHECK_THROWS_AS(decisions(halfway.time, halfway.clock, halfway.qn, vdd, 0.9e-9, 2, 0.5e-9), Failure);
}

TEST_CASE("a rising staircase brackets the threshold")
{
    std::vector<double> levels = {-2e-3, -1e-3, 0, 1e-3, 2e-3};
    auto bracket = threshold(levels, {0, 0, 0, 1, 1});
    CHECK(bracket.below == 0.0);
    CHECK(bracket.above == near(1e-3));
    bracket = threshold(levels, {0, 1, 1, 1, 1});
    CHECK(bracket.below == near(-2e-3));
    CHECK(bracket.above == near(-1e-3));

    CHECK_THROWS_AS(threshold(levels, {0, 0, 1, 0, 1}), Failure);
    CHECK_THROWS_AS(threshold(levels, {0, 0, 0, 0, 0}), Failure);
    CHECK_THROWS_AS(threshold(levels, {1, 1, 1, 1, 1}), Failure);
    CHECK_THROWS_AS(threshold(levels, {0, 1}), Failure);
    CHECK_THROWS_AS(threshold({0, -1e-3, 1e-3}, {0, 0, 1}), Failure);
}

TEST_CASE("the resolution is the smallest input decided right with every larger one")
{
    std::vector<double> levels = {1e-3, -1e-3, 0.5e-3, -0.5e-3, 0.25e-3, -0.25e-3};
    CHECK(resolution(levels, {1, 0, 1, 0, 1, 0}, 0) == near(0.25e-3));
    CHECK(resolution(levels, {1, 0, 1, 0, 0, 0}, 0) == near(0.5e-3));
    CHECK(resolution(levels, {1, 0, 1, 0, 1, 1}, 0) == near(0.5e-3));

    // the same cases in the other order
    std::vector<double> reversed = {-0.25e-3, 0.25e-3, -0.5e-3, 0.5e-3, -1e-3, 1e-3};
    CHECK(resolution(reversed, {0, 1, 0, 1, 0, 1}, 0) == near(0.25e-3));
    CHECK(resolution(reversed, {0, 0, 0, 1, 0, 1}, 0) == near(0.5e-3));

    // a small miss below a larger one does not count once a larger input has failed
    CHECK(resolution(levels, {1, 0, 0, 0, 1, 0}, 0) == near(1e-3));

    // about a threshold of +0.3 mV, 0.5 mV lies below it
    CHECK(resolution({1.3e-3, -0.7e-3, 0.8e-3, -0.2e-3}, {1, 0, 1, 0}, 0.3e-3) == near(0.5e-3));
    CHECK_THROWS_AS(resolution(levels, {0, 0, 1, 0, 1, 0}, 0), Failure);
    CHECK_THROWS_AS(resolution(levels, {1, 0}, 0), Failure);
    CHECK_THROWS_AS(resolution({0, 1e-3}, {0, 1}, 0), Failure);
}

TEST_CASE("the null falls where the node crosses the tap, in either direction")
{
    auto sweep = read_sweep(cases + "/null_zq.txt");
    auto null = null_code(sweep.scale(), sweep.column("zq"), sweep.column("tap"));
    CHECK(null.code == near(80 + 1.0 / 1.5));
    CHECK(null.nearest == 81);

    std::vector<double> codes = {8, 9, 10, 11}, falling, tap(4, 0.2905);
    for (double c : codes)
        falling.push_back(0.3 - 0.001 * c);
    null = null_code(codes, falling, tap);
    CHECK(null.code == near(9.5));
    CHECK(null.nearest == 10);

    CHECK(null.crossings == 1);
    CHECK(null.backward_steps == 0);

    // a step back at a carry: the first crossing, and the step counted
    null = null_code(codes, {0.2915, 0.2895, 0.2910, 0.2880}, tap);
    CHECK(null.code == near(8.5));
    CHECK(null.crossings == 3);
    CHECK(null.backward_steps == 1);

    CHECK_THROWS_AS(null_code(codes, falling, std::vector<double>(4, 0.25)), Failure);
    CHECK_THROWS_AS(null_code({8, 9, 11, 12}, falling, tap), Failure);
    CHECK_THROWS_AS(null_code(codes, {0.29, 0.295, 0.292, 0.29}, tap), Failure);
}

TEST_CASE("a pull-up with an offset reads its slope and a higher ratio")
{
    const double vs = 0.45, r = 50, offset = 14.4e-3;
    std::vector<double> node = {0.215, 0.225, 0.235}, current;
    for (double v : node)
        current.push_back((vs - v - offset) / r);
    auto z = impedance(Side::pullup, node, current, vs);
    CHECK(z.slope_ohm == near(50));
    CHECK(z.offset_v == near(offset));
    CHECK(z.ratio_ohm == near(0.225 / ((0.225 - offset) / r)));

    std::vector<double> pulldown;
    for (double v : node)
        pulldown.push_back((v - 5e-3) / 25);
    z = impedance(Side::pulldown, node, pulldown, vs);
    CHECK(z.slope_ohm == near(25));
    CHECK(z.offset_v == near(5e-3));

    CHECK_THROWS_AS(impedance(Side::pulldown, node, current, vs), Failure);
    std::vector<double> negative;
    for (double i : current)
        negative.push_back(-i);
    CHECK_THROWS_AS(impedance(Side::pullup, node, negative, vs), Failure);
    CHECK_THROWS_AS(impedance(Side::pullup, {0.235, 0.225, 0.215}, current, vs), Failure);

    std::vector<double> v = {0, 0.1, 0.2, 0.3, 0.4}, sweep;
    for (double x : v)
        sweep.push_back((vs - x - offset) / r);
    z = sweep_impedance(Side::pullup, v, sweep, 0.225, 0.01, vs);
    CHECK(z.slope_ohm == near(50));
}

TEST_CASE("tracking keeps the larger of the two errors with its sign, in either order")
{
    Impedance driver{50, 54, 0};
    CHECK(tracking_pct({50.5, 54, 0}, driver) == near(1));
    CHECK(tracking_pct({49, 54.54, 0}, driver) == near(-2));
    CHECK(tracking_pct({50.25, 52.92, 0}, driver) == near(-2));
}

TEST_CASE("settling is the last exit from the final band")
{
    std::vector<double> time, value;
    const double tau = 1e-9;
    for (double t = 0; t <= 20e-9; t += 1e-12) {
        time.push_back(t);
        value.push_back(t < 2e-9 ? 0 : 1 - std::exp(-(t - 2e-9) / tau));
    }
    double t = settle_time(time, value, 2e-9, 19.9e-9, 1e-3);
    CHECK(t == near(tau * std::log(1 / (1e-3 + std::exp(-17.9))), 1e-3));
    CHECK(settle_time(time, value, 2e-9, 19.9e-9, 1e-2) == near(tau * std::log(100), 1e-3));
    CHECK_THROWS_AS(settle_time(time, value, 5e-9, 2e-9, 1e-3), Failure);
    CHECK_THROWS_AS(settle_time(time, value, 2e-9, 19.9e-9, 0), Failure);
}

TEST_CASE("a group's current adds the base, the set bits and the half leg")
{
    std::istringstream text(
        "v-sweep g_base g_b0 g_b1 g_b2 g_b3 g_b4 g_b5 g_b6 g_b7 g_half\n"
        "0 64 1 2 4 8 16 32 64 128 0.5\n"
        "1 32 0.5 1 2 4 8 16 32 64 0.25\n");
    auto sweep = parse_sweep(text, "groups");
    CHECK(group_current(sweep, "g", 81, false, 0) == near(64 + 81));
    CHECK(group_current(sweep, "g", 81, true, 0) == near(64 + 81.5));
    CHECK(group_current(sweep, "g", 255, false, 0.5) == near(0.75 * (64 + 255)));
    CHECK_THROWS_AS(group_current(sweep, "g", 256, false, 0), Failure);
    CHECK_THROWS_AS(group_current(sweep, "h", 1, false, 0), Failure);
}

TEST_CASE("commands fail on a missing or garbled input and print figures on a good one")
{
    std::ostringstream out, err;
    CHECK(run({"null", "--sweep", cases + "/null_zq.txt", "--node", "zq", "--tap", "tap"}, out, err) == 0);
    CHECK(out.str().find("code = 81\n") != std::string::npos);
    CHECK(run({"null", "--sweep", cases + "/missing.txt", "--node", "zq", "--tap", "tap"}, out, err) == 1);
    CHECK(run({"null", "--sweep", cases + "/sweep_garbled.txt", "--node", "up1_b0", "--tap", "up1_base"}, out,
              err) == 1);
    CHECK(run({"null", "--sweep", cases + "/null_zq.txt", "--node", "ri", "--tap", "tap"}, out, err) == 1);
    CHECK(run({"stair"}, out, err) == 1);
    CHECK(run({}, out, err) == 1);
    CHECK(run({"guess"}, out, err) == 1);
}

TEST_CASE("a pull-up meets its resistor, and a stack balances, where KCL says")
{
    // base 100 ohm from vs = 0.45, bit 0 adds 1/400 of a siemens: code 1 is 80 ohm
    std::ostringstream text;
    text << "v-sweep u_base u_b0 u_b1 u_b2 u_b3 u_b4 u_b5 u_b6 u_b7 u_half d_base d_b0 d_b1 d_b2 d_b3 d_b4 d_b5 d_b6 "
            "d_b7 d_half tap vs\n";
    for (double v = 0; v <= 0.4501; v += 0.005) {
        text << v << " " << (0.45 - v) / 100 << " " << (0.45 - v) / 400;
        for (int k = 0; k < 7; ++k)
            text << " 0";
        text << " 0 " << v / 50 << " " << v / 200;
        for (int k = 0; k < 7; ++k)
            text << " 0";
        text << " 0 0.218 0.45\n";
    }
    std::istringstream in(text.str());
    auto sweep = parse_sweep(in, "legs");
    CHECK(pullup_node(sweep, "u", 0, 50) == near(0.45 * 50 / 150, 1e-6));
    CHECK(pullup_node(sweep, "u", 1, 50) == near(0.45 * 50 / 130, 1e-6));
    CHECK(stack_node(sweep, "u", 0, sweep, "d", 0) == near(0.45 * 50 / 150, 1e-6));
    CHECK(stack_node(sweep, "u", 1, sweep, "d", 1) == near(0.45 * 40 / 120, 1e-6));
    CHECK_THROWS_AS(pullup_node(sweep, "u", 0, 0), Failure);
    CHECK_THROWS_AS(pullup_node(sweep, "u", 0, -50), Failure);
}

TEST_CASE("the worst is the largest magnitude, whatever the order")
{
    CHECK(largest_magnitude({1, -3, 2}) == near(3));
    CHECK(largest_magnitude({2, -3, 1}) == near(3));
    CHECK(largest_magnitude({-0.5, 0.25}) == near(0.5));
    CHECK(largest_magnitude({0.25, -0.5}) == near(0.5));
    CHECK_THROWS_AS(largest_magnitude({}), Failure);

    std::ostringstream out, err;
    CHECK(run({"offsets", "--prefix", "cmp", "--case", "a,0.030,-0.0296", "--case", "b,-0.002,0.0024"}, out, err) ==
          0);
    CHECK(out.str().find("cmp_offset_worst_mv = 30\n") != std::string::npos);
    CHECK(out.str().find("cmp_residual_a_mv = 0.2\n") != std::string::npos);
    CHECK(out.str().find("cmp_residual_worst_mv = 0.2\n") != std::string::npos);
    std::ostringstream swapped;
    CHECK(run({"offsets", "--prefix", "cmp", "--case", "b,-0.002,0.0024", "--case", "a,0.030,-0.0296"}, swapped,
              err) == 0);
    CHECK(swapped.str().find("cmp_offset_worst_mv = 30\n") != std::string::npos);
    CHECK(run({"offsets", "--prefix", "cmp", "--case", "a,0.03"}, out, err) == 1);
    CHECK(run({"offsets", "--prefix", "cmp", "--case", "a,0.03,x"}, out, err) == 1);
    CHECK(run({"offsets", "--prefix", "cmp"}, out, err) == 1);
}

TEST_CASE("verdicts read one decision a stride and count the wrong ones")
{
    std::string wave = cases + "/flop_wave.txt";
    // edge 0 is the launch at 1 ns; windows end at the edges that follow
    std::vector<std::string> common = {"--wave", wave, "--clock", "ck", "--qn", "qn", "--vdd", "0.7", "--from",
                                       "0.5e-9", "--delay", "0.5e-9"};
    auto with = [&](std::vector<std::string> extra) {
        std::vector<std::string> args = {"verdicts"};
        args.insert(args.end(), common.begin(), common.end());
        args.insert(args.end(), extra.begin(), extra.end());
        return args;
    };
    std::ostringstream out, err;
    CHECK(run(with({"--windows", "1,1", "--expect", "0,1", "--names", "b,c"}), out, err) == 0);
    CHECK(out.str().find("decision_b = 0\n") != std::string::npos);
    CHECK(out.str().find("decision_c = 1\n") != std::string::npos);
    CHECK(out.str().find("wrong = 0\n") != std::string::npos);

    std::ostringstream one;
    CHECK(run(with({"--windows", "1,1", "--expect", "1,1", "--names", "b,c"}), one, err) == 0);
    CHECK(one.str().find("wrong = 1\n") != std::string::npos);

    // one window of two cycles ends at the third edge
    std::ostringstream wide;
    CHECK(run(with({"--windows", "2", "--expect", "1", "--names", "c"}), wide, err) == 0);
    CHECK(wide.str().find("wrong = 0\n") != std::string::npos);

    CHECK(run(with({"--windows", "2,2", "--expect", "1,1", "--names", "c,d"}), out, err) == 1);
    CHECK(run(with({"--windows", "1,1", "--expect", "1,2", "--names", "b,c"}), out, err) == 1);
    CHECK(run(with({"--windows", "1,1", "--expect", "1,0", "--names", "b"}), out, err) == 1);
    CHECK(run(with({"--windows", "1.5", "--expect", "1", "--names", "b"}), out, err) == 1);
}

TEST_CASE("a difference of two columns is read at each time")
{
    std::ostringstream out, err;
    CHECK(run({"difference", "--wave", cases + "/flop_wave.txt", "--plus", "ck", "--minus", "qn", "--times",
               "1.5e-9,3.5e-9", "--names", "x,y", "--scale", "1000"},
              out, err) == 0);
    CHECK(out.str() == "x = 700\ny = 0\n");
    CHECK(run({"difference", "--wave", cases + "/flop_wave.txt", "--plus", "ck", "--minus", "qn", "--times",
               "2e-9", "--names", "x,y"},
              out, err) == 1);
}

TEST_CASE("solve writes the node at every code, and fails on a table without the tap")
{
    std::string legs = scratch + "/legs.txt", out_path = scratch + "/solved.txt";
    {
        std::ofstream file(legs);
        file << "v-sweep u_base u_b0 u_b1 u_b2 u_b3 u_b4 u_b5 u_b6 u_b7 u_half tap vs\n";
        for (int k = 0; k <= 90; ++k) {
            double v = 0.005 * k;
            file << v << " " << (0.45 - v) / 100;
            for (int bit = 0; bit < 8; ++bit)
                file << " " << (0.45 - v) / 100 * (1 << bit) / 64;
            file << " 0 0.218 0.45\n";
        }
    }
    std::ostringstream out, err;
    CHECK(run({"solve", "--sweep", legs, "--group", "u", "--ohms", "50", "--out", out_path}, out, err) == 0);
    auto solved = read_sweep(out_path);
    CHECK(solved.scale().size() == 256);
    // code 64 doubles the base: 50 ohm against 50 ohm
    CHECK(solved.column("node")[64] == near(0.225, 1e-5));
    CHECK(solved.column("node")[0] == near(0.45 * 50 / 150, 1e-5));
    CHECK(solved.column("tap")[10] == near(0.218));

    std::string bare = scratch + "/bare.txt";
    {
        std::ofstream file(bare);
        file << "v-sweep u_base\n0 0.0045\n0.45 0\n";
    }
    CHECK(run({"solve", "--sweep", bare, "--group", "u", "--ohms", "50", "--out", out_path}, out, err) == 1);
}

// Replica legs of g0 per LSB of weight on a 0.45 V rail; the driver carries (1 + error) of the
// replica's current at each code, so its impedance reads low by that error.
static void track_case(const std::string& up, const std::string& down, const std::string& wave,
                       const std::vector<long>& codes, const std::vector<double>& up_error,
                       const std::vector<double>& down_error)
{
    const double g0 = 1.0 / 464e3, vs = 0.45;
    for (const auto& [path, pullup] : {std::pair{up, true}, std::pair{down, false}}) {
        std::ofstream file(path);
        file.precision(12);
        std::string prefix = pullup ? "u" : "d";
        file << "v-sweep " << prefix << "_base";
        for (int bit = 0; bit < 8; ++bit)
            file << " " << prefix << "_b" << bit;
        file << "\n";
        for (int k = 0; k <= 90; ++k) {
            double v = 0.005 * k, across = pullup ? vs - v : v;
            file << v << " " << 64 * g0 * across;
            for (int bit = 0; bit < 8; ++bit)
                file << " " << (1 << bit) * g0 * across;
            file << "\n";
        }
    }
    std::ofstream file(wave);
    file.precision(12);
    file << "time v_txp i_up v_txn i_down\n";
    for (size_t k = 0; k < codes.size(); ++k)
        for (int sample = 0; sample < 3; ++sample) {
            double v = 0.215 + 0.01 * sample, g = (64 + codes[k]) * g0;
            file << 1e-9 + k * 1e-9 + sample * 0.2e-9 << " " << v << " " << g * (vs - v) * (1 + up_error[k]) << " "
                 << v << " " << g * v * (1 + down_error[k]) << "\n";
        }
}

TEST_CASE("tracking over codes prints each code's error and the largest magnitude, in either order")
{
    std::string up = scratch + "/track_up.txt", down = scratch + "/track_down.txt", wave = scratch + "/track.txt";
    auto track = [&](const std::string& codes, std::ostream& out, const std::string& wave_path) {
        std::ostringstream err;
        return run({"track", "--sweep-up", up, "--sweep-down", down, "--wave", wave_path, "--codes", codes,
                    "--start", "1e-9", "--period", "1e-9", "--offsets", "0,0.2e-9,0.4e-9", "--vs", "0.45", "--up",
                    "u", "--down", "d", "--pad-up", "v_txp", "--current-up", "i_up", "--pad-down", "v_txn",
                    "--current-down", "i_down"},
                   out, err);
    };

    // the pull-up of code 81 reads 2% low against the replica, the rest less
    track_case(up, down, wave, {0, 81}, {0.005, -0.02}, {0.01, 0});
    std::ostringstream first;
    CHECK(track("0,81", first, wave) == 0);
    CHECK(first.str().find("track_pu_c0_pct = 0.5\n") != std::string::npos);
    CHECK(first.str().find("track_pd_c0_pct = 1\n") != std::string::npos);
    CHECK(first.str().find("track_pu_c81_pct = -2\n") != std::string::npos);
    CHECK(first.str().find("replica_track_pct = 2\n") != std::string::npos);

    track_case(up, down, wave, {81, 0}, {-0.02, 0.005}, {0, 0.01});
    std::ostringstream swapped;
    CHECK(track("81,0", swapped, wave) == 0);
    CHECK(swapped.str().find("replica_track_pct = 2\n") != std::string::npos);

    // the worst on the pull-down side, positive
    track_case(up, down, wave, {255, 40}, {0.001, -0.004}, {0.015, 0.002});
    std::ostringstream down_side;
    CHECK(track("255,40", down_side, wave) == 0);
    CHECK(down_side.str().find("track_pd_c255_pct = 1.5\n") != std::string::npos);
    CHECK(down_side.str().find("replica_track_pct = 1.5\n") != std::string::npos);

    std::ostringstream ignored;
    CHECK(track("255,40", ignored, scratch + "/missing.txt") == 1);
    std::string short_wave = scratch + "/track_short.txt";
    {
        std::ofstream file(short_wave);
        file << "time v_txp i_up v_txn\n1e-9 0.215 1e-4 0.215\n2e-9 0.225 1e-4 0.225\n";
    }
    CHECK(track("255,40", ignored, short_wave) == 1);
    CHECK(track("255,x", ignored, wave) == 1);
}
