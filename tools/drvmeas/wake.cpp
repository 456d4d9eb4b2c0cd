#include "drvmeas.hpp"

#include <algorithm>
#include <cmath>

namespace drvmeas {

using measure::interpolate;
using measure::show;

Wake wake_settle(const std::vector<double>& time, const std::vector<double>& differential,
                 const std::string& pattern, double start, double ui, double edge, double tolerance,
                 double horizon)
{
    if (pattern.size() < 2 || pattern.find_first_not_of("01") != std::string::npos)
        throw Failure("bit pattern '" + pattern + "' is not two or more 0s and 1s");
    if (!(tolerance > 0 && tolerance < 1))
        throw Failure("tolerance " + show(tolerance) + " is not between 0 and 1");
    if (!(edge >= start && edge < time.back()))
        throw Failure("idle edge at " + show(edge) + " s lies outside the pattern (" + show(start) + " to " +
                      show(time.back()) + " s)");
    const long n = static_cast<long>(pattern.size());
    const double period = n * ui;

    // the last whole period whose mid-bits lie inside the waveform with up to 1.5 UI of driver delay;
    // a longer delay must fit the waveform's tail, which the sampling below checks
    long last = static_cast<long>(std::floor((time.back() - start - 1.5 * ui) / period)) - 1;
    double final_start = start + last * period;
    if (last < 1 || final_start < edge + std::max(horizon, period))
        throw Failure("waveform ends at " + show(time.back()) + " s, too soon after the idle edge at " + show(edge) +
                      " s for a final period " + show(horizon) + " s after it");

    // Output delay from the zero crossings of the final period: the whole-UI part is the one shift
    // of the pattern under which every crossing falls on a change of its own direction, so a driver
    // delay of several UI is read as it is.
    const auto found = crossings(time, differential, 0.0, final_start, final_start + period);
    if (found.empty())
        throw Failure("no zero crossing of the differential in the final period from " + show(final_start) + " s");
    const long most_shift = 4;
    std::vector<double> delays;
    long shifts = 0;
    for (long shift = 0; shift < most_shift; ++shift) {
        std::vector<double> fit;
        for (const auto& c : found) {
            double offset = c.time - final_start;
            long change = static_cast<long>(std::floor(offset / ui)) - shift;
            long at = ((change % n) + n) % n;
            long prior = (at + n - 1) % n;
            if (pattern[at] == pattern[prior] || (pattern[at] == '1') != c.rising)
                break;
            fit.push_back(offset - change * ui);
        }
        if (fit.size() == found.size()) {
            delays = fit;
            ++shifts;
        }
    }
    if (shifts != 1)
        throw Failure(std::to_string(shifts) + " delays under " + std::to_string(most_shift) +
                      " UI fit every zero crossing of the final period from " + show(final_start) + " s; one must");
    std::sort(delays.begin(), delays.end());
    double delay = delays[delays.size() / 2];

    // final level of each bit of the period
    std::vector<double> final(n);
    for (long i = 0; i < n; ++i) {
        double at = final_start + i * ui + delay + 0.5 * ui;
        if (at > time.back())
            throw Failure("final period runs past the waveform's end at " + show(time.back()) + " s");
        final[i] = interpolate(time, differential, at);
        if ((pattern[i] == '1') != (final[i] > 0))
            throw Failure("bit " + std::to_string(i) + " of the final period reads " + show(final[i]) + " V");
    }

    // a final level that still moves by half the tolerance over one period is not final
    for (long i = 0; i < n; ++i) {
        double value = interpolate(time, differential, final_start - period + i * ui + delay + 0.5 * ui);
        if (std::fabs(value - final[i]) > 0.5 * tolerance * std::fabs(final[i]))
            throw Failure("bit " + std::to_string(i) + " still moves from " + show(value) + " to " + show(final[i]) +
                          " V over the last period before " + show(time.back()) + " s");
    }

    // every bit whose mid-bit follows the edge, up to the final period
    Wake result;
    long first = static_cast<long>(std::ceil((edge - start - delay - 0.5 * ui) / ui));
    long stop = last * n;
    double settled_at = -1;
    for (long b = std::max(first, 0L); b < stop; ++b) {
        double at = start + b * ui + delay + 0.5 * ui;
        if (at < edge)
            continue;
        double value = interpolate(time, differential, at);
        double reference = final[b % n];
        bool inside = std::fabs(value - reference) <= tolerance * std::fabs(reference);
        if (!inside)
            settled_at = -1;
        else if (settled_at < 0)
            settled_at = at;
        ++result.bits;
    }
    if (result.bits == 0 || settled_at < 0)
        throw Failure("differential is not within " + show(100 * tolerance) + "% of its final level before the " +
                      "final period at " + show(final_start) + " s");
    result.settle = settled_at - edge;
    return result;
}

double idle_offset(const std::vector<double>& time, const std::vector<double>& pad, const std::vector<double>& vs,
                   double from, double to)
{
    if (!(to > from) || from < time.front() || to > time.back())
        throw Failure("idle window " + show(from) + " to " + show(to) + " s lies outside the waveform");
    double sum = 0, last_time = from, last_value = interpolate(time, pad, from) - 0.5 * interpolate(time, vs, from);
    size_t i = std::upper_bound(time.begin(), time.end(), from) - time.begin();
    for (; i < time.size() && time[i] < to; ++i) {
        double value = pad[i] - 0.5 * vs[i];
        sum += 0.5 * (value + last_value) * (time[i] - last_time);
        last_time = time[i];
        last_value = value;
    }
    double end = interpolate(time, pad, to) - 0.5 * interpolate(time, vs, to);
    sum += 0.5 * (end + last_value) * (to - last_time);
    return sum / (to - from);
}

void check_idle_settled(const std::vector<double>& time, const std::vector<double>& pad, const std::vector<double>& vs,
                        double from, double to, double limit, const std::string& name)
{
    if (!(limit > 0))
        throw Failure("idle drift limit " + show(limit) + " V is not positive");
    double middle = 0.5 * (from + to);
    double drift = idle_offset(time, pad, vs, middle, to) - idle_offset(time, pad, vs, from, middle);
    if (std::fabs(drift) > limit)
        throw Failure(name + " moves by " + show(drift) + " V between the halves of the idle window " + show(from) +
                      " to " + show(to) + " s, more than " + show(limit) + " V: not settled");
}

}
