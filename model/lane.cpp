#include "lane.hpp"

#include "Vtx_top.h"

#include <chrono>
#include <cmath>

namespace model {

int decode_post(int post_seg)
{
    const int weights[5] = {1, 2, 4, 8, 8};
    int code = 0;
    for (int segment = 0; segment < 5; ++segment)
        if ((post_seg >> segment) & 1)
            code += weights[segment];
    return code;
}

int encode_post(int code)
{
    int upper = code >= 16, middle = code >= 8;
    int low = code - 8 * middle - 8 * upper;
    return low | (middle << 3) | (upper << 4);
}

long back_channel_cycles(double ui_s)
{
    return long(std::ceil(100e-9 / (32 * ui_s) - 1e-6));
}

Lane::Lane(const Tables& tables, const LaneOptions& options_in)
    : logic(32 * tables.pulse(options_in.channel).ui_s),
      link(tables, options_in.channel, options_in.noise, 0),
      replica(tables, options_in.noise.seed ^ 0x5a5a5a5aull),
      options(options_in)
{
    word_offset = options.word_offset >= 0
                      ? options.word_offset % 32
                      : int(std::lround(link.pulse().peak_time() / link.pulse().ui())) % 32;
    if (options.hold_phase)
        link.hold_phase(options.phase_ui);
    if (options.open_channel)
        link.cut(options.slicer_offset_v);
    logic.on_ck2i = [this] { take_word(); };
    logic.on_ck500 = [this] { clock_edge(); };
}

void Lane::start(int reset_phase)
{
    logic.hold_reset(4);
    logic.release_reset(reset_phase);
    logic.cycles(8);
}

// one 8-bit word at each ck2i edge, bit 0 first; dp must be dm one bit later
void Lane::take_word()
{
    Vtx_top& top = logic.top();
    const int main = top.dm, post = top.dp;
    const int code = decode_post(top.post_seg);
    if (top.post_seg != encode_post(std::min(code, max_post_code)) || code > max_post_code)
        ++post_seg_illegal;
    const double level = top.fe_level * 1e-3;

    for (int i = 0; i < 8; ++i) {
        int bit = (main >> i) & 1, post_bit = (post >> i) & 1;
        if (post_bit != previous_main)
            ++dp_mismatches;
        link.send(bit, post_bit, std::min(code, max_post_code), top.pu_code, top.pd_code, top.idle, level);
        previous_main = bit;
        if (keep_bits)
            main_bits.push_back(uint8_t(bit));
        ++bits_sent;
    }

    // far-end samples into 32-bit words on the far end's own word boundary
    while (!link.samples.empty()) {
        const Sample& sample = link.samples.front();
        long position = sample.index - word_offset;
        if (position >= 0) {
            int slot = int(position % 32);
            d_word = (d_word & ~(1u << slot)) | (uint32_t(sample.bit) << slot);
            e_word = (e_word & ~(1u << slot)) | (uint32_t(sample.error) << slot);
            if (slot == 31)
                back_channel.push_back({logic.ck500_edges() + options.back_cycles, d_word, e_word});
        }
        link.samples.pop_front();
    }
}

void Lane::clock_edge()
{
    Vtx_top& top = logic.top();

    // the comparator decides in the cycle that cmp_en marks, and the edge ending it samples cmp_out
    if (top.cmp_en) {
        ReplicaInputs inputs;
        inputs.enable = top.rep_en;
        inputs.pulldown = top.rep_mode;
        inputs.pu_code = top.rep_pu;
        inputs.pd_code = top.rep_pd;
        inputs.pu_half = top.rep_pu_half;
        inputs.pd_half = top.rep_pd_half;
        inputs.swap = top.cmp_swap;
        top.cmp_out = replica.decide(inputs);
        ++decisions;
    }

    if (!back_channel.empty() && back_channel.front().ready <= logic.ck500_edges()) {
        top.fe_valid = 1;
        top.fe_d = back_channel.front().d;
        top.fe_e = back_channel.front().e;
        back_channel.pop_front();
    } else {
        top.fe_valid = 0;
    }
}

TrainResult run_command(Lane& lane, uint32_t command, long limit_cycles)
{
    TrainResult result;
    Logic& logic = lane.logic;
    logic.write(reg::ctrl, command);
    const long start = logic.ck500_edges();

    // busy rises two edges after the write; STATUS is read at each cycle of the run, a read taking
    // one cycle
    logic.cycles(2);
    while (logic.top().train_busy && logic.ck500_edges() - start < limit_cycles)
        result.lock_seen |= (logic.read(reg::status) & reg::locked) != 0;
    result.ended = !logic.top().train_busy;
    result.cycles = logic.ck500_edges() - start;
    result.cycle_s = logic.cycle_s();

    result.status = logic.read(reg::status);
    result.end_reason = reg::end_reason(result.status);
    result.done = result.status & reg::done;
    result.cal_fail = result.status & reg::cal_fail;
    result.logic_cycles = logic.read(reg::train_cycles);
    uint32_t codes = logic.read(reg::codes);
    result.pu_code = codes & 255;
    result.pd_code = (codes >> 8) & 255;
    result.post_code = (codes >> 16) & 31;
    uint32_t trained = logic.read(reg::train_result);
    result.trained_code = trained & 31;
    result.level_mv = (trained >> 8) & 255;
    result.steps = (trained >> 16) & 63;
    result.windows = (trained >> 24) & 255;
    return result;
}

TrainResult cold_training(Lane& lane, long limit_cycles)
{
    return run_command(lane, reg::cold | reg::idle, limit_cycles);
}

// from electrical idle with the stored codes
TrainResult warm_training(Lane& lane, long limit_cycles)
{
    lane.logic.write(reg::ctrl, reg::idle);
    lane.logic.cycles(500);
    return run_command(lane, reg::warm | reg::idle, limit_cycles);
}

TrainResult calibration(Lane& lane, long limit_cycles)
{
    return run_command(lane, reg::cal | reg::idle, limit_cycles);
}

PrbsRun prbs_run(Lane& lane, long bits, int poly)
{
    auto begin = std::chrono::steady_clock::now();
    PrbsRun run;
    run.poly = poly;
    Logic& logic = lane.logic;
    logic.write(reg::ctrl, poly == 31 ? reg::prbs31 : 0);

    // the checker reseeds on the new sequence once the back channel has delivered it
    long waited = 0;
    while (!(logic.read(reg::status) & reg::locked) || waited < 2 * lane.options.back_cycles) {
        logic.cycles(16);
        waited += 17;
        if (waited > 20000)
            throw Failure("the checker did not lock to PRBS-" + std::to_string(poly) + " within 40 us");
    }
    logic.cycles(2 * lane.options.back_cycles);
    logic.write(reg::ctrl, (poly == 31 ? reg::prbs31 : 0) | reg::clear);

    lane.link.record = true;
    lane.link.sent_symbols.clear();
    lane.link.sent_bits.clear();
    lane.link.sent_amplitudes.clear();
    lane.link.restart_ripple();
    run.post_code = decode_post(logic.top().post_seg);
    logic.cycles((bits + 31) / 32);
    lane.link.record = false;

    // the returns of the last bits are still in the back channel
    logic.cycles(lane.options.back_cycles + 8);
    uint32_t prbs = logic.read(reg::prbs);
    run.checker_errors = prbs & 0xffff;
    run.locked = (prbs >> 16) & 1;
    run.ripple_v = lane.link.ripple();
    const EdgeRun edges = lane.link.recorded_edges(run.post_code);
    run.eye = analyse_run(lane.link.pulse(), lane.link.cursor_time(run.post_code), lane.link.sent_symbols,
                          lane.link.sent_bits, run_lead_in, lane.options.noise, &edges);
    run.bits = run.eye.bits;
    run.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - begin).count();
    return run;
}

}  // namespace model
