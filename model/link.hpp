#pragma once

#include "edges.hpp"
#include "tables.hpp"

#include <array>
#include <cstdint>
#include <deque>
#include <map>
#include <random>
#include <utility>

namespace model {

// far-end response to one unit symbol, h(t) = (v(t) - v_zeros) / 2
class Pulse {
public:
    explicit Pulse(const PulseTable& table);

    double at(double time) const;
    double slope(double time) const;
    double zeros() const { return zeros_level; }
    double peak_time() const { return peak; }
    double start() const { return first; }
    double stop() const { return first + step * double(values.size() - 1); }
    double resolution() const { return step; }
    double ui() const { return ui_s; }

private:
    double ui_s, first, step, zeros_level, peak = 0;
    std::vector<double> values;
};

// symbol-spaced samples of the pulse, cursor at index pre
struct Taps {
    double cursor_time = 0;
    int pre = 0;
    std::vector<double> values, slopes;
    double offset = 0;  // level of y with every symbol at zero

    double cursor() const { return values[pre]; }
};

Taps taps_at(const Pulse& pulse, double cursor_time, int pre, int length);
Taps taps_at(const Pulse& pulse, double cursor_time);

// post tap by superposition: g_j = ((64-k) c_j - k c_(j-1)) / 64
Taps with_post(const Taps& taps, int code);
double symbol(int main, int post, int code);

// worst-case eye over every pattern, 2 (g_0 - sum of |g_j|, j != 0)
double peak_distortion_eye(const Taps& taps);

struct Phase {
    double cursor_time = 0;
    double eye = 0;
};

Phase best_phase(const Pulse& pulse, int code);

struct Sweep {
    std::array<double, max_post_code + 1> eye{};
    int best_code = 0;
};

Sweep sweep_post_codes(const Pulse& pulse);
// the post code of the widest worst-case eye with the slicer held at one phase
int best_code_at(const Pulse& pulse, double cursor_time);

// noise and jitter stated in every report; the jitter stays 1% of the 16 Gb/s UI at any rate
struct Noise {
    double sigma_v = 1e-3;
    double jitter_s = 0.01 * default_ui_s;
    uint64_t seed = 1;
};

double gaussian(std::mt19937_64& generator);
double log_q(double x);

// Vs network: 1 nH and 0.2 ohm from the bench onto 200 pF scaled by cscale, stepped one UI at a time
class Supply {
public:
    Supply(double vs, double cscale, double start_amps, double ui_s);
    void step(double amps);
    double deviation() const { return state[1]; }

    static constexpr double inductance = 1e-9;
    static constexpr double resistance = 0.2;
    static constexpr double bypass = 200e-12;

private:
    double vs, start_amps;
    std::array<double, 2> state{};  // inductor current and bypass voltage, from their start values
    std::array<std::array<double, 2>, 2> transition{};
    std::array<double, 2> input{};
};

// driver levels follow the trim codes through the leg tables
class Driver {
public:
    explicit Driver(const Tables& tables);
    double swing(int pu_code, int pd_code);
    double swing_ratio(int pu_code, int pd_code);

private:
    const Tables& tables;
    std::map<std::pair<int, int>, double> swings;
};

// what a recorded run needs to add each sample's own edges: the steps, the table, the post code,
// the amplitude of each recorded bit and the window of the first
struct EdgeRun {
    const FarEndSteps* steps = nullptr;
    const EdgeTable* table = nullptr;
    int code = 0;
    int first_window = 0;
    std::vector<double> amplitudes;
};

struct Sample {
    long index = 0;
    double y = 0;
    int bit = 0;
    int error = 0;
};

// the lane from the logic's bits to the far-end slicer: levels, Vs ripple, superposition, noise
class Link {
public:
    Link(const Tables& tables, const std::string& channel, const Noise& noise, int start_code);

    void send(int main, int post, int code, int pu_code, int pd_code, bool idle, double level);
    std::deque<Sample> samples;

    // symbols as sent and the main bits, kept for the eye and the rate estimate of a long run
    bool record = false;
    std::vector<double> sent_symbols;
    std::vector<uint8_t> sent_bits;
    std::vector<double> sent_amplitudes;
    EdgeRun recorded_edges(int code) const;

    const Pulse& pulse() const { return response; }
    const FarEndSteps& steps() const { return far; }
    double cursor_time(int code) { return taps_for(code).cursor_time; }
    // the slicer at a fixed phase from the pulse's peak, in UI, in place of each code's best phase
    void hold_phase(double ui_from_peak);
    // an open channel: no signal reaches the slicer, which decides on its own offset and the noise
    void cut(double slicer_offset_v);
    double ripple() const { return ripple_high - ripple_low; }
    void restart_ripple() { ripple_from = count + ripple_lead_in; }
    long sent() const { return count; }

    static constexpr long ripple_lead_in = 48;  // 3 ns

private:
    const Taps& taps_for(int code);
    const std::array<EdgeCursors, 4>& edges_for(int code);

    const Tables& tables;
    FarEndSteps far;
    Pulse response;
    Noise noise;
    Driver driver;
    Supply supply;
    std::mt19937_64 generator;
    std::map<int, Taps> taps;
    std::map<int, std::array<EdgeCursors, 4>> edges;
    int pre = 0, length = 0;
    bool phase_held = false;
    double held_phase_ui = 0;
    bool open = false;
    double open_offset_v = 0;
    std::vector<double> history;  // each symbol twice, so that the newest `length` lie in one run
    int newest = 0;
    int bits[3] = {0, 0, 0};
    std::vector<uint8_t> main_bits;  // ring of the newest bits, zeros before the first
    std::vector<double> amplitudes;  // and the amplitude that each went out at
    long count = 0;
    long record_start = 0;
    long ripple_from = ripple_lead_in;
    double ripple_low = 0, ripple_high = 0;
};

// figures of a recorded run, noise-free samples at and around the slicer's phase
struct RunEye {
    long bits = 0;
    double height = 0;
    double width_ui = 0;
    double cursor_time = 0;
    double log10_ber = 0;
};

// the bits of a recorded run that its eye reads, and the span of taps around each
struct RunSpan {
    int pre = 0, length = 0;
    long first = 0, last = 0;
};

RunSpan run_span(const Pulse& pulse, size_t symbols, long lead_in);

// with edges given, each sample adds its own edge correction at the taps' cursor time
std::vector<double> samples_at(const Taps& taps, const std::vector<double>& symbols, long first, long last,
                               bool slopes = false, const EdgeRun* edges = nullptr,
                               const std::vector<uint8_t>* bits = nullptr);
double eye_height(const std::vector<double>& y, const std::vector<uint8_t>& bits, long first);
// mean over the bits of Q(margin / sigma), as its log10; dy is the slope of each sample
double estimate_log10_ber(const std::vector<double>& y, const std::vector<double>& dy,
                          const std::vector<uint8_t>& bits, long first, const Noise& noise);
RunEye analyse_run(const Pulse& pulse, double cursor_time, const std::vector<double>& symbols,
                   const std::vector<uint8_t>& bits, long lead_in, const Noise& noise,
                   const EdgeRun* edges = nullptr);

// the estimate at phases from -0.5 to +0.5 UI around the slicer's cursor time, in `steps` equal steps
struct Bathtub {
    std::vector<double> phase_ui, log10_ber;
};

Bathtub bathtub(const Pulse& pulse, double cursor_time, const std::vector<double>& symbols,
                const std::vector<uint8_t>& bits, long lead_in, const Noise& noise, int steps,
                const EdgeRun* edges = nullptr);

// span of phase around the lowest point over which the estimate stays below target, the crossings
// interpolated linearly between phases
double bathtub_width_ui(const Bathtub& tub, double target);

// the logic's replica and comparator, decisions from the tables
struct ReplicaInputs {
    bool enable = false;
    bool pulldown = false;
    int pu_code = 0;
    int pd_code = 0;
    bool pu_half = false;
    bool pd_half = false;
    bool swap = false;
};

class ReplicaBench {
public:
    ReplicaBench(const Tables& tables, uint64_t seed);
    double node(const ReplicaInputs& inputs) const;
    double difference(const ReplicaInputs& inputs) const { return node(inputs) - replica.tap; }
    int decide(const ReplicaInputs& inputs);
    double offset() const;
    double resolution() const;

private:
    const Replica& replica;
    const Comparator& comparator;
    double vs;
    std::mt19937_64 generator;
};

}  // namespace model
