#pragma once

#include "link.hpp"
#include "logic.hpp"

#include <array>
#include <deque>

namespace model {

// ck500 cycles of the 100 ns back channel at a UI, rounded up
long back_channel_cycles(double ui_s);

struct LaneOptions {
    std::string channel = "long";
    Noise noise;
    long back_cycles = 50;  // 100 ns at 500 MHz, back_channel_cycles at another rate
    int word_offset = -1;   // far-end word boundary in UIs after the sent words', -1: the channel's delay
    bool hold_phase = false;  // the slicer at phase_ui from the pulse's peak, not at each code's best phase
    double phase_ui = 0;
    bool open_channel = false;  // nothing reaches the far end: the slicer decides on its offset alone
    double slicer_offset_v = 0;
};

// the Verilated logic with its loops closed: driver and channel to the far-end slicer, the back
// channel into fe_*, the replica and comparator into cmp_out
class Lane {
public:
    Lane(const Tables& tables, const LaneOptions& options);

    void start(int reset_phase = 0);

    Logic logic;
    Link link;
    ReplicaBench replica;
    const LaneOptions options;

    // what the lane saw of the logic's outputs
    long bits_sent = 0;
    long dp_mismatches = 0;
    long post_seg_illegal = 0;
    long decisions = 0;
    int word_offset = 0;

    // serial main bits from dm, kept while keep_bits is set
    bool keep_bits = false;
    std::vector<uint8_t> main_bits;

private:
    void take_word();
    void clock_edge();

    struct Return {
        long ready;
        uint32_t d, e;
    };
    std::deque<Return> back_channel;
    uint32_t d_word = 0, e_word = 0;
    int previous_main = 0;
};

int decode_post(int post_seg);
int encode_post(int code);

struct TrainResult {
    bool ended = false;
    uint32_t status = 0;
    int end_reason = 0;
    long cycles = 0;        // from the command's write edge to busy low, counted by the model
    long logic_cycles = 0;  // TRAIN_CYCLES
    double cycle_s = 2e-9;  // ck500 at the rate
    int pu_code = 0, pd_code = 0, post_code = 0;
    int trained_code = 0, level_mv = 0, steps = 0, windows = 0;
    bool done = false, cal_fail = false;
    bool lock_seen = false;  // STATUS reported the checker locked at some cycle of the run

    double time_us() const { return cycles * cycle_s * 1e6; }
};

TrainResult run_command(Lane& lane, uint32_t command, long limit_cycles);
// the model's limit on a training run, in ck500 cycles (100 us at 500 MHz)
constexpr long train_limit_cycles = 50000;
TrainResult cold_training(Lane& lane, long limit_cycles = train_limit_cycles);
TrainResult warm_training(Lane& lane, long limit_cycles = train_limit_cycles);
TrainResult calibration(Lane& lane, long limit_cycles = train_limit_cycles);

struct PrbsRun {
    long bits = 0;
    int poly = 31;
    int post_code = 0;
    RunEye eye;
    double ripple_v = 0;
    long checker_errors = 0;
    bool locked = false;
    double seconds = 0;
};

// bits of a long run that its eye and error-rate estimate skip
constexpr long run_lead_in = 256;

PrbsRun prbs_run(Lane& lane, long bits, int poly);

}  // namespace model
