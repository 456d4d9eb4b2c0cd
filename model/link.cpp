#include "link.hpp"

#include <algorithm>
#include <array>
#include <cmath>

namespace model {

namespace {

const double pi = 3.14159265358979323846;

// increasing f(v) - g(v) crossing on [0, top] by bisection
template <typename Function>
double crossing(Function difference, double top)
{
    double low = 0, high = top;
    if (difference(low) >= 0)
        return low;
    if (difference(high) <= 0)
        return high;
    for (int i = 0; i < 60; ++i) {
        double mid = 0.5 * (low + high);
        (difference(mid) < 0 ? low : high) = mid;
    }
    return 0.5 * (low + high);
}

}  // namespace

Pulse::Pulse(const PulseTable& table)
    : ui_s(table.ui_s), first(table.start), step(table.step), zeros_level(table.volts.front())
{
    values.reserve(table.volts.size());
    double highest = 0;
    for (size_t i = 0; i < table.volts.size(); ++i) {
        double h = 0.5 * (table.volts[i] - zeros_level);
        values.push_back(h);
        if (h > highest) {
            highest = h;
            peak = first + step * double(i);
        }
    }
    if (!(highest > 0))
        throw Failure(table.path + ": pulse response never rises above its first value");
    if (!(ui_s > 0 && step > 0 && step <= ui_s / 4))
        throw Failure(table.path + ": the time step must be positive and at most a quarter UI");
}

double Pulse::at(double time) const
{
    double position = (time - first) / step;
    if (position < 0 || position > double(values.size() - 1))
        return 0;
    size_t lower = std::min(size_t(position), values.size() - 2);
    double share = position - double(lower);
    return values[lower] + share * (values[lower + 1] - values[lower]);
}

double Pulse::slope(double time) const
{
    return (at(time + 0.5 * step) - at(time - 0.5 * step)) / step;
}

Taps taps_at(const Pulse& pulse, double cursor_time, int pre, int length)
{
    Taps taps;
    taps.cursor_time = cursor_time;
    taps.pre = pre;
    const double ui_s = pulse.ui();
    for (int i = 0; i < length; ++i) {
        double time = cursor_time + (i - pre) * ui_s;
        taps.values.push_back(pulse.at(time));
        taps.slopes.push_back(pulse.slope(time));
    }

    // every symbol at zero: the all-zeros level plus the sum of every sample of h
    double sum = 0;
    long before = long(std::floor((cursor_time - pulse.start()) / ui_s));
    long after = long(std::floor((pulse.stop() - cursor_time) / ui_s));
    for (long j = -before; j <= after; ++j)
        sum += pulse.at(cursor_time + j * ui_s);
    taps.offset = pulse.zeros() + sum;
    return taps;
}

// the span where |h| exceeds 1e-5 of its peak, the same for every phase
Taps taps_at(const Pulse& pulse, double cursor_time)
{
    double peak = pulse.at(pulse.peak_time());
    double first = pulse.stop(), last = pulse.start();
    for (double t = pulse.start(); t <= pulse.stop(); t += pulse.resolution())
        if (std::abs(pulse.at(t)) > 1e-5 * peak) {
            first = std::min(first, t);
            last = std::max(last, t);
        }
    int pre = int(std::ceil((pulse.peak_time() - first) / pulse.ui())) + 1;
    int post = int(std::ceil((last - pulse.peak_time()) / pulse.ui())) + 1;
    return taps_at(pulse, cursor_time, pre, pre + post + 1);
}

double symbol(int main, int post, int code)
{
    return ((units - code) * (2 * main - 1) - code * (2 * post - 1)) / double(units);
}

Taps with_post(const Taps& taps, int code)
{
    if (code < 0 || code > max_post_code)
        throw Failure("post code " + std::to_string(code) + " outside 0 to 23");
    Taps out = taps;
    const double main = double(units - code) / units, post = double(code) / units;
    out.values.assign(taps.values.size() + 1, 0);
    out.slopes.assign(taps.values.size() + 1, 0);
    for (size_t i = 0; i < out.values.size(); ++i) {
        double now = i < taps.values.size() ? taps.values[i] : 0;
        double before = i > 0 ? taps.values[i - 1] : 0;
        out.values[i] = main * now - post * before;
        double now_slope = i < taps.slopes.size() ? taps.slopes[i] : 0;
        double before_slope = i > 0 ? taps.slopes[i - 1] : 0;
        out.slopes[i] = main * now_slope - post * before_slope;
    }
    return out;
}

double peak_distortion_eye(const Taps& taps)
{
    double distortion = 0;
    for (size_t i = 0; i < taps.values.size(); ++i)
        if (int(i) != taps.pre)
            distortion += std::abs(taps.values[i]);
    return 2 * (taps.cursor() - distortion);
}

Phase best_phase(const Pulse& pulse, int code)
{
    Taps shape = taps_at(pulse, pulse.peak_time());
    Phase best{pulse.peak_time(), -1e9};
    const int reach = int(std::floor(0.5 * pulse.ui() / pulse.resolution()));
    for (int i = -reach; i <= reach; ++i) {
        double time = pulse.peak_time() + i * pulse.resolution();
        double eye = peak_distortion_eye(with_post(taps_at(pulse, time, shape.pre, int(shape.values.size())), code));
        if (eye > best.eye)
            best = {time, eye};
    }
    return best;
}

Sweep sweep_post_codes(const Pulse& pulse)
{
    Sweep sweep;
    for (int code = 0; code <= max_post_code; ++code) {
        sweep.eye[code] = best_phase(pulse, code).eye;
        if (sweep.eye[code] > sweep.eye[sweep.best_code])
            sweep.best_code = code;
    }
    return sweep;
}

int best_code_at(const Pulse& pulse, double cursor_time)
{
    const Taps taps = taps_at(pulse, cursor_time);
    int best = 0;
    double widest = -1e9;
    for (int code = 0; code <= max_post_code; ++code) {
        double eye = peak_distortion_eye(with_post(taps, code));
        if (eye > widest) {
            widest = eye;
            best = code;
        }
    }
    return best;
}

// Box-Muller on the fully specified mt19937_64, so that a seed gives the same run everywhere
double gaussian(std::mt19937_64& generator)
{
    const double scale = 1.0 / 9007199254740992.0;
    double u1 = (double(generator() >> 11) + 0.5) * scale;
    double u2 = (double(generator() >> 11) + 0.5) * scale;
    return std::sqrt(-2 * std::log(u1)) * std::cos(2 * pi * u2);
}

// ln Q(x), with the asymptotic series where erfc underflows
double log_q(double x)
{
    if (x < 30)
        return std::log(0.5 * std::erfc(x / std::sqrt(2.0)));
    double inverse = 1 / (x * x);
    return -0.5 * x * x - std::log(x * std::sqrt(2 * pi)) + std::log(1 - inverse + 3 * inverse * inverse);
}

// zero-order hold over one UI, exp of the augmented matrix by its series
Supply::Supply(double vs_volts, double cscale, double amps, double ui_s) : vs(vs_volts), start_amps(amps)
{
    const double capacitance = bypass * cscale;
    const double a[3][3] = {{-resistance / inductance, -1 / inductance, 0},
                            {1 / capacitance, 0, -1 / capacitance},
                            {0, 0, 0}};
    double sum[3][3] = {{1, 0, 0}, {0, 1, 0}, {0, 0, 1}};
    double term[3][3] = {{1, 0, 0}, {0, 1, 0}, {0, 0, 1}};
    for (int n = 1; n < 40; ++n) {
        double next[3][3] = {};
        for (int r = 0; r < 3; ++r)
            for (int c = 0; c < 3; ++c)
                for (int k = 0; k < 3; ++k)
                    next[r][c] += term[r][k] * a[k][c] * ui_s / n;
        for (int r = 0; r < 3; ++r)
            for (int c = 0; c < 3; ++c) {
                term[r][c] = next[r][c];
                sum[r][c] += next[r][c];
            }
    }
    for (int r = 0; r < 2; ++r) {
        for (int c = 0; c < 2; ++c)
            transition[r][c] = sum[r][c];
        input[r] = sum[r][2];
    }
}

void Supply::step(double amps)
{
    double load = amps - start_amps;
    std::array<double, 2> next{};
    for (int r = 0; r < 2; ++r)
        next[r] = transition[r][0] * state[0] + transition[r][1] * state[1] + input[r] * load;
    state = next;
}

Driver::Driver(const Tables& tables_in) : tables(tables_in) {}

// P pad pulled up at pu_code, N pad pulled down at pd_code, 100 ohm between them
double Driver::swing(int pu_code, int pd_code)
{
    auto key = std::make_pair(pu_code, pd_code);
    auto found = swings.find(key);
    if (found != swings.end())
        return found->second;

    const double vs = tables.setup.vs;
    auto pulldown_at = [&](double amps) {
        return crossing([&](double v) { return units * tables.pulldown.current(pd_code, false, v) - amps; }, vs);
    };
    auto residual = [&](double vp) {
        double amps = units * tables.pullup.current(pu_code, false, vp);
        return vp - pulldown_at(amps) - 100 * amps;
    };
    double vp = crossing(residual, vs);
    double amps = units * tables.pullup.current(pu_code, false, vp);
    double value = 2 * (vp - pulldown_at(amps));
    swings[key] = value;
    return value;
}

double Driver::swing_ratio(int pu_code, int pd_code)
{
    return swing(pu_code, pd_code) / swing(tables.setup.pu_code, tables.setup.pd_code);
}

namespace {

double mean_current(const VsCurrent& table, int code)
{
    double sum = 0;
    for (double amps : table.amps[code])
        sum += amps;
    return sum / 8;
}

}  // namespace

Link::Link(const Tables& tables_in, const std::string& channel, const Noise& noise_in, int start_code)
    : tables(tables_in),
      far(tables_in.steps, tables_in.channel(channel), tables_in.ui_s),
      response(tables_in.pulse(channel)),
      noise(noise_in),
      driver(tables_in),
      supply(tables_in.setup.vs, tables_in.setup.cscale, mean_current(tables_in.vs_current, start_code),
             response.ui()),
      generator(noise_in.seed)
{
    Taps shape = taps_at(response, response.peak_time());
    pre = shape.pre + 1;
    length = int(shape.values.size()) + 2;
    history.assign(2 * length, 0);
    size_t ring = 8;
    while (ring < size_t(pre) + 8)
        ring *= 2;
    main_bits.assign(ring, 0);
    amplitudes.assign(ring, 0);
}

const Taps& Link::taps_for(int code)
{
    auto found = taps.find(code);
    if (found != taps.end())
        return found->second;
    const double time = phase_held ? response.peak_time() + held_phase_ui * response.ui()
                                   : best_phase(response, code).cursor_time;
    Taps phase = taps_at(response, time, pre, length);
    return taps.emplace(code, phase).first->second;
}

void Link::hold_phase(double ui_from_peak)
{
    if (!(std::abs(ui_from_peak) <= 0.5))
        throw Failure("the slicer's phase must lie within half a UI of the pulse's peak");
    phase_held = true;
    held_phase_ui = ui_from_peak;
    taps.clear();
    edges.clear();
}

void Link::cut(double slicer_offset_v)
{
    if (!std::isfinite(slicer_offset_v))
        throw Failure("the slicer's offset must be a number");
    open = true;
    open_offset_v = slicer_offset_v;
}

// the edges' corrections at the slicer's phase of the code, for each serialiser window
const std::array<EdgeCursors, 4>& Link::edges_for(int code)
{
    auto found = edges.find(code);
    if (found != edges.end())
        return found->second;
    const double time = taps_for(code).cursor_time;
    std::array<EdgeCursors, 4> windows;
    for (int window = 0; window < 4; ++window)
        windows[size_t(window)] = edge_cursors(far, tables.edges, code, time, window);
    return edges.emplace(code, windows).first->second;
}

// one UI leaves the driver, and the far-end sample of the UI sent `pre` UIs earlier is taken
void Link::send(int main, int post, int code, int pu_code, int pd_code, bool idle, double level)
{
    if (code < 0 || code > max_post_code)
        throw Failure("post code " + std::to_string(code) + " outside 0 to 23");
    bits[0] = bits[1];
    bits[1] = bits[2];
    bits[2] = main;

    double ratio = idle ? 0 : driver.swing_ratio(pu_code, pd_code);
    double amplitude = ratio * (1 + supply.deviation() / tables.setup.vs);
    double a = amplitude * symbol(main, post, code);
    newest = (newest + 1) % length;
    history[newest] = history[newest + length] = a;
    const size_t mask = main_bits.size() - 1;
    main_bits[size_t(count) & mask] = uint8_t(main);
    amplitudes[size_t(count) & mask] = amplitude;
    if (record) {
        if (sent_symbols.empty())
            record_start = count;
        sent_symbols.push_back(a);
        sent_bits.push_back(uint8_t(main));
        sent_amplitudes.push_back(amplitude);
    }

    int pattern = bits[0] * 4 + bits[1] * 2 + bits[2];
    supply.step(ratio * tables.vs_current.amps[code][pattern]);
    if (count == ripple_from)
        ripple_low = ripple_high = supply.deviation();
    if (count > ripple_from) {
        ripple_low = std::min(ripple_low, supply.deviation());
        ripple_high = std::max(ripple_high, supply.deviation());
    }

    long index = count++ - pre;
    if (index < 0)
        return;

    // the slicer stays at the phase of the code in use
    const Taps& phase = taps_for(code);
    const double* window = &history[newest + length];
    double jitter = noise.jitter_s * gaussian(generator);
    double y = phase.offset;
    for (int i = 0; i < length; ++i)
        y += (phase.values[i] + jitter * phase.slopes[i]) * window[-i];

    // the sampled bit's window is its place in the logic's words, which start with the first bit
    const EdgeCursors& edge = edges_for(code)[size_t(index % 4)];
    uint8_t last_five[5];
    for (int age = 0; age < 5; ++age)
        last_five[age] = index >= age ? main_bits[size_t(index - age) & mask] : 0;
    const int state = edge_state(last_five);
    y += amplitudes[size_t(index) & mask] * (edge.recent[state] + jitter * edge.recent_slope[state]);
    if (open)
        y = open_offset_v;
    y += noise.sigma_v * gaussian(generator);

    Sample sample;
    sample.index = index;
    sample.y = y;
    sample.bit = y > 0;
    sample.error = y > level * (sample.bit ? 1 : -1);
    samples.push_back(sample);
}

EdgeRun Link::recorded_edges(int code) const
{
    if (sent_amplitudes.size() != sent_bits.size())
        throw Failure("the recorded amplitudes and bits differ in length");
    EdgeRun run;
    run.steps = &far;
    run.table = &tables.edges;
    run.code = code;
    run.first_window = int(record_start % 4);
    run.amplitudes = sent_amplitudes;
    return run;
}

// y_m for m from first to last, each from the symbols around it
std::vector<double> samples_at(const Taps& taps, const std::vector<double>& symbols, long first, long last,
                               bool slopes, const EdgeRun* edges, const std::vector<uint8_t>* bits)
{
    const long length = long(taps.values.size());
    if (first - (length - 1 - taps.pre) < 0 || last + taps.pre >= long(symbols.size()) || last < first)
        throw Failure("samples asked outside the recorded symbols");
    const std::vector<double>& c = slopes ? taps.slopes : taps.values;
    std::vector<double> y(last - first + 1, slopes ? 0 : taps.offset);
    for (long i = 0; i < length; ++i) {
        const double tap = c[i];
        const double* a = symbols.data() + first + taps.pre - i;
        for (size_t m = 0; m < y.size(); ++m)
            y[m] += tap * a[m];
    }
    if (!edges)
        return y;

    // each bit's own edges, the bits before the record taken as zeros
    if (!bits || bits->size() != symbols.size() || edges->amplitudes.size() != symbols.size() || !edges->steps ||
        !edges->table)
        throw Failure("edge corrections asked without the recorded bits, amplitudes or tables");
    std::array<EdgeCursors, 4> windows;
    for (int window = 0; window < 4; ++window)
        windows[size_t(window)] = edge_cursors(*edges->steps, *edges->table, edges->code, taps.cursor_time, window);
    for (size_t m = 0; m < y.size(); ++m) {
        const long n = first + long(m);
        uint8_t last_five[5];
        for (int age = 0; age < 5; ++age)
            last_five[age] = n >= age ? (*bits)[size_t(n - age)] : 0;
        const EdgeCursors& own = windows[size_t((n + edges->first_window) % 4)];
        const int state = edge_state(last_five);
        y[m] += edges->amplitudes[size_t(n)] * (slopes ? own.recent_slope[state] : own.recent[state]);
    }
    return y;
}

// lowest one less highest zero; y[0] is the sample of bit `first`
double eye_height(const std::vector<double>& y, const std::vector<uint8_t>& bits, long first)
{
    double lowest_one = 1e9, highest_zero = -1e9;
    for (size_t m = 0; m < y.size(); ++m) {
        if (bits[first + m])
            lowest_one = std::min(lowest_one, y[m]);
        else
            highest_zero = std::max(highest_zero, y[m]);
    }
    if (lowest_one > 1e8 || highest_zero < -1e8)
        throw Failure("eye needs both ones and zeros among the compared bits");
    return lowest_one - highest_zero;
}

RunSpan run_span(const Pulse& pulse, size_t symbols, long lead_in)
{
    Taps shape = taps_at(pulse, pulse.peak_time());
    RunSpan span;
    span.pre = shape.pre + 1;
    span.length = int(shape.values.size()) + 2;
    span.first = std::max(lead_in, long(span.length));
    span.last = long(symbols) - span.pre - 1;
    if (span.last - span.first < 1000)
        throw Failure("run too short for its eye: " + std::to_string(symbols) + " bits");
    return span;
}

double estimate_log10_ber(const std::vector<double>& y, const std::vector<double>& dy,
                          const std::vector<uint8_t>& bits, long first, const Noise& noise)
{
    if (y.empty() || dy.size() != y.size() || first < 0 || first + y.size() > bits.size())
        throw Failure("error-rate estimate asked outside the recorded bits");

    // summed in the log domain, because the terms underflow a double far inside the eye
    double largest = -1e300;
    std::vector<double> logs(y.size());
    for (size_t m = 0; m < y.size(); ++m) {
        double margin = bits[first + m] ? y[m] : -y[m];
        double sigma = std::sqrt(noise.sigma_v * noise.sigma_v + noise.jitter_s * noise.jitter_s * dy[m] * dy[m]);
        logs[m] = log_q(margin / sigma);
        largest = std::max(largest, logs[m]);
    }
    double sum = 0;
    for (double value : logs)
        sum += std::exp(value - largest);
    return (largest + std::log(sum / double(y.size()))) / std::log(10.0);
}

RunEye analyse_run(const Pulse& pulse, double cursor_time, const std::vector<double>& symbols,
                   const std::vector<uint8_t>& bits, long lead_in, const Noise& noise, const EdgeRun* edges)
{
    const RunSpan span = run_span(pulse, symbols.size(), lead_in);
    const long first = span.first, last = span.last;

    auto height_at = [&](double time) {
        return eye_height(
            samples_at(taps_at(pulse, time, span.pre, span.length), symbols, first, last, false, edges, &bits), bits,
            first);
    };

    const double ui_s = pulse.ui();
    RunEye eye;
    eye.bits = last - first + 1;
    eye.cursor_time = cursor_time;
    Taps taps = taps_at(pulse, cursor_time, span.pre, span.length);
    std::vector<double> y = samples_at(taps, symbols, first, last, false, edges, &bits);
    std::vector<double> dy = samples_at(taps, symbols, first, last, true, edges, &bits);
    eye.height = eye_height(y, bits, first);

    // each edge of the eye: out in 4 ps steps while open, then bisection to 0.25 ps
    if (eye.height > 0) {
        double width = 0;
        for (int side : {-1, 1}) {
            double open = 0, shut = -1;
            for (double reach = 4e-12; reach <= ui_s; reach += 4e-12) {
                if (height_at(cursor_time + side * reach) <= 0) {
                    shut = reach;
                    break;
                }
                open = reach;
            }
            if (shut < 0) {
                width += open;
                continue;
            }
            while (shut - open > 0.25e-12) {
                double mid = 0.5 * (open + shut);
                (height_at(cursor_time + side * mid) > 0 ? open : shut) = mid;
            }
            width += open;
        }
        eye.width_ui = std::min(1.0, width / ui_s);
    }

    eye.log10_ber = estimate_log10_ber(y, dy, bits, first, noise);
    return eye;
}

Bathtub bathtub(const Pulse& pulse, double cursor_time, const std::vector<double>& symbols,
                const std::vector<uint8_t>& bits, long lead_in, const Noise& noise, int steps, const EdgeRun* edges)
{
    if (steps < 2 || steps % 2 != 0)
        throw Failure("a bathtub needs an even number of steps, so that the slicer's phase is one of them");
    const RunSpan span = run_span(pulse, symbols.size(), lead_in);
    Bathtub tub;
    for (int k = 0; k <= steps; ++k) {
        const double phase = double(2 * k - steps) / (2 * steps);
        Taps taps = taps_at(pulse, cursor_time + phase * pulse.ui(), span.pre, span.length);
        std::vector<double> y = samples_at(taps, symbols, span.first, span.last, false, edges, &bits);
        std::vector<double> dy = samples_at(taps, symbols, span.first, span.last, true, edges, &bits);
        tub.phase_ui.push_back(phase);
        tub.log10_ber.push_back(estimate_log10_ber(y, dy, bits, span.first, noise));
    }
    return tub;
}

double bathtub_width_ui(const Bathtub& tub, double target)
{
    const auto& phase = tub.phase_ui;
    const auto& value = tub.log10_ber;
    if (phase.size() < 2 || value.size() != phase.size())
        throw Failure("a bathtub needs at least two phases");
    size_t lowest = 0;
    for (size_t k = 1; k < value.size(); ++k)
        if (value[k] < value[lowest])
            lowest = k;
    if (!(value[lowest] < target))
        return 0;

    // outward from the lowest point to the first phase at or above the target; an edge that
    // stays below it ends at the last phase swept
    auto edge = [&](int direction) {
        long k = long(lowest);
        while (true) {
            long next = k + direction;
            if (next < 0 || next >= long(value.size()))
                return phase[k];
            if (value[next] >= target) {
                double share = (target - value[k]) / (value[next] - value[k]);
                return phase[k] + share * (phase[next] - phase[k]);
            }
            k = next;
        }
    };
    return edge(1) - edge(-1);
}

ReplicaBench::ReplicaBench(const Tables& tables, uint64_t seed)
    : replica(tables.replica), comparator(tables.comparator), vs(tables.setup.vs), generator(seed)
{
}

double ReplicaBench::node(const ReplicaInputs& in) const
{
    if (!in.enable)
        return 0;
    if (!in.pulldown)
        return crossing([&](double v) { return v / replica.r_ext - replica.pu1.current(in.pu_code, in.pu_half, v); },
                        vs);
    return crossing(
        [&](double v) { return replica.pd.current(in.pd_code, in.pd_half, v) - replica.pu2.current(in.pu_code, false, v); },
        vs);
}

int ReplicaBench::decide(const ReplicaInputs& in)
{
    double p = interpolate(comparator.volts, in.swap ? comparator.swapped : comparator.direct, difference(in));
    if (p <= 0)
        return 0;
    if (p >= 1)
        return 1;
    return double(generator() >> 11) * (1.0 / 9007199254740992.0) < p;
}

namespace {

// input where a decision curve crosses one half, rising or falling
double half_crossing(const std::vector<double>& volts, const std::vector<double>& p)
{
    for (size_t i = 1; i < volts.size(); ++i)
        if ((p[i - 1] - 0.5) * (p[i] - 0.5) <= 0 && p[i] != p[i - 1])
            return volts[i - 1] + (0.5 - p[i - 1]) / (p[i] - p[i - 1]) * (volts[i] - volts[i - 1]);
    return std::nan("");
}

// half the band between the last input with no ones and the first with all ones
double band(const std::vector<double>& volts, const std::vector<double>& p)
{
    bool rising = p.back() > p.front();
    double low = volts.front(), high = volts.back();
    for (size_t i = 0; i < volts.size(); ++i) {
        double share = rising ? p[i] : 1 - p[i];
        if (share <= 0)
            low = std::max(low, volts[i]);
        if (share >= 1)
            high = std::min(high, volts[i]);
    }
    return 0.5 * std::max(0.0, high - low);
}

}  // namespace

// offset referred to the plus input: half the distance between the two thresholds
double ReplicaBench::offset() const
{
    return 0.5 * (half_crossing(comparator.volts, comparator.swapped) - half_crossing(comparator.volts, comparator.direct));
}

double ReplicaBench::resolution() const
{
    return std::max(band(comparator.volts, comparator.direct), band(comparator.volts, comparator.swapped));
}

}  // namespace model
