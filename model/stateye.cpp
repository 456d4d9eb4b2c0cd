#include "stateye.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

namespace model {

namespace {

const double ln10 = std::log(10.0);

bool finite_all(const std::vector<double>& values)
{
    return std::all_of(values.begin(), values.end(), [](double v) { return std::isfinite(v); });
}

template <size_t n>
bool finite_all(const std::array<double, n>& values)
{
    return std::all_of(values.begin(), values.end(), [](double v) { return std::isfinite(v); });
}

double tail_sum(const std::vector<double>& h, size_t first)
{
    double sum = 0;
    for (size_t j = first; j < h.size(); ++j)
        sum += std::abs(h[j]);
    return sum;
}

// running log of a sum of exponentials
struct LogSum {
    double largest = -std::numeric_limits<double>::infinity();
    double sum = 0;

    void add(double term)
    {
        if (term == -std::numeric_limits<double>::infinity())
            return;
        if (term > largest) {
            sum = sum * std::exp(largest - term) + 1;
            largest = term;
        } else {
            sum += std::exp(term - largest);
        }
    }
    double value() const { return sum > 0 ? largest + std::log(sum) : -std::numeric_limits<double>::infinity(); }
};

// the other bits' distribution as logs, over its occupied bins only, in rising voltage
struct LogIsi {
    std::vector<double> volts, log_probability;

    explicit LogIsi(const IsiDistribution& isi)
    {
        for (size_t k = 0; k < isi.probability.size(); ++k)
            if (isi.probability[k] > 0) {
                volts.push_back(isi.voltage(long(k)));
                log_probability.push_back(std::log(isi.probability[k]));
            }
    }
};

// ln of the share of one state's samples beyond v: below it for a one, above it for a zero. The
// margins grow bin by bin from the first, so the walk stops once Q alone is 80 nepers under
// the sum.
double log_beyond(const LogIsi& isi, double level, double sigma, double v, bool one)
{
    const double cutoff = 80;
    const long size = long(isi.volts.size());
    LogSum total;
    for (long step = 0; step < size; ++step) {
        const long k = one ? step : size - 1 - step;
        const double margin = one ? level + isi.volts[k] - v : v - level - isi.volts[k];
        const double q = log_q(margin / sigma);
        if (q < total.largest - cutoff)
            break;
        total.add(isi.log_probability[k] + q);
    }
    return total.value();
}

// each window's distribution once, shared by windows with the same earlier cursors
struct Rails {
    std::array<const LogIsi*, 4> isi{};
    std::vector<LogIsi> distributions;
    std::array<std::array<double, 32>, 4> level{}, sigma{};

    Rails(const WindowCursors& windows, const StatNoise& noise)
    {
        check_cursors(windows);
        if (!(noise.sigma_v > 0) || !std::isfinite(noise.sigma_v) || !std::isfinite(noise.jitter_s()) ||
            noise.slicer_jitter_s < 0 || noise.transmitter_jitter_s < 0)
            throw Failure("the statistical eye needs noise above zero and jitter not below zero");
        distributions.reserve(4);
        std::array<int, 4> source{};
        for (int w = 0; w < 4; ++w) {
            source[w] = int(distributions.size());
            for (int earlier = 0; earlier < w; ++earlier)
                if (std::equal(windows[w].h.begin() + 5, windows[w].h.end(), windows[earlier].h.begin() + 5,
                               windows[earlier].h.end()) &&
                    windows[w].ahead == windows[earlier].ahead) {
                    source[w] = source[earlier];
                    break;
                }
            if (source[w] == int(distributions.size())) {
                std::vector<double> earlier(windows[w].h.begin() + 5, windows[w].h.end());
                earlier.insert(earlier.end(), windows[w].ahead.begin(), windows[w].ahead.end());
                distributions.emplace_back(isi_distribution(earlier, 0));
            }
        }
        for (int w = 0; w < 4; ++w)
            isi[w] = &distributions[source[w]];

        const double jitter = noise.jitter_s();
        for (int w = 0; w < 4; ++w)
            for (int s = 0; s < 32; ++s) {
                level[w][s] = state_level(windows[w], s);
                double slope = state_slope(windows[w], s);
                sigma[w][s] = std::sqrt(noise.sigma_v * noise.sigma_v + jitter * jitter * slope * slope);
            }
    }

    // ln of the rail's mean share beyond v, over its 64 states
    double log_rail(double v, bool one) const
    {
        LogSum total;
        for (int w = 0; w < 4; ++w)
            for (int s = 0; s < 32; ++s)
                if ((s & 1) == int(one))
                    total.add(log_beyond(*isi[w], level[w][s], sigma[w][s], v, one));
        return total.value() - std::log(64.0);
    }
};

struct WorstRails {
    double one = 0, zero = 0;
    int one_window = 0, zero_window = 0, one_state = 0, zero_state = 0;
};

// later: whether the later bits count at their worst signs too
WorstRails worst_rails(const WindowCursors& windows, bool later)
{
    WorstRails worst;
    bool first_one = true, first_zero = true;
    for (int w = 0; w < 4; ++w) {
        const double tail = tail_sum(windows[w].h, 5) + (later ? tail_sum(windows[w].ahead, 0) : 0);
        for (int s = 0; s < 32; ++s) {
            const double level = state_level(windows[w], s);
            if (s & 1) {
                if (first_one || level - tail < worst.one) {
                    worst.one = level - tail;
                    worst.one_window = w;
                    worst.one_state = s;
                    first_one = false;
                }
            } else if (first_zero || level + tail > worst.zero) {
                worst.zero = level + tail;
                worst.zero_window = w;
                worst.zero_state = s;
                first_zero = false;
            }
        }
    }
    return worst;
}

}  // namespace

double StatNoise::jitter_s() const
{
    return std::sqrt(slicer_jitter_s * slicer_jitter_s + transmitter_jitter_s * transmitter_jitter_s);
}

IsiDistribution isi_distribution(const std::vector<double>& h, size_t first, double grid)
{
    if (!(grid > 0) || !std::isfinite(grid))
        throw Failure("the statistical eye's grid must be above zero");
    if (!finite_all(h))
        throw Failure("a cursor is not a finite number");
    long reach = 2;
    for (size_t j = first; j < h.size(); ++j)
        reach += long(std::ceil(std::abs(h[j]) / grid)) + 1;

    IsiDistribution isi;
    isi.grid = grid;
    isi.origin = reach;
    isi.probability.assign(size_t(2 * reach + 1), 0.0);
    isi.probability[reach] = 1;
    std::vector<double> next(isi.probability.size());
    long low = reach, high = reach;

    // each cursor moves the distribution by +-h_j with equal weight, split between the two grid
    // points around each shift, which keeps its mean and adds at most a grid step of spread
    for (size_t j = first; j < h.size(); ++j) {
        const double shift = std::abs(h[j]) / grid;
        if (shift == 0)
            continue;
        const long whole = long(std::floor(shift));
        const double part = shift - double(whole);
        std::fill(next.begin() + (low - whole - 1), next.begin() + (high + whole + 2), 0.0);
        for (long k = low; k <= high; ++k) {
            const double p = 0.5 * isi.probability[k];
            if (p == 0)
                continue;
            next[k + whole] += (1 - part) * p;
            next[k + whole + 1] += part * p;
            next[k - whole] += (1 - part) * p;
            next[k - whole - 1] += part * p;
        }
        low -= whole + 1;
        high += whole + 1;
        std::copy(next.begin() + low, next.begin() + high + 1, isi.probability.begin() + low);
    }
    return isi;
}

void check_cursors(const EdgeCursors& cursors)
{
    const std::string where = "window " + std::to_string(cursors.window) + " cursors";
    if (cursors.h.size() < 5)
        throw Failure(where + ": fewer than five cursors");
    if (cursors.dh.size() != cursors.h.size())
        throw Failure(where + ": the slopes and the cursors differ in length");
    if (cursors.dahead.size() != cursors.ahead.size())
        throw Failure(where + ": the later bits' slopes and cursors differ in length");
    if (!std::isfinite(cursors.time) || !std::isfinite(cursors.offset) || !finite_all(cursors.h) ||
        !finite_all(cursors.dh) || !finite_all(cursors.ahead) || !finite_all(cursors.dahead) ||
        !finite_all(cursors.recent) || !finite_all(cursors.recent_slope))
        throw Failure(where + ": a value is not a finite number");
    if (cursors.window < 0 || cursors.window > 3)
        throw Failure(where + ": the window must lie between 0 and 3");
}

void check_cursors(const WindowCursors& windows)
{
    for (int w = 0; w < 4; ++w) {
        check_cursors(windows[w]);
        if (windows[w].window != w)
            throw Failure("cursors of window " + std::to_string(windows[w].window) + " given for window " +
                          std::to_string(w));
    }
}

double state_level(const EdgeCursors& cursors, int state)
{
    double y = cursors.offset + cursors.recent[state];
    for (int i = 0; i < 5; ++i)
        y += cursors.h[i] * state_symbol(state, i);
    return y;
}

double state_slope(const EdgeCursors& cursors, int state)
{
    double slope = cursors.recent_slope[state];
    for (int i = 0; i < 5; ++i)
        slope += cursors.dh[i] * state_symbol(state, i);
    return slope;
}

double stat_log10_ber(const WindowCursors& windows, const StatNoise& noise)
{
    Rails rails(windows, noise);
    LogSum total;
    total.add(rails.log_rail(0, true));
    total.add(rails.log_rail(0, false));
    return (total.value() - std::log(2.0)) / ln10;
}

double rail_contour(const WindowCursors& windows, const StatNoise& noise, bool one, double log10_probability)
{
    if (!(log10_probability < 0))
        throw Failure("a contour needs a probability below 1");
    Rails rails(windows, noise);
    const double target = log10_probability * ln10;

    double reach = 0, lowest = 0, highest = 0, widest = 0;
    for (int w = 0; w < 4; ++w) {
        reach = std::max(reach, tail_sum(windows[w].h, 5) + tail_sum(windows[w].ahead, 0));
        for (int s = 0; s < 32; ++s) {
            lowest = std::min(lowest, rails.level[w][s]);
            highest = std::max(highest, rails.level[w][s]);
            widest = std::max(widest, rails.sigma[w][s]);
        }
    }
    const double margin = reach + (6 - log10_probability) * widest + 1e-3;
    double low = lowest - margin, high = highest + margin;

    // the one rail's share below v rises with v, the zero rail's share above v falls
    for (int i = 0; i < 60 && high - low > 1e-8; ++i) {
        const double middle = 0.5 * (low + high);
        const bool above = rails.log_rail(middle, one) > target;
        if (above == one)
            high = middle;
        else
            low = middle;
    }
    return 0.5 * (low + high);
}

double worst_case_eye(const WindowCursors& windows)
{
    check_cursors(windows);
    WorstRails worst = worst_rails(windows, true);
    return worst.one - worst.zero;
}

double floored_log10(double value) { return std::max(value, stat_floor_log10); }

StatEye statistical_eye(const CursorsAt& cursors_at, double centre_time, double ui_s, const StatNoise& noise,
                        int steps)
{
    if (steps < 4 || steps % 2 != 0)
        throw Failure("the statistical eye needs an even number of phases a UI, at least 4");
    if (!(ui_s > 0) || !std::isfinite(centre_time))
        throw Failure("the statistical eye needs a UI above zero and a finite centre");

    StatEye eye;
    eye.centre_time = centre_time;
    eye.ui_s = ui_s;
    size_t lowest = 0;
    std::vector<WindowCursors> sweep;
    for (int k = 0; k <= steps; ++k) {
        const double phase = double(k) / steps - 0.5;
        sweep.push_back(cursors_at(centre_time + phase * ui_s));
        const double value = stat_log10_ber(sweep.back(), noise);
        if (std::isnan(value))
            throw Failure("the statistical eye's rate is not a number at phase " + std::to_string(phase));
        eye.tub.phase_ui.push_back(phase);
        eye.tub.log10_ber.push_back(value);
        if (value < eye.tub.log10_ber[lowest])
            lowest = size_t(k);
    }

    eye.best = sweep[lowest];
    eye.best_time = centre_time + eye.tub.phase_ui[lowest] * ui_s;
    eye.log10_ber = eye.tub.log10_ber[lowest];
    eye.width_1e12_ui = bathtub_width_ui(eye.tub, -12);
    eye.width_1e15_ui = bathtub_width_ui(eye.tub, -15);
    const WindowCursors& best = eye.best;
    eye.height_1e12 = rail_contour(best, noise, true, -12) - rail_contour(best, noise, false, -12);
    eye.height_1e15 = rail_contour(best, noise, true, -15) - rail_contour(best, noise, false, -15);
    WorstRails worst = worst_rails(best, true);
    eye.worst_one = worst.one;
    eye.worst_zero = worst.zero;
    eye.worst_eye = worst.one - worst.zero;
    eye.cursors = best[0].h.size();
    for (const EdgeCursors& cursors : best) {
        eye.later = std::max(eye.later, cursors.ahead.size());
        eye.isi_span_v = std::max(eye.isi_span_v, tail_sum(cursors.h, 5) + tail_sum(cursors.ahead, 0));
    }
    return eye;
}

double sample_on(const EdgeCursors& cursors, const std::vector<uint8_t>& bits, long index)
{
    check_cursors(cursors);
    if (index < 0 || index >= long(bits.size()))
        throw Failure("sample of bit " + std::to_string(index) + " outside the sequence");
    auto symbol_at = [&](long n) { return n >= 0 && n < long(bits.size()) && bits[n] ? 1 : -1; };
    double y = cursors.offset + later_part(cursors, bits, index);
    for (size_t j = 0; j < cursors.h.size(); ++j)
        y += cursors.h[j] * symbol_at(index - long(j));
    int state = 0;
    for (int i = 0; i < 5; ++i)
        if (symbol_at(index - i) > 0)
            state |= 1 << i;
    return y + cursors.recent[state];
}

double later_part(const EdgeCursors& cursors, const std::vector<uint8_t>& bits, long index)
{
    double y = 0;
    for (size_t i = 0; i < cursors.ahead.size(); ++i) {
        const long n = index + 1 + long(i);
        y += cursors.ahead[i] * (n >= 0 && n < long(bits.size()) && bits[n] ? 1 : -1);
    }
    return y;
}

WorstSequence worst_sequence(const WindowCursors& windows, double tail_v)
{
    check_cursors(windows);
    if (!(tail_v > 0))
        throw Failure("the worst-case sequence needs a tail limit above zero");

    // the later bits are placed too, so they join the choice of state and window
    WorstRails worst = worst_rails(windows, true);

    // J: the smallest index whose remaining tail is under the limit
    auto cursors_of = [&](const std::vector<double>& h) {
        int last = int(h.size()) - 1;
        double tail = 0;
        while (last >= 0 && tail + std::abs(h[last]) < tail_v)
            tail += std::abs(h[last--]);
        return std::max(last, 0);
    };
    const EdgeCursors& one = windows[worst.one_window];
    const EdgeCursors& zero = windows[worst.zero_window];

    // P: the later bits whose remaining tail is not under the limit
    auto later_of = [&](const std::vector<double>& ahead) {
        int last = int(ahead.size()) - 1;
        double tail = 0;
        while (last >= 0 && tail + std::abs(ahead[last]) < tail_v)
            tail += std::abs(ahead[last--]);
        return last + 1;
    };

    WorstSequence sequence;
    sequence.cursors = std::max(cursors_of(one.h), cursors_of(zero.h));
    sequence.one_window = worst.one_window;
    sequence.zero_window = worst.zero_window;
    sequence.one_state = worst.one_state;
    sequence.zero_state = worst.zero_state;
    const int history = std::max(sequence.cursors, 4);

    // bit n-j of each history: from the worst state for j < 5, else the sign that hurts the target
    auto bit_of = [](const EdgeCursors& cursors, int state, bool target, size_t j) -> uint8_t {
        if (j < 5)
            return uint8_t((state >> j) & 1);
        const double h = j < cursors.h.size() ? cursors.h[j] : 0;
        return uint8_t(target ? h < 0 : h > 0);
    };
    // the target's history, the target, and its later bits at the sign that hurts it
    sequence.later = std::max(later_of(one.ahead), later_of(zero.ahead));
    auto place = [&](const EdgeCursors& cursors, int state, bool target, int pad) {
        for (int j = history + pad; j >= 1; --j)
            sequence.bits.push_back(bit_of(cursors, state, target, size_t(j)));
        sequence.bits.push_back(uint8_t(target));
        const long index = long(sequence.bits.size()) - 1;
        for (int m = 0; m < sequence.later; ++m) {
            const double a = size_t(m) < cursors.ahead.size() ? cursors.ahead[size_t(m)] : 0;
            sequence.bits.push_back(uint8_t(target ? a < 0 : a > 0));
        }
        return index;
    };

    // each target's index modulo 4 is its window, because the lane's bits start on a word boundary
    sequence.one_pad = ((worst.one_window - history) % 4 + 4) % 4;
    sequence.one_index = place(one, worst.one_state, true, sequence.one_pad);
    sequence.zero_pad =
        int(((worst.zero_window - (sequence.one_index + 1 + sequence.later + history)) % 4 + 4) % 4);
    sequence.zero_index = place(zero, worst.zero_state, false, sequence.zero_pad);

    sequence.one = sample_on(one, sequence.bits, sequence.one_index);
    sequence.zero = sample_on(zero, sequence.bits, sequence.zero_index);
    sequence.one_later = later_part(one, sequence.bits, sequence.one_index);
    sequence.zero_later = later_part(zero, sequence.bits, sequence.zero_index);
    return sequence;
}

}  // namespace model
