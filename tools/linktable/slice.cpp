#include "slice.hpp"

#include <algorithm>
#include <cmath>
#include <functional>
#include <numeric>

namespace linktable {

using measure::Failure;
using measure::show;

namespace {

void need_pattern(const std::string& pattern)
{
    if (pattern.size() != size_t(pattern_bits) || pattern.find_first_not_of("01") != std::string::npos)
        throw Failure("pattern '" + pattern + "' is not 32 bits of 0 and 1");
}

int bit_at(const std::string& pattern, long n)
{
    const long period = long(pattern.size());
    return pattern[size_t(((n % period) + period) % period)] - '0';
}

std::string cell_name(int cell)
{
    return "window " + std::to_string(cell / 4) + ", " + (cell & 2 ? "rising" : "falling") + ", earlier bit " +
           std::to_string(cell & 1);
}

// symmetric positive definite system by Cholesky, in place
std::vector<double> solve(std::vector<double>& matrix, std::vector<double> right, size_t size)
{
    for (size_t j = 0; j < size; ++j) {
        double* row_j = &matrix[j * size];
        double diagonal = row_j[j];
        for (size_t k = 0; k < j; ++k)
            diagonal -= row_j[k] * row_j[k];
        if (!(diagonal > 1e-12 * std::max(1.0, matrix[j * size + j])))
            throw Failure("the step fit is singular at unknown " + std::to_string(j));
        diagonal = std::sqrt(diagonal);
        row_j[j] = diagonal;
        for (size_t i = j + 1; i < size; ++i) {
            double* row_i = &matrix[i * size];
            double sum = row_i[j];
            for (size_t k = 0; k < j; ++k)
                sum -= row_i[k] * row_j[k];
            row_i[j] = sum / diagonal;
        }
    }
    for (size_t i = 0; i < size; ++i) {
        for (size_t k = 0; k < i; ++k)
            right[i] -= matrix[i * size + k] * right[k];
        right[i] /= matrix[i * size + i];
    }
    for (size_t i = size; i-- > 0;) {
        for (size_t k = i + 1; k < size; ++k)
            right[i] -= matrix[k * size + i] * right[k];
        right[i] /= matrix[i * size + i];
    }
    return right;
}

}  // namespace

std::array<int, cells> cell_counts(const std::string& pattern)
{
    need_pattern(pattern);
    std::array<int, cells> counts{};
    for (long n = 0; n < pattern_bits; ++n)
        if (bit_at(pattern, n) != bit_at(pattern, n - 1))
            ++counts[size_t(cell_of(int(n % 4), bit_at(pattern, n) == 1, bit_at(pattern, n - 4)))];
    return counts;
}

bool every_history_once(const std::string& pattern)
{
    need_pattern(pattern);
    std::array<int, 32> seen{};
    for (long n = 0; n < pattern_bits; ++n) {
        int history = 0;
        for (long back = 4; back >= 0; --back)
            history = 2 * history + bit_at(pattern, n - back);
        ++seen[size_t(history)];
    }
    return std::all_of(seen.begin(), seen.end(), [](int count) { return count == 1; });
}

std::string slice_pattern()
{
    std::string found;
    std::array<bool, 32> used{};
    std::string sequence = "00000";
    used[0] = true;

    std::function<bool()> extend = [&]() {
        if (sequence.size() == size_t(pattern_bits)) {
            if (!every_history_once(sequence))
                return false;
            for (long shift = 0; shift < pattern_bits; ++shift) {
                std::string rotated = sequence.substr(size_t(shift)) + sequence.substr(0, size_t(shift));
                auto counts = cell_counts(rotated);
                if (std::all_of(counts.begin(), counts.end(), [](int count) { return count > 0; })) {
                    found = rotated;
                    return true;
                }
            }
            return false;
        }
        for (char bit : {'0', '1'}) {
            int history = std::stoi(sequence.substr(sequence.size() - 4) + bit, nullptr, 2);
            if (used[size_t(history)])
                continue;
            used[size_t(history)] = true;
            sequence.push_back(bit);
            if (extend())
                return true;
            sequence.pop_back();
            used[size_t(history)] = false;
        }
        return false;
    };
    if (!extend())
        throw Failure("no de Bruijn sequence of order 5 puts an edge in every cell");
    return found;
}

std::vector<Word> slice_words(const std::string& pattern, long lead, long count)
{
    need_pattern(pattern);
    if (lead < 0 || lead % word_bits != 0)
        throw Failure("the lead must be a whole number of words");
    if (count < 1)
        throw Failure("the run needs at least one word");
    std::vector<Word> words;
    unsigned previous_top = 0;
    for (long w = 0; w < count; ++w) {
        Word word;
        for (int k = 0; k < word_bits; ++k)
            word.dm |= unsigned(bit_at(pattern, w * word_bits + k - lead)) << k;
        word.dp = ((word.dm << 1) & 0xffu) | previous_top;
        previous_top = word.dm >> 7;
        words.push_back(word);
    }
    return words;
}

std::vector<Crossing> zero_crossings(const std::vector<double>& time, const std::vector<double>& value)
{
    if (time.size() != value.size() || time.size() < 2)
        throw Failure("a waveform needs two or more points");
    std::vector<Crossing> found;
    for (size_t i = 1; i < time.size(); ++i) {
        double a = value[i - 1], b = value[i];
        if (!std::isfinite(a) || !std::isfinite(b) || !std::isfinite(time[i]))
            throw Failure("the waveform holds a value that is not a number at " + show(time[i]) + " s");
        if (!(time[i] > time[i - 1]))
            throw Failure("the waveform's time does not increase at " + show(time[i]) + " s");
        if ((a < 0 && b >= 0) || (a > 0 && b <= 0))
            found.push_back({time[i - 1] + (time[i] - time[i - 1]) * a / (a - b), b > a});
    }
    return found;
}

std::vector<PadEdge> place_pad_edges(const std::vector<double>& time, const std::vector<double>& diff,
                                     const SliceRun& run, long from, long to, double& delay)
{
    need_pattern(run.pattern);
    if (!(run.ui > 0) || !(run.delay_max > 0))
        throw Failure("the unit interval and the largest delay must be positive");
    if (from < 4 || to <= from)
        throw Failure("the placed bits must start at bit 4 or later and hold at least one bit");
    auto sent = [&](long n) { return bit_at(run.pattern, n - run.lead); };
    auto place = [&](long n) { return run.grid + double(n) * run.ui; };
    std::vector<long> expected;
    for (long n = from; n < to; ++n)
        if (sent(n) != sent(n - 1))
            expected.push_back(n);
    if (expected.empty())
        throw Failure("the placed bits hold no transition");

    auto all = zero_crossings(time, diff);
    std::vector<double> phases;
    for (const auto& c : all) {
        double x = (c.time - run.grid) / run.ui;
        if (x >= double(from) && x <= double(to) + run.delay_max / run.ui)
            phases.push_back(x - std::floor(x));
    }
    if (phases.empty())
        throw Failure("the pads do not cross over the placed bits");
    double sine = 0, cosine = 0;
    for (double phase : phases) {
        sine += std::sin(2 * M_PI * phase);
        cosine += std::cos(2 * M_PI * phase);
    }
    double phase = std::atan2(sine, cosine) / (2 * M_PI);
    if (phase < 0)
        phase += 1;

    std::vector<std::vector<Crossing>> fits;
    std::vector<double> fit_delays;
    std::string misses;
    for (double trial = phase * run.ui; trial <= run.delay_max; trial += run.ui) {
        double begin = place(from) + trial - run.ui / 2, end = place(to) + trial - run.ui / 2;
        std::string why = "\n  delay " + show(trial * 1e12) + " ps: ";
        if (begin < time.front() || end > time.back()) {
            misses += why + "the record does not cover " + show(begin) + " to " + show(end) + " s";
            continue;
        }
        std::vector<Crossing> inside;
        for (const auto& c : all)
            if (c.time >= begin && c.time < end)
                inside.push_back(c);
        bool fit = inside.size() == expected.size();
        if (!fit)
            why += std::to_string(inside.size()) + " crossings for " + std::to_string(expected.size()) + " transitions";
        for (size_t i = 0; fit && i < inside.size(); ++i) {
            long n = expected[i];
            bool rising = sent(n) == 1;
            if (std::abs(inside[i].time - (place(n) + trial)) >= run.ui / 2 || inside[i].rising != rising) {
                why += std::string(inside[i].rising ? "rising" : "falling") + " crossing at " + show(inside[i].time) +
                       " s where bit " + std::to_string(n) + " expects a " + (rising ? "rising" : "falling") + " edge";
                fit = false;
            }
        }
        if (fit) {
            fits.push_back(inside);
            fit_delays.push_back(trial);
        } else {
            misses += why;
        }
    }
    if (fits.empty())
        throw Failure("the pad crossings do not follow the sent bits (bit error, glitch or short record):" + misses);
    if (fits.size() > 1)
        throw Failure("the sent bits fit the pad crossings at more than one delay");

    delay = fit_delays[0];
    std::vector<PadEdge> edges;
    for (size_t i = 0; i < expected.size(); ++i) {
        PadEdge edge;
        edge.bit = expected[i];
        edge.window = int(edge.bit % 4);
        edge.rising = sent(edge.bit) == 1;
        edge.earlier = sent(edge.bit - 4);
        edge.crossing = fits[0][i].time;
        edges.push_back(edge);
    }
    return edges;
}

// Steps by least squares over the first period: the waveform there is the low level plus, for every
// edge, its direction's step placed at its ideal time plus its own deviation (its crossing less
// its direction's mean placement). The unknowns are the low level, the swing and every row of both
// steps but the first (0) and the last (the swing), each step linear between its rows. Edges whose
// step has ended add the swing with their sign.
SliceTables slice_tables(const std::vector<double>& time, const std::vector<double>& diff, const SliceRun& run)
{
    need_pattern(run.pattern);
    auto counts = cell_counts(run.pattern);
    for (int cell = 0; cell < cells; ++cell)
        if (counts[size_t(cell)] == 0)
            throw Failure("pattern " + run.pattern + " holds no edge in " + cell_name(cell));
    if (run.lead % word_bits != 0)
        throw Failure("the lead must be a whole number of words");
    if (!(run.resolution > 0) || !(run.ui > 0) || !(run.step_from < 0))
        throw Failure("the step rows need a positive resolution and UI, and a negative start");
    const double step_to = run.step_to > 0 ? run.step_to : std::ceil(4 * run.ui / run.resolution - 1e-9) * run.resolution;
    const long rows = std::lround((step_to - run.step_from) / run.resolution) + 1;
    if (rows < 3)
        throw Failure("the steps need three or more rows");
    const long period = pattern_bits;
    const long quiet = run.lead - long(std::ceil((step_to - run.step_from) / run.ui)) - 2;
    if (quiet < 4)
        throw Failure("a lead of " + std::to_string(run.lead) + " bits leaves the steps of the fit no history");
    const long fit_first = run.lead, check_first = run.lead + period, end = run.lead + 2 * period;
    auto sent = [&](long n) { return bit_at(run.pattern, n - run.lead); };

    SliceTables result;
    double found_delay = 0;
    result.placed = place_pad_edges(time, diff, run, quiet + 1, end, found_delay);
    auto& placed = result.placed;
    auto raw = [&](const PadEdge& edge) { return edge.crossing - (run.grid + double(edge.bit) * run.ui); };
    auto in_fit = [&](const PadEdge& edge) { return edge.bit >= fit_first && edge.bit < check_first; };

    // placement on the first period
    double sum = 0, sum_rising = 0, sum_falling = 0;
    int rising = 0, falling = 0;
    for (const auto& edge : placed) {
        if (!in_fit(edge))
            continue;
        sum += raw(edge);
        ++result.fit_edges;
    }
    result.delay = sum / result.fit_edges;
    for (const auto& edge : placed) {
        if (!in_fit(edge))
            continue;
        (edge.rising ? sum_rising : sum_falling) += raw(edge) - result.delay;
        ++(edge.rising ? rising : falling);
    }
    if (!rising || !falling)
        throw Failure("the first period needs edges of both directions");
    result.rising_mean = sum_rising / rising;
    result.falling_mean = sum_falling / falling;
    result.duty_distortion = result.rising_mean - result.falling_mean;
    auto direction_mean = [&](const PadEdge& edge) { return edge.rising ? result.rising_mean : result.falling_mean; };
    for (auto& edge : placed)
        edge.deviation = raw(edge) - result.delay - direction_mean(edge);

    // edge table from the first period, residual on the second
    std::array<double, cells> deviation{};
    std::array<int, cells> count{};
    for (const auto& edge : placed)
        if (in_fit(edge)) {
            int cell = cell_of(edge.window, edge.rising, edge.earlier);
            deviation[size_t(cell)] += edge.deviation;
            ++count[size_t(cell)];
        }
    for (int cell = 0; cell < cells; ++cell) {
        if (!count[size_t(cell)])
            throw Failure("the first period holds no edge in " + cell_name(cell));
        deviation[size_t(cell)] /= count[size_t(cell)];
        result.edges.push_back({double(cell / 4), double((cell >> 1) & 1), double(cell & 1), deviation[size_t(cell)],
                                double(count[size_t(cell)])});
    }
    double squares = 0, low = INFINITY, high = -INFINITY;
    for (const auto& edge : placed) {
        if (edge.bit < check_first)
            continue;
        double residual = edge.deviation - deviation[size_t(cell_of(edge.window, edge.rising, edge.earlier))];
        squares += residual * residual;
        low = std::min(low, residual);
        high = std::max(high, residual);
        ++result.check_edges;
    }
    if (!result.check_edges)
        throw Failure("the second period holds no edge");
    result.residual_rms = std::sqrt(squares / result.check_edges);
    result.residual_pp = high - low;
    result.jitter = {{result.residual_rms, result.residual_pp, double(result.fit_edges), double(result.check_edges),
                      result.duty_distortion}};

    // unknowns: low level, swing, rising rows 1 to rows-2, falling rows 1 to rows-2
    const size_t inner = size_t(rows - 2), size = 2 + 2 * inner;
    const double first_time = run.grid + double(fit_first) * run.ui + result.delay;
    const long samples = std::lround(double(period) * run.ui / run.resolution);
    if (first_time < time.front() || first_time + double(samples) * run.resolution > time.back())
        throw Failure("the waveform does not cover the first period");
    std::vector<std::pair<size_t, double>> terms;
    auto row_terms = [&](double at) {
        terms.clear();
        terms.push_back({0, 1.0});
        double swing = sent(quiet);
        for (const auto& edge : placed) {
            double tau = at - (edge.crossing - direction_mean(edge));
            if (tau < run.step_from)
                break;
            double sign = edge.rising ? 1 : -1;
            if (tau >= step_to) {
                swing += sign;
                continue;
            }
            double x = (tau - run.step_from) / run.resolution;
            long k = std::min(long(x), rows - 2);
            double share = x - double(k);
            for (auto [node, weight] : {std::pair<long, double>{k, 1 - share}, {k + 1, share}}) {
                if (node == 0)
                    continue;
                if (node == rows - 1)
                    swing += sign * weight;
                else
                    terms.push_back({2 + (edge.rising ? 0 : inner) + size_t(node - 1), weight});
            }
        }
        terms.push_back({1, swing});
    };
    std::vector<double> normal(size * size, 0.0), right(size, 0.0);
    for (long j = 0; j < samples; ++j) {
        double at = first_time + double(j) * run.resolution;
        double value = measure::interpolate(time, diff, at);
        row_terms(at);
        for (const auto& [i, a] : terms) {
            right[i] += a * value;
            for (const auto& [k, b] : terms)
                normal[i * size + k] += a * b;
        }
    }
    auto unknown = solve(normal, right, size);
    result.low = unknown[0];
    result.swing = unknown[1];
    if (!(result.swing > 0))
        throw Failure("the fitted swing is " + show(result.swing) + " V, not positive (pads swapped?)");

    double fit_squares = 0;
    for (long j = 0; j < samples; ++j) {
        double at = first_time + double(j) * run.resolution;
        row_terms(at);
        double model = 0;
        for (const auto& [i, a] : terms)
            model += a * unknown[i];
        double miss = measure::interpolate(time, diff, at) - model;
        fit_squares += miss * miss;
    }
    result.fit_rms = std::sqrt(fit_squares / double(samples));

    for (long k = 0; k < rows; ++k) {
        double up = 0, down = 0;
        if (k == rows - 1) {
            up = result.swing;
            down = -result.swing;
        } else if (k > 0) {
            up = unknown[2 + size_t(k - 1)];
            down = unknown[2 + inner + size_t(k - 1)];
        }
        result.steps.push_back({run.step_from + double(k) * run.resolution, up, down});
    }
    return result;
}

SliceDifference slice_difference(const SliceTableSet& reference, const SliceTableSet& trial)
{
    if (reference.steps.size() != trial.steps.size() || reference.edges.size() != trial.edges.size() ||
        reference.jitter.size() != 1 || trial.jitter.size() != 1 || reference.steps.empty())
        throw Failure("the slice tables differ in their rows");
    SliceDifference difference;
    for (size_t k = 0; k < reference.steps.size(); ++k) {
        const auto &a = reference.steps[k], &b = trial.steps[k];
        if (a.size() != 3 || b.size() != 3 || std::abs(a[0] - b[0]) > 1e-15)
            throw Failure("the steps differ in their times at row " + std::to_string(k + 1));
        difference.steps = std::max({difference.steps, std::abs(a[1] - b[1]), std::abs(a[2] - b[2])});
    }
    for (size_t k = 0; k < reference.edges.size(); ++k) {
        const auto &a = reference.edges[k], &b = trial.edges[k];
        if (a.size() != 5 || b.size() != 5 || a[0] != b[0] || a[1] != b[1] || a[2] != b[2])
            throw Failure("the edge tables differ in their cells at row " + std::to_string(k + 1));
        difference.deviation = std::max(difference.deviation, std::abs(a[3] - b[3]));
    }
    difference.swing = trial.steps.back()[1] - reference.steps.back()[1];
    difference.duty = trial.jitter[0][4] - reference.jitter[0][4];
    difference.residual = trial.jitter[0][0] - reference.jitter[0][0];
    return difference;
}

Rows channel_rows(const measure::Wave& wave, const std::string& output, const std::string& pads, double pad_step,
                  double launch_until, double step, double stop)
{
    if (!(pad_step > 0) || !(step > 0) || !(stop > step))
        throw Failure("the pad step, the row step and the end must be positive");
    if (!(launch_until > launch_from) || !(launch_until < stop))
        throw Failure("the launch check must end after " + show(launch_from) + " s and before the end");
    const auto& time = wave.time();
    const auto& volts = wave.column(output);

    // the launched wave: the pads hold the pad step from the end of the source's ramp until a wave
    // could come back from the channel, so the near end's capacitance takes none of its charge
    const auto& pad_volts = wave.column(pads);
    for (size_t i = 0; i < time.size() && time[i] <= launch_until; ++i) {
        if (time[i] < launch_from)
            continue;
        if (!std::isfinite(pad_volts[i]) || std::abs(pad_volts[i] / pad_step - 1) > launch_tolerance)
            throw Failure(wave.source + ": " + pads + " is " + show(pad_volts[i]) + " V at " + show(time[i]) +
                          " s, not the pad step of " + show(pad_step) + " V within " +
                          show(100 * launch_tolerance) + "% (near-end charge?)");
    }
    if (time.front() > 0)
        throw Failure(wave.source + ": starts at " + show(time.front()) + " s, after the source's step");
    if (time.back() < stop * (1 - 1e-6))
        throw Failure(wave.source + ": ends at " + show(time.back()) + " s, short of " + show(stop) + " s");
    for (size_t i = 0; i < volts.size(); ++i)
        if (!std::isfinite(volts[i]))
            throw Failure(wave.source + ": " + output + " is not a number at " + show(time[i]) + " s");
    Rows rows;
    const long count = std::lround(stop / step);
    for (long k = 0; k <= count; ++k) {
        double at = std::min(double(k) * step, time.back());
        rows.push_back({double(k) * step, measure::interpolate(time, volts, at) / pad_step});
    }
    if (std::abs(rows.front()[1]) > 1e-6)
        throw Failure(wave.source + ": " + output + " is " + show(rows.front()[1]) + " per volt at 0 s, not at rest");
    if (!(rows.back()[1] > 0))
        throw Failure(wave.source + ": " + output + " ends at " + show(rows.back()[1]) +
                      " per volt, not positive (sign?)");
    return rows;
}

}
