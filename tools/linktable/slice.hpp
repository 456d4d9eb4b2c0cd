#pragma once

#include "wave.hpp"

#include <array>
#include <string>
#include <vector>

namespace linktable {

using Rows = std::vector<std::vector<double>>;

constexpr int pattern_bits = 32;
constexpr int word_bits = 8;
constexpr int cells = 16;

// edge cell of a serial bit: window (bit position in its word modulo 4), direction and the bit that
// the same window sent four UI earlier
inline int cell_of(int window, bool rising, int earlier) { return 4 * window + 2 * int(rising) + earlier; }

// edges of one cyclic period in each cell, bit n of the period taking window n mod 4
std::array<int, cells> cell_counts(const std::string& pattern);

// true when each five-bit history occurs exactly once in the cyclic pattern
bool every_history_once(const std::string& pattern);

// The slice run's period: the first de Bruijn sequence of order 5 in depth-first order from
// 00000 (0 before 1), at its first rotation, that puts an edge in every cell. A period holds 16
// edges, so each cell gets exactly one.
std::string slice_pattern();

// words of the slice run: serial bit n is pattern[(n - lead) mod 32], word w holds bits 8w to 8w+7
// with bit 0 sent first, and the post set repeats the main set one bit later
struct Word {
    unsigned dm = 0;
    unsigned dp = 0;
};
std::vector<Word> slice_words(const std::string& pattern, long lead, long count);

struct SliceRun {
    std::string pattern;
    long lead = 16;                 // bits before the first period, a whole number of words
    double grid = 0;                // opening of bit 0's window
    double ui = 62.5e-12;
    double delay_max = 250e-12;     // largest pad delay from the grid that the edge search tries
    double step_from = -30e-12;
    double step_to = 0;             // 0 takes 4 UI rounded up to the resolution
    double resolution = 0.5e-12;
};

struct PadEdge {
    long bit = 0;
    int window = 0;
    bool rising = false;
    int earlier = 0;
    double crossing = 0;
    double deviation = 0;  // from the ideal time and its direction's mean placement
};

struct SliceTables {
    Rows steps, edges, jitter;
    std::vector<PadEdge> placed;
    double low = 0, swing = 0;
    double delay = 0;                     // mean crossing of the first period from the grid
    double rising_mean = 0, falling_mean = 0;
    double duty_distortion = 0;
    double residual_rms = 0, residual_pp = 0;
    double fit_rms = 0;                   // rms of the step fit against the waveform
    int fit_edges = 0, check_edges = 0;
};

// differential zero crossings, each linearly interpolated between its two points
struct Crossing {
    double time = 0;
    bool rising = false;
};
std::vector<Crossing> zero_crossings(const std::vector<double>& time, const std::vector<double>& value);

// the pad edges of the slice run placed on the sent bits; throws unless exactly one whole-UI delay
// up to delay_max matches every transition from bit `from` on to one crossing of its direction
// within half a UI, with no other crossing
std::vector<PadEdge> place_pad_edges(const std::vector<double>& time, const std::vector<double>& diff,
                                     const SliceRun& run, long from, long to, double& delay);

// steps.txt, edges.txt and jitter.txt rows from the differential pad voltage of the slice run,
// the pattern sent twice after its lead
SliceTables slice_tables(const std::vector<double>& time, const std::vector<double>& diff, const SliceRun& run);

// a trial's slice tables against a reference's: the largest differences of the steps (volts) and
// of the cell deviations (seconds), and trial less reference for the swing, the duty distortion and
// the residual rms; the steps must share their times and the cells their order
struct SliceTableSet {
    Rows steps, edges, jitter;
};
struct SliceDifference {
    double steps = 0, deviation = 0, swing = 0, duty = 0, residual = 0;
};
SliceDifference slice_difference(const SliceTableSet& reference, const SliceTableSet& trial);

// channel_*.txt rows: the far-end voltage every step from 0 to stop, per volt of pad step
// the far-end step per volt of pad step on a grid of STEP up to STOP, and the check that the pads
// (column PADS) hold the pad step within launch_tolerance from launch_from to LAUNCH_UNTIL
constexpr double launch_from = 2e-12;
constexpr double launch_tolerance = 0.005;
Rows channel_rows(const measure::Wave& wave, const std::string& output, const std::string& pads, double pad_step,
                  double launch_until, double step, double stop);

}
