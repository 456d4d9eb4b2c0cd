#include <doctest/doctest.h>

#include "edges.hpp"
#include "lane_eye.hpp"
#include "runs.hpp"
#include "test_support.hpp"

#include <algorithm>
#include <cmath>
#include <functional>
#include <filesystem>
#include <random>

using namespace model;
namespace fs = std::filesystem;

namespace {

const std::string cases = MODEL_CASES;
const std::string scratch = MODEL_SCRATCH;
const double ui = default_ui_s;
const double grid = 0.5e-12;
const double pi = 3.14159265358979323846;

// straight edges of `width` from 0 to +swing and to -swing, each centred on its own shift
PadSteps ramp_steps(double width, double rising_shift, double falling_shift, double swing = 0.4)
{
    PadSteps steps;
    steps.path = "ramp steps";
    steps.start = -60e-12;
    steps.step = grid;
    for (int i = 0; i <= 800; ++i) {
        double t = steps.start + i * grid;
        auto ramp = [&](double centre) { return swing * std::clamp((t - centre) / width + 0.5, 0.0, 1.0); };
        steps.rising.push_back(ramp(rising_shift));
        steps.falling.push_back(-ramp(falling_shift));
    }
    return steps;
}

// raised-cosine edges of 20 ps
PadSteps smooth_steps(double swing)
{
    PadSteps steps = ramp_steps(20e-12, 0, 0, swing);
    for (size_t i = 0; i < steps.rising.size(); ++i) {
        double t = steps.start + double(i) * grid;
        double share = std::clamp(t / 20e-12 + 0.5, 0.0, 1.0);
        steps.rising[i] = swing * 0.5 * (1 - std::cos(pi * share));
        steps.falling[i] = -0.8 * steps.rising[i];
    }
    steps.falling.back() = -swing * 0.8;
    return steps;
}

// an ideal wire: the channel run's 1 ps source ramp from time zero, then flat at 1 V
ChannelStep unit_channel()
{
    ChannelStep channel;
    channel.path = "unit channel";
    channel.start = 0;
    channel.step = 1e-12;
    for (int i = 0; i <= 2000; ++i)
        channel.volts.push_back(i == 0 ? 0.0 : 1.0);
    return channel;
}

// the model's sample of bit n of a sequence from its cursors, bits before and after it as given
double sample(const EdgeCursors& cursors, const std::vector<int>& bits, long n)
{
    auto d = [&](long m) { return m < 0 ? -1.0 : m >= long(bits.size()) ? 2.0 * bits.back() - 1 : 2.0 * bits[m] - 1; };
    double y = cursors.offset;
    for (size_t j = 0; j < cursors.h.size(); ++j)
        y += cursors.h[j] * d(n - long(j));
    for (size_t i = 0; i < cursors.ahead.size(); ++i)
        y += cursors.ahead[i] * d(n + 1 + long(i));
    uint8_t last_five[5];
    for (int age = 0; age < 5; ++age)
        last_five[age] = n - age >= 0 ? uint8_t(bits[n - age]) : 0;
    return y + cursors.recent[edge_state(last_five)];
}

// every edge of the main and post streams placed with its own step and deviation, from every
// bit at zero; the sample of bit n at `time` after its launch
double superposed(const FarEndSteps& steps, const EdgeTable& table, int code, const std::vector<int>& bits, long n,
                  double time)
{
    const double main = (64.0 - code) / 64, post = code / 64.0;
    auto bit = [&](long m) { return m < 0 ? 0 : bits[m]; };
    auto deviation = [&](long m) {
        return table.deviation_s[size_t(m % 4)][size_t(bit(m))][size_t(bit(m - 4))];
    };
    auto step = [&](bool rising, double t) { return rising ? steps.rising(t) : steps.falling(t); };

    // main low and post high before the first bit
    double y = -0.5 * (main - post) * steps.mean(steps.stop());
    for (long m = 0; m < long(bits.size()); ++m) {
        const double t = time + double(n - m) * ui;
        if (bit(m) != bit(m - 1))
            y += main * step(bit(m), t - deviation(m));
        if (bit(m - 1) != bit(m - 2))
            y += post * step(!bit(m - 1), t - deviation(m - 1));
    }
    return y;
}

Tables edge_tables(const PadSteps& steps, const ChannelStep& channel, const EdgeTable& edges)
{
    Tables tables = ideal_tables(IdealBlocks());
    tables.steps = steps;
    tables.channel_short = channel;
    tables.edges = edges;
    form_pulses(tables);
    for (auto& row : tables.vs_current.amps)
        row.fill(0);
    return tables;
}

std::vector<int> random_bits(size_t count, uint64_t seed)
{
    std::mt19937_64 generator(seed);
    std::vector<int> bits(count);
    for (auto& bit : bits)
        bit = int(generator() & 1);
    return bits;
}

}  // namespace

TEST_CASE("far-end steps through an ideal wire are the pad steps, and the pulse is the mean step's")
{
    const PadSteps pad = smooth_steps(0.4);
    const FarEndSteps far(pad, unit_channel(), ui);

    // a shift of one grid step (0.5 ps) would move a 20 ps raised cosine by up to 16 mV, and the
    // source's 1 ps ramp rounds it by under 0.4 mV
    double worst = 0;
    for (size_t i = 0; i < pad.rising.size(); ++i) {
        double t = pad.start + double(i) * grid;
        worst = std::max({worst, std::abs(far.rising(t) - pad.rising[i]), std::abs(far.falling(t) - pad.falling[i])});
    }
    CHECK(worst < 1e-3);
    CHECK(far.rising(far.stop()) == doctest::Approx(0.4));
    CHECK(far.falling(far.stop()) == doctest::Approx(-0.32));

    // unequal steps: the pulse is built from their mean, (0.4 + 0.32) / 2 at the top
    const PulseTable unequal = far.pulse("unequal");
    CHECK(unequal.volts.front() == doctest::Approx(-0.18));
    double top = -1;
    for (double v : unequal.volts)
        top = std::max(top, v);
    CHECK(top == doctest::Approx(-0.18 + 0.36).epsilon(1e-6));

    // steps that start 1% of the swing off zero still give a pulse that ends at its all-zeros level,
    // the offset taken as an edge at the first row: (0.3604 - 0.004) / 2 at the top
    PadSteps lifted = pad;
    for (size_t i = 0; i < lifted.rising.size(); ++i) {
        lifted.rising[i] = 0.004 + 0.99 * lifted.rising[i];
        lifted.falling[i] = -0.004 + 0.99 * lifted.falling[i];
    }
    const Pulse lifted_pulse(FarEndSteps(lifted, unit_channel(), ui).pulse("lifted"));
    CHECK(std::abs(lifted_pulse.at(lifted_pulse.stop())) < 1e-12);
    CHECK(lifted_pulse.at(lifted_pulse.peak_time()) == doctest::Approx(0.1782).epsilon(1e-6));

    // equal steps through a real channel: the pulse is the lone one bit's response, a rising step
    // and a falling step one UI later from the all-zeros level
    PadSteps equal = pad;
    for (size_t i = 0; i < equal.rising.size(); ++i)
        equal.falling[i] = -equal.rising[i];
    const Tables ideal = ideal_tables(IdealBlocks());
    const FarEndSteps through(equal, ideal.channel_short, ui);
    const PulseTable pulse = through.pulse("equal");
    const double zeros = -0.5 * through.rising(through.stop());
    double difference = 0, peak = 0;
    for (size_t i = 0; i < pulse.volts.size(); ++i) {
        double t = pulse.start + double(i) * pulse.step;
        double lone = zeros + through.rising(t) + through.falling(t - ui);
        difference = std::max(difference, std::abs(pulse.volts[i] - lone));
        peak = std::max(peak, lone - zeros);
    }
    CHECK(peak > 0.1);
    CHECK(difference < 1e-12);
}

TEST_CASE("an edge table cell moved by 2 ps moves exactly the samples of its edges by the slope times 2 ps")
{
    // 40 ps straight edges of 0.4 V through an ideal wire, sampled 5 ps after each bit's edge:
    // the newest edge is on its ramp (10 mV/ps) and every other edge is settled or not begun
    const FarEndSteps far(ramp_steps(40e-12, 0, 0), unit_channel(), ui);
    const double time = 5e-12;
    const std::vector<int> bits = random_bits(400, 3);
    EdgeTable zero, moved;
    moved.deviation_s[2][1][0] = 2e-12;

    for (int window = 0; window < 4; ++window) {
        CAPTURE(window);
        const EdgeCursors still = edge_cursors(far, zero, 0, time, window);
        const EdgeCursors shifted = edge_cursors(far, moved, 0, time, window);
        long changed = 0, unchanged = 0;
        for (long n = 8 + window; n < long(bits.size()) - 8; n += 4) {
            const double difference = sample(shifted, bits, n) - sample(still, bits, n);
            const bool edge_in_cell = window == 2 && bits[n] == 1 && bits[n - 1] == 0 && bits[n - 4] == 0;
            if (edge_in_cell) {
                // a late rising edge lowers the sample
                CHECK(difference == doctest::Approx(-0.02).epsilon(1e-9));
                ++changed;
            } else {
                CHECK(std::abs(difference) < 1e-12);
                ++unchanged;
            }
            CHECK(std::abs(sample(shifted, bits, n) - superposed(far, moved, 0, bits, n, time)) < 1e-12);
        }
        CHECK(unchanged > 0);
        if (window == 2)
            CHECK(changed > 5);
    }

    // the same cell early by 2 ps raises them, and a falling cell late by 2 ps raises its own
    EdgeTable early, falling;
    early.deviation_s[2][1][0] = -2e-12;
    falling.deviation_s[1][0][1] = 2e-12;
    const EdgeCursors up = edge_cursors(far, early, 0, time, 2);
    const EdgeCursors base = edge_cursors(far, zero, 0, time, 2);
    CHECK(up.recent[0b00001] - base.recent[0b00001] == doctest::Approx(0.02).epsilon(1e-9));
    const EdgeCursors down = edge_cursors(far, falling, 0, time, 1);
    const EdgeCursors base_one = edge_cursors(far, zero, 0, time, 1);
    CHECK(down.recent[0b10010] - base_one.recent[0b10010] == doctest::Approx(0.02).epsilon(1e-9));
    CHECK(down.recent[0b00010] - base_one.recent[0b00010] == doctest::Approx(0).epsilon(1e-12));

    // post code 16: the post edge of UI n carries bit n-1's deviation, whose earlier bit is
    // outside the five, so it takes the mean of the cell's two entries (1 ps), weighted 16/64; a
    // rising post bit places the falling step, which a late placement raises
    const EdgeCursors post_still = edge_cursors(far, zero, 16, time, 3);
    const EdgeCursors post_moved = edge_cursors(far, moved, 16, time, 3);
    CHECK(post_moved.recent[0b00010] - post_still.recent[0b00010] == doctest::Approx(0.0025).epsilon(1e-9));
    CHECK(post_moved.recent[0b00011] - post_still.recent[0b00011] == doctest::Approx(0.0025).epsilon(1e-9));
    CHECK(post_moved.recent[0b00110] - post_still.recent[0b00110] == doctest::Approx(0).epsilon(1e-12));
}

TEST_CASE("a duty distortion in the steps is carried once: far-end crossings 6 ps apart, not 12")
{
    // rising edge 3 ps late and falling 3 ps early against the ideal grid, an empty edge table
    // whose residual file states the 6 ps for reports
    const Tables ideal = ideal_tables(IdealBlocks());
    const FarEndSteps far(ramp_steps(20e-12, 3e-12, -3e-12, ideal.steps.rising.back()), ideal.channel_short, ui);
    EdgeTable table;
    table.duty_distortion_s = 6e-12;
    std::vector<int> bits;
    for (int period = 0; period < 12; ++period)
        for (int i = 0; i < 16; ++i)
            bits.push_back(i >= 8);
    const long rising = 8 * 11, falling = 8 * 12;
    REQUIRE(bits[rising] == 1);
    REQUIRE(bits[rising - 1] == 0);
    REQUIRE(bits[falling] == 0);

    // each edge's far-end zero crossing from the bit's own samples against time, searched within
    // 30 ps of the crossing of the far-end mean step
    double low = 0, high = 3e-9;
    for (int i = 0; i < 60; ++i) {
        double mid = 0.5 * (low + high);
        (far.mean(mid) > 0.5 * far.mean(far.stop()) ? high : low) = mid;
    }
    const double centre = 0.5 * (low + high);
    auto crossing = [&](const std::function<double(double)>& y) {
        double early = centre - 30e-12, late = centre + 30e-12;
        REQUIRE(y(early) < 0);
        REQUIRE(y(late) > 0);
        for (int i = 0; i < 50; ++i) {
            double mid = 0.5 * (early + late);
            (y(mid) > 0 ? late : early) = mid;
        }
        return 0.5 * (early + late);
    };
    auto model = [&](long n, double sign) {
        return [&, n, sign](double t) { return sign * sample(edge_cursors(far, table, 0, t, int(n % 4)), bits, n); };
    };
    const double rise = crossing(model(rising, 1));
    const double fall = crossing(model(falling, -1));
    CHECK((rise - fall) * 1e12 == doctest::Approx(6).epsilon(0.01));

    // the same crossings from every edge placed with its own step
    auto direct = [&](long n, double sign) {
        return [&, n, sign](double t) { return sign * superposed(far, table, 0, bits, n, t); };
    };
    CHECK((crossing(direct(rising, 1)) - crossing(direct(falling, -1))) * 1e12 == doctest::Approx(6).epsilon(0.01));
}

TEST_CASE("the model's lane adds each sample's own edges, window by window")
{
    // unequal steps (3 ps of duty distortion each way) and a table with a distinct deviation in
    // every cell; through an ideal wire every edge but the newest is settled at the slicer's phase,
    // so the lane's samples must equal the superposition of every edge
    // so the lane's samples must equal the superposition of every edge. A post edge takes the
    // mean of its cell's two entries, so at post code 12 the two entries are made equal.
    for (int code : {0, 12}) {
        CAPTURE(code);
        EdgeTable table;
        for (int window = 0; window < 4; ++window)
            for (int direction = 0; direction < 2; ++direction)
                for (int earlier = 0; earlier < 2; ++earlier)
                    table.deviation_s[window][direction][earlier] =
                        1e-12 * (0.3 * window - 0.5 * direction + (code ? 0.35 : 0.7 * earlier));
        const Tables tables = edge_tables(ramp_steps(30e-12, 3e-12, -3e-12), unit_channel(), table);
        Link link(tables, "short", Noise{0, 0, 1}, code);
        link.record = true;
        const std::vector<int> bits = random_bits(1200, 11 + code);
        for (size_t n = 0; n < bits.size(); ++n)
            link.send(bits[n], n ? bits[n - 1] : 0, code, tables.setup.pu_code, tables.setup.pd_code, false, 0);
        const double time = link.cursor_time(code);

        // a recorded run's samples, as its eye reads them, are the lane's own
        const RunSpan span = run_span(link.pulse(), link.sent_symbols.size(), 16);
        const EdgeRun recorded = link.recorded_edges(code);
        const std::vector<double> replayed = samples_at(taps_at(link.pulse(), time, span.pre, span.length),
                                                        link.sent_symbols, span.first, span.last, false, &recorded,
                                                        &link.sent_bits);
        double replay_error = 0;
        for (const Sample& s : link.samples)
            if (s.index >= span.first && s.index <= span.last)
                replay_error = std::max(replay_error, std::abs(s.y - replayed[size_t(s.index - span.first)]));
        CHECK(replay_error < 1e-12);

        long compared = 0;
        double worst = 0, moved = 0;
        const FarEndSteps& far = link.steps();
        for (const Sample& s : link.samples) {
            if (s.index < 16)
                continue;
            worst = std::max(worst, std::abs(s.y - superposed(far, table, code, bits, s.index, time)));
            moved = std::max(moved, std::abs(s.y - superposed(far, EdgeTable(), code, bits, s.index, time)));
            ++compared;
        }
        CHECK(compared > 1000);
        CHECK(worst < 1e-9);
        CHECK(moved > 1e-3);
    }
}

TEST_CASE("a table set of mixed corners, codes or rates, or with a missing field, is refused")
{
    const std::string good = scratch + "/edges_good";
    fs::remove_all(good);
    write_tables(ideal_tables(IdealBlocks()), good, "test");
    CHECK(failure_of([&] { read_tables(good); }).empty());

    const std::string folder = scratch + "/edges_mixed";
    const std::string setup = " of " + folder + "/setup.txt";
    struct Mixed {
        const char* input;
        const char* table;
        std::string expected;
    } mixed[] = {
        {"jitter_corner_ss.txt", "jitter.txt", "jitter.txt:1: corner ss differs from corner tt" + setup},
        {"edges_codes.txt", "edges.txt", "edges.txt:1: pu_code 100 differs from pu_code 81" + setup},
        {"jitter_no_temp.txt", "jitter.txt", "jitter.txt:1: no field 'temp' after 'corner tt'"},
        {"jitter_rate20.txt", "jitter.txt", "jitter.txt:1: made at 20 Gb/s, read at 16 Gb/s"},
    };
    for (const auto& m : mixed) {
        CAPTURE(m.input);
        fs::remove_all(folder);
        fs::copy(good, folder);
        fs::copy_file(cases + "/" + m.input, folder + "/" + m.table, fs::copy_options::overwrite_existing);
        std::string message = failure_of([&] { read_tables(folder); });
        CAPTURE(message);
        CHECK(message.find(folder + "/" + m.expected) != std::string::npos);
    }

    // read at 20 Gb/s, the 20 Gb/s jitter table passes and the first 16 Gb/s table fails
    std::string message = failure_of([&] { read_tables(folder, 50e-12); });
    CHECK(message.find(folder + "/steps.txt:1: made at 16 Gb/s, read at 20 Gb/s") != std::string::npos);

    // an ss table set of its own, read whole, passes
    const std::string ss = scratch + "/edges_ss";
    fs::remove_all(ss);
    IdealBlocks blocks;
    blocks.corner = "ss";
    blocks.vs = 0.4275;
    blocks.vdd = 0.63;
    write_tables(ideal_tables(blocks), ss, "test");
    Tables read = read_tables(ss);
    CHECK(read.corner == "ss");
    CHECK(read.setup.vs == doctest::Approx(0.4275));

    // and a single tt table among them is refused, naming both files and the field
    fs::copy_file(good + "/driver_iv.txt", ss + "/driver_iv.txt", fs::copy_options::overwrite_existing);
    message = failure_of([&] { read_tables(ss); });
    CHECK(message.find(ss + "/driver_iv.txt:1: corner tt differs from corner ss of " + ss + "/setup.txt") !=
          std::string::npos);
}

TEST_CASE("the model's eye on the lane's bits adds each bit's own edges")
{
    // the lane test's steps, table and wire: every compared sample at the chosen latency must be
    // the superposition of every edge; through the short channel the table must move the eye
    const ChannelStep short_channel = ideal_tables(IdealBlocks()).channel_short;
    for (int code : {0, 12}) {
        CAPTURE(code);
        EdgeTable table;
        for (int window = 0; window < 4; ++window)
            for (int direction = 0; direction < 2; ++direction)
                for (int earlier = 0; earlier < 2; ++earlier)
                    table.deviation_s[window][direction][earlier] =
                        1e-12 * (0.4 * window - 0.6 * direction + (code ? 0.35 : 0.9 * earlier));
        const Tables tables = edge_tables(ramp_steps(30e-12, 3e-12, -3e-12), unit_channel(), table);
        const FarEndSteps far(tables.steps, tables.channel_short, ui);

        const std::vector<int> bits = random_bits(220, 5 + code);
        const std::vector<uint8_t> sent(bits.begin(), bits.end());
        LaneEyeSetup setup;
        setup.channel = "short";
        setup.lead_in = 16;
        setup.compare = 200;
        setup.pu_code = tables.setup.pu_code;
        setup.pd_code = tables.setup.pd_code;
        setup.post_code = code;

        const LaneEye eye = lane_eye(tables, sent, setup);
        REQUIRE(eye.samples.size() == 200);
        double worst = 0;
        for (long m = 0; m < setup.compare; ++m)
            worst = std::max(worst, std::abs(eye.samples[size_t(m)] -
                                             superposed(far, table, code, bits, setup.lead_in + m, eye.latency)));
        CHECK(worst < 1e-9);

        // a late rising edge in window 1 after a zero lowers the worst one
        EdgeTable late;
        for (int direction = 0; direction < 2; ++direction)
            late.deviation_s[1][direction][0] = direction ? 8e-12 : 0;
        const PadSteps steps = ramp_steps(30e-12, 3e-12, -3e-12, 0.4);
        const double open = lane_eye(edge_tables(steps, short_channel, EdgeTable()), sent, setup).height;
        const double shut = lane_eye(edge_tables(steps, short_channel, late), sent, setup).height;
        CAPTURE(open);
        CAPTURE(shut);
        CHECK(shut < open - 2e-3);
    }
}

TEST_CASE("ideal blocks: equal steps of the driver's swing centred on the grid, and causal channels")
{
    const Tables tables = ideal_tables(IdealBlocks());
    const PadSteps& steps = tables.steps;
    Driver driver(tables);
    const double swing = driver.swing(81, 81);
    CHECK(swing == doctest::Approx(0.45 - 0.0144).epsilon(1e-4));
    CHECK(steps.rising.back() == doctest::Approx(swing).epsilon(1e-9));
    CHECK(steps.falling.back() == -steps.rising.back());
    CHECK(steps.start <= -30e-12);
    CHECK(steps.start + grid * double(steps.rising.size() - 1) >= 4 * ui);
    for (size_t i = 0; i < steps.rising.size(); ++i)
        REQUIRE(steps.falling[i] == -steps.rising[i]);

    // the 50% point at the grid time, within a hundredth of a picosecond
    const FarEndSteps pads(steps, unit_channel(), ui);
    double low = -20e-12, high = 20e-12;
    for (int i = 0; i < 50; ++i) {
        double mid = 0.5 * (low + high);
        (pads.rising(mid) < 0.5 * swing ? low : high) = mid;
    }
    CHECK(std::abs(0.5 * (low + high)) < 0.01e-12);

    // a lossy channel reaches the far end after its delay, and below its input
    for (const char* name : {"short", "long"}) {
        CAPTURE(name);
        const ChannelStep& channel = tables.channel(name);
        CHECK(std::abs(channel.volts.front()) < 1e-4);
        CHECK(channel.volts[100] < 1e-4);
        CHECK(channel.volts.back() > 0.5);
        CHECK(channel.volts.back() < 1);
    }
    CHECK(tables.channel_long.volts.size() == 5201);
    CHECK(tables.channel_short.volts.size() == 2701);
}

TEST_CASE("first-line conditions: every field in order, 'any' for codes and rate, garbled fields refused")
{
    const TableShape shape{{"x"}, 1, 1, false};
    auto conditions = [&](const std::string& about) {
        return stated_conditions(parse_table("# " + about + "\nx\n1\n# end\n", "t.txt", shape));
    };
    auto refusal = [&](const std::string& about) { return failure_of([&] { conditions(about); }); };

    const Conditions ss = conditions(
        "slice steps, post code 0, corner ss, temp -40 C, vdd 0.63 V, vs 0.4275 V, pu_code 115, pd_code 113, "
        "rate 16 Gb/s, schematic");
    CHECK(ss.corner == "ss");
    CHECK(ss.temp_c == -40);
    CHECK(ss.vdd == doctest::Approx(0.63));
    CHECK(ss.vs == doctest::Approx(0.4275));
    CHECK(ss.pu_code == 115);
    CHECK(ss.pd_code == 113);
    CHECK(ss.rate_gbps == 16);
    CHECK(conditions(conditions_text(ss)).pd_code == 113);
    CHECK(conditions_text(ss) == "corner ss, temp -40 C, vdd 0.63 V, vs 0.4275 V, pu_code 115, pd_code 113, rate 16 Gb/s");

    const Conditions any = conditions("corner tt, temp 25 C, vdd 0.7 V, vs 0.45 V, pu_code any, pd_code any, rate any");
    CHECK(any.pu_code == -1);
    CHECK(any.pd_code == -1);
    CHECK(any.rate_gbps == 0);

    CHECK(refusal("corner tt, temp 25, vdd 0.7 V, vs 0.45 V, pu_code 81, pd_code 81, rate any")
              .find("t.txt:1: the temp in") != std::string::npos);
    CHECK(refusal("corner tt, temp 25 C, vdd 0.7 V, vs 0.45 V, pu_code 81x, pd_code 81, rate any")
              .find("pu_code in") != std::string::npos);
    CHECK(refusal("corner tt, temp 25 C, vdd 0.7 V, vs 0.45 V, pu_code 81, pd_code 300, rate any")
              .find("pd_code in") != std::string::npos);
    CHECK(refusal("corner tt, vdd 0.7 V, temp 25 C, vs 0.45 V, pu_code 81, pd_code 81, rate any")
              .find("no field 'temp' after 'corner tt'") != std::string::npos);
    CHECK(refusal("temp 25 C, vdd 0.7 V, vs 0.45 V, pu_code 81, pd_code 81, rate any").find("no field 'corner'") !=
          std::string::npos);
    CHECK(refusal("corner tt, temp 25 C, vdd 0.7 V, vs 0.45 V, pu_code 81, pd_code 81").find("no field 'rate'") !=
          std::string::npos);
    CHECK(refusal("corner tt, temp 25 C, vdd nan V, vs 0.45 V, pu_code 81, pd_code 81, rate any")
              .find("the vdd in") != std::string::npos);
}
