#pragma once

#include "tables.hpp"

#include <array>
#include <string>
#include <vector>

namespace model {

// differential pad voltage of the whole driver (64 units, post code 0) at one edge into the pads
// and 100 ohm, from the slice run (steps.txt); time from the edge's ideal grid time, so that each
// direction's step carries its own mean placement and with it the duty distortion
struct PadSteps {
    std::string path;
    double start = 0;
    double step = 0;
    std::vector<double> rising;   // 0 to +swing
    std::vector<double> falling;  // 0 to -swing
};

// each edge's deviation from its own direction's mean placement (edges.txt), by serialiser window
// (position of the bit in its byte, modulo 4), direction (0 falling, 1 rising) and the bit that
// the same window sent four UI earlier; the residual of the second period (jitter.txt) is the
// random transmitter jitter
struct EdgeTable {
    std::string path;
    std::array<std::array<std::array<double, 2>, 2>, 4> deviation_s{};
    double random_jitter_s = 0;
    double duty_distortion_s = 0;  // mean rising minus mean falling placement, for reports only
};

// far-end differential voltage per volt of differential pad step into a matched load
// (channel_short.txt, channel_long.txt), from an ideal source through 100 ohm in ngspice
struct ChannelStep {
    std::string path;
    double start = 0;
    double step = 0;
    std::vector<double> volts;
};

// far-end response of one edge of the whole driver: pad steps through the channel
class FarEndSteps {
public:
    FarEndSteps(const PadSteps& pad, const ChannelStep& channel, double ui_s);

    double rising(double time) const;
    double falling(double time) const;
    double mean(double time) const { return 0.5 * (rising(time) - falling(time)); }
    double odd(double time) const { return 0.5 * (rising(time) + falling(time)); }
    double ui() const { return ui_s; }
    double start() const { return first; }
    double stop() const;
    double resolution() const { return step; }

    // h(t) = (mean(t) - mean(t - UI)) / 2 as a pulse table, for the linear part of the model
    PulseTable pulse(const std::string& path) const;

private:
    double ui_s, first = 0, step = 0;
    std::vector<double> up, down;
};

// The sample of bit n taken `time` after its ideal launch, for d = +1 (one) or -1 (zero):
//   y = offset + sum over j of h[j] d(n-j) + recent[state]
// h holds the linear part of every cursor at post code `code`, and recent holds, for the 32 states
// of the last five bits (state bit i is 1 when d(n-i) is a one), what the transitions inside those
// bits add beyond it: each direction's own step in place of the mean step, and each edge's table
// deviation. `window` is the serialiser window of bit n.
struct EdgeCursors {
    double time = 0;
    int code = 0;
    int window = 0;
    double offset = 0;
    std::vector<double> h, dh;  // j = 0, 1, ...; dh is dh/dtime
    std::array<double, 32> recent{}, recent_slope{};
};

EdgeCursors edge_cursors(const FarEndSteps& steps, const EdgeTable& edges, int code, double time, int window);

}  // namespace model
