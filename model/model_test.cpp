#define DOCTEST_CONFIG_IMPLEMENT_WITH_MAIN
#include <doctest/doctest.h>

#include "runs.hpp"
#include "test_support.hpp"

#include "Vtx_top.h"

#include <cmath>
#include <filesystem>
#include <fstream>
#include <random>
#include <set>
#include <sstream>

using namespace model;
namespace fs = std::filesystem;

namespace {

const std::string cases = MODEL_CASES;
const std::string scratch = MODEL_SCRATCH;
const double step = 0.5e-12;
const double cursor = 1000e-12;

// knots at the UI around the cursor: 5 mV, 100 mV, 20 mV, straight lines between, zero outside
double hat(double t, double ui = default_ui_s)
{
    const double knots[] = {0, 0.005, 0.1, 0.02, 0};
    double position = (t - cursor) / ui + 2;
    if (position <= 0 || position >= 4)
        return 0;
    int lower = int(position);
    double share = position - lower;
    return knots[lower] + share * (knots[lower + 1] - knots[lower]);
}

PulseTable known_pulse(double ui = default_ui_s)
{
    PulseTable table;
    table.path = "known pulse";
    table.ui_s = ui;
    table.start = 0;
    table.step = step;
    for (int i = 0; i <= 5000; ++i)
        table.volts.push_back(-0.125 + 2 * hat(i * step, ui));
    return table;
}

std::vector<int> prbs7(size_t count)
{
    std::vector<int> bits(count);
    unsigned history = 0x7f;
    for (auto& bit : bits) {
        bit = ((history >> 6) ^ (history >> 5)) & 1;
        history = ((history << 1) | bit) & 0x7f;
    }
    return bits;
}

Tables with_known_pulse()
{
    Tables tables = ideal_tables(IdealBlocks());
    tables.pulse_short = known_pulse();
    for (auto& row : tables.vs_current.amps)
        row.fill(0);
    return tables;
}

}  // namespace

TEST_CASE("pulse response with a known eye")
{
    Pulse pulse(known_pulse());
    CHECK(pulse.zeros() == doctest::Approx(-0.125));
    CHECK(pulse.peak_time() == doctest::Approx(cursor));
    CHECK(pulse.at(cursor) == doctest::Approx(0.1));

    // 2 (100 - 20 - 5) mV at the cursor; half or twice that, or a cursor a UI off, fails
    Phase best = best_phase(pulse, 0);
    CHECK(best.cursor_time == doctest::Approx(cursor).epsilon(1e-6));
    CHECK(best.eye == doctest::Approx(0.15).epsilon(1e-6));

    // post code 13: g = (51 c_j - 13 c_(j-1)) / 64
    Taps taps = with_post(taps_at(pulse, cursor), 13);
    CHECK(taps.values[taps.pre - 1] == doctest::Approx(51 * 0.005 / 64));
    CHECK(taps.cursor() == doctest::Approx((51 * 0.1 - 13 * 0.005) / 64));
    CHECK(taps.values[taps.pre + 1] == doctest::Approx((51 * 0.02 - 13 * 0.1) / 64));
    CHECK(taps.values[taps.pre + 2] == doctest::Approx(-13 * 0.02 / 64));
    CHECK(peak_distortion_eye(taps) == doctest::Approx(0.1325).epsilon(1e-6));

    // PRBS-7 holds every three-bit pattern: eye 150 mV, closing at 0.075 - 0.19 x before the cursor
    // and 0.075 - 0.16 x after it (x in UI)
    std::vector<int> bits = prbs7(5000);
    std::vector<double> symbols;
    std::vector<uint8_t> sent;
    for (int bit : bits) {
        symbols.push_back(2 * bit - 1);
        sent.push_back(uint8_t(bit));
    }
    Noise noise{0.01, 0, 1};
    RunEye eye = analyse_run(pulse, cursor, symbols, sent, 64, noise);
    CHECK(eye.height == doctest::Approx(0.15).epsilon(1e-6));
    CHECK(eye.width_ui == doctest::Approx(0.075 / 0.19 + 0.075 / 0.16).epsilon(0.012));

    // the worst ones and zeros (75 mV) are 32 of 127 bits, at 10 mV rms: log10(32/127 Q(7.5)) = -14.095
    CHECK(eye.log10_ber == doctest::Approx(-14.095).epsilon(0.002));
}

TEST_CASE("post tap by superposition equals the direct sum of main and post pulses")
{
    Tables tables = with_known_pulse();
    Noise quiet{0, 0, 1};
    Link link(tables, "short", quiet, 13);
    const int code = 13;
    const double time = link.cursor_time(code);
    Pulse pulse(tables.pulse_short);

    std::mt19937_64 generator(7);
    std::vector<int> bits(600);
    for (auto& bit : bits)
        bit = int(generator() & 1);
    for (size_t n = 0; n < bits.size(); ++n)
        link.send(bits[n], n ? bits[n - 1] : 0, code, 81, 81, false, 0);

    double offset = pulse.zeros();
    for (int j = -40; j <= 40; ++j)
        offset += pulse.at(time + j * default_ui_s);

    size_t compared = 0;
    double worst = 0;
    for (const Sample& sample : link.samples) {
        if (sample.index < 8)
            continue;
        double direct = offset;
        for (size_t n = 0; n < bits.size(); ++n) {
            double shift = time + (sample.index - long(n)) * default_ui_s;
            direct += (2 * bits[n] - 1) * ((64.0 - code) / 64 * pulse.at(shift) - code / 64.0 * pulse.at(shift - default_ui_s));
        }
        worst = std::max(worst, std::abs(sample.y - direct));
        ++compared;
    }
    CHECK(compared > 500);
    CHECK(worst < 1e-12);
}

TEST_CASE("driver swing and replica null of the ideal blocks")
{
    Tables tables = ideal_tables(IdealBlocks());
    Driver driver(tables);
    CHECK(driver.swing(81, 81) == doctest::Approx(0.45 - 0.0144).epsilon(1e-4));
    CHECK(driver.swing_ratio(81, 81) == doctest::Approx(1));
    CHECK(driver.swing_ratio(120, 120) > 1.05);

    ReplicaBench replica(tables, 1);
    ReplicaInputs inputs;
    inputs.enable = true;
    inputs.pu_code = 81;
    CHECK(replica.node(inputs) == doctest::Approx(tables.replica.tap).epsilon(1e-6));
    inputs.pulldown = true;
    inputs.pd_code = 81;
    CHECK(replica.node(inputs) == doctest::Approx(tables.replica.tap).epsilon(1e-6));
    CHECK(pullup_ohm(tables, 81) == doctest::Approx(50).epsilon(1e-3));
    CHECK(pulldown_ohm(tables, 81) == doctest::Approx(50).epsilon(1e-3));

    IdealBlocks offset;
    offset.comparator_offset = -0.012;
    Tables shifted = ideal_tables(offset);
    ReplicaBench comparator(shifted, 1);
    CHECK(comparator.offset() == doctest::Approx(-0.012).epsilon(1e-3));
    CHECK(comparator.resolution() == doctest::Approx(0.5e-3).epsilon(1e-3));
}

TEST_CASE("a 20 Gb/s pulse is sampled at its own 50 ps UI")
{
    // the known pulse with its knots 50 ps apart: a tap read 62.5 ps off the cursor would see
    // 15 and 3.75 mV in place of 20 and 5 mV, an eye of 162.5 mV
    const double ui = ui_of_rate(20);
    CHECK(ui == doctest::Approx(50e-12));
    PulseTable table = known_pulse(ui);
    Pulse pulse(table);
    CHECK(pulse.ui() == doctest::Approx(50e-12));
    Phase best = best_phase(pulse, 0);
    CHECK(best.cursor_time == doctest::Approx(cursor).epsilon(1e-6));
    CHECK(best.eye == doctest::Approx(0.15).epsilon(1e-6));

    Taps taps = with_post(taps_at(pulse, cursor), 13);
    CHECK(taps.values[taps.pre - 1] == doctest::Approx(51 * 0.005 / 64));
    CHECK(taps.values[taps.pre + 1] == doctest::Approx((51 * 0.02 - 13 * 0.1) / 64));

    // the eye closes at the same fractions of its own UI
    std::vector<int> bits = prbs7(5000);
    std::vector<double> symbols;
    std::vector<uint8_t> sent;
    for (int bit : bits) {
        symbols.push_back(2 * bit - 1);
        sent.push_back(uint8_t(bit));
    }
    RunEye eye = analyse_run(pulse, cursor, symbols, sent, 64, Noise{0.01, 0, 1});
    CHECK(eye.height == doctest::Approx(0.15).epsilon(1e-6));
    CHECK(eye.width_ui == doctest::Approx(0.075 / 0.19 + 0.075 / 0.16).epsilon(0.012));

    // the same table read as 16 Gb/s finds the wrong taps
    table.ui_s = default_ui_s;
    CHECK(best_phase(Pulse(table), 0).eye == doctest::Approx(0.1625).epsilon(1e-6));
}

TEST_CASE("the rate is 8 to 32 Gb/s and the logic's clocks follow it")
{
    CHECK(ui_of_rate(16) == default_ui_s);
    CHECK(failure_of([] { ui_of_rate(0); }).find("outside 8 to 32") != std::string::npos);
    CHECK(failure_of([] { ui_of_rate(40); }).find("outside 8 to 32") != std::string::npos);
    CHECK(back_channel_cycles(default_ui_s) == 50);
    CHECK(back_channel_cycles(50e-12) == 63);

    std::ostringstream out, err;
    CHECK(tx_model({"train", "--channel", "short", "--ideal", "--rate-gbps", "2O"}, out, err) == 1);
    CHECK(err.str().find("--rate-gbps: '2O' is not a number") != std::string::npos);
    CHECK(tx_model({"train", "--channel", "short", "--ideal", "--rate-gbps", "64"}, out, err) == 1);

    // a training at 20 Gb/s counts its time in ck500 cycles of 1.6 ns
    IdealBlocks blocks;
    blocks.ui_s = 50e-12;
    Tables tables = ideal_tables(blocks);
    CHECK(tables.pulse_short.ui_s == doctest::Approx(50e-12));
    LaneOptions options;
    options.channel = "short";
    options.back_cycles = back_channel_cycles(blocks.ui_s);
    Lane lane(tables, options);
    CHECK(lane.logic.cycle_s() == doctest::Approx(1.6e-9));
    lane.start();
    TrainResult cold = cold_training(lane);
    CHECK(cold.done);
    CHECK(cold.time_us() == doctest::Approx(cold.cycles * 1.6e-3));

    std::ostringstream report, report_err;
    CHECK(tx_model({"train", "--channel", "short", "--ideal", "--rate-gbps", "20"}, report, report_err) == 0);
    CHECK(report.str().find("ck500 cycles of 1.6 ns (625 MHz)") != std::string::npos);
}

TEST_CASE("at 20 Gb/s the long channel locks only from a start post code")
{
    // with FFE off the eye is closed, so the checker never locks and the cold run times out
    std::ostringstream out, err;
    CHECK(tx_model({"train", "--channel", "long", "--ideal", "--rate-gbps", "20"}, out, err) == 1);
    CHECK(out.str().find("cold_long: ended by timeout_lock") != std::string::npos);

    std::ostringstream started, started_err;
    CHECK(tx_model({"train", "--channel", "long", "--ideal", "--rate-gbps", "20", "--start-post-code", "23"}, started,
                   started_err) == 0);
    CHECK(started.str().find("cold_long: ended by done") != std::string::npos);

    std::ostringstream bad, bad_err;
    CHECK(tx_model({"train", "--channel", "long", "--ideal", "--start-post-code", "24"}, bad, bad_err) == 1);
    CHECK(bad_err.str().find("--start-post-code must lie between 0 and 23") != std::string::npos);
    CHECK(tx_model({"sweep", "--channel", "long", "--ideal", "--start-post-code", "3"}, bad, bad_err) == 1);
    CHECK(bad_err.str().find("--start-post-code belongs to train") != std::string::npos);
}

TEST_CASE("tables made at 20 Gb/s are read at 20 Gb/s only")
{
    const std::string folder = scratch + "/rate20";
    fs::remove_all(folder);
    IdealBlocks blocks;
    blocks.ui_s = 50e-12;
    write_tables(ideal_tables(blocks), folder, "test");
    Tables read = read_tables(folder, 50e-12);
    CHECK(read.ui_s == doctest::Approx(50e-12));
    CHECK(read.pulse_long.ui_s == doctest::Approx(50e-12));
    CHECK(failure_of([&] { read_tables(folder); }).find("made at 20 Gb/s, read at 16 Gb/s") != std::string::npos);

    // tables made at 16 Gb/s are not read at 20 Gb/s, and a table that states no rate is refused
    const std::string plain = scratch + "/rate16";
    fs::remove_all(plain);
    write_tables(ideal_tables(IdealBlocks()), plain, "test");
    CHECK(failure_of([&] { read_tables(plain, 50e-12); }).find("made at 16 Gb/s, read at 20 Gb/s") !=
          std::string::npos);
    std::ofstream(plain + "/jitter.txt")
        << "# residual of the edge table, corner tt, temp 25 C, vdd 0.7 V, vs 0.45 V, pu_code 81, pd_code 81, test\n"
           "residual_rms_s residual_pp_s fit_edges check_edges duty_distortion_s\n0 0 16 16 0\n# end\n";
    CHECK(failure_of([&] { read_tables(plain); }).find(plain + "/jitter.txt:1: no field 'rate' after 'pd_code 81'") !=
          std::string::npos);

    std::ostringstream out, err;
    CHECK(tx_model({"sweep", "--channel", "long", "--tables", folder, "--rate-gbps", "20"}, out, err) == 0);
    CHECK(tx_model({"sweep", "--channel", "long", "--tables", folder}, out, err) == 1);
}

TEST_CASE("Vs network at 50 ps steps dips after the same 0.70 ns, 14 UI")
{
    Supply supply(0.45, 1, 0, 50e-12);
    double lowest = 0;
    int lowest_at = 0;
    for (int n = 0; n < 12500; ++n) {
        supply.step(1e-3);
        if (supply.deviation() < lowest) {
            lowest = supply.deviation();
            lowest_at = n;
        }
    }
    CHECK(supply.deviation() == doctest::Approx(-0.2e-3).epsilon(1e-3));
    CHECK(lowest_at >= 12);
    CHECK(lowest_at <= 15);
    CHECK(lowest < -1.9e-3);
    CHECK(lowest > -2.4e-3);
}

TEST_CASE("Vs network rings at 356 MHz and settles at the drop across 0.2 ohm")
{
    Supply supply(0.45, 1, 0, default_ui_s);
    double lowest = 0;
    int lowest_at = 0;
    for (int n = 0; n < 10000; ++n) {
        supply.step(1e-3);
        if (supply.deviation() < lowest) {
            lowest = supply.deviation();
            lowest_at = n;
        }
    }
    CHECK(supply.deviation() == doctest::Approx(-0.2e-3).epsilon(1e-3));
    // a quarter period is 0.70 ns (11 UI); the dip is 1 mA against sqrt(L/C) = 2.24 ohm, damped
    CHECK(lowest_at >= 9);
    CHECK(lowest_at <= 12);
    CHECK(lowest < -1.9e-3);
    CHECK(lowest > -2.4e-3);
}

TEST_CASE("post code decode of the driver's segments")
{
    for (int code = 0; code <= max_post_code; ++code) {
        int segments = encode_post(code);
        CHECK(decode_post(segments) == code);
        CHECK(((segments >> 4) & 1) == (code >= 16));
        CHECK(((segments >> 3) & 1) == (code >= 8));
    }
    CHECK(encode_post(23) == 0x1f);
    CHECK(encode_post(15) == 0x0f);
    CHECK(symbol(1, 1, 16) == doctest::Approx(32.0 / 64));
    CHECK(symbol(1, 0, 16) == doctest::Approx(1));
    CHECK(symbol(0, 1, 16) == doctest::Approx(-1));
}

TEST_CASE("error function tail is continuous where the series takes over")
{
    CHECK(std::exp(log_q(0)) == doctest::Approx(0.5));
    CHECK(std::exp(log_q(3)) == doctest::Approx(1.3499e-3).epsilon(1e-3));
    CHECK(log_q(29.9999) == doctest::Approx(log_q(30.0001)).epsilon(1e-4));
}

TEST_CASE("SAR rounding with unequal passes, both orders, through the logic")
{
    // zq = Ve x / (1 + x), x = (63.5 + c) / 145, against the tap Ve / 2: at 35.8 mV of offset the
    // passes end at 40 and 138, and round(sqrt(104 x 202)) - 64 = 81 where a floor gives 80
    for (double offset : {0.0358, -0.0358, 0.0}) {
        CAPTURE(offset);
        IdealBlocks blocks;
        blocks.comparator_offset = offset;
        blocks.comparator_resolution = 0.1e-3;
        Tables tables = ideal_tables(blocks);
        LaneOptions options;
        options.channel = "short";
        Lane lane(tables, options);
        lane.start();
        TrainResult result = calibration(lane);
        uint32_t pu = lane.logic.read(reg::cal_pu), pd = lane.logic.read(reg::cal_pd);
        int low = offset == 0 ? 81 : 40, high = offset == 0 ? 81 : 138;
        CHECK(result.end_reason == 1);
        CHECK(!result.cal_fail);
        CHECK((pu & 255) == uint32_t(offset > 0 ? low : high));
        CHECK(((pu >> 8) & 255) == uint32_t(offset > 0 ? high : low));
        CHECK((pd & 255) == uint32_t(offset > 0 ? high : low));
        CHECK(((pd >> 8) & 255) == uint32_t(offset > 0 ? low : high));
        CHECK(result.pu_code == 81);
        CHECK(result.pd_code == 81);
        CHECK(lane.decisions == 32);
    }
}

TEST_CASE("a comparator slip in its table ends calibration in cal_fail")
{
    // outputs swapped at the latch: every decision inverted, which the model must not correct
    Tables tables = ideal_tables(IdealBlocks());
    for (auto* curve : {&tables.comparator.direct, &tables.comparator.swapped})
        for (double& p : *curve)
            p = 1 - p;
    LaneOptions options;
    options.channel = "short";
    Lane lane(tables, options);
    lane.start();
    TrainResult result = cold_training(lane);
    CHECK(result.ended);
    CHECK(result.cal_fail);
    CHECK(result.end_reason == 2);
    CHECK(!result.done);
}

TEST_CASE("a training run that fails reports the model's limit as its time")
{
    // a reference outside the calibration range: cold training ends on cal_fail
    std::ostringstream out, err;
    CHECK(tx_model({"train", "--channel", "short", "--ideal", "--r-ext-ohm", "20"}, out, err) == 1);
    CHECK(out.str().find("train_cold_short_us = 100\n") != std::string::npos);
    CHECK(out.str().find("# train_cold_short_us is the model's limit") != std::string::npos);
    CHECK(out.str().find("end_cold_short = 2\n") != std::string::npos);
    CHECK(out.str().find("train_warm_short_us = ") != std::string::npos);

    std::ostringstream good, good_err;
    CHECK(tx_model({"train", "--channel", "short", "--ideal"}, good, good_err) == 0);
    CHECK(good.str().find("train_cold_short_us = 100\n") == std::string::npos);
    CHECK(good.str().find("is the model's limit") == std::string::npos);
}

namespace {

// far-end returns made by hand from the sent bits, 100 ns late, one word a ck500 cycle
enum class Rule { up, down, hold, up_half, down_half };

struct HandReturns {
    Logic logic;
    std::vector<uint8_t> sent;
    Rule rule = Rule::hold;
    long next_word = 0;
    static constexpr long offset = 13;
    static constexpr long delay_bits = 50 * 32;

    HandReturns()
    {
        logic.on_ck2i = [this] {
            for (int i = 0; i < 8; ++i)
                sent.push_back((logic.top().dm >> i) & 1);
        };
        logic.on_ck500 = [this] { present(); };
    }

    // e_k * d_(k-1) is +1 for every bit (up), -1 (down), or uncorrelated (hold); the half rules
    // correlate every other bit, for a sum of about half
    void present()
    {
        long first = 32 * next_word + offset;
        Vtx_top& top = logic.top();
        top.fe_valid = 0;
        if (long(sent.size()) < first + 32 + delay_bits)
            return;
        uint32_t d = 0, e = 0;
        for (int i = 0; i < 32; ++i) {
            long k = first + i;
            int previous = sent[k - 1], older = sent[k - 2];
            int error = older;
            if (rule == Rule::up || (rule == Rule::up_half && k % 2 == 0))
                error = previous;
            if (rule == Rule::down || (rule == Rule::down_half && k % 2 == 0))
                error = !previous;
            d |= uint32_t(sent[k]) << i;
            e |= uint32_t(error) << i;
        }
        top.fe_valid = 1;
        top.fe_d = d;
        top.fe_e = e;
        ++next_word;
    }
};

std::vector<int> refine(const std::vector<Rule>& rules, uint32_t& status)
{
    HandReturns returns;
    Logic& logic = returns.logic;
    logic.hold_reset(4);
    logic.release_reset(0);
    logic.cycles(8);
    logic.write(reg::codes, 81 | 81 << 8 | 10 << 16);
    logic.write(reg::stepcap, 32 | 63 << 8);
    logic.write(reg::to_warm, 65535);
    logic.write(reg::to_lock, 65535);

    std::vector<int> codes{10};
    size_t turn = 0;
    returns.rule = rules[0];
    logic.write(reg::ctrl, reg::warm);
    logic.cycles(2);
    for (long cycle = 0; cycle < 20000 && logic.top().train_busy; ++cycle) {
        logic.cycle();
        if (!logic.top().train_busy)
            break;
        int code = decode_post(logic.top().post_seg);
        if (code != codes.back()) {
            codes.push_back(code);
            if (++turn < rules.size())
                returns.rule = rules[turn];
        }
    }
    status = logic.read(reg::status);
    return codes;
}

}  // namespace

TEST_CASE("sign-sign refinement moves the post code as the window sums say, both orders")
{
    uint32_t status = 0;
    SUBCASE("up three windows, then a turn down, which settles at 13")
    {
        auto codes = refine({Rule::up, Rule::up, Rule::up, Rule::down, Rule::down, Rule::down, Rule::hold}, status);
        CHECK(codes == std::vector<int>{10, 11, 12, 13});
    }
    SUBCASE("down three windows, then a turn up, which settles at 7")
    {
        auto codes = refine({Rule::down, Rule::down, Rule::down, Rule::up, Rule::up, Rule::up, Rule::hold}, status);
        CHECK(codes == std::vector<int>{10, 9, 8, 7});
    }
    SUBCASE("a turn with a larger sum than the step before it goes back, and the code settles there")
    {
        auto codes = refine({Rule::up_half, Rule::down, Rule::up, Rule::up, Rule::hold}, status);
        CHECK(codes == std::vector<int>{10, 11, 10});
    }
    SUBCASE("a turn with a smaller sum than the step before it stays")
    {
        auto codes = refine({Rule::up, Rule::down_half, Rule::down, Rule::hold}, status);
        CHECK(codes == std::vector<int>{10, 11});
    }
    SUBCASE("a sum inside the dead zone holds, and two held windows complete")
    {
        auto codes = refine({Rule::hold}, status);
        CHECK(codes == std::vector<int>{10});
    }
    CHECK(reg::end_reason(status) == 1);
    CHECK((status & reg::done) != 0);
}

TEST_CASE("tables written by the ideal mode read back")
{
    const std::string good = scratch + "/good";
    fs::remove_all(good);
    Tables written = ideal_tables(IdealBlocks());
    write_tables(written, good, "test");
    Tables read = read_tables(good);
    CHECK(read.setup.pu_code == written.setup.pu_code);
    CHECK(read.pulse_long.volts.size() == written.pulse_long.volts.size());
    CHECK(read.pulse_long.step == doctest::Approx(written.pulse_long.step));
    CHECK(read.pulse_long.volts[2000] == doctest::Approx(written.pulse_long.volts[2000]).epsilon(1e-6));
    CHECK(read.channel_short.volts.size() == written.channel_short.volts.size());
    CHECK(read.steps.rising.size() == written.steps.rising.size());
    CHECK(read.steps.falling.back() == -read.steps.rising.back());
    CHECK(read.edges.fit_edges == 16);
    CHECK(read.corner == "tt");
    CHECK(read.replica.tap == doctest::Approx(written.replica.tap));
    CHECK(read.vs_current.amps[22][5] == doctest::Approx(written.vs_current.amps[22][5]));
    CHECK(read.pullup.current(81, false, 0.2) == doctest::Approx(written.pullup.current(81, false, 0.2)));
}

TEST_CASE("a missing, truncated or garbled table stops the model at its file and line")
{
    const std::string good = scratch + "/good";
    if (!fs::exists(good + "/setup.txt"))
        write_tables(ideal_tables(IdealBlocks()), good, "test");

    struct Broken {
        const char* input;
        const char* table;
        const char* expected;
    } broken[] = {
        {"comparator_truncated.txt", "comparator.txt", "comparator.txt:32: truncated, no '# end' line"},
        {"comparator_cut_row.txt", "comparator.txt", "comparator.txt:33: 2 values, expected 3"},
        {"comparator_garbled.txt", "comparator.txt", "comparator.txt:15: '0.0x3' is not a number"},
        {"comparator_out_of_order.txt", "comparator.txt", "comparator.txt:24: v_in_v 0.0000 does not increase"},
        {"comparator_span.txt", "comparator.txt", "comparator.txt:3: v_in_v starts at -0.01"},
        {"comparator_title.txt", "comparator.txt", "comparator.txt:1: the first line must be a comment"},
        {"comparator_after_end.txt", "comparator.txt", "comparator.txt:45: text after the '# end' line"},
        {"vs_current_rows.txt", "vs_current.txt", "vs_current.txt:26: 23 rows, expected 24"},
        {"setup_code.txt", "setup.txt", "setup.txt:3: pu_code 300 is not an integer"},
        {"driver_iv_header.txt", "driver_iv.txt", "driver_iv.txt:2: header"},
        {"channel_coarse.txt", "channel_short.txt", "channel_short.txt:4: time step must be 1 ps or finer"},
        {"replica_setup_nan.txt", "replica_setup.txt", "replica_setup.txt:3: 'nan' is not a number"},
        {"steps_rate20.txt", "steps.txt", "steps.txt:1: made at 20 Gb/s, read at 16 Gb/s"},
        {"steps_rate_garbled.txt", "steps.txt", "steps.txt:1: the rate in"},
        {"edges_twice.txt", "edges.txt", "edges.txt:14: window 2, direction 1, earlier 0 given twice"},
    };
    for (const auto& b : broken) {
        CAPTURE(b.input);
        const std::string folder = scratch + "/broken";
        fs::remove_all(folder);
        fs::copy(good, folder);
        fs::copy_file(cases + "/" + b.input, folder + "/" + b.table, fs::copy_options::overwrite_existing);
        std::string message = failure_of([&] { read_tables(folder); });
        CHECK(message.find(folder + "/" + b.expected) != std::string::npos);
    }

    // each table missing in turn
    for (const std::string& file : table_files()) {
        CAPTURE(file);
        const std::string folder = scratch + "/missing";
        fs::remove_all(folder);
        fs::copy(good, folder);
        fs::remove(folder + "/" + file);
        std::string message = failure_of([&] { read_tables(folder); });
        CHECK(message == folder + "/" + file + ": missing table (cannot open)");
    }

    // a channel step cut short but closed with its end line has not settled
    {
        const std::string folder = scratch + "/unsettled";
        fs::remove_all(folder);
        fs::copy(good, folder);
        std::ifstream in(good + "/channel_long.txt");
        std::ofstream out(folder + "/channel_long.txt");
        std::string line;
        for (int n = 0; n < 2202 && std::getline(in, line); ++n)
            out << line << "\n";
        out << "# end\n";
        out.close();
        std::string message = failure_of([&] { read_tables(folder); });
        CAPTURE(message);
        CHECK(message.find("channel_long.txt:2202: channel step has not settled") != std::string::npos);
    }

    // pad steps that do not end at opposite levels
    {
        const std::string folder = scratch + "/uneven";
        fs::remove_all(folder);
        fs::copy(good, folder);
        std::ifstream in(good + "/steps.txt");
        std::vector<std::string> lines;
        for (std::string line; std::getline(in, line);)
            lines.push_back(line);
        std::istringstream last(lines[lines.size() - 2]);
        double time = 0, rising = 0, falling = 0;
        last >> time >> rising >> falling;
        std::ostringstream changed;
        changed.precision(10);
        changed << time << " " << rising << " " << 0.9 * falling;
        lines[lines.size() - 2] = changed.str();
        std::ofstream out(folder + "/steps.txt");
        for (const auto& line : lines)
            out << line << "\n";
        out.close();
        std::string message = failure_of([&] { read_tables(folder); });
        CAPTURE(message);
        CHECK(message.find("steps.txt:" + std::to_string(lines.size() - 1) + ": falling_v") != std::string::npos);
    }
}

TEST_CASE("the command line fails on a missing table and names it")
{
    std::ostringstream out, err;
    int status = tx_model({"train", "--channel", "short", "--tables", scratch + "/nowhere"}, out, err);
    CHECK(status == 1);
    CHECK(err.str().find(scratch + "/nowhere/setup.txt: missing table") != std::string::npos);
    CHECK(out.str().find(" = ") == std::string::npos);

    std::ostringstream out2, err2;
    CHECK(tx_model({"cal", "--ideal", "--tables", scratch}, out2, err2) == 1);
    CHECK(tx_model({"train", "--ideal", "--channel", "medium"}, out2, err2) == 1);
    CHECK(tx_model({"cal", "--ideal", "--r-ext-ohm", "5O"}, out2, err2) == 1);
}

TEST_CASE("the model bench on tables that stop after a failed calibration")
{
    // a 20 ohm reference lies outside the calibration range, so the SAR ends in cal_fail
    IdealBlocks low;
    low.r_ext = 20;
    for (bool failing : {true, false}) {
        CAPTURE(failing);
        const std::string folder = scratch + (failing ? "/cal_fail_only" : "/cal_done_only");
        fs::remove_all(folder);
        write_tables(ideal_tables(failing ? low : IdealBlocks()), folder, "test");
        for (const std::string& file : table_files())
            if (std::find(calibration_files().begin(), calibration_files().end(), file) == calibration_files().end())
                fs::remove(folder + "/" + file);
        std::ofstream(folder + "/calibration_only.txt") << "# calibration did not end done\n";

        std::ostringstream out, err;
        const int status = tx_model({"bench", "--tables", folder}, out, err);
        if (failing) {
            CHECK(status == 0);
            for (const char* name : {"cold_short", "warm_short", "cold_long", "warm_long"}) {
                CAPTURE(name);
                CHECK(out.str().find(std::string("train_") + name + "_us = 100\n") != std::string::npos);
                CHECK(out.str().find(std::string("end_") + name + " = 2\n") != std::string::npos);
            }
            CHECK(out.str().find("runs_not_done = 1\n") != std::string::npos);
        } else {
            CHECK(status == 1);
            CHECK(err.str().find("calibration ends done, but the driver and link tables are missing") !=
                  std::string::npos);
        }

        // without the marker a folder without link tables is a missing table
        fs::remove(folder + "/calibration_only.txt");
        std::ostringstream out2, err2;
        CHECK(tx_model({"bench", "--tables", folder}, out2, err2) == 1);
        CHECK(err2.str().find("missing table") != std::string::npos);
    }
}

TEST_CASE("calibration runs on the replica and comparator tables alone")
{
    const std::string folder = scratch + "/calibration";
    fs::remove_all(folder);
    write_tables(ideal_tables(IdealBlocks()), folder, "test");
    for (const std::string& file : table_files())
        if (std::find(calibration_files().begin(), calibration_files().end(), file) == calibration_files().end())
            fs::remove(folder + "/" + file);

    std::ostringstream out, err;
    CHECK(tx_model({"cal", "--tables", folder}, out, err) == 0);
    CHECK(out.str().find("pu_code = 81\n") != std::string::npos);
    CHECK(out.str().find("pd_code = 81\n") != std::string::npos);
    CHECK(out.str().find("cal_fail = 0\n") != std::string::npos);

    // the same folder does not serve a command that needs the link
    std::ostringstream out2, err2;
    CHECK(tx_model({"train", "--channel", "long", "--tables", folder}, out2, err2) == 1);
    CHECK(err2.str().find(folder + "/setup.txt: missing table") != std::string::npos);

    // every calibration table is needed, and none has a default
    for (const std::string& file : calibration_files()) {
        CAPTURE(file);
        const std::string cut = scratch + "/calibration_cut";
        fs::remove_all(cut);
        fs::copy(folder, cut);
        fs::remove(cut + "/" + file);
        std::ostringstream out3, err3;
        CHECK(tx_model({"cal", "--tables", cut}, out3, err3) == 1);
        CHECK(err3.str().find(cut + "/" + file + ": missing table") != std::string::npos);
        CHECK(out3.str().find("pu_code") == std::string::npos);
    }

    // a calibration-only read leaves the link's setup unset rather than at a stand-in
    Tables alone = read_calibration_tables(folder);
    CHECK(alone.setup.vs == doctest::Approx(0.45));
    CHECK(std::isnan(alone.setup.vdd));
    CHECK(alone.setup.pu_code == -1);
    CHECK(alone.pulse_long.volts.empty());
}

TEST_CASE("a replica table at another vs than the setup stops the model")
{
    const std::string good = scratch + "/good_vs";
    fs::remove_all(good);
    write_tables(ideal_tables(IdealBlocks()), good, "test");
    const std::string about = "# divider tap, external resistor and vs, corner tt, temp 25 C, vdd 0.7 V, ";
    const std::string rest = ", pu_code any, pd_code any, rate any, test\nv_tap_v r_ext_ohm vs_v\n0.2178 50 0.4275\n# end\n";
    std::ofstream(good + "/replica_setup.txt") << about << "vs 0.45 V" << rest;
    std::string message = failure_of([&] { read_tables(good); });
    CHECK(message.find(good + "/replica_setup.txt:3: vs_v 0.4275 V differs") != std::string::npos);
    CHECK(failure_of([&] { read_calibration_tables(good); }).empty());

    // the same vs in its first line disagrees with the setup's first line
    std::ofstream(good + "/replica_setup.txt") << about << "vs 0.4275 V" << rest;
    CHECK(failure_of([&] { read_tables(good); })
              .find(good + "/replica_setup.txt:1: vs 0.4275 V differs from vs 0.45 V of " + good + "/setup.txt") !=
          std::string::npos);
}

TEST_CASE("a training trace holds both runs with legal post codes")
{
    const std::string path = scratch + "/trace.txt";
    fs::remove(path);
    std::ostringstream out, err;
    CHECK(tx_model({"train", "--channel", "short", "--ideal", "--trace", path}, out, err) == 0);
    TableShape shape{{"run", "time_us", "state", "post_code", "level_mv", "post_sum", "preset", "fom"}, 10, 100000,
                     false};
    Table trace = read_table(path, shape);
    std::set<int> runs, presets;
    for (const auto& row : trace.rows) {
        runs.insert(int(row[0]));
        CHECK(row[3] >= 0);
        CHECK(row[3] <= 23);
        if (row[6] >= 0)
            presets.insert(int(row[6]));
    }
    CHECK(runs == std::set<int>{0, 1});
    CHECK(presets.size() == 8);

    std::ostringstream out2, err2;
    CHECK(tx_model({"prbs", "--channel", "short", "--ideal", "--trace", path}, out2, err2) == 1);
}

namespace {

// straight lines through 0, 100, 26 and 10 mV at the UI from one UI before the cursor, zero outside
PulseTable tap_pulse(double second)
{
    const double knots[] = {0, 0.1, second, 0.01, 0};
    PulseTable table;
    table.path = "tap pulse";
    table.ui_s = default_ui_s;
    table.start = 0;
    table.step = step;
    for (int i = 0; i <= 5000; ++i) {
        double position = (i * step - cursor) / default_ui_s + 1;
        double h = 0;
        if (position > 0 && position < 4) {
            int lower = int(position);
            h = knots[lower] + (position - lower) * (knots[lower + 1] - knots[lower]);
        }
        table.volts.push_back(2 * h);
    }
    return table;
}

TrainResult run_result(bool done, long cycles, int code)
{
    TrainResult run;
    run.ended = true;
    run.done = done;
    run.end_reason = done ? 1 : 7;
    run.cycles = cycles;
    run.cycle_s = 2e-9;
    run.trained_code = code;
    return run;
}

}  // namespace

TEST_CASE("the code of the widest eye with the slicer held at one phase")
{
    // worked by hand with g_j = ((64-k) c_j - k c_(j-1)) / 64 at the cursor: up to k = 13 the eye is
    // 2 (4096 + 52 k) / 64 mV, 4772 at 13, and 4624 at 14, where g_1 has turned negative
    Pulse pulse(tap_pulse(0.026));
    CHECK(pulse.peak_time() == doctest::Approx(cursor));
    CHECK(peak_distortion_eye(with_post(taps_at(pulse, cursor), 13)) == doctest::Approx(2e-3 * 4772 / 64));
    CHECK(peak_distortion_eye(with_post(taps_at(pulse, cursor), 14)) == doctest::Approx(2e-3 * 4624 / 64));
    CHECK(best_code_at(pulse, cursor) == 13);

    // a first post-cursor below zero wants no post tap
    CHECK(best_code_at(Pulse(tap_pulse(-0.01)), cursor) == 0);
}

TEST_CASE("a held slicer samples at its phase for every code")
{
    Tables tables = with_known_pulse();
    Link link(tables, "short", Noise{}, 0);
    const double ui = link.pulse().ui();
    link.hold_phase(-0.25);
    CHECK(link.cursor_time(0) == doctest::Approx(cursor - 0.25 * ui));
    CHECK(link.cursor_time(20) == doctest::Approx(cursor - 0.25 * ui));

    Link free(tables, "short", Noise{}, 0);
    CHECK(free.cursor_time(0) == doctest::Approx(cursor).epsilon(1e-6));
    CHECK_THROWS_AS(free.hold_phase(0.6), Failure);
    CHECK_THROWS_AS(free.hold_phase(std::nan("")), Failure);
}

TEST_CASE("an open channel's slicer decides on its offset and its errors on the level")
{
    Tables tables = with_known_pulse();
    // offset -20 mV or +20 mV, 1 mV rms noise, levels of 10 and 50 mV on either side of the offset
    for (double offset : {-0.02, 0.02})
        for (double level : {0.01, 0.05}) {
            Link link(tables, "short", Noise{}, 0);
            link.cut(offset);
            for (int n = 0; n < 400; ++n)
                link.send(n % 3 == 0, (n - 1) % 3 == 0, 8, 81, 81, false, level);
            REQUIRE(link.samples.size() > 300);
            const int bit = offset > 0;
            // a one is in error above +level, a zero above -level
            const int error = offset > 0 ? offset > level : offset > -level;
            long bits = 0, errors = 0;
            for (const Sample& sample : link.samples) {
                bits += sample.bit == bit;
                errors += sample.error == error;
                CHECK(std::abs(sample.y - offset) < 0.006);
            }
            CHECK(bits == long(link.samples.size()));
            CHECK(errors == long(link.samples.size()));
        }
    Link link(tables, "short", Noise{}, 0);
    CHECK_THROWS_AS(link.cut(std::nan("")), Failure);
}

TEST_CASE("a run reports whether STATUS showed the checker locked")
{
    // a live channel locks before its presets; an open channel that returns only ones never does
    Tables tables = ideal_tables(IdealBlocks());
    LaneOptions live;
    live.channel = "short";
    Lane lane(tables, live);
    lane.start();
    TrainResult result = cold_training(lane);
    CHECK(result.done);
    CHECK(result.lock_seen);

    LaneOptions open = live;
    open.open_channel = true;
    open.slicer_offset_v = 0.02;
    Lane dead(tables, open);
    dead.start();
    TrainResult none = cold_training(dead);
    CHECK(none.end_reason == 5);
    CHECK_FALSE(none.lock_seen);
}

TEST_CASE("a seed sweep keeps its worst runs in either order")
{
    const TrainResult fast = run_result(true, 4000, 7), slow = run_result(true, 6000, 9);
    const TrainResult failed = run_result(false, 900, 3), warm = run_result(true, 300, 5);
    for (bool reversed : {false, true}) {
        SeedRuns first, second;
        first.add(reversed ? slow : fast, false, 7);
        first.add(warm, true, 7);
        second.add(reversed ? fast : slow, false, 7);
        second.add(failed, true, 7);
        SeedRuns all;
        all.add(reversed ? second : first);
        all.add(reversed ? first : second);
        CHECK(all.runs == 4);
        CHECK(all.not_done == 1);
        CHECK(all.cold_worst_us == doctest::Approx(12));
        // the warm run that failed counts at the model's limit, not at its own 1.8 us
        CHECK(all.warm_worst_us == doctest::Approx(100));
        // codes 7, 5 and 9 against 7; the failed run's code 3 is not counted
        CHECK(all.code_off_worst == 2);
    }
}

TEST_CASE("the seed sweep's command refuses options that need a channel")
{
    std::ostringstream out, err;
    CHECK(tx_model({"seeds", "--ideal", "--count", "3"}, out, err) == 1);
    CHECK(err.str().find("need --channel") != std::string::npos);
    std::ostringstream out2, err2;
    CHECK(tx_model({"seeds", "--ideal", "--channel", "short", "--count", "0"}, out2, err2) == 1);
    std::ostringstream out3, err3;
    CHECK(tx_model({"train", "--ideal", "--channel", "short", "--count", "2"}, out3, err3) == 1);
    std::ostringstream good, good_err;
    CHECK(tx_model({"seeds", "--ideal", "--channel", "short", "--count", "2", "--slicer-phase-ui", "0"}, good,
                   good_err) == 0);
    CHECK(good.str().find("seed_runs = 4\n") != std::string::npos);
    CHECK(good.str().find("seed_not_done = 0\n") != std::string::npos);
}
