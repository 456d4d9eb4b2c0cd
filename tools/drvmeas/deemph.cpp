#include "drvmeas.hpp"

#include <algorithm>
#include <cmath>

namespace drvmeas {

using measure::interpolate;
using measure::show;

namespace {

void check_pattern(const std::string& pattern)
{
    if (pattern.empty() || pattern.find_first_not_of("01") != std::string::npos)
        throw Failure("bit pattern '" + pattern + "' is not made of 0s and 1s");
}

std::vector<long> changes_of(const std::string& pattern)
{
    std::vector<long> changes;
    for (size_t j = 1; j < pattern.size(); ++j)
        if (pattern[j] != pattern[j - 1])
            changes.push_back(static_cast<long>(j));
    return changes;
}

double level_db(double a, double b)
{
    return 20 * std::log10(std::fabs(a) / std::fabs(b));
}

// a sample must have the sign of its bit, or the pads or the bench are wired the wrong way
double sample(const std::vector<double>& time, const std::vector<double>& differential, double at, char bit)
{
    if (at < time.front() || at > time.back())
        throw Failure("mid-bit sample at " + show(at) + " s lies outside the waveform (" + show(time.front()) +
                      " to " + show(time.back()) + " s)");
    double value = interpolate(time, differential, at);
    if ((bit == '1') != (value > 0))
        throw Failure("bit " + std::string(1, bit) + " reads " + show(value) + " V at " + show(at) + " s");
    return value;
}

}

WindowDeemphasis window_deemphasis(const std::vector<double>& time, const std::vector<double>& differential,
                                   const std::string& pattern, double start, double ui)
{
    check_pattern(pattern);
    const long n = static_cast<long>(pattern.size());
    auto changes = changes_of(pattern);
    if (changes.empty())
        throw Failure("bit pattern '" + pattern + "' never changes");
    if (changes.front() < 2)
        throw Failure("bit pattern '" + pattern + "' needs two bits before its first change");
    for (size_t c = 0; c < changes.size(); ++c) {
        long end = c + 1 < changes.size() ? changes[c + 1] : n;
        if (end - changes[c] < 3)
            throw Failure("bit pattern '" + pattern + "' has a run shorter than 3 bits after bit " +
                          std::to_string(changes[c]));
    }

    // the output crosses zero once for each change, within three UI of the input boundary
    auto found = crossings(time, differential, 0.0, start + changes.front() * ui, start + (changes.back() + 3) * ui);
    if (found.size() != changes.size())
        throw Failure("differential crosses zero " + std::to_string(found.size()) + " times after " + show(start) +
                      " s, the pattern changes " + std::to_string(changes.size()) + " times");

    double transition = 0, settled = 0, settle_db = 0;
    for (size_t c = 0; c < changes.size(); ++c) {
        long j = changes[c];
        long end = c + 1 < changes.size() ? changes[c + 1] : n;
        const auto& edge = found[c];
        bool rising = pattern[j] == '1';
        if (edge.rising != rising || edge.time < start + j * ui || edge.time >= start + (j + 3) * ui)
            throw Failure(std::string(edge.rising ? "rising" : "falling") + " zero crossing at " + show(edge.time) +
                          " s does not match bit " + std::to_string(j) + " of the window at " + show(start) + " s");
        long length = end - j;
        transition += std::fabs(sample(time, differential, edge.time + 0.5 * ui, pattern[j]));
        double last = sample(time, differential, edge.time + (length - 0.5) * ui, pattern[j]);
        double before = sample(time, differential, edge.time + (length - 1.5) * ui, pattern[j]);
        settled += std::fabs(last);
        settle_db = std::max(settle_db, std::fabs(level_db(last, before)));
    }

    // the bits before the first change show whether a step at the window's start has settled
    long first = changes.front();
    double t0 = found.front().time;
    double a = sample(time, differential, t0 - 1.5 * ui, pattern[first - 1]);
    double b = sample(time, differential, t0 - 0.5 * ui, pattern[first - 1]);
    settle_db = std::max(settle_db, std::fabs(level_db(b, a)));

    WindowDeemphasis result;
    result.db = level_db(transition, settled);
    result.settle_db = settle_db;
    return result;
}

Deemphasis deemphasis_sweep(const std::vector<double>& time, const std::vector<double>& differential,
                            const std::string& pattern, double start, double ui, long windows)
{
    check_pattern(pattern);
    if (windows < 2)
        throw Failure("a sweep needs two or more windows, got " + std::to_string(windows));
    Deemphasis result;
    double length = static_cast<double>(pattern.size()) * ui;
    for (long w = 0; w < windows; ++w) {
        auto window = window_deemphasis(time, differential, pattern, start + w * length, ui);
        result.db.push_back(window.db);
        result.settle_db = std::max(result.settle_db, window.settle_db);
    }
    result.largest_step_db = -INFINITY;
    result.smallest_step_db = INFINITY;
    for (size_t k = 1; k < result.db.size(); ++k) {
        double step = result.db[k] - result.db[k - 1];
        result.largest_step_db = std::max(result.largest_step_db, step);
        result.smallest_step_db = std::min(result.smallest_step_db, step);
    }
    return result;
}

}
