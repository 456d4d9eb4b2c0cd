#define DOCTEST_CONFIG_IMPLEMENT_WITH_MAIN
#include <doctest/doctest.h>

#include "serwave.hpp"

#include <algorithm>
#include <cmath>
#include <functional>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

using serwave::Wave;

namespace {

const double ps = 1e-12;
const double vdd = 0.7;

// a record sampled every 0.25 ps from 0 to stop
Wave make_wave(double stop, const std::vector<std::pair<std::string, std::function<double(double)>>>& nets) {
    Wave wave;
    for (const auto& net : nets) wave.names.push_back(net.first);
    wave.columns.resize(nets.size());
    for (double t = 0; t <= stop + 1e-18; t += 0.25 * ps) {
        wave.time.push_back(t);
        for (size_t i = 0; i < nets.size(); ++i) wave.columns[i].push_back(nets[i].second(t));
    }
    return wave;
}

// 50% duty clock with 10 ps linear edges, rising through vdd/2 at first + k*period
double clock(double t, double first, double period) {
    double x = std::fmod(t - first + 5 * period, period);
    double edge = 10 * ps, half = period / 2;
    if (x < edge / 2) return vdd * (0.5 + x / edge);
    if (x < half - edge / 2) return vdd;
    if (x < half + edge / 2) return vdd * (0.5 - (x - half) / edge);
    if (x < period - edge / 2) return 0;
    return vdd * (0.5 + (x - period) / edge);
}

// NRZ levels that move linearly over 10 ps, centred on each change time
double nrz(double t, const std::vector<double>& changes, int first_level) {
    int level = first_level;
    double v = level * vdd;
    for (double c : changes) {
        if (t >= c + 5 * ps) {
            level ^= 1;
            v = level * vdd;
        } else if (t > c - 5 * ps) {
            double f = (t - (c - 5 * ps)) / (10 * ps);
            return vdd * (level + ((level ^ 1) - level) * f);
        } else {
            break;
        }
    }
    return v;
}

// the serial output of a pattern whose UI 0 opens at open0, delayed by delay
std::vector<double> serial_changes(const std::string& bits, double open0, double ui, double delay, int& first) {
    std::vector<double> changes;
    first = bits[0] - '0';
    for (size_t u = 1; u < bits.size(); ++u)
        if (bits[u] != bits[u - 1]) changes.push_back(open0 + u * ui + delay);
    return changes;
}

}  // namespace

TEST_CASE("crossings are interpolated and carry their direction") {
    auto wave = make_wave(1000 * ps, {{"ck", [](double t) { return clock(t, 100 * ps, 250 * ps); }}});
    auto c = serwave::crossings(wave, wave.column("ck"), vdd / 2, 0);
    REQUIRE(c.size() >= 4);
    CHECK(c[0].rising);
    CHECK(c[0].time / ps == doctest::Approx(100).epsilon(1e-4));
    CHECK_FALSE(c[1].rising);
    CHECK(c[1].time / ps == doctest::Approx(225).epsilon(1e-4));
}

TEST_CASE("bits: a delayed copy of the pattern passes and a wrong one fails") {
    const std::string bits = "0100000111111000000101010101111010101011";
    const double ui = 62.5 * ps, open0 = 300 * ps;
    int first = 0;
    auto changes = serial_changes(bits, open0, ui, 20 * ps, first);
    auto ck = [&](double t) { return clock(t, open0, 4 * ui); };
    auto pos = [&](double t) { return nrz(t, changes, first); };
    auto neg = [&](double t) { return vdd - nrz(t, changes, first); };
    auto wave = make_wave(3400 * ps, {{"ck", ck}, {"p", pos}, {"n", neg}});

    auto r = serwave::check_bits(wave, "ck", "p", "n", 200 * ps, bits, vdd);
    CHECK(r.first_open / ps == doctest::Approx(300).epsilon(1e-3));
    CHECK(r.bits == 40);
    CHECK(r.errors == 0);
    CHECK(r.sample_phase_ui == doctest::Approx(20.0 / 62.5).epsilon(1e-3));
    CHECK(r.eye_min == doctest::Approx(vdd).epsilon(1e-3));
    CHECK(r.pulse_reach == doctest::Approx(1.0).epsilon(1e-3));

    SUBCASE("swapped outputs give every bit wrong") {
        auto s = serwave::check_bits(wave, "ck", "n", "p", 200 * ps, bits, vdd);
        CHECK(s.errors == 40);
    }
    SUBCASE("one flipped bit is one error") {
        std::string other = bits;
        other[17] = other[17] == '1' ? '0' : '1';
        CHECK(serwave::check_bits(wave, "ck", "p", "n", 200 * ps, other, vdd).errors == 1);
    }
    SUBCASE("the pattern one UI late does not match") {
        std::string late = "0" + bits.substr(0, bits.size() - 1);
        CHECK(serwave::check_bits(wave, "ck", "p", "n", 200 * ps, late, vdd).errors > 5);
    }
}

TEST_CASE("bits: a pulse that reaches three quarters of vdd is reported as 75%") {
    const std::string bits = "00100";
    const double ui = 62.5 * ps, open0 = 300 * ps;
    auto ck = [&](double t) { return clock(t, open0, 4 * ui); };
    // a triangle peaking at 0.75 vdd in the middle of UI 2, crossing vdd/2 at its edges
    auto pos = [&](double t) {
        double centre = open0 + 2.5 * ui + 15 * ps;
        return std::max(0.0, 0.75 * vdd * (1 - std::fabs(t - centre) / (1.5 * ui)));
    };
    auto neg = [&](double t) { return vdd - pos(t); };
    auto wave = make_wave(1000 * ps, {{"ck", ck}, {"p", pos}, {"n", neg}});
    auto r = serwave::check_bits(wave, "ck", "p", "n", 200 * ps, bits, vdd);
    CHECK(r.errors == 0);
    CHECK(r.pulse_reach == doctest::Approx(0.75).epsilon(0.01));
}

TEST_CASE("bits: a record that stops early fails") {
    auto wave = make_wave(500 * ps, {{"ck", [](double t) { return clock(t, 300 * ps, 250 * ps); }},
                                     {"p", [](double) { return 0.0; }},
                                     {"n", [](double) { return vdd; }}});
    CHECK_THROWS_AS(serwave::check_bits(wave, "ck", "p", "n", 200 * ps, "0101010101", vdd), std::runtime_error);
}

TEST_CASE("margins: setup and hold of a window against its stream") {
    // a window from 300 to 362.5 ps every 250 ps, and a stream that changes 40 ps before it opens and 90 ps after it closes
    auto a = [](double t) { return clock(t, 300 * ps, 250 * ps); };
    auto b = [](double t) { return clock(t, 237.5 * ps, 250 * ps); };
    std::vector<double> stream;
    for (int k = 0; k < 6; ++k) {
        stream.push_back(260 * ps + k * 250 * ps);
        stream.push_back(452.5 * ps + k * 250 * ps);
    }
    auto s = [&](double t) { return nrz(t, stream, 0); };
    auto wave = make_wave(1700 * ps, {{"a", a}, {"b", b}, {"s", s}});
    auto r = serwave::window_margins(wave, {{"a", true}, {"b", true}}, {"s"}, 150 * ps, vdd);
    CHECK(r.windows >= 4);
    CHECK(r.setup / ps == doctest::Approx(40).epsilon(1e-3));
    CHECK(r.hold / ps == doctest::Approx(90).epsilon(1e-3));

    SUBCASE("a change inside the window is a negative margin") {
        std::vector<double> late;
        for (double c : stream) late.push_back(c + 60 * ps);
        auto s2 = [&](double t) { return nrz(t, late, 0); };
        auto w2 = make_wave(1700 * ps, {{"a", a}, {"b", b}, {"s", s2}});
        auto r2 = serwave::window_margins(w2, {{"a", true}, {"b", true}}, {"s"}, 150 * ps, vdd);
        CHECK(r2.setup / ps == doctest::Approx(-20).epsilon(1e-3));
    }
    SUBCASE("the worse of two streams is taken, in either order") {
        std::vector<double> early;
        for (double c : stream) early.push_back(c - 10 * ps);
        auto s3 = [&](double t) { return nrz(t, early, 0); };
        auto w3 = make_wave(1700 * ps, {{"a", a}, {"b", b}, {"s", s}, {"e", s3}});
        auto one = serwave::window_margins(w3, {{"a", true}, {"b", true}}, {"s", "e"}, 150 * ps, vdd);
        auto two = serwave::window_margins(w3, {{"a", true}, {"b", true}}, {"e", "s"}, 150 * ps, vdd);
        CHECK(one.setup / ps == doctest::Approx(40).epsilon(1e-3));
        CHECK(one.hold / ps == doctest::Approx(80).epsilon(1e-3));
        CHECK(two.setup / ps == doctest::Approx(one.setup / ps));
        CHECK(two.hold / ps == doctest::Approx(one.hold / ps));
    }
    SUBCASE("an inverted condition selects the other half") {
        auto r4 = serwave::window_margins(wave, {{"a", false}, {"b", false}}, {"s"}, 150 * ps, vdd);
        CHECK(r4.windows >= 4);
        CHECK(r4.setup / ps == doctest::Approx(-27.5).epsilon(1e-3));
    }
}

TEST_CASE("delay: the slowest edge after its clock is the worst") {
    auto ck = [](double t) { return clock(t, 100 * ps, 500 * ps); };
    auto fast = [](double t) { return clock(t, 120 * ps, 500 * ps); };
    auto slow = [](double t) { return clock(t, 133 * ps, 500 * ps); };
    auto wave = make_wave(1200 * ps, {{"ck", ck}, {"fast", fast}, {"slow", slow}});
    auto one = serwave::clock_to_out(wave, "ck", {"fast", "slow"}, 50 * ps, vdd);
    auto two = serwave::clock_to_out(wave, "ck", {"slow", "fast"}, 50 * ps, vdd);
    CHECK(one.max / ps == doctest::Approx(33).epsilon(1e-3));
    CHECK(one.min / ps == doctest::Approx(20).epsilon(1e-3));
    CHECK(two.max / ps == doctest::Approx(one.max / ps));
    CHECK(two.min / ps == doctest::Approx(one.min / ps));
}

TEST_CASE("skew: unequal delays give half their spread about the mean") {
    auto in0 = [](double t) { return clock(t, 100 * ps, 250 * ps); };
    auto in1 = [](double t) { return clock(t, 162.5 * ps, 250 * ps); };
    auto out0 = [](double t) { return clock(t, 120 * ps, 250 * ps); };
    auto out1 = [](double t) { return clock(t, 186.5 * ps, 250 * ps); };
    auto bar1 = [](double t) { return vdd - clock(t, 186.5 * ps, 250 * ps); };
    auto wave = make_wave(1200 * ps, {{"i0", in0}, {"i1", in1}, {"o0", out0}, {"o1", out1}, {"b1", bar1}});
    auto r = serwave::phase_error(wave, {{"i0", "o0", false}, {"i1", "o1", false}}, 50 * ps, vdd);
    CHECK(r.mean_delay / ps == doctest::Approx(22).epsilon(1e-3));
    CHECK(r.phase_error / ps == doctest::Approx(2).epsilon(1e-3));
    auto swapped = serwave::phase_error(wave, {{"i1", "o1", false}, {"i0", "o0", false}}, 50 * ps, vdd);
    CHECK(swapped.phase_error / ps == doctest::Approx(r.phase_error / ps));
    auto inverted = serwave::phase_error(wave, {{"i0", "o0", false}, {"i1", "b1", true}}, 50 * ps, vdd);
    CHECK(inverted.phase_error / ps == doctest::Approx(2).epsilon(1e-3));
}

TEST_CASE("arrival: data edges before and after the clock keep their sign") {
    auto ck = [](double t) { return clock(t, 100 * ps, 500 * ps); };
    std::vector<double> late{160 * ps, 660 * ps, 1160 * ps}, early{560 * ps, 1060 * ps};
    auto d1 = [&](double t) { return nrz(t, late, 0); };
    auto d2 = [&](double t) { return nrz(t, early, 0); };
    auto wave = make_wave(1500 * ps, {{"ck", ck}, {"late", d1}, {"early", d2}});
    CHECK(serwave::arrival(wave, "ck", {"late"}, 50 * ps, 500 * ps, vdd) / ps == doctest::Approx(60).epsilon(1e-3));
    CHECK(serwave::arrival(wave, "ck", {"early"}, 50 * ps, 500 * ps, vdd) / ps == doctest::Approx(-40).epsilon(1e-3));
    auto rise = [](double t) { return clock(t, 160 * ps, 250 * ps); };
    auto w2 = make_wave(1500 * ps, {{"ck", ck}, {"rise", rise}});
    CHECK(serwave::arrival(w2, "ck", {"rise"}, 50 * ps, 250 * ps, vdd, true) / ps == doctest::Approx(60).epsilon(1e-3));
}

TEST_CASE("reading: good, missing, truncated and garbled records") {
    std::istringstream good(" time v(a) v(b)\n 0 0 0.7\n 1e-12 0.1 0.6\n 2e-12 0.2 0.5\n");
    auto wave = serwave::read_wave(good, "good");
    CHECK(wave.names.size() == 2);
    CHECK(wave.column("v(b)")[2] == doctest::Approx(0.5));
    CHECK_THROWS_AS(wave.column("v(c)"), std::runtime_error);

    CHECK_THROWS_AS(serwave::read_wave_file("tests/cases/sertiming/no_such_file.txt"), std::runtime_error);
    CHECK_THROWS_AS(serwave::read_wave_file("tests/cases/sertiming/truncated.txt"), std::runtime_error);
    CHECK_THROWS_AS(serwave::read_wave_file("tests/cases/sertiming/garbled.txt"), std::runtime_error);
    CHECK_THROWS_AS(serwave::read_wave_file("tests/cases/sertiming/backwards.txt"), std::runtime_error);
    CHECK_THROWS_AS(serwave::read_wave_file("tests/cases/sertiming/empty.txt"), std::runtime_error);
    auto sample = serwave::read_wave_file("tests/cases/sertiming/wrdata.txt");
    CHECK(sample.names.front() == "v(dm)");
    CHECK(sample.time.size() == 4);
}

namespace {

// a level that moves linearly from low to high over rise and back over fall, centred on each change
double trapezoid(double t, const std::vector<double>& changes, double rise, double fall, double top) {
    double v = 0;
    bool up = true;
    for (double c : changes) {
        double span = up ? rise : fall;
        if (t < c - span / 2) break;
        double f = std::min(1.0, (t - (c - span / 2)) / span);
        v = up ? top * f : top * (1 - f);
        up = !up;
    }
    return v;
}

}  // namespace

TEST_CASE("edges: the slowest rise and fall are taken apart, in either order") {
    std::vector<double> changes{200 * ps, 400 * ps, 600 * ps, 800 * ps};
    auto fast = [&](double t) { return trapezoid(t, changes, 10 * ps, 10 * ps, vdd); };
    auto slow_rise = [&](double t) { return trapezoid(t, changes, 20 * ps, 10 * ps, vdd); };
    auto slow_fall = [&](double t) { return trapezoid(t, changes, 10 * ps, 30 * ps, vdd); };
    auto wave = make_wave(1000 * ps, {{"fast", fast}, {"rise", slow_rise}, {"fall", slow_fall}});

    auto one = serwave::edge_times(wave, {"fast"}, 100 * ps, vdd);
    CHECK(one.rising == 2);
    CHECK(one.falling == 2);
    CHECK(one.runts == 0);
    CHECK(one.rise / ps == doctest::Approx(8).epsilon(1e-3));
    CHECK(one.fall / ps == doctest::Approx(8).epsilon(1e-3));

    auto two = serwave::edge_times(wave, {"rise", "fall"}, 100 * ps, vdd);
    auto three = serwave::edge_times(wave, {"fall", "rise"}, 100 * ps, vdd);
    CHECK(two.rise / ps == doctest::Approx(16).epsilon(1e-3));
    CHECK(two.fall / ps == doctest::Approx(24).epsilon(1e-3));
    CHECK(three.rise / ps == doctest::Approx(two.rise / ps));
    CHECK(three.fall / ps == doctest::Approx(two.fall / ps));
}

TEST_CASE("edges: a pulse that turns back below 90% is a runt") {
    std::vector<double> full{200 * ps, 400 * ps}, runt{600 * ps, 640 * ps}, last{800 * ps, 900 * ps};
    auto v = [&](double t) {
        if (t < 500 * ps) return trapezoid(t, full, 10 * ps, 10 * ps, vdd);
        if (t < 700 * ps) return trapezoid(t, runt, 40 * ps, 40 * ps, 0.8 * vdd);
        return trapezoid(t, last, 10 * ps, 10 * ps, vdd);
    };
    auto wave = make_wave(1000 * ps, {{"v", v}});
    auto r = serwave::edge_times(wave, {"v"}, 100 * ps, vdd);
    CHECK(r.runts == 1);
    CHECK(r.rising == 2);
    CHECK(r.falling == 2);
    CHECK(r.rise / ps == doctest::Approx(8).epsilon(1e-3));
}

TEST_CASE("edges: a signal without a full edge fails") {
    auto flat = make_wave(500 * ps, {{"v", [](double) { return 0.3 * vdd; }}});
    CHECK_THROWS_AS(serwave::edge_times(flat, {"v"}, 0, vdd), std::runtime_error);
    CHECK_THROWS_AS(serwave::edge_times(flat, {"w"}, 0, vdd), std::runtime_error);
}

TEST_CASE("charge: C dV/dt gives C back, the worst edge in either order") {
    // 10 ps ramps at 200, 400, 600 and 800 ps; 5 fF on rising edges and 7 fF on falling ones
    std::vector<double> changes{200 * ps, 400 * ps, 600 * ps, 800 * ps};
    auto v = [&](double t) { return trapezoid(t, changes, 10 * ps, 10 * ps, vdd); };
    auto current = [&](double t, double rising, double falling) {
        for (size_t k = 0; k < changes.size(); ++k)
            if (std::fabs(t - changes[k]) < 5 * ps) return (k % 2 == 0 ? rising : -falling) * vdd / (10 * ps);
        return 0.0;
    };
    auto wave = make_wave(1000 * ps, {{"v", v},
                                      {"i57", [&](double t) { return current(t, 5e-15, 7e-15); }},
                                      {"i75", [&](double t) { return current(t, 7e-15, 5e-15); }},
                                      {"i55", [&](double t) { return current(t, 5e-15, 5e-15); }},
                                      {"wrong", [&](double t) { return -current(t, 5e-15, 5e-15); }}});
    CHECK(serwave::switched_capacitance(wave, "v", "i55", 100 * ps, 62.5 * ps, vdd) / 1e-15 ==
          doctest::Approx(5).epsilon(0.01));
    CHECK(serwave::switched_capacitance(wave, "v", "i57", 100 * ps, 62.5 * ps, vdd) / 1e-15 ==
          doctest::Approx(7).epsilon(0.01));
    CHECK(serwave::switched_capacitance(wave, "v", "i75", 100 * ps, 62.5 * ps, vdd) / 1e-15 ==
          doctest::Approx(7).epsilon(0.01));
    CHECK_THROWS_AS(serwave::switched_capacitance(wave, "v", "wrong", 100 * ps, 62.5 * ps, vdd), std::runtime_error);
    CHECK_THROWS_AS(serwave::switched_capacitance(wave, "v", "i55", 900 * ps, 62.5 * ps, vdd), std::runtime_error);
    CHECK_THROWS_AS(serwave::switched_capacitance(wave, "v", "none", 100 * ps, 62.5 * ps, vdd), std::runtime_error);

    SUBCASE("an input that swings only part of the supply fails") {
        auto half = [&](double t) { return trapezoid(t, changes, 10 * ps, 10 * ps, 0.6 * vdd) + 0.2 * vdd; };
        auto w2 = make_wave(1000 * ps, {{"v", half}, {"i", [&](double t) { return current(t, 5e-15, 5e-15); }}});
        CHECK_THROWS_AS(serwave::switched_capacitance(w2, "v", "i", 100 * ps, 62.5 * ps, vdd), std::runtime_error);
    }
}

TEST_CASE("duty: late rises and early falls give their sum, the worst signal in either order") {
    // every bit a change, rising on even UIs and falling on odd ones, each shifted from the grid
    const double ui = 62.5 * ps;
    auto changes = [&](double rise_shift, double fall_shift) {
        std::vector<double> c;
        for (int k = 4; k < 30; ++k) c.push_back(k * ui + (k % 2 == 0 ? rise_shift : fall_shift));
        return c;
    };
    auto late = changes(6 * ps, -2 * ps), early = changes(-3 * ps, 1 * ps), even = changes(2 * ps, 2 * ps);
    auto wave = make_wave(2000 * ps, {{"late", [&](double t) { return nrz(t, late, 0); }},
                                      {"early", [&](double t) { return nrz(t, early, 0); }},
                                      {"even", [&](double t) { return nrz(t, even, 0); }}});
    CHECK(serwave::duty_distortion(wave, {"late"}, 100 * ps, ui, vdd) / ps == doctest::Approx(8).epsilon(1e-3));
    CHECK(serwave::duty_distortion(wave, {"early"}, 100 * ps, ui, vdd) / ps == doctest::Approx(-4).epsilon(1e-3));
    CHECK(std::fabs(serwave::duty_distortion(wave, {"even"}, 100 * ps, ui, vdd)) < 1e-3 * ps);
    CHECK(serwave::duty_distortion(wave, {"early", "late"}, 100 * ps, ui, vdd) / ps == doctest::Approx(8).epsilon(1e-3));
    CHECK(serwave::duty_distortion(wave, {"late", "early"}, 100 * ps, ui, vdd) / ps == doctest::Approx(8).epsilon(1e-3));
    CHECK(serwave::duty_distortion(wave, {"even", "early"}, 100 * ps, ui, vdd) / ps == doctest::Approx(-4).epsilon(1e-3));
}

TEST_CASE("duty: a missing signal or one that never falls fails") {
    auto step = make_wave(500 * ps, {{"v", [](double t) { return t > 200 * ps ? vdd : 0.0; }}});
    CHECK_THROWS_AS(serwave::duty_distortion(step, {"v"}, 0, 62.5 * ps, vdd), std::runtime_error);
    CHECK_THROWS_AS(serwave::duty_distortion(step, {"w"}, 0, 62.5 * ps, vdd), std::runtime_error);
    CHECK_THROWS_AS(serwave::duty_distortion(step, {}, 0, 62.5 * ps, vdd), std::runtime_error);
}

namespace {

// serial bits of the edge bench's pattern: stream n mod 4 takes its bits from a de Bruijn sequence
// of order 5, each stream rotated
std::string stream_pattern(int bits) {
    const std::string sequence = "00000100011001010011101011011111";
    const int rotation[4] = {0, 24, 31, 20};
    std::string out;
    for (int n = 0; n < bits; ++n) out += sequence[(n / 4 + rotation[n % 4]) % 32];
    return out;
}

struct Serial {
    std::string bits;
    double grid = 300 * ps;
    double ui = 62.5 * ps;
    double delay = 70 * ps;
    long first = 24;
    long count = 128;
};

// a differential pair whose crossing into bit n lies at grid + n ui + delay + shift(n)
Wave serial_wave(const Serial& s, const std::function<double(long)>& shift, double stop,
                 const std::vector<double>& extra = {}) {
    std::vector<double> changes;
    for (size_t n = 1; n < s.bits.size(); ++n)
        if (s.bits[n] != s.bits[n - 1]) changes.push_back(s.grid + n * s.ui + s.delay + shift(static_cast<long>(n)));
    changes.insert(changes.end(), extra.begin(), extra.end());
    std::sort(changes.begin(), changes.end());
    int level = s.bits[0] - '0';
    return make_wave(stop, {{"v(dm)", [&](double t) { return nrz(t, changes, level); }},
                            {"v(dmb)", [&](double t) { return vdd - nrz(t, changes, level); }}});
}

serwave::Placement place(const Wave& wave, const Serial& s, double delay_max = 187.5 * ps) {
    return serwave::place_edges(wave, "v(dm)", "v(dmb)", s.bits, s.first, s.count, s.grid, s.ui, delay_max);
}

double stop_of(const Serial& s) { return s.grid + (s.first + s.count + 4) * s.ui; }

}  // namespace

TEST_CASE("place: window offsets, duty distortion and one late edge come out as set") {
    Serial s;
    s.bits = stream_pattern(160);
    const double offset[4] = {0.8 * ps, -0.3 * ps, -0.9 * ps, 0.4 * ps};
    const double duty = 1.2 * ps, late = 2 * ps;

    // the late edge is the first rising edge of window 1 among the measured bits
    long late_bit = -1;
    int rising_w1 = 0, rises = 0, edges = 0;
    for (long n = s.first; n < s.first + s.count; ++n) {
        if (s.bits[n] == s.bits[n - 1]) continue;
        ++edges;
        if (s.bits[n] == '1') ++rises;
        if (s.bits[n] == '1' && n % 4 == 1) {
            ++rising_w1;
            if (late_bit < 0) late_bit = n;
        }
    }
    REQUIRE(late_bit > 0);
    auto shift = [&](long n) {
        return offset[n % 4] + (s.bits[n] == '1' ? duty / 2 : -duty / 2) + (n == late_bit ? late : 0.0);
    };
    auto wave = serial_wave(s, shift, stop_of(s));
    auto r = place(wave, s);

    CHECK(r.edges.size() == static_cast<size_t>(edges));
    CHECK(r.delay / ps == doctest::Approx(70).epsilon(0.01));

    // the late edge lifts its window's rising mean, half of which is its window's share
    double lift = late / (2 * rising_w1);
    for (int w = 0; w < 4; ++w)
        CHECK(r.window_offsets[w] / ps == doctest::Approx((offset[w] + lift * ((w == 1) - 0.25)) / ps).epsilon(0.005));
    CHECK(r.window_offset / ps == doctest::Approx((offset[2] - lift / 4) / ps).epsilon(0.005));
    CHECK(r.duty_distortion / ps == doctest::Approx((duty + late / rises) / ps).epsilon(0.005));
    CHECK(r.data_pp / ps == doctest::Approx(late / ps).epsilon(0.005));
    CHECK(r.data_rms / ps ==
          doctest::Approx(late / ps * std::sqrt((rising_w1 - 1.0) / rising_w1 / edges)).epsilon(0.005));

    // labels of the late edge
    bool found = false;
    for (const auto& e : r.edges) {
        if (e.bit != late_bit) continue;
        found = true;
        CHECK(e.window == 1);
        CHECK(e.rising);
        CHECK(e.history == std::string{s.bits[late_bit - 16], s.bits[late_bit - 12], s.bits[late_bit - 8],
                                       s.bits[late_bit - 4], s.bits[late_bit]});
        CHECK(e.residual / ps == doctest::Approx(late / ps * (1 - 1.0 / rising_w1)).epsilon(0.005));
    }
    CHECK(found);

    SUBCASE("the opposite duty distortion gives the opposite sign") {
        auto early = [&](long n) { return s.bits[n] == '1' ? -duty / 2 : duty / 2; };
        auto r2 = place(serial_wave(s, early, stop_of(s)), s);
        CHECK(r2.duty_distortion / ps == doctest::Approx(-1.2).epsilon(0.005));
        CHECK(std::fabs(r2.window_offset / ps) < 0.005);
        CHECK(r2.data_pp / ps < 0.005);
    }
    SUBCASE("the grid may be given a whole UI early") {
        Serial t = s;
        t.grid -= s.ui;
        t.delay += s.ui;
        auto r3 = place(serial_wave(t, shift, stop_of(s)), t);
        CHECK(r3.delay / ps == doctest::Approx(132.5).epsilon(0.01));
        CHECK(r3.window_offset / ps == doctest::Approx(r.window_offset / ps).epsilon(0.005));
    }
}

TEST_CASE("place: the split by the stream bit four UI earlier") {
    Serial s;
    s.bits = stream_pattern(160);
    // rising edges 1.5 ps late and falling edges 1 ps early where the bit four UI earlier differs
    auto shift = [&](long n) {
        if (s.bits[n - 4] == s.bits[n]) return 0.0;
        return s.bits[n] == '1' ? 1.5 * ps : -1.0 * ps;
    };
    auto r = place(serial_wave(s, shift, stop_of(s)), s);
    CHECK((r.rise_differ - r.rise_same) / ps == doctest::Approx(1.5).epsilon(0.005));
    CHECK((r.fall_differ - r.fall_same) / ps == doctest::Approx(-1.0).epsilon(0.005));
    CHECK(r.data_pp / ps == doctest::Approx(1.5).epsilon(0.005));
}

TEST_CASE("place: a bit error, a glitch, a swapped pair and a short record fail") {
    Serial s;
    s.bits = stream_pattern(160);
    auto none = [](long) { return 0.0; };
    CHECK_NOTHROW(place(serial_wave(s, none, stop_of(s)), s));

    SUBCASE("an isolated bit lost is two missing crossings") {
        long lost = -1;
        for (long n = s.first + 40; n < s.first + s.count - 1 && lost < 0; ++n)
            if (s.bits[n - 1] != s.bits[n] && s.bits[n + 1] != s.bits[n]) lost = n;
        REQUIRE(lost > 0);
        Serial sent = s;
        sent.bits[lost] = sent.bits[lost - 1];
        CHECK_THROWS_AS(place(serial_wave(sent, none, stop_of(s)), s), std::runtime_error);
    }
    SUBCASE("a glitch inside a run is two extra crossings") {
        long run = -1;
        for (long n = s.first + 40; n < s.first + s.count - 1 && run < 0; ++n)
            if (s.bits[n] == s.bits[n + 1]) run = n;
        REQUIRE(run > 0);
        double middle = s.grid + (run + 1) * s.ui + s.delay;
        CHECK_THROWS_AS(place(serial_wave(s, none, stop_of(s), {middle - 6 * ps, middle + 6 * ps}), s),
                        std::runtime_error);
    }
    SUBCASE("the pair swapped gives every edge the wrong direction") {
        auto wave = serial_wave(s, none, stop_of(s));
        CHECK_THROWS_AS(serwave::place_edges(wave, "v(dmb)", "v(dm)", s.bits, s.first, s.count, s.grid, s.ui,
                                             187.5 * ps),
                        std::runtime_error);
    }
    SUBCASE("a record that ends before the last measured bit") {
        CHECK_THROWS_AS(place(serial_wave(s, none, stop_of(s) - 10 * s.ui), s), std::runtime_error);
    }
    SUBCASE("a delay beyond the largest searched") {
        CHECK_THROWS_AS(place(serial_wave(s, none, stop_of(s)), s, 60 * ps), std::runtime_error);
    }
    SUBCASE("a missing column") {
        auto wave = serial_wave(s, none, stop_of(s));
        CHECK_THROWS_AS(serwave::place_edges(wave, "v(dm)", "v(dpb)", s.bits, s.first, s.count, s.grid, s.ui,
                                             187.5 * ps),
                        std::runtime_error);
    }
    SUBCASE("too little history before the first measured bit") {
        Serial early = s;
        early.first = 12;
        CHECK_THROWS_AS(place(serial_wave(s, none, stop_of(s)), early), std::runtime_error);
    }
}

TEST_CASE("place: a garbled record and a record without the complement fail") {
    CHECK_THROWS_AS(serwave::read_wave_file("tests/cases/sertiming/serial_garbled.txt"), std::runtime_error);
    auto good = serwave::read_wave_file("tests/cases/sertiming/serial_pair.txt");
    CHECK(good.column("v(dmb)").size() == 4);
    auto partial = serwave::read_wave_file("tests/cases/sertiming/serial_no_dmb.txt");
    CHECK_THROWS_AS(serwave::place_edges(partial, "v(dm)", "v(dmb)", stream_pattern(40), 16, 8, 0, 62.5 * ps, 187.5 * ps),
                    std::runtime_error);
}

TEST_CASE("worst of two pairs, in either order") {
    serwave::Placement a, b;
    a.window_offset = -0.9 * ps;
    a.duty_distortion = 0.5 * ps;
    a.data_pp = 1.0 * ps;
    a.data_rms = 0.3 * ps;
    b.window_offset = 0.7 * ps;
    b.duty_distortion = -1.4 * ps;
    b.data_pp = 2.5 * ps;
    b.data_rms = 0.2 * ps;
    for (const auto& pairs : {std::vector<serwave::Placement>{a, b}, std::vector<serwave::Placement>{b, a}}) {
        auto w = serwave::worst_of(pairs);
        CHECK(w.window_offset / ps == doctest::Approx(-0.9));
        CHECK(w.duty_distortion / ps == doctest::Approx(-1.4));
        CHECK(w.data_pp / ps == doctest::Approx(2.5));
        CHECK(w.data_rms / ps == doctest::Approx(0.3));
    }
    CHECK_THROWS_AS(serwave::worst_of({}), std::runtime_error);
}
