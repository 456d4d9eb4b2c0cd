#define DOCTEST_CONFIG_IMPLEMENT_WITH_MAIN
#include <doctest/doctest.h>

#include "drvmeas.hpp"

#include <cmath>
#include <functional>
#include <sstream>

using namespace drvmeas;

namespace {

const std::string cases = DRVMEAS_CASES;

// relative tolerance only, because edges and capacitances are of order 1e-12 and 1e-15
doctest::Approx near(double expected, double tolerance = 1e-3)
{
    return doctest::Approx(expected).epsilon(tolerance).scale(0);
}
const double vdd = 0.7;
const double ui = 62.5e-12;

struct Trace {
    std::vector<double> time, value;
};

Trace sampled(const std::function<double(double)>& f, double stop, double step = 0.25e-12)
{
    Trace trace;
    for (double t = 0; t <= stop + 0.5 * step; t += step) {
        trace.time.push_back(t);
        trace.value.push_back(f(t));
    }
    return trace;
}

// linear ramp from a to b starting at t0 and lasting width
double ramp(double t, double t0, double width, double a, double b)
{
    if (t <= t0)
        return a;
    if (t >= t0 + width)
        return b;
    return a + (b - a) * (t - t0) / width;
}

// NRZ levels for a pattern whose first bit follows a settled run of its complement
double nrz(const std::string& bits, double t, double from, double delay, double edge,
           const std::function<double(long)>& level)
{
    double value = level(-1);
    for (long j = 0; j < static_cast<long>(bits.size()); ++j) {
        double start = from + j * ui + delay;
        if (t < start)
            break;
        value = ramp(t, start, edge, value, level(j));
    }
    return value;
}

std::pair<int, std::string> run_tool(const std::vector<std::string>& args)
{
    std::ostringstream out, err;
    int status = run(args, out, err);
    return {status, out.str() + err.str()};
}

}

TEST_CASE("pull-up and pull-down impedance from three forced levels")
{
    std::vector<double> pad = {0.215, 0.225, 0.235};
    std::vector<double> up, down;
    for (double v : pad) {
        up.push_back((0.45 - v) / 50);
        down.push_back(-v / 25);
    }
    auto z = leg_impedance(Leg::pullup, pad, up, 0.45);
    CHECK(z.slope_ohm == near(50, 1e-9));
    CHECK(z.ratio_ohm == near(50, 1e-9));
    auto y = leg_impedance(Leg::pulldown, pad, down, 0.45);
    CHECK(y.slope_ohm == near(25, 1e-9));
    CHECK(y.ratio_ohm == near(25, 1e-9));
}

TEST_CASE("slope and ratio differ on a nonlinear leg")
{
    // current 4 mA at mid-swing falling by 0.5 mA over 20 mV: dV/dI 40 ohm, V/I 56.25 ohm
    std::vector<double> pad = {0.215, 0.225, 0.235};
    std::vector<double> current = {4.25e-3, 4.0e-3, 3.75e-3};
    auto z = leg_impedance(Leg::pullup, pad, current, 0.45);
    CHECK(z.slope_ohm == near(40, 1e-9));
    CHECK(z.ratio_ohm == near(56.25, 1e-9));
}

TEST_CASE("a current of the wrong sign or falling pad levels fail")
{
    std::vector<double> pad = {0.215, 0.225, 0.235};
    std::vector<double> up = {4.7e-3, 4.5e-3, 4.3e-3};
    std::vector<double> down = {-4.3e-3, -4.5e-3, -4.7e-3};
    CHECK_THROWS_AS(leg_impedance(Leg::pulldown, pad, up, 0.45), Failure);
    CHECK_THROWS_AS(leg_impedance(Leg::pullup, pad, down, 0.45), Failure);
    CHECK_THROWS_AS(leg_impedance(Leg::pullup, {0.235, 0.225, 0.215}, up, 0.45), Failure);
    CHECK_THROWS_AS(leg_impedance(Leg::pullup, {0.215, 0.225}, {4.7e-3, 4.5e-3}, 0.45), Failure);
    // current rising with the pad: a leg that sinks more as it should source less
    CHECK_THROWS_AS(leg_impedance(Leg::pullup, pad, {4.3e-3, 4.5e-3, 4.7e-3}, 0.45), Failure);
}

TEST_CASE("switch share from the inner node")
{
    CHECK(switch_share(Leg::pullup, 0.225, 0.252, 0.45) == near(0.12));
    CHECK(switch_share(Leg::pulldown, 0.225, 0.0225, 0.45) == near(0.10));
    // an inner node on the wrong side of the pad is a wrong column
    CHECK_THROWS_AS(switch_share(Leg::pullup, 0.225, 0.2, 0.45), Failure);
    CHECK_THROWS_AS(switch_share(Leg::pulldown, 0.225, 0.3, 0.45), Failure);
}

TEST_CASE("gate edges: slowest rise and fall, in both orders")
{
    // linear ramps: 10 to 90% is 0.8 of the ramp
    auto first = sampled([](double t) {
        return t < 200e-12 ? ramp(t, 100e-12, 10e-12, 0, vdd) : ramp(t, 200e-12, 6e-12, vdd, 0);
    }, 300e-12);
    auto edges = gate_edges(first.time, first.value, vdd, 0, 300e-12);
    CHECK(edges.rise == near(8e-12, 1e-3));
    CHECK(edges.fall == near(4.8e-12, 1e-3));

    auto pulses = [](double rise1, double fall1, double rise2, double fall2) {
        return sampled([=](double t) {
            if (t < 200e-12)
                return ramp(t, 100e-12, rise1, 0, vdd);
            if (t < 300e-12)
                return ramp(t, 200e-12, fall1, vdd, 0);
            if (t < 400e-12)
                return ramp(t, 300e-12, rise2, 0, vdd);
            return ramp(t, 400e-12, fall2, vdd, 0);
        }, 500e-12);
    };
    auto a = pulses(10e-12, 6e-12, 14e-12, 4e-12);
    auto b = pulses(14e-12, 4e-12, 10e-12, 6e-12);
    for (const auto* trace : {&a, &b}) {
        auto worst = gate_edges(trace->time, trace->value, vdd, 0, 500e-12);
        CHECK(worst.rise == near(11.2e-12, 1e-3));
        CHECK(worst.fall == near(4.8e-12, 1e-3));
        CHECK(worst.count == 4);
    }
}

TEST_CASE("a runt pulse is not an edge, and a gate that never switches fails")
{
    auto runt = sampled([](double t) {
        if (t < 150e-12)
            return ramp(t, 100e-12, 10e-12, 0, 0.5 * vdd);
        if (t < 200e-12)
            return ramp(t, 150e-12, 10e-12, 0.5 * vdd, 0);
        if (t < 300e-12)
            return ramp(t, 200e-12, 20e-12, 0, vdd);
        return ramp(t, 300e-12, 10e-12, vdd, 0);
    }, 400e-12);
    auto edges = gate_edges(runt.time, runt.value, vdd, 0, 400e-12);
    CHECK(edges.rise == near(16e-12, 1e-3));
    CHECK(edges.count == 2);

    auto flat = sampled([](double) { return 0.0; }, 100e-12);
    CHECK_THROWS_AS(gate_edges(flat.time, flat.value, vdd, 0, 100e-12), Failure);
}

TEST_CASE("input capacitance from the charge of each swing")
{
    // 2 fF on the rising edge and 3 fF on the falling edge: the larger is reported
    auto voltage = sampled([](double t) {
        return t < 200e-12 ? ramp(t, 100e-12, 10e-12, 0, vdd) : ramp(t, 200e-12, 10e-12, vdd, 0);
    }, 300e-12);
    auto current = sampled([](double t) {
        if (t > 100e-12 && t < 110e-12)
            return 2e-15 * vdd / 10e-12;
        if (t > 200e-12 && t < 210e-12)
            return -3e-15 * vdd / 10e-12;
        return 0.0;
    }, 300e-12);
    double c = input_capacitance(voltage.time, voltage.value, current.value, vdd, ui, 0, 300e-12);
    CHECK(c == near(3e-15, 0.01));

    // the same two edges in the other order, then a half swing that counts for nothing
    auto swapped = sampled([](double t) {
        if (t < 200e-12)
            return ramp(t, 100e-12, 10e-12, vdd, 0);
        if (t < 300e-12)
            return ramp(t, 200e-12, 10e-12, 0, vdd);
        return ramp(t, 300e-12, 10e-12, vdd, 0.4 * vdd);
    }, 400e-12);
    auto swapped_current = sampled([](double t) {
        if (t > 100e-12 && t < 110e-12)
            return -3e-15 * vdd / 10e-12;
        if (t > 200e-12 && t < 210e-12)
            return 2e-15 * vdd / 10e-12;
        if (t > 300e-12 && t < 310e-12)
            return -50e-15 * 0.6 * vdd / 10e-12;
        return 0.0;
    }, 400e-12);
    c = input_capacitance(swapped.time, swapped.value, swapped_current.value, vdd, ui, 0, 400e-12);
    CHECK(c == near(3e-15, 0.01));

    std::vector<double> reversed;
    for (double i : current.value)
        reversed.push_back(-i);
    CHECK_THROWS_AS(input_capacitance(voltage.time, voltage.value, reversed, vdd, ui, 0, 300e-12), Failure);
    CHECK_THROWS_AS(input_capacitance(voltage.time, voltage.value, current.value, vdd, ui, 250e-12, 300e-12),
                    Failure);
}

TEST_CASE("bits, delay and de-emphasis of a post-tap waveform")
{
    const std::string bits = "1100010111100100";
    const double from = 100e-12, input_delay = 12e-12, output_delay = 70e-12;
    const double post = 22.0 / 64;
    auto sign = [&](long j) { return j < 0 ? -1.0 : (bits[j] == '1' ? 1.0 : -1.0); };
    auto data = sampled([&](double t) {
        return nrz(bits, t, from, input_delay, 8e-12, [&](long j) { return sign(j) > 0 ? vdd : 0.0; });
    }, 1400e-12);
    auto output = sampled([&](double t) {
        return nrz(bits, t, from, input_delay + output_delay, 10e-12, [&](long j) {
            double previous = j < 1 ? -sign(0) : sign(j - 1);
            return 0.2 * ((1 - post) * sign(j) - post * previous);
        });
    }, 1400e-12);

    auto check = check_bits(data.time, data.value, output.value, bits, vdd, ui, from);
    CHECK(check.bits == 16);
    CHECK(check.wrong == 0);
    // output crossings sit 2.4 to 5 ps into their 10 ps ramps, input crossings 4 ps into theirs
    CHECK(check.delay > output_delay - 2e-12);
    CHECK(check.delay < output_delay + 1.5e-12);
    CHECK(check.deemphasis_db == near(20 * std::log10(64.0 / 20), 1e-3));

    // one flipped output bit and an inverted output
    auto flipped = sampled([&](double t) {
        double v = nrz(bits, t, from, input_delay + output_delay, 10e-12,
                       [&](long j) { return 0.2 * sign(j); });
        double mid = from + input_delay + output_delay + 5e-12 + 9.5 * ui;
        return std::fabs(t - mid) < 10e-12 ? -v : v;
    }, 1400e-12);
    CHECK(check_bits(data.time, data.value, flipped.value, bits, vdd, ui, from).wrong == 1);
    std::vector<double> inverted;
    for (double v : output.value)
        inverted.push_back(-v);
    CHECK(check_bits(data.time, data.value, inverted, bits, vdd, ui, from).wrong >= 8);
}

TEST_CASE("an input that does not follow the pattern fails")
{
    const std::string bits = "1100010111100100";
    auto data = sampled([&](double t) {
        return nrz(bits, t, 100e-12, 12e-12, 8e-12, [&](long j) { return j >= 0 && bits[j] == '1' ? vdd : 0.0; });
    }, 1400e-12);
    auto output = sampled([&](double t) {
        return nrz(bits, t, 100e-12, 80e-12, 10e-12, [&](long j) { return j >= 0 && bits[j] == '1' ? 0.2 : -0.2; });
    }, 1400e-12);
    CHECK_THROWS_AS(check_bits(data.time, data.value, output.value, "1100010111100110", vdd, ui, 100e-12), Failure);
    CHECK_THROWS_AS(check_bits(data.time, data.value, output.value, "1100010111100100", vdd, ui, 200e-12), Failure);
    CHECK_THROWS_AS(check_bits(data.time, data.value, output.value, "11x0", vdd, ui, 100e-12), Failure);
}

TEST_CASE("zout command on a known table")
{
    auto [status, text] = run_tool({"zout", "--wave", cases + "/zout_good.txt", "--first", "1e-9,2e-9,3e-9",
                                    "--second", "4e-9,5e-9,6e-9"});
    REQUIRE(status == 0);
    auto figure = [&](const std::string& name) {
        auto at = text.find(name + " = ");
        REQUIRE(at != std::string::npos);
        return std::stod(text.substr(at + name.size() + 3));
    };
    CHECK(figure("pullup_p_ohm") == near(50, 1e-5));
    CHECK(figure("pulldown_n_ohm") == near(48, 1e-5));
    CHECK(figure("pulldown_p_ohm") == near(52, 1e-5));
    CHECK(figure("pullup_n_ohm") == near(49, 1e-5));
    CHECK(figure("switch_share_pu_pct") == near(12, 1e-5));
    CHECK(figure("switch_share_pd_pct") == near(13, 1e-5));
}

TEST_CASE("missing, truncated, garbled or reversed tables fail with a message")
{
    for (const char* name : {"missing.txt", "zout_truncated.txt", "zout_garbled.txt", "zout_reversed.txt"}) {
        auto [status, text] = run_tool({"zout", "--wave", cases + "/" + name, "--first", "1e-9,2e-9,3e-9",
                                        "--second", "4e-9,5e-9,6e-9"});
        CHECK(status != 0);
        CHECK(text.find("tx_drvmeas: ") != std::string::npos);
    }
    CHECK(run_tool({"zout", "--wave", cases + "/zout_good.txt", "--first", "1e-9,2e-9"}).first != 0);
    CHECK(run_tool({"tran"}).first != 0);
    CHECK(run_tool({}).first != 0);
}
