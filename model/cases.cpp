#include "runs.hpp"

#include "Vtx_top.h"

#include <cmath>
#include <cstdio>
#include <functional>
#include <ostream>
#include <sstream>

namespace model {

namespace {

struct Case {
    explicit Case(const std::string& name_in, bool pass_in = true, const std::string& detail_in = "")
        : name(name_in), pass(pass_in), detail(detail_in)
    {
    }

    std::string name;
    bool pass;
    std::string detail;

    void check(bool condition, const std::string& what)
    {
        if (!condition) {
            pass = false;
            detail += (detail.empty() ? "" : "; ") + what;
        }
    }
    void note(const std::string& what) { detail += (detail.empty() ? "" : "; ") + what; }
};

std::string format(const char* pattern, double a, double b = 0, double c = 0, double d = 0)
{
    char text[256];
    std::snprintf(text, sizeof text, pattern, a, b, c, d);
    return text;
}

std::string hex(uint32_t value)
{
    char text[16];
    std::snprintf(text, sizeof text, "0x%x", value);
    return text;
}

LaneOptions options_for(const std::string& channel)
{
    LaneOptions options;
    options.channel = channel;
    return options;
}

// cold then warm training on one channel, each within two codes of the best code by sweep
std::vector<Case> training(const std::string& channel)
{
    Tables tables = ideal_tables(IdealBlocks());
    Lane lane(tables, options_for(channel));
    lane.start();
    const int best = sweep_post_codes(lane.link.pulse()).best_code;

    std::vector<Case> cases;
    for (const char* kind : {"cold", "warm"}) {
        Case c{std::string("train_") + kind + "_" + channel};
        TrainResult result = std::string(kind) == "cold" ? cold_training(lane) : warm_training(lane);
        c.check(result.ended, "still busy at the model's limit of 100 us");
        c.check(result.done && result.end_reason == 1,
                std::string("ended by ") + end_name(result.end_reason) + ", not done");
        c.check(std::abs(result.post_code - best) <= 2,
                format("post code %g more than two codes from the best code %g", result.post_code, best));
        c.check(lane.dp_mismatches == 0, format("%g dp bits differ from dm one bit later", lane.dp_mismatches));
        c.check(lane.post_seg_illegal == 0, format("%g words with a post_seg that is no decoded code",
                                                   lane.post_seg_illegal));
        c.note(format("post code %g (best %g), level %g mV, %g us", result.post_code, best, result.level_mv,
                      result.time_us()));
        cases.push_back(c);
    }
    return cases;
}

// cold then warm training with the slicer held at one phase, over eight noise seeds: each run ends
// done within the specification's times, within two codes of the widest eye at that phase
Case held_phase(const std::string& channel, int sixty_fourths)
{
    Case c{format("train_phase_%+g_64_", sixty_fourths) + channel};
    Source source;
    source.tables = ideal_tables(IdealBlocks());
    int best = 0;
    const SeedRuns runs = training_seeds(source, channel, 1, 8, true, sixty_fourths / 64.0, nullptr, &best);

    c.check(runs.runs == 16, format("%g runs, expected 16", runs.runs));
    c.check(runs.not_done == 0, format("%g of %g runs not done", runs.not_done, runs.runs));
    c.check(runs.cold_worst_us <= 50, format("a cold run took %g us", runs.cold_worst_us));
    c.check(runs.warm_worst_us <= 2, format("a warm run took %g us", runs.warm_worst_us));
    c.check(runs.code_off_worst <= 2, format("a post code %g codes from the best code %g", runs.code_off_worst, best));
    c.note(format("worst cold %g us, worst warm %g us, best code %g, largest distance %g", runs.cold_worst_us,
                  runs.warm_worst_us, best, runs.code_off_worst));
    return c;
}

// an open channel with a reference of 50 ohm: the far-end slicer returns only zeros (offset -20 mV)
// or only ones (+20 mV), its error samples following its offset; with either polynomial neither the
// cold run nor the warm run after it may end done, and the checker may not report lock at any cycle
Case dead_far_end(int bit, int poly)
{
    Case c{format("dead_far_end_all_%g_prbs%g", bit, poly)};
    LaneOptions options = options_for("short");
    options.open_channel = true;
    options.slicer_offset_v = bit ? 20e-3 : -20e-3;
    Tables tables = ideal_tables(IdealBlocks());
    Lane lane(tables, options);
    lane.start();
    const uint32_t polynomial = poly == 31 ? reg::prbs31 : 0;

    for (const char* kind : {"cold", "warm"}) {
        TrainResult result;
        if (std::string(kind) == "cold") {
            result = run_command(lane, reg::cold | reg::idle | polynomial, train_limit_cycles);
        } else {
            lane.logic.write(reg::ctrl, reg::idle | polynomial);
            lane.logic.cycles(500);
            result = run_command(lane, reg::warm | reg::idle | polynomial, train_limit_cycles);
        }
        const std::string run = std::string(kind) + " run";
        c.check(result.ended, run + " still busy at the model's limit of 100 us");
        c.check(!result.done && !lane.logic.top().train_done, run + " ended done");
        c.check(result.end_reason == 5, run + " ended by " + end_name(result.end_reason) + ", not timeout_lock");
        c.check(!result.lock_seen, run + ": the checker reported lock");
        c.check(!result.cal_fail, run + ": cal_fail set");
        c.note(run + " ended by " + end_name(result.end_reason) +
               format(" after %g us, post code %g, level %g mV", result.time_us(), result.post_code,
                      result.level_mv));
    }
    return c;
}

// a reference outside the calibration range saturates a pass: cal_fail, stored codes kept
Case reference_outside(double r_ext)
{
    Case c{format("cal_reference_%g_ohm", r_ext)};
    IdealBlocks blocks;
    blocks.r_ext = r_ext;
    Tables tables = ideal_tables(blocks);
    Lane lane(tables, options_for("short"));
    lane.start();
    const uint32_t stored = 90 | (70 << 8) | (5 << 16);
    lane.logic.write(reg::codes, stored);
    TrainResult result = cold_training(lane);

    c.check(result.ended, "sequencer still busy at the model's limit of 100 us");
    c.check(result.cal_fail && lane.logic.top().cal_fail, "cal_fail not set");
    c.check(result.end_reason == 2, std::string("ended by ") + end_name(result.end_reason) + ", not cal_fail");
    c.check(!result.done, "done set");
    uint32_t codes = lane.logic.read(reg::codes);
    c.check(codes == stored, "stored codes " + hex(codes) + ", written " + hex(stored));
    c.check(lane.logic.top().pu_code == 90 && lane.logic.top().pd_code == 70, "driver codes changed");
    c.note(format("ended after %g us, codes ", result.time_us()) + hex(codes));
    return c;
}

// untrimmed legs and comparator offset: both passes inside the trim range, the mean on 50 ohm;
// at the ss supply the tap of tt leaves the pull-up about 2% low, as the architecture budgets
Case untrimmed(double ohm, double offset_mv, bool slow = false)
{
    Case c{format("cal_untrimmed_%g_ohm_offset_%+g_mv", ohm, offset_mv) + (slow ? "_vs_ss" : "")};
    IdealBlocks blocks;
    blocks.untrimmed_pullup_ohm = ohm;
    blocks.untrimmed_pulldown_ohm = ohm;
    blocks.comparator_offset = offset_mv * 1e-3;
    if (slow) {
        blocks.vs = 0.4275;
        blocks.pullup_offset = 0.0176;
    }
    Tables tables = ideal_tables(blocks);
    Lane lane(tables, options_for("short"));
    lane.start();
    TrainResult result = calibration(lane);
    uint32_t pu = lane.logic.read(reg::cal_pu), pd = lane.logic.read(reg::cal_pd);
    const int expected = nearest_code(ohm);

    c.check(result.ended && result.end_reason == 1, std::string("ended by ") + end_name(result.end_reason));
    c.check(!result.cal_fail, "cal_fail set");
    if (!slow)
        c.check(std::abs(result.pu_code - expected) <= 1 && std::abs(result.pd_code - expected) <= 1,
                format("codes %g and %g, expected %g within one code", result.pu_code, result.pd_code, expected));
    double up = pullup_ohm(tables, result.pu_code), down = pulldown_ohm(tables, result.pd_code);
    c.check(std::abs(up - 50) < 1.5 && std::abs(down - 50) < 1.5,
            format("pull-up %.2f ohm, pull-down %.2f ohm, not within 3%% of 50", up, down));
    c.note(format("codes %g/%g, passes pu %g/%g", result.pu_code, result.pd_code, pu & 255, (pu >> 8) & 255) +
           format(" pd %g/%g, %.2f/%.2f ohm", pd & 255, (pd >> 8) & 255, up, down));
    return c;
}

// unequal passes whose geometric mean rounds up, worked by hand: round(sqrt(104 x 202)) - 64 = 81
Case rounding(double offset_mv)
{
    Case c{format("cal_rounding_offset_%+g_mv", offset_mv)};
    IdealBlocks blocks;
    blocks.comparator_offset = offset_mv * 1e-3;
    blocks.comparator_resolution = 0.1e-3;
    Tables tables = ideal_tables(blocks);
    Lane lane(tables, options_for("short"));
    lane.start();
    TrainResult result = calibration(lane);
    uint32_t pu = lane.logic.read(reg::cal_pu), pd = lane.logic.read(reg::cal_pd);
    const uint32_t low = 40, high = 138;
    const uint32_t pu_expected = offset_mv > 0 ? low | high << 8 : high | low << 8;
    const uint32_t pd_expected = offset_mv > 0 ? high | low << 8 : low | high << 8;

    c.check(pu == pu_expected, "pull-up passes " + hex(pu) + ", expected " + hex(pu_expected));
    c.check(pd == pd_expected, "pull-down passes " + hex(pd) + ", expected " + hex(pd_expected));
    c.check(result.pu_code == 81 && result.pd_code == 81,
            format("codes %g and %g, expected 81 (104 x 202 = 21008, root 144.94)", result.pu_code,
                   result.pd_code));
    c.check(!result.cal_fail && result.end_reason == 1, "calibration did not end done");
    c.note(format("passes pu %g/%g, codes %g/%g", pu & 255, (pu >> 8) & 255, result.pu_code, result.pd_code));
    return c;
}

Case registers()
{
    Case c{"registers"};
    Tables tables = ideal_tables(IdealBlocks());
    Lane lane(tables, options_for("short"));
    lane.start();
    Logic& logic = lane.logic;
    auto expect = [&](int address, uint32_t value, const std::string& what) {
        uint32_t read = logic.read(address);
        c.check(read == value, what + ": read " + hex(read) + ", expected " + hex(value));
    };
    auto flags = [&] { return logic.read(reg::status) & (reg::saturated | reg::refused); };

    // reset values
    expect(reg::ctrl, 0x8, "CTRL after reset");
    expect(reg::codes, 0x5151, "CODES after reset");
    expect(reg::level, 50, "LEVEL after reset");
    expect(reg::wait, 64, "WAIT after reset");
    expect(reg::settle, 32, "SETTLE after reset");
    expect(reg::stepcap, 0x420, "STEPCAP after reset");
    const uint32_t presets[8] = {2, 5, 8, 11, 14, 17, 20, 23};
    for (int i = 0; i < 8; ++i)
        expect(reg::preset0 + i, presets[i], "PRESET" + std::to_string(i) + " after reset");
    const uint32_t timeouts[5] = {1536, 200, 2048, 6144, 800};
    for (int i = 0; i < 5; ++i)
        expect(reg::to_cal + i, timeouts[i], "time-out " + hex(reg::to_cal + i) + " after reset");
    expect(reg::status, 0x40, "STATUS after reset");

    // write and read back
    logic.write(reg::codes, 60 | 90 << 8 | 16 << 16);
    expect(reg::codes, 60 | 90 << 8 | 16 << 16, "CODES");
    c.check(logic.top().pu_code == 60 && logic.top().pd_code == 90, "pu_code and pd_code do not follow CODES");
    c.check(decode_post(logic.top().post_seg) == 16 && logic.top().post_seg == encode_post(16),
            "post_seg does not decode to 16");
    logic.write(reg::level, 123);
    expect(reg::level, 123, "LEVEL");
    logic.write(reg::wait, 200);
    expect(reg::wait, 200, "WAIT");
    logic.write(reg::settle, 16);
    expect(reg::settle, 16, "SETTLE");
    logic.write(reg::stepcap, 0x0310);
    expect(reg::stepcap, 0x0310, "STEPCAP");
    logic.write(reg::preset0 + 3, 9);
    expect(reg::preset0 + 3, 9, "PRESET3");
    logic.write(reg::to_refine, 3000);
    expect(reg::to_refine, 3000, "TO_REFINE");
    c.check(flags() == 0, "a write in range set SATURATED or REFUSED");

    // out-of-range writes saturate
    struct Saturating {
        int address;
        uint32_t value, kept;
        const char* name;
    } saturating[] = {{reg::level, 0, 1, "LEVEL 0"},
                      {reg::level, 1000, 255, "LEVEL 1000"},
                      {reg::wait, 10, 50, "WAIT 10"},
                      {reg::settle, 2, 8, "SETTLE 2"},
                      {reg::codes, 60 | 90 << 8 | 31 << 16, 60 | 90 << 8 | 23 << 16, "CODES post 31"},
                      {reg::preset0, 30, 23, "PRESET0 30"},
                      {reg::stepcap, 0, 0x0101, "STEPCAP 0"},
                      {reg::to_lock, 5, 16, "TO_LOCK 5"},
                      {reg::to_lock, 100000, 65535, "TO_LOCK 100000"}};
    for (const auto& s : saturating) {
        logic.write(reg::status, reg::saturated | reg::refused);
        logic.write(s.address, s.value);
        expect(s.address, s.kept, s.name);
        c.check(flags() == reg::saturated, std::string(s.name) + " did not set SATURATED alone");
    }
    c.check(decode_post(logic.top().post_seg) == 23, "post_seg not at 23 after a post code of 31");

    // refused writes keep the register
    logic.write(reg::status, reg::saturated | reg::refused);
    logic.write(reg::cal_result, 0x1234);
    c.check(flags() == reg::refused, "a write to CAL_RESULT was not refused");
    logic.write(reg::status, reg::refused);
    logic.write(0x3f, 1);
    c.check(flags() == reg::refused, "a write to an unassigned address was not refused");
    logic.write(reg::status, reg::refused);
    logic.write(reg::ctrl, reg::cold | reg::warm | reg::idle);
    logic.cycles(4);
    c.check(flags() == reg::refused && !logic.top().train_busy, "CTRL with COLD and WARM was not refused");
    logic.write(reg::status, reg::refused);
    logic.write(reg::ctrl, reg::cal | reg::idle);
    logic.cycles(2);
    logic.write(reg::level, 77);
    c.check(flags() == reg::refused, "a LEVEL write during a run was not refused");
    expect(reg::level, 255, "LEVEL after a refused write");
    while (logic.top().train_busy)
        logic.cycle();
    logic.write(reg::status, reg::saturated | reg::refused);
    c.check(flags() == 0, "writing 1 to SATURATED and REFUSED did not clear them");
    c.note("reset values of 20 registers, 7 read-backs, 9 saturating and 4 refused writes");
    return c;
}

// one flipped bit after lock, counted once by the checker through the far end
Case injected(int poly)
{
    Case c{format("prbs%g_injected_error", poly)};
    Tables tables = ideal_tables(IdealBlocks());
    Lane lane(tables, options_for("short"));
    lane.start();
    Logic& logic = lane.logic;
    const uint32_t mode = poly == 31 ? reg::prbs31 : 0;
    logic.write(reg::ctrl, mode);
    for (int tries = 0; tries < 500 && !(logic.read(reg::status) & reg::locked); ++tries)
        logic.cycles(8);
    logic.cycles(200);
    logic.write(reg::ctrl, mode | reg::clear);
    logic.cycles(200);
    uint32_t before = logic.read(reg::prbs);
    logic.write(reg::ctrl, mode | reg::inject);
    logic.cycles(200);
    uint32_t after = logic.read(reg::prbs);
    logic.cycles(400);
    uint32_t later = logic.read(reg::prbs);

    c.check((before >> 16) & 1, "checker not locked");
    c.check((before & 0xffff) == 0, format("%g errors before the injection", before & 0xffff));
    c.check((after & 0xffff) == 1, format("%g errors counted for one injected bit", after & 0xffff));
    c.check((later & 0xffff) == 1, format("%g errors 800 ns later", later & 0xffff));
    c.note(format("errors %g, %g, %g", before & 0xffff, after & 0xffff, later & 0xffff));
    return c;
}

// reset released at each ck2i phase of a ck500 cycle: the serial stream is PRBS-7 in order
Case reset_phase(int phase)
{
    Case c{format("reset_release_phase_%g", phase)};
    Tables tables = ideal_tables(IdealBlocks());
    Lane lane(tables, options_for("short"));
    lane.keep_bits = true;
    lane.start(phase);
    lane.logic.cycles(200);
    const auto& bits = lane.main_bits;

    size_t first = 0;
    while (first < bits.size() && !bits[first])
        ++first;
    long broken = 0, checked = 0;
    for (size_t n = first + 64; n < bits.size(); ++n, ++checked)
        broken += bits[n] != (bits[n - 7] ^ bits[n - 6]);
    c.check(first < bits.size() && checked > 4000, "no PRBS bits after reset");
    c.check(broken == 0, format("%g of %g bits break the PRBS-7 recurrence", broken, checked));
    c.check(lane.dp_mismatches == 0, format("%g dp bits differ from dm one bit later", lane.dp_mismatches));
    c.note(format("%g bits checked from %g ns", checked, first / 16.0));
    return c;
}

}  // namespace

int logic_bench(std::ostream& out)
{
    const std::vector<std::pair<std::string, std::function<std::vector<Case>()>>> groups = {
        {"training_short", [] { return training("short"); }},
        {"training_long", [] { return training("long"); }},
        {"training_phase",
         [] {
             std::vector<Case> cases;
             for (const char* channel : {"short", "long"})
                 for (int phase = -6; phase <= 4; phase += 2)
                     cases.push_back(held_phase(channel, phase));
             return cases;
         }},
        {"dead_far_end",
         [] {
             std::vector<Case> cases;
             for (int bit : {0, 1})
                 for (int poly : {7, 31})
                     cases.push_back(dead_far_end(bit, poly));
             return cases;
         }},
        {"reference_outside", [] { return std::vector<Case>{reference_outside(20), reference_outside(150)}; }},
        {"untrimmed",
         [] {
             std::vector<Case> cases;
             for (bool slow : {false, true})
                 for (double ohm : {35.0, 75.0})
                     for (double offset : {35.0, -35.0})
                         cases.push_back(untrimmed(ohm, offset, slow));
             return cases;
         }},
        {"rounding", [] { return std::vector<Case>{rounding(35.8), rounding(-35.8)}; }},
        {"registers", [] { return std::vector<Case>{registers()}; }},
        {"injected_error", [] { return std::vector<Case>{injected(7), injected(31)}; }},
        {"reset_release",
         [] {
             std::vector<Case> cases;
             for (int phase = 0; phase < Logic::reset_phases; ++phase)
                 cases.push_back(reset_phase(phase));
             return cases;
         }},
    };

    out << "# logic bench: Verilated tx_top with its loops closed around the link model, ideal blocks, "
           "noise 1 mV rms, jitter 0.625 ps rms\n";
    int count = 0, failures = 0;
    for (const auto& [name, run] : groups) {
        std::vector<Case> cases;
        try {
            cases = run();
        } catch (const std::exception& problem) {
            cases.push_back(Case(name, false, std::string("stopped: ") + problem.what()));
        }
        for (const Case& c : cases) {
            ++count;
            failures += !c.pass;
            out << (c.pass ? "pass " : "FAIL ") << c.name << ": " << c.detail << "\n";
        }
    }
    out << "failures = " << failures << "\n";
    out << "cases = " << count << "\n";
    return 0;
}

}  // namespace model
