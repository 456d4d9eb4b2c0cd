#include "edges.hpp"

#include <algorithm>
#include <cmath>

namespace model {

namespace {

// The channel's source ramps over 1 ps from time 0, so its step is read half a ramp later to
// place the ideal step at time 0.
constexpr double channel_ramp_s = 1e-12;

double on_grid(const std::vector<double>& values, double first, double step, double time)
{
    double position = (time - first) / step;
    if (position <= 0)
        return position < 0 ? 0 : values.front();
    if (position >= double(values.size() - 1))
        return values.back();
    size_t lower = size_t(position);
    double share = position - double(lower);
    return values[lower] + share * (values[lower + 1] - values[lower]);
}

double channel_at(const ChannelStep& channel, double time)
{
    return on_grid(channel.volts, channel.start, channel.step, time + 0.5 * channel_ramp_s);
}

// pad step through the channel: the increment of the pad step over each grid interval places
// the channel's step at the middle of that interval
std::vector<double> through(const std::vector<double>& pad, double step, const ChannelStep& channel, size_t count)
{
    // the read-ahead of half the source ramp reaches a few points before each increment
    const long lead = long(std::ceil(0.5 * channel_ramp_s / step)) + 1;
    std::vector<double> kernel(count + size_t(lead));
    for (long k = -lead; k < long(count); ++k)
        kernel[size_t(k + lead)] = channel_at(channel, (double(k) + 0.5) * step);

    std::vector<double> far(count, 0);
    for (size_t m = 0; m < pad.size(); ++m) {
        double increment = pad[m] - (m ? pad[m - 1] : 0);
        if (increment == 0)
            continue;
        for (long n = std::max(0L, long(m) - lead); n < long(count); ++n)
            far[size_t(n)] += increment * kernel[size_t(n - long(m) + lead)];
    }
    return far;
}

}  // namespace

FarEndSteps::FarEndSteps(const PadSteps& pad, const ChannelStep& channel, double ui)
    : ui_s(ui), first(pad.start), step(pad.step)
{
    if (!(ui_s > 0))
        throw Failure("far-end steps need a positive UI");
    if (!(pad.step > 0) || pad.rising.size() < 2 || pad.falling.size() != pad.rising.size())
        throw Failure(pad.path + ": pad steps need two or more rows of both directions");
    if (!(channel.step > 0) || channel.volts.size() < 2)
        throw Failure(channel.path + ": channel step needs two or more rows");
    if (!(step <= ui_s / 4))
        throw Failure(pad.path + ": the time step must be at most a quarter UI");

    const double pad_span = step * double(pad.rising.size() - 1);
    const double channel_span = channel.start + channel.step * double(channel.volts.size() - 1);
    const size_t count = size_t(std::ceil((pad_span + channel_span) / step)) + 2;
    up = through(pad.rising, step, channel, count);
    down = through(pad.falling, step, channel, count);
}

double FarEndSteps::rising(double time) const { return on_grid(up, first, step, time); }

double FarEndSteps::falling(double time) const { return on_grid(down, first, step, time); }

double FarEndSteps::stop() const { return first + step * double(up.size() - 1); }

PulseTable FarEndSteps::pulse(const std::string& path) const
{
    PulseTable table;
    table.path = path;
    table.ui_s = ui_s;
    table.step = step;

    // Every bit at zero is minus half the settled mean step. The table starts a step before the
    // steps, where they are exactly zero, because its first row is read as the all-zeros level.
    table.start = first - step;
    const double zeros = -0.5 * mean(stop());
    const size_t count = up.size() + size_t(std::ceil(ui_s / step)) + 1;
    table.volts.reserve(count);
    for (size_t i = 0; i < count; ++i) {
        double time = table.start + step * double(i);
        table.volts.push_back(zeros + mean(time) - mean(time - ui_s));
    }
    return table;
}

namespace {

double slope_of(const FarEndSteps& steps, bool rising, double time)
{
    const double half = 0.5 * steps.resolution();
    if (rising)
        return (steps.rising(time + half) - steps.rising(time - half)) / steps.resolution();
    return (steps.falling(time + half) - steps.falling(time - half)) / steps.resolution();
}

// what one edge adds beyond the mean step that the linear part places for it: its own
// direction's step, moved by its deviation, less the signed mean step at its ideal time
struct Excess {
    double value = 0, slope = 0;
};

Excess excess(const FarEndSteps& steps, bool rising, double time, double deviation)
{
    const double sign = rising ? 1 : -1;
    const double half = 0.5 * steps.resolution();
    const double mean_slope = (steps.mean(time + half) - steps.mean(time - half)) / steps.resolution();
    Excess out;
    out.value = (rising ? steps.rising(time - deviation) : steps.falling(time - deviation)) - sign * steps.mean(time);
    out.slope = slope_of(steps, rising, time - deviation) - sign * mean_slope;
    return out;
}

}  // namespace

EdgeCursors edge_cursors(const FarEndSteps& steps, const EdgeTable& edges, int code, double time, int window)
{
    if (code < 0 || code > max_post_code)
        throw Failure("post code " + std::to_string(code) + " outside 0 to 23");
    if (window < 0 || window > 3)
        throw Failure("serialiser window " + std::to_string(window) + " outside 0 to 3");
    if (!std::isfinite(time))
        throw Failure("edge cursors asked at a time that is not a number");

    EdgeCursors cursors;
    cursors.time = time;
    cursors.code = code;
    cursors.window = window;
    const double ui_s = steps.ui();
    const double main = double(units - code) / units, post = double(code) / units;
    const double half = 0.5 * steps.resolution();

    // symbol-spaced samples of the mean pulse, c(j) at time + j UI
    auto c = [&](long j) {
        double t = time + double(j) * ui_s;
        return 0.5 * (steps.mean(t) - steps.mean(t - ui_s));
    };
    auto mean_slope = [&](double t) { return (steps.mean(t + half) - steps.mean(t - half)) / steps.resolution(); };
    auto dc = [&](long j) {
        double t = time + double(j) * ui_s;
        return 0.5 * (mean_slope(t) - mean_slope(t - ui_s));
    };

    const long before = std::max(0L, long(std::floor((time - steps.start()) / ui_s)) + 1);
    const long after = long(std::ceil((steps.stop() - time) / ui_s)) + 2;
    for (long j = 0; j <= after; ++j) {
        cursors.h.push_back(main * c(j) - post * c(j - 1));
        cursors.dh.push_back(main * dc(j) - post * dc(j - 1));
    }
    for (long i = 0; i < before; ++i) {
        cursors.ahead.push_back(main * c(-1 - i) - post * c(-2 - i));
        cursors.dahead.push_back(main * dc(-1 - i) - post * dc(-2 - i));
    }

    // every symbol at zero: the level of every bit at zero plus the sum of the pulse's samples
    double sum = 0;
    for (long j = -before - 1; j <= after; ++j)
        sum += c(j);
    cursors.offset = -0.5 * steps.mean(steps.stop()) + sum;

    // Edges inside the last five bits: the main stream's transitions into bits n to n-3 and the
    // post stream's into UIs n to n-2. A deviation whose earlier bit lies before the five bits
    // (every edge but the newest main one) takes the mean of its two entries. Left out: the odd
    // part and the deviation of every older transition, and of the later bits' transitions.
    auto deviation = [&](int bit_window, int direction, int earlier) {
        const auto& cell = edges.deviation_s[size_t(bit_window)][size_t(direction)];
        return earlier < 0 ? 0.5 * (cell[0] + cell[1]) : cell[size_t(earlier)];
    };
    auto window_of = [&](int age) { return ((window - age) % 4 + 4) % 4; };

    for (int state = 0; state < 32; ++state) {
        auto bit = [&](int age) { return (state >> age) & 1; };
        double value = 0, slope = 0;
        for (int age = 0; age <= 3; ++age) {
            if (bit(age) == bit(age + 1))
                continue;
            const int direction = bit(age);
            const int earlier = age == 0 ? bit(4) : -1;
            Excess e = excess(steps, direction, time + age * ui_s, deviation(window_of(age), direction, earlier));
            value += main * e.value;
            slope += main * e.slope;
        }
        for (int age = 0; age <= 2; ++age) {
            // the post bit of UI n-age is the main bit of n-age-1, and its output moves opposite to it
            if (code == 0 || bit(age + 1) == bit(age + 2))
                continue;
            const int direction = bit(age + 1);
            Excess e = excess(steps, !direction, time + age * ui_s, deviation(window_of(age + 1), direction, -1));
            value += post * e.value;
            slope += post * e.slope;
        }
        cursors.recent[size_t(state)] = value;
        cursors.recent_slope[size_t(state)] = slope;
    }
    return cursors;
}

void form_pulses(Tables& tables)
{
    tables.pulse_short = FarEndSteps(tables.steps, tables.channel_short, tables.ui_s)
                             .pulse("far-end pulse of " + tables.steps.path + " through " + tables.channel_short.path);
    tables.pulse_long = FarEndSteps(tables.steps, tables.channel_long, tables.ui_s)
                            .pulse("far-end pulse of " + tables.steps.path + " through " + tables.channel_long.path);
}

}  // namespace model
