#pragma once

#include "tables.hpp"

#include <array>
#include <cstdint>
#include <string>
#include <vector>

namespace model {

// PadSteps, EdgeTable and ChannelStep are held by Tables (tables.hpp)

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
//   y = offset + sum over j of h[j] d(n-j) + sum over i of ahead[i] d(n+1+i) + recent[state]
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
    std::vector<double> ahead, dahead;  // precursors of the later bits, i = 0, 1, ...
    std::array<double, 32> recent{}, recent_slope{};
};

EdgeCursors edge_cursors(const FarEndSteps& steps, const EdgeTable& edges, int code, double time, int window);

// state index of the last five bits, bit i set when the bit i UI before the newest is a one
inline int edge_state(const uint8_t* newest_first)
{
    int state = 0;
    for (int i = 0; i < 5; ++i)
        state |= (newest_first[i] & 1) << i;
    return state;
}

// the far-end pulses of both channels, formed from the pad steps at the tables' UI
void form_pulses(Tables& tables);

}  // namespace model
