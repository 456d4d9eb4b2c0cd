#include "serwave.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <iterator>
#include <limits>
#include <sstream>
#include <stdexcept>

namespace serwave {

namespace {

constexpr double pi = 3.14159265358979323846;

std::runtime_error fail(const std::string& message) { return std::runtime_error(message); }

double circular_mean(const std::vector<double>& fractions) {
    double x = 0, y = 0;
    for (double f : fractions) {
        x += std::cos(2 * pi * f);
        y += std::sin(2 * pi * f);
    }
    if (std::hypot(x, y) < 1e-9 * fractions.size()) throw fail("crossing phases spread evenly, no mean");
    double mean = std::atan2(y, x) / (2 * pi);
    return mean < 0 ? mean + 1 : mean;
}

// index of the last entry not after t, or -1
long last_not_after(const std::vector<double>& sorted, double t) {
    auto it = std::upper_bound(sorted.begin(), sorted.end(), t);
    return static_cast<long>(it - sorted.begin()) - 1;
}

}  // namespace

const std::vector<double>& Wave::column(const std::string& name) const {
    for (size_t i = 0; i < names.size(); ++i)
        if (names[i] == name) return columns[i];
    throw fail("no column " + name + " in the waveform");
}

double Wave::at(const std::vector<double>& values, double t) const {
    if (t < time.front() || t > time.back()) throw fail("time outside the waveform");
    auto it = std::lower_bound(time.begin(), time.end(), t);
    size_t j = static_cast<size_t>(it - time.begin());
    if (j == 0) return values[0];
    double t0 = time[j - 1], t1 = time[j];
    if (t1 == t0) return values[j];
    return values[j - 1] + (values[j] - values[j - 1]) * (t - t0) / (t1 - t0);
}

Wave read_wave(std::istream& in, const std::string& source) {
    Wave wave;
    std::string line;
    if (!std::getline(in, line)) throw fail(source + ": empty waveform");
    std::istringstream header(line);
    std::vector<std::string> names{std::istream_iterator<std::string>(header), {}};
    if (names.size() < 2 || names[0] != "time") throw fail(source + ": header must start with time and name a vector");
    wave.names.assign(names.begin() + 1, names.end());
    wave.columns.resize(wave.names.size());

    long number = 1;
    while (std::getline(in, line)) {
        ++number;
        if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
        std::istringstream row(line);
        std::vector<double> values;
        std::string token;
        while (row >> token) {
            char* end = nullptr;
            double value = std::strtod(token.c_str(), &end);
            if (end == token.c_str() || *end != '\0' || !std::isfinite(value))
                throw fail(source + ":" + std::to_string(number) + ": not a number: " + token);
            values.push_back(value);
        }
        if (values.size() != names.size())
            throw fail(source + ":" + std::to_string(number) + ": expected " + std::to_string(names.size()) +
                       " values, found " + std::to_string(values.size()));
        if (!wave.time.empty() && values[0] < wave.time.back())
            throw fail(source + ":" + std::to_string(number) + ": time goes backwards");
        wave.time.push_back(values[0]);
        for (size_t i = 1; i < values.size(); ++i) wave.columns[i - 1].push_back(values[i]);
    }
    if (wave.time.size() < 2) throw fail(source + ": fewer than two time points");
    return wave;
}

Wave read_wave_file(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw fail("cannot open " + path);
    return read_wave(in, path);
}

std::vector<Crossing> crossings(const Wave& wave, const std::vector<double>& values, double threshold,
                                double from) {
    std::vector<Crossing> out;
    for (size_t j = 1; j < wave.time.size(); ++j) {
        double a = values[j - 1] - threshold, b = values[j] - threshold;
        bool up = a < 0 && b >= 0, down = a >= 0 && b < 0;
        if (!up && !down) continue;
        double t = wave.time[j - 1] + (wave.time[j] - wave.time[j - 1]) * a / (a - b);
        if (t > from) out.push_back({t, up});
    }
    return out;
}

BitResult check_bits(const Wave& wave, const std::string& clock, const std::string& pos,
                     const std::string& neg, double from, const std::string& pattern, double vdd) {
    if (pattern.size() < 3) throw fail("pattern shorter than three bits");
    for (char c : pattern)
        if (c != '0' && c != '1') throw fail("pattern may hold only 0 and 1");
    const auto& p = wave.column(pos);
    const auto& n = wave.column(neg);

    std::vector<double> edges;
    for (const auto& c : crossings(wave, wave.column(clock), vdd / 2, from))
        if (c.rising) edges.push_back(c.time);
    const size_t count = pattern.size();
    const size_t groups = (count + 3) / 4;
    if (edges.size() < groups + 1)
        throw fail("waveform ends before the last bit: " + std::to_string(edges.size()) + " clock rises for " +
                   std::to_string(count) + " bits");

    std::vector<double> open(count + 1), width(count + 1);
    for (size_t u = 0; u <= count; ++u) {
        size_t g = u / 4;
        width[u] = (edges[g + 1] - edges[g]) / 4;
        open[u] = edges[g] + (u % 4) * width[u];
    }

    std::vector<double> diff(wave.time.size());
    for (size_t j = 0; j < diff.size(); ++j) diff[j] = p[j] - n[j];
    std::vector<double> phases;
    for (const auto& c : crossings(wave, diff, 0, open[0])) {
        if (c.time >= open[count]) break;
        long u = last_not_after(open, c.time);
        phases.push_back((c.time - open[u]) / width[u]);
    }
    if (phases.empty()) throw fail("the output never changes");

    BitResult result;
    result.first_open = open[0];
    result.bits = static_cast<int>(count);
    result.sample_phase_ui = circular_mean(phases);
    result.eye_min = std::numeric_limits<double>::infinity();
    result.pulse_reach = std::numeric_limits<double>::infinity();
    for (size_t u = 0; u < count; ++u) {
        double sample = open[u] + (result.sample_phase_ui + 0.5) * width[u];
        if (sample > wave.time.back()) throw fail("waveform ends before the last bit");
        double v = wave.at(diff, sample);
        bool bit = pattern[u] == '1';
        if ((v > 0) != bit) ++result.errors;
        result.eye_min = std::min(result.eye_min, bit ? v : -v);

        bool isolated = u > 0 && u + 1 < count && pattern[u - 1] != pattern[u] && pattern[u + 1] != pattern[u];
        if (!isolated) continue;
        double start = open[u] + result.sample_phase_ui * width[u], stop = start + width[u];
        double high_p = -1e9, low_p = 1e9, high_n = -1e9, low_n = 1e9;
        for (size_t j = 0; j < wave.time.size(); ++j) {
            if (wave.time[j] < start || wave.time[j] > stop) continue;
            high_p = std::max(high_p, p[j]);
            low_p = std::min(low_p, p[j]);
            high_n = std::max(high_n, n[j]);
            low_n = std::min(low_n, n[j]);
        }
        double reach = bit ? std::min(high_p / vdd, 1 - low_n / vdd) : std::min(1 - low_p / vdd, high_n / vdd);
        result.pulse_reach = std::min(result.pulse_reach, reach);
    }
    if (std::isinf(result.pulse_reach)) throw fail("pattern has no isolated bit");
    return result;
}

MarginResult window_margins(const Wave& wave, const std::vector<Condition>& window,
                            const std::vector<std::string>& streams, double from, double vdd) {
    if (window.empty() || streams.empty()) throw fail("a window needs conditions and streams");
    std::vector<const std::vector<double>*> values;
    std::vector<double> events;
    for (const auto& c : window) {
        values.push_back(&wave.column(c.name));
        for (const auto& x : crossings(wave, *values.back(), vdd / 2, from)) events.push_back(x.time);
    }
    std::sort(events.begin(), events.end());

    auto open_at = [&](double t) {
        for (size_t i = 0; i < window.size(); ++i)
            if ((wave.at(*values[i], t) > vdd / 2) != window[i].high) return false;
        return true;
    };

    // windows that open and close inside the record
    std::vector<std::pair<double, double>> spans;
    double opened = -1;
    for (size_t i = 0; i + 1 < events.size(); ++i) {
        bool now = open_at((events[i] + events[i + 1]) / 2);
        bool before = i > 0 && open_at((events[i - 1] + events[i]) / 2);
        if (now && !before && i > 0) opened = events[i];
        if (!now && before && opened >= 0) {
            spans.push_back({opened, events[i]});
            opened = -1;
        }
    }
    if (spans.empty()) throw fail("no complete window after the start time");

    std::vector<double> changes;
    for (const auto& s : streams)
        for (const auto& x : crossings(wave, wave.column(s), vdd / 2, from)) changes.push_back(x.time);
    std::sort(changes.begin(), changes.end());
    if (changes.empty()) throw fail("the streams never change");

    MarginResult result;
    result.setup = result.hold = std::numeric_limits<double>::infinity();
    for (const auto& [a, b] : spans) {
        double middle = (a + b) / 2;
        long last = last_not_after(changes, middle);
        if (last >= 0) result.setup = std::min(result.setup, a - changes[last]);
        if (last + 1 < static_cast<long>(changes.size())) result.hold = std::min(result.hold, changes[last + 1] - b);
        ++result.windows;
    }
    if (std::isinf(result.setup) || std::isinf(result.hold)) throw fail("no stream change on one side of the windows");
    return result;
}

DelayResult clock_to_out(const Wave& wave, const std::string& clock, const std::vector<std::string>& signals,
                         double from, double vdd) {
    std::vector<double> edges;
    for (const auto& c : crossings(wave, wave.column(clock), vdd / 2, from)) edges.push_back(c.time);
    if (edges.empty()) throw fail("clock " + clock + " never crosses half supply");

    DelayResult result;
    result.min = std::numeric_limits<double>::infinity();
    result.max = -std::numeric_limits<double>::infinity();
    for (const auto& s : signals) {
        for (const auto& c : crossings(wave, wave.column(s), vdd / 2, edges.front())) {
            long k = last_not_after(edges, c.time);
            double d = c.time - edges[k];
            result.min = std::min(result.min, d);
            result.max = std::max(result.max, d);
            ++result.edges;
        }
    }
    if (result.edges == 0) throw fail("no signal edge after the first clock edge");
    return result;
}

SkewResult phase_error(const Wave& wave, const std::vector<Pair>& pairs, double from, double vdd) {
    if (pairs.empty()) throw fail("no clock pair");
    std::vector<double> means;
    for (const auto& pair : pairs) {
        auto in = crossings(wave, wave.column(pair.input), vdd / 2, from);
        auto out = crossings(wave, wave.column(pair.output), vdd / 2, from);
        for (bool rising : {true, false}) {
            double sum = 0;
            int count = 0;
            size_t k = 0;
            for (const auto& c : in) {
                if (c.rising != rising) continue;
                while (k < out.size() && (out[k].time < c.time || out[k].rising != (rising != pair.inverted))) ++k;
                if (k == out.size()) break;
                sum += out[k].time - c.time;
                ++count;
            }
            if (count == 0) throw fail("no edge of " + pair.output + " follows " + pair.input);
            means.push_back(sum / count);
        }
    }
    SkewResult result;
    for (double m : means) result.mean_delay += m / means.size();
    for (double m : means) result.phase_error = std::max(result.phase_error, std::fabs(m - result.mean_delay));
    return result;
}

EdgeResult edge_times(const Wave& wave, const std::vector<std::string>& signals, double from, double vdd) {
    if (signals.empty()) throw fail("no signal for the edge times");
    EdgeResult result;
    for (const auto& s : signals) {
        const auto& v = wave.column(s);
        auto low = crossings(wave, v, 0.1 * vdd, from);
        auto middle = crossings(wave, v, 0.5 * vdd, from);
        auto high = crossings(wave, v, 0.9 * vdd, from);
        for (size_t k = 0; k < middle.size(); ++k) {
            const auto& c = middle[k];
            const auto& start = c.rising ? low : high;
            const auto& stop = c.rising ? high : low;
            double limit = k + 1 < middle.size() ? middle[k + 1].time : wave.time.back();

            // the start level crossed in this direction before the half-supply crossing
            const Crossing* begin = nullptr;
            for (const auto& x : start)
                if (x.time <= c.time && x.rising == c.rising) begin = &x;
            const Crossing* end = nullptr;
            for (const auto& x : stop)
                if (x.time >= c.time && x.rising == c.rising) {
                    end = &x;
                    break;
                }
            // an edge cut by the start of the record or still moving at its end is left out
            if (!begin || (k > 0 && begin->time < middle[k - 1].time)) continue;
            if (!end || end->time > limit) {
                if (k + 1 < middle.size()) ++result.runts;
                continue;
            }
            double t = end->time - begin->time;
            if (c.rising) {
                result.rise = std::max(result.rise, t);
                ++result.rising;
            } else {
                result.fall = std::max(result.fall, t);
                ++result.falling;
            }
        }
    }
    if (result.rising == 0 || result.falling == 0) throw fail("no complete rising and falling edge");
    return result;
}

double duty_distortion(const Wave& wave, const std::vector<std::string>& signals, double from, double ui,
                       double vdd) {
    if (signals.empty()) throw fail("no signal for the duty distortion");
    if (!(ui > 0)) throw fail("the unit interval must be positive");
    double worst = 0;
    bool first = true;
    for (const auto& s : signals) {
        std::vector<double> rising, falling;
        for (const auto& c : crossings(wave, wave.column(s), vdd / 2, from)) {
            double fraction = std::fmod(c.time - from, ui) / ui;
            (c.rising ? rising : falling).push_back(fraction);
        }
        if (rising.empty() || falling.empty()) throw fail(s + " has no rising or no falling edge");
        double difference = circular_mean(rising) - circular_mean(falling);
        difference -= std::round(difference);
        if (first || std::fabs(difference) > std::fabs(worst)) worst = difference;
        first = false;
    }
    return worst * ui;
}

double switched_capacitance(const Wave& wave, const std::string& voltage, const std::string& current,
                            double from, double window, double vdd) {
    if (!(window > 0)) throw fail("the charge window must be positive");
    const auto& v = wave.column(voltage);
    const auto& i = wave.column(current);
    double worst = 0;
    int edges = 0;
    for (const auto& c : crossings(wave, v, vdd / 2, from)) {
        double a = c.time - window / 2, b = c.time + window / 2;
        if (a < wave.time.front() || b > wave.time.back()) continue;
        double swing = wave.at(v, b) - wave.at(v, a);
        if (std::fabs(swing) < 0.8 * vdd)
            throw fail(voltage + " swings only " + std::to_string(swing) + " V over the window at " +
                       std::to_string(c.time * 1e12) + " ps");

        // trapezoids over the samples inside, and the interpolated ends
        double charge = 0, t0 = a, i0 = wave.at(i, a);
        for (size_t j = 0; j < wave.time.size(); ++j) {
            if (wave.time[j] <= a) continue;
            if (wave.time[j] >= b) break;
            charge += 0.5 * (i0 + i[j]) * (wave.time[j] - t0);
            t0 = wave.time[j];
            i0 = i[j];
        }
        charge += 0.5 * (i0 + wave.at(i, b)) * (b - t0);
        double capacitance = charge / swing;
        if (!(capacitance > 0))
            throw fail(current + " carries charge against the edge of " + voltage + " (sign or column wrong)");
        worst = std::max(worst, capacitance);
        ++edges;
    }
    if (edges == 0) throw fail("no full edge of " + voltage + " inside the record");
    return worst;
}

double arrival(const Wave& wave, const std::string& clock, const std::vector<std::string>& signals,
               double from, double period, double vdd, bool rising_only) {
    std::vector<double> rises;
    for (const auto& c : crossings(wave, wave.column(clock), vdd / 2, from))
        if (c.rising) rises.push_back(c.time);
    if (rises.empty()) throw fail("clock " + clock + " never rises");
    std::vector<double> fractions;
    for (const auto& s : signals)
        for (const auto& c : crossings(wave, wave.column(s), vdd / 2, rises.front()))
            if (c.rising || !rising_only) fractions.push_back(std::fmod(c.time - rises.front(), period) / period);
    if (fractions.empty()) throw fail("no data edge after the first clock rise");
    double mean = circular_mean(fractions);
    return (mean > 0.5 ? mean - 1 : mean) * period;
}

Placement place_edges(const Wave& wave, const std::string& pos, const std::string& neg, const std::string& pattern,
                      long first, long count, double grid, double ui, double delay_max) {
    for (char c : pattern)
        if (c != '0' && c != '1') throw fail("pattern may hold only 0 and 1");
    if (!(ui > 0)) throw fail("the unit interval must be positive");
    if (!(delay_max > 0)) throw fail("the largest delay must be positive");
    if (first < 16) throw fail("the first measured bit needs the 16 bits before it in the pattern");
    if (count < 1 || first + count > static_cast<long>(pattern.size()))
        throw fail("the measured bits run past the end of the pattern");
    const auto& p = wave.column(pos);
    const auto& n = wave.column(neg);
    std::vector<double> diff(wave.time.size());
    for (size_t j = 0; j < diff.size(); ++j) diff[j] = p[j] - n[j];
    auto all = crossings(wave, diff, 0, -std::numeric_limits<double>::infinity());

    std::vector<long> expected;
    for (long b = first; b < first + count; ++b)
        if (pattern[b] != pattern[b - 1]) expected.push_back(b);
    if (expected.empty()) throw fail("the measured bits hold no transition");

    // delay within one UI from the crossings' mean phase on the grid
    std::vector<double> phases;
    for (const auto& c : all) {
        double x = (c.time - grid) / ui;
        if (x >= first && x <= first + count) phases.push_back(x - std::floor(x));
    }
    if (phases.empty()) throw fail(pos + " - " + neg + " does not cross zero over the measured bits");
    double phase = circular_mean(phases);

    auto place = [&](long bit) { return grid + bit * ui; };
    std::vector<std::vector<Crossing>> fits;
    std::string misses;
    for (double delay = phase * ui; delay <= delay_max; delay += ui) {
        double begin = place(first) + delay - ui / 2, end = place(first + count) + delay - ui / 2;
        std::ostringstream why;
        why << "\n  delay " << delay * 1e12 << " ps: ";
        if (begin < wave.time.front() || end > wave.time.back()) {
            why << "the record does not cover " << begin * 1e12 << " to " << end * 1e12 << " ps";
            misses += why.str();
            continue;
        }
        std::vector<Crossing> inside;
        for (const auto& c : all)
            if (c.time >= begin && c.time < end) inside.push_back(c);
        bool fit = inside.size() == expected.size();
        if (!fit) why << inside.size() << " crossings for " << expected.size() << " transitions";
        for (size_t i = 0; fit && i < inside.size(); ++i) {
            long bit = expected[i];
            bool rising = pattern[bit] == '1';
            if (std::fabs(inside[i].time - (place(bit) + delay)) >= ui / 2 || inside[i].rising != rising) {
                why << (inside[i].rising ? "rising" : "falling") << " crossing at " << inside[i].time * 1e12
                    << " ps where bit " << bit << " expects a " << (rising ? "rising" : "falling") << " edge at "
                    << (place(bit) + delay) * 1e12 << " ps";
                fit = false;
            }
        }
        if (fit)
            fits.push_back(inside);
        else
            misses += why.str();
    }
    if (fits.empty())
        throw fail("the crossings of " + pos + " - " + neg + " do not follow the pattern (bit error or glitch):" + misses);
    if (fits.size() > 1) throw fail("the pattern fits the crossings of " + pos + " - " + neg + " at more than one delay");

    std::vector<PlacedEdge> edges;
    double delay = 0;
    for (size_t i = 0; i < expected.size(); ++i) {
        long bit = expected[i];
        PlacedEdge e;
        e.bit = bit;
        e.window = static_cast<int>(bit % 4);
        e.rising = pattern[bit] == '1';
        for (long back = 16; back >= 0; back -= 4) e.history += pattern[bit - back];
        e.time = fits[0][i].time;
        e.deviation = e.time - place(bit);
        delay += e.deviation / expected.size();
        edges.push_back(e);
    }
    for (auto& e : edges) e.deviation -= delay;
    Placement result = edge_figures(std::move(edges));
    result.delay = delay;
    return result;
}

Placement edge_figures(std::vector<PlacedEdge> edges) {
    if (edges.empty()) throw fail("no edge to measure");
    double sum[4][2] = {}, low[4][2], high[4][2];
    int number[4][2] = {};
    for (const auto& e : edges) {
        if (e.window < 0 || e.window > 3) throw fail("an edge window must be 0 to 3");
        if (e.history.size() != 5) throw fail("an edge history must hold five bits");
        sum[e.window][e.rising] += e.deviation;
        ++number[e.window][e.rising];
    }

    Placement result;
    double mean[4][2], average = 0;
    for (int w = 0; w < 4; ++w) {
        for (int r = 0; r < 2; ++r) {
            if (number[w][r] == 0)
                throw fail("window " + std::to_string(w) + " has no " + (r ? "rising" : "falling") + " edge");
            mean[w][r] = sum[w][r] / number[w][r];
            low[w][r] = std::numeric_limits<double>::infinity();
            high[w][r] = -std::numeric_limits<double>::infinity();
        }
        result.window_offsets[w] = (mean[w][0] + mean[w][1]) / 2;
        average += result.window_offsets[w] / 4;
    }
    for (int w = 0; w < 4; ++w) {
        result.window_offsets[w] -= average;
        if (std::fabs(result.window_offsets[w]) > std::fabs(result.window_offset))
            result.window_offset = result.window_offsets[w];
    }

    // split by direction, and by the stream's bit four UI earlier against the new bit
    double split[2][2] = {}, rising = 0, falling = 0, squares = 0;
    int split_number[2][2] = {}, rises = 0, falls = 0;
    for (auto& e : edges) {
        (e.rising ? rising : falling) += e.deviation;
        ++(e.rising ? rises : falls);
        bool same = e.history[3] == e.history[4];
        split[e.rising][same] += e.deviation;
        ++split_number[e.rising][same];
        e.residual = e.deviation - mean[e.window][e.rising];
        low[e.window][e.rising] = std::min(low[e.window][e.rising], e.residual);
        high[e.window][e.rising] = std::max(high[e.window][e.rising], e.residual);
        squares += e.residual * e.residual;
    }
    result.duty_distortion = rising / rises - falling / falls;
    for (int w = 0; w < 4; ++w)
        for (int r = 0; r < 2; ++r) result.data_pp = std::max(result.data_pp, high[w][r] - low[w][r]);
    result.data_rms = std::sqrt(squares / edges.size());
    for (int r = 0; r < 2; ++r)
        for (int same = 0; same < 2; ++same)
            if (split_number[r][same] == 0)
                throw fail(std::string("no ") + (r ? "rising" : "falling") + " edge whose stream bit four UI earlier " +
                           (same ? "equals" : "differs from") + " the new bit");
    result.rise_same = split[1][1] / split_number[1][1];
    result.rise_differ = split[1][0] / split_number[1][0];
    result.fall_same = split[0][1] / split_number[0][1];
    result.fall_differ = split[0][0] / split_number[0][0];
    result.edges = std::move(edges);
    return result;
}

EdgeWorst worst_of(const std::vector<Placement>& pairs) {
    if (pairs.empty()) throw fail("no serial pair");
    EdgeWorst worst;
    for (const auto& p : pairs) {
        if (std::fabs(p.window_offset) > std::fabs(worst.window_offset)) worst.window_offset = p.window_offset;
        if (std::fabs(p.duty_distortion) > std::fabs(worst.duty_distortion)) worst.duty_distortion = p.duty_distortion;
        worst.data_pp = std::max(worst.data_pp, p.data_pp);
        worst.data_rms = std::max(worst.data_rms, p.data_rms);
    }
    return worst;
}

}  // namespace serwave
