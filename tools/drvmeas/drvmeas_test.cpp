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

namespace {

const std::string window_bits = "000111111000000";

// post-tap output, code k of window w, both taps from the same +-1 bits
Trace ffe_output(const std::vector<long>& codes, double delay, double amplitude, double edge = 10e-12)
{
    std::string bits;
    for (size_t w = 0; w < codes.size(); ++w)
        bits += window_bits;
    double stop = (bits.size() + 4) * ui;
    return sampled([=](double t) {
        auto sign = [&](long j) { return j < 0 ? -1.0 : (bits[j] == '1' ? 1.0 : -1.0); };
        auto level = [&](long j) {
            long w = std::max(0L, j) / static_cast<long>(window_bits.size());
            double k = codes[std::min<size_t>(w, codes.size() - 1)] / 64.0;
            return amplitude * ((1 - k) * sign(j) - k * sign(j - 1));
        };
        double value = level(-1);
        for (long j = 0; j < static_cast<long>(bits.size()); ++j) {
            double at = j * ui + delay;
            if (t < at)
                break;
            value = ramp(t, at, edge, value, level(j));
        }
        return value;
    }, stop);
}

double ideal_db(long k)
{
    return 20 * std::log10(64.0 / (64.0 - 2 * k));
}

}

TEST_CASE("de-emphasis of a window at mid-bit")
{
    auto trace = ffe_output({0, 23}, 60e-12, 0.2);
    auto first = window_deemphasis(trace.time, trace.value, window_bits, 0, ui);
    CHECK(first.db == near(0, 1e-9).scale(1));
    CHECK(first.settle_db < 1e-6);
    auto second = window_deemphasis(trace.time, trace.value, window_bits, 15 * ui, ui);
    CHECK(second.db == near(ideal_db(23), 1e-6));
    CHECK(second.settle_db < 1e-6);

    // an inverted output reads the wrong sign at every bit
    std::vector<double> inverted;
    for (double v : trace.value)
        inverted.push_back(-v);
    CHECK_THROWS_AS(window_deemphasis(trace.time, inverted, window_bits, 0, ui), Failure);
}

TEST_CASE("a sweep of codes, largest and smallest steps in both orders")
{
    auto rising = ffe_output({0, 1, 5, 6}, 70e-12, 0.2);
    auto a = deemphasis_sweep(rising.time, rising.value, window_bits, 0, ui, 4);
    REQUIRE(a.db.size() == 4);
    CHECK(a.db[3] == near(ideal_db(6), 1e-6));
    CHECK(a.largest_step_db == near(ideal_db(5) - ideal_db(1), 1e-6));
    CHECK(a.smallest_step_db == near(ideal_db(1), 1e-6));

    auto falling = ffe_output({0, 4, 5, 2}, 70e-12, 0.2);
    auto b = deemphasis_sweep(falling.time, falling.value, window_bits, 0, ui, 4);
    CHECK(b.largest_step_db == near(ideal_db(4), 1e-6));
    CHECK(b.smallest_step_db == near(ideal_db(2) - ideal_db(5), 1e-6));
    CHECK(b.smallest_step_db < 0);
}

TEST_CASE("a run that is still moving shows in the settling figure")
{
    auto trace = ffe_output({10, 10}, 60e-12, 0.2);
    // the last one of the first window's run reads 10% high
    double last = 3 * ui + 60e-12 + 5.5 * ui;
    for (size_t i = 0; i < trace.time.size(); ++i)
        if (std::fabs(trace.time[i] - last) < 20e-12)
            trace.value[i] *= 1.1;
    auto window = window_deemphasis(trace.time, trace.value, window_bits, 0, ui);
    CHECK(window.settle_db == near(20 * std::log10(1.1), 1e-3));
    double transition = 0.2 * 2, settled = 0.2 * (44.0 / 64) * 2.1;
    CHECK(window.db == near(20 * std::log10(transition / settled), 1e-6));
}

TEST_CASE("bad patterns and short waveforms fail")
{
    auto trace = ffe_output({0, 8}, 60e-12, 0.2);
    CHECK_THROWS_AS(window_deemphasis(trace.time, trace.value, "000000", 0, ui), Failure);
    CHECK_THROWS_AS(window_deemphasis(trace.time, trace.value, "0110000", 0, ui), Failure);
    CHECK_THROWS_AS(window_deemphasis(trace.time, trace.value, "0111000", 0, ui), Failure);
    CHECK_THROWS_AS(window_deemphasis(trace.time, trace.value, "00x111000", 0, ui), Failure);
    CHECK_THROWS_AS(deemphasis_sweep(trace.time, trace.value, window_bits, 0, ui, 3), Failure);
    CHECK_THROWS_AS(deemphasis_sweep(trace.time, trace.value, window_bits, 0, ui, 1), Failure);
    // a window that starts a bit late sees its crossings outside their bits
    CHECK_THROWS_AS(window_deemphasis(trace.time, trace.value, window_bits, 2 * ui, ui), Failure);
}

namespace {

const std::string wake_bits = "111101011001000";

// periodic pattern with de-emphasised levels, silent before the edge and growing with time constant tau after it
Trace woken(double edge, double tau, double delay)
{
    const long n = static_cast<long>(wake_bits.size());
    return sampled([=](double t) {
        auto sign = [&](long j) { return wake_bits[((j % n) + n) % n] == '1' ? 1.0 : -1.0; };
        long j = static_cast<long>(std::floor((t - delay) / ui));
        double level = sign(j) == sign(j - 1) ? 0.06 * sign(j) : 0.2 * sign(j);
        double envelope = t < edge ? 0 : 1 - std::exp(-(t - edge) / tau);
        return level * envelope;
    }, 8e-9);
}

}

TEST_CASE("wake settling against the final period")
{
    // 10% of the final level is reached 500 ps after the edge; the first mid-bit after that is at 1528.75 ps
    double tau = 500e-12 / std::log(10.0);
    auto trace = woken(1000e-12, tau, 60e-12);
    auto wake = wake_settle(trace.time, trace.value, wake_bits, 0, ui, 1000e-12, 0.1, 4e-9);
    CHECK(wake.settle == near(528.75e-12, 1e-3));
    CHECK(wake.bits > 50);

    auto slower = woken(1000e-12, 2 * tau, 60e-12);
    auto late = wake_settle(slower.time, slower.value, wake_bits, 0, ui, 1000e-12, 0.1, 4e-9);
    CHECK(late.settle == near(1028.75e-12, 1e-3));

    // a late dip counts: settling ends after it
    auto dip = trace;
    for (size_t i = 0; i < dip.time.size(); ++i)
        if (std::fabs(dip.time[i] - (91.25e-12 + 40 * ui)) < 20e-12)
            dip.value[i] *= 0.8;
    CHECK(wake_settle(dip.time, dip.value, wake_bits, 0, ui, 1000e-12, 0.1, 4e-9).settle ==
          near(91.25e-12 + 41 * ui - 1000e-12, 1e-3));
}

TEST_CASE("wake reads a driver delay of more than one UI")
{
    // the same envelope behind 1.76 and 2.88 UI of delay: the settling bit moves with the delay
    double tau = 500e-12 / std::log(10.0);
    for (double delay : {110e-12, 180e-12}) {
        auto trace = woken(1000e-12, tau, delay);
        auto wake = wake_settle(trace.time, trace.value, wake_bits, 0, ui, 1000e-12, 0.1, 4e-9);
        double first = delay + 0.5 * ui + std::ceil((1500e-12 - delay - 0.5 * ui) / ui) * ui;
        CHECK(wake.settle == near(first - 1000e-12, 1e-3));
    }

    // a crossing that no shift of the pattern explains
    auto trace = woken(1000e-12, tau, 110e-12);
    for (size_t i = 0; i < trace.time.size(); ++i)
        if (std::fabs(trace.time[i] - 7.02e-9) < 3e-12)
            trace.value[i] = -trace.value[i];
    CHECK_THROWS_WITH_AS(wake_settle(trace.time, trace.value, wake_bits, 0, ui, 1000e-12, 0.1, 4e-9),
                         doctest::Contains("delays under"), Failure);
}

TEST_CASE("wake fails when the waveform never settles or is inverted")
{
    auto never = woken(1000e-12, 3e-9, 60e-12);
    CHECK_THROWS_AS(wake_settle(never.time, never.value, wake_bits, 0, ui, 1000e-12, 0.1, 4e-9), Failure);
    auto trace = woken(1000e-12, 100e-12, 60e-12);
    std::vector<double> inverted;
    for (double v : trace.value)
        inverted.push_back(-v);
    CHECK_THROWS_AS(wake_settle(trace.time, inverted, wake_bits, 0, ui, 1000e-12, 0.1, 4e-9), Failure);
    CHECK_THROWS_AS(wake_settle(trace.time, trace.value, wake_bits, 0, ui, 7.5e-9, 0.1, 4e-9), Failure);
    // the waveform ends 7 ns after the edge, too soon for a final period 6.5 ns after it
    CHECK_THROWS_AS(wake_settle(trace.time, trace.value, wake_bits, 0, ui, 1000e-12, 0.1, 6.5e-9), Failure);
    CHECK_THROWS_AS(wake_settle(trace.time, trace.value, wake_bits, 0, ui, 1000e-12, 0, 4e-9), Failure);
    CHECK_THROWS_AS(wake_settle(trace.time, trace.value, "1", 0, ui, 1000e-12, 0.1, 4e-9), Failure);
}

TEST_CASE("idle offset is the time-weighted mean of pad minus vs/2")
{
    // uneven steps: 0.20 V for 100 ps then 0.23 V for 300 ps, vs 0.45 V
    std::vector<double> time = {0, 10e-12, 100e-12, 100.001e-12, 400e-12};
    std::vector<double> pad = {0.20, 0.20, 0.20, 0.23, 0.23};
    std::vector<double> vs(time.size(), 0.45);
    CHECK(idle_offset(time, pad, vs, 0, 400e-12) == near(-0.0025, 1e-4));
    std::vector<double> reversed = {0.23, 0.23, 0.23, 0.20, 0.20};
    CHECK(idle_offset(time, reversed, vs, 0, 400e-12) == near(-0.0175, 1e-4));
    CHECK_THROWS_AS(idle_offset(time, pad, vs, 0, 500e-12), Failure);
    CHECK_THROWS_AS(idle_offset(time, pad, vs, 200e-12, 100e-12), Failure);
}

TEST_CASE("idle offset still settling fails")
{
    // a pad rising 2 mV over 400 ps moves by 1 mV between the halves, either way round
    std::vector<double> time = {0, 100e-12, 200e-12, 300e-12, 400e-12};
    std::vector<double> rising = {0.220, 0.2205, 0.221, 0.2215, 0.222};
    std::vector<double> falling(rising.rbegin(), rising.rend());
    std::vector<double> flat(time.size(), 0.221);
    std::vector<double> vs(time.size(), 0.45);
    CHECK_THROWS_AS(check_idle_settled(time, rising, vs, 0, 400e-12, 0.5e-3, "txp"), Failure);
    CHECK_THROWS_AS(check_idle_settled(time, falling, vs, 0, 400e-12, 0.5e-3, "txp"), Failure);
    CHECK_NOTHROW(check_idle_settled(time, rising, vs, 0, 400e-12, 1.5e-3, "txp"));
    CHECK_NOTHROW(check_idle_settled(time, flat, vs, 0, 400e-12, 1e-6, "txp"));
    CHECK_THROWS_AS(check_idle_settled(time, flat, vs, 0, 400e-12, 0, "txp"), Failure);
}

TEST_CASE("idle command on a known table")
{
    auto figure = [](const std::string& text, const std::string& name) {
        auto at = text.find(name + " = ");
        REQUIRE(at != std::string::npos);
        return std::stod(text.substr(at + name.size() + 3));
    };
    // zout_good.txt holds both pads at 0.215, 0.225 and 0.235 V against vs 0.45 V, 1 ns apart
    auto [status, text] = run_tool({"idle", "--wave", cases + "/zout_good.txt", "--from", "1e-9", "--to", "3e-9"});
    REQUIRE(status == 0);
    CHECK(std::fabs(figure(text, "idle_offset_p_mv")) < 1e-9);
    auto [late, lines] = run_tool({"idle", "--wave", cases + "/zout_good.txt", "--from", "2e-9", "--to", "3e-9"});
    REQUIRE(late == 0);
    CHECK(figure(lines, "idle_offset_p_mv") == near(5, 1e-9));
    CHECK(figure(lines, "idle_offset_n_mv") == near(5, 1e-9));
    // the pads ramp by 10 mV a nanosecond, so the halves of 2 to 3 ns differ by 5 mV
    CHECK(run_tool({"idle", "--wave", cases + "/zout_good.txt", "--from", "1e-9", "--to", "3e-9", "--drift", "1e-3"})
              .first != 0);
    CHECK(run_tool({"idle", "--wave", cases + "/zout_good.txt", "--from", "2e-9", "--to", "3e-9", "--drift", "4e-3"})
              .first != 0);
    CHECK(run_tool({"idle", "--wave", cases + "/zout_good.txt", "--from", "2e-9", "--to", "3e-9", "--drift", "6e-3"})
              .first == 0);
}

TEST_CASE("hold drift of a leg current")
{
    std::vector<double> time = {0, 100e-12, 500e-12};
    std::vector<double> current = {4.04e-3, 4.04e-3, 4.0e-3};
    CHECK(hold_drift(time, current, 500e-12, 400e-12) == near(0.01, 1e-6));
    CHECK(hold_drift(time, {4.0e-3, 4.0e-3, 4.04e-3}, 500e-12, 400e-12) == near(0.04 / 4.04, 1e-6));
    CHECK_THROWS_AS(hold_drift(time, current, 500e-12, 600e-12), Failure);
}

TEST_CASE("mismatch cases")
{
    auto find = [](const Mismatch& m, const std::string& group) {
        for (const auto& [name, volts] : m.offsets)
            if (name == group)
                return volts;
        FAIL("no group " << group);
        return 0.0;
    };
    auto plus = mismatch_case("pn_plus");
    CHECK(find(plus, "pup") == near(12.5e-3, 1e-12));
    CHECK(find(plus, "pdp") == near(12.5e-3, 1e-12));
    CHECK(find(plus, "pun") == near(-12.5e-3, 1e-12));
    CHECK(find(plus, "pdn") == near(-12.5e-3, 1e-12));
    auto minus = mismatch_case("pn_minus");
    CHECK(find(minus, "pup") == near(-12.5e-3, 1e-12));
    CHECK(find(minus, "pdn") == near(12.5e-3, 1e-12));
    auto replica = mismatch_case("rd_plus");
    CHECK(find(replica, "rep_pu1") == near(12.5e-3, 1e-12));
    CHECK(find(replica, "pup") == near(-12.5e-3, 1e-12));
    CHECK(find(mismatch_case("rd_minus"), "pdn") == near(12.5e-3, 1e-12));
    CHECK(find(mismatch_case("nominal"), "pup") == 0.0);

    // a seed draws the same values every time, sigma 5.9 mV, and seeds differ
    auto one = mismatch_case("seed1");
    auto again = mismatch_case("seed1");
    auto two = mismatch_case("seed2");
    REQUIRE(one.offsets.size() == 9);
    for (size_t i = 0; i < one.offsets.size(); ++i) {
        CHECK(one.offsets[i].second == again.offsets[i].second);
        CHECK(one.offsets[i].second != two.offsets[i].second);
    }
    auto draws = normal_draws(1, 11);
    CHECK(find(one, "pup") == near(5.9e-3 * draws[0], 1e-12));
    CHECK(find(one, "rep_pd") == near(5.9e-3 * draws[6], 1e-12));
    // each comparator pair: half the difference of its two devices' draws
    CHECK(find(one, "cmp_in") == near(5.9e-3 * (draws[7] - draws[8]) / 2, 1e-12));
    CHECK(find(one, "cmp_load") == near(5.9e-3 * (draws[9] - draws[10]) / 2, 1e-12));

    // the comparator at its worst offset, in both signs over the four worst cases
    CHECK(find(plus, "cmp_in") == near(12.5e-3, 1e-12));
    CHECK(find(minus, "cmp_load") == near(-12.5e-3, 1e-12));
    CHECK(find(replica, "cmp_in") == near(-12.5e-3, 1e-12));
    CHECK(find(mismatch_case("rd_minus"), "cmp_load") == near(12.5e-3, 1e-12));
    CHECK(find(mismatch_case("nominal"), "cmp_in") == 0.0);

    CHECK_THROWS_AS(mismatch_case("seed5"), Failure);
    CHECK_THROWS_AS(mismatch_case("worst"), Failure);
}

TEST_CASE("normal draws have zero mean and unit deviation")
{
    auto draws = normal_draws(7, 20000);
    double sum = 0, squares = 0;
    for (double z : draws) {
        sum += z;
        squares += z * z;
    }
    double mean = sum / draws.size();
    CHECK(std::fabs(mean) < 0.03);
    CHECK(std::sqrt(squares / draws.size() - mean * mean) == near(1, 0.02));
    // the first draws of seed 1 are fixed, so that a case means the same offsets on every machine
    auto first = normal_draws(1, 2);
    CHECK(first[0] == near(1.32237867811345, 1e-12));
    CHECK(first[1] == near(-0.0233931650371352, 1e-12));
}

TEST_CASE("zcase prints each side under the judged names, P side first")
{
    auto [status, text] = run_tool({"zcase", "--wave", cases + "/zout_good.txt", "--first", "1.5e-9,2e-9,3e-9",
                                    "--second", "4e-9,5e-9,6e-9", "--case", "pn_plus", "--lookback", "0.4e-9"});
    REQUIRE(status == 0);
    auto p = text.find("# case pn_plus, P side\npullup_ohm = 50\npullup_vi_ohm = 50\npulldown_ohm = 52\n");
    auto n = text.find("# case pn_plus, N side\npullup_ohm = 49\n");
    CHECK(p != std::string::npos);
    CHECK(n != std::string::npos);
    CHECK(p < n);
    CHECK(text.find("pulldown_ohm = 48\n") > n);
    CHECK(text.find("hold_drift_pct_pn_plus = ") != std::string::npos);

    CHECK(run_tool({"zcase", "--wave", cases + "/zout_good.txt", "--first", "1e-9,2e-9,3e-9", "--second",
                    "4e-9,5e-9,6e-9", "--case", "x"}).first != 0);
    CHECK(run_tool({"zcase", "--wave", cases + "/zout_garbled.txt", "--first", "1.5e-9,2e-9,3e-9", "--second",
                    "4e-9,5e-9,6e-9", "--case", "x", "--lookback", "0.4e-9"}).first != 0);
    // a hold that reaches back before the waveform
    CHECK(run_tool({"zcase", "--wave", cases + "/zout_good.txt", "--first", "1e-9,2e-9,3e-9", "--second",
                    "4e-9,5e-9,6e-9", "--case", "x", "--lookback", "0.4e-9"}).first != 0);
}

TEST_CASE("deemph, wake and mismatch commands fail on a missing file, column or case")
{
    CHECK(run_tool({"deemph", "--wave", cases + "/missing.txt", "--column", "vdiff", "--pattern", window_bits,
                    "--start", "0", "--ui", "62.5e-12", "--codes", "0-23"}).first != 0);
    CHECK(run_tool({"deemph", "--wave", cases + "/zout_good.txt", "--column", "vdiff", "--pattern", window_bits,
                    "--start", "0", "--ui", "62.5e-12", "--codes", "0-23"}).first != 0);
    CHECK(run_tool({"deemph", "--wave", cases + "/zout_good.txt", "--column", "v_txp", "--pattern", window_bits,
                    "--start", "0", "--ui", "62.5e-12", "--codes", "5-2"}).first != 0);
    CHECK(run_tool({"wake", "--wave", cases + "/zout_good.txt", "--pattern", wake_bits, "--start", "0", "--ui",
                    "62.5e-12", "--vdd", "0.7", "--tolerance", "0.1", "--horizon", "4e-9"}).first != 0);
    CHECK(run_tool({"idle", "--wave", cases + "/zout_garbled.txt", "--from", "1e-9", "--to", "3e-9"}).first != 0);
    CHECK(run_tool({"mismatch", "--case", "seed9"}).first != 0);
    auto [status, text] = run_tool({"mismatch", "--case", "pn_minus"});
    CHECK(status == 0);
    CHECK(text.find("pup -0.0125\npdp -0.0125\npun 0.0125\npdn 0.0125\n") == 0);
}
