#pragma once

#include "edges.hpp"
#include "link.hpp"

#include <array>
#include <functional>

namespace model {

// the cursors of each serialiser window at one sample time
using WindowCursors = std::array<EdgeCursors, 4>;
using CursorsAt = std::function<WindowCursors(double time)>;

// Gaussian noise at the slicer, and the slicer's and the transmitter's random jitter, which add in
// quadrature
struct StatNoise {
    double sigma_v = 1e-3;
    double slicer_jitter_s = 0.01 * default_ui_s;
    double transmitter_jitter_s = 0;

    double jitter_s() const;
};

constexpr double stat_grid_v = 1e-5;
constexpr double stat_floor_log10 = -40;
constexpr int stat_phases_per_ui = 64;

// probabilities of the sum over j >= first of h_j d, with every d +1 or -1 equally likely, on a
// grid of stat_grid_v; bin k lies at (k - origin) grid
struct IsiDistribution {
    double grid = stat_grid_v;
    long origin = 0;
    std::vector<double> probability;

    double voltage(long bin) const { return double(bin - origin) * grid; }
};

IsiDistribution isi_distribution(const std::vector<double>& h, size_t first, double grid = stat_grid_v);

void check_cursors(const EdgeCursors& cursors);
void check_cursors(const WindowCursors& windows);

// d(n-i) of state bit i, +1 or -1
inline int state_symbol(int state, int i) { return (state >> i) & 1 ? 1 : -1; }

// noise-free sample and its slope for a state of the last five bits, with no other bit
double state_level(const EdgeCursors& cursors, int state);
double state_slope(const EdgeCursors& cursors, int state);

// log10 of the mean over the 128 window states and the other bits of Q(margin / sigma) at the
// threshold 0, not floored
double stat_log10_ber(const WindowCursors& windows, const StatNoise& noise);

// the one rail's lowest (or the zero rail's highest) voltage at which the rail's own share beyond
// it is the given probability
double rail_contour(const WindowCursors& windows, const StatNoise& noise, bool one, double log10_probability);

// noise-free: every earlier and later cursor at its worst sign, the worst state and window, the
// one's lowest sample less the zero's highest
double worst_case_eye(const WindowCursors& windows);

struct StatEye {
    double centre_time = 0;
    double best_time = 0;
    double ui_s = 0;
    Bathtub tub;  // phase in UI from centre_time, log10 not floored
    double log10_ber = 0;
    double height_1e12 = 0, height_1e15 = 0;
    double width_1e12_ui = 0, width_1e15_ui = 0;
    double worst_eye = 0;
    double worst_one = 0, worst_zero = 0;
    size_t cursors = 0, later = 0;
    double isi_span_v = 0;  // sum of |h_j| over j >= 5 and of the later cursors
    WindowCursors best;
};

// the estimate at phases from -0.5 to +0.5 UI around centre_time, steps a UI, and the figures at
// the phase of its lowest rate
StatEye statistical_eye(const CursorsAt& cursors_at, double centre_time, double ui_s, const StatNoise& noise,
                        int steps = stat_phases_per_ui);

double floored_log10(double value);

// the worst history and later bits for a one and for a zero, as one bit sequence: pad, the one's
// history, the one, its later bits, pad, the zero's history, the zero, its later bits; each pad puts
// its target in its worst window
struct WorstSequence {
    std::vector<uint8_t> bits;
    int cursors = 0;  // J: the tail of |h_j| beyond it is under the limit
    int later = 0;    // P: the later bits placed after each target, by the same limit
    long one_index = 0, zero_index = 0;
    int one_window = 0, zero_window = 0;
    int one_state = 0, zero_state = 0;
    int one_pad = 0, zero_pad = 0;
    double one = 0, zero = 0;  // the targets' samples on the sequence, from the threshold
    double one_later = 0, zero_later = 0;  // what the later bits add to each
};

constexpr double worst_tail_v = 2e-3;

WorstSequence worst_sequence(const WindowCursors& windows, double tail_v = worst_tail_v);

// noise-free sample of bits[index] with the cursors of its window; bits before and after the
// sequence are zeros
double sample_on(const EdgeCursors& cursors, const std::vector<uint8_t>& bits, long index);
double later_part(const EdgeCursors& cursors, const std::vector<uint8_t>& bits, long index);

}  // namespace model
