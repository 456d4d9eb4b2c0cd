#include "lane_eye.hpp"

#include "edges.hpp"

#include <algorithm>
#include <array>
#include <cctype>
#include <cmath>
#include <fstream>
#include <iostream>

namespace model {

std::vector<uint8_t> parse_lane_bits(std::istream& in, const std::string& source)
{
    std::vector<uint8_t> bits;
    long line = 1;
    char symbol;
    while (in.get(symbol)) {
        if (symbol == '\n')
            ++line;
        if (std::isspace(static_cast<unsigned char>(symbol)))
            continue;
        if (symbol != '0' && symbol != '1')
            throw Failure(source + ":" + std::to_string(line) + ": '" + std::string(1, symbol) + "' is not a bit");
        bits.push_back(uint8_t(symbol - '0'));
    }
    if (bits.empty())
        throw Failure(source + ": holds no bits");
    return bits;
}

std::vector<uint8_t> read_lane_bits(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw Failure(path + ": missing bits file");
    return parse_lane_bits(in, path);
}

namespace {

struct LatencyEye {
    long ones = 0, zeros = 0, errors = 0;
    double inner = 0;

    bool valid() const { return ones > 0 && zeros > 0; }
    bool open() const { return valid() && errors == 0 && inner > 0; }
};

// the lane's symbols through the driver and the Vs network, as Link::send forms them
struct Sent {
    std::vector<double> symbols;
    std::vector<double> amplitudes;
    double ripple = 0;
};

Sent send(const Tables& tables, const std::vector<uint8_t>& bits, const LaneEyeSetup& setup, double ratio,
          double ui_s)
{
    const auto& currents = tables.vs_current.amps[setup.post_code];
    double mean = 0;
    for (double amps : currents)
        mean += amps / 8;
    Supply supply(tables.setup.vs, tables.setup.cscale, mean, ui_s);

    Sent sent;
    double low = 0, high = 0;
    int previous = 0, before = 0;
    for (size_t n = 0; n < bits.size(); ++n) {
        int main = bits[n];
        double amplitude = ratio * (1 + supply.deviation() / tables.setup.vs);
        sent.symbols.push_back(amplitude * symbol(main, previous, setup.post_code));
        sent.amplitudes.push_back(amplitude);
        supply.step(ratio * currents[before * 4 + previous * 2 + main]);
        long index = long(n);
        if (index >= setup.lead_in && index < setup.lead_in + setup.compare) {
            double now = supply.deviation();
            low = index == setup.lead_in ? now : std::min(low, now);
            high = index == setup.lead_in ? now : std::max(high, now);
        }
        before = previous;
        previous = main;
    }
    sent.ripple = high - low;
    return sent;
}

}  // namespace

// Every bit before the first is a zero symbol, since the lane starts its channel at rest at the
// pads' common mode; the bits after the file are zero symbols too.
LaneEye lane_eye(const Tables& tables, const std::vector<uint8_t>& bits, const LaneEyeSetup& setup)
{
    if (setup.pu_code < 0 || setup.pu_code > 255 || setup.pd_code < 0 || setup.pd_code > 255)
        throw Failure("trim codes must lie between 0 and 255");
    if (setup.post_code < 0 || setup.post_code > max_post_code)
        throw Failure("post code " + std::to_string(setup.post_code) + " outside 0 to 23");
    if (setup.lead_in < 0 || setup.compare < 1)
        throw Failure("the lead-in must not be negative and at least one bit must be compared");
    if (setup.lead_in + setup.compare > long(bits.size()))
        throw Failure("the lead-in and the compared bits need " + std::to_string(setup.lead_in + setup.compare) +
                      " bits, the file holds " + std::to_string(bits.size()));
    const Pulse pulse(tables.pulse(setup.channel));
    const FarEndSteps far(tables.steps, tables.channel(setup.channel), tables.ui_s);
    const double ui_s = pulse.ui();
    if (!(setup.step > 0) || setup.step > ui_s / 4)
        throw Failure("the latency step must be positive and at most a quarter UI");

    Driver driver(tables);
    const double ratio = driver.swing_ratio(setup.pu_code, setup.pd_code);
    const Sent sent = send(tables, bits, setup, ratio, ui_s);
    const long count = long(sent.symbols.size());

    // state of the last five bits of each compared bit, the bits before the file taken as zeros
    std::vector<int> states(size_t(setup.compare));
    for (long m = 0; m < setup.compare; ++m) {
        const long k = setup.lead_in + m;
        uint8_t last_five[5];
        for (int age = 0; age < 5; ++age)
            last_five[age] = k >= age ? bits[size_t(k - age)] : 0;
        states[size_t(m)] = edge_state(last_five);
    }

    // far-end samples of the compared bits at one latency, each with its own edges' corrections;
    // the window is the bit's place in its word, and the lane's bits start at a word boundary
    auto samples_at = [&](double latency) {
        long first = long(std::ceil((pulse.start() - latency) / ui_s - 1e-9));
        long last = long(std::floor((pulse.stop() - latency) / ui_s + 1e-9));
        std::vector<double> taps;
        double level = pulse.zeros();
        for (long j = first; j <= last; ++j) {
            taps.push_back(pulse.at(latency + j * ui_s));
            level += taps.back();
        }
        std::array<EdgeCursors, 4> edges;
        for (int window = 0; window < 4; ++window)
            edges[size_t(window)] = edge_cursors(far, tables.edges, setup.post_code, latency, window);
        std::vector<double> y(size_t(setup.compare), level);
        for (long m = 0; m < setup.compare; ++m) {
            const long k = setup.lead_in + m;
            for (long j = first; j <= last; ++j) {
                long n = k - j;
                if (n >= 0 && n < count)
                    y[m] += taps[j - first] * sent.symbols[n];
            }
            y[m] += sent.amplitudes[size_t(k)] * edges[size_t(k % 4)].recent[size_t(states[size_t(m)])];
        }
        return y;
    };

    auto eye_at = [&](double latency) {
        const std::vector<double> y = samples_at(latency);
        LatencyEye eye;
        double lowest_one = 0, highest_zero = 0;
        for (long m = 0; m < setup.compare; ++m) {
            if (bits[setup.lead_in + m]) {
                lowest_one = eye.ones++ ? std::min(lowest_one, y[m]) : y[m];
                eye.errors += y[m] <= 0;
            } else {
                highest_zero = eye.zeros++ ? std::max(highest_zero, y[m]) : y[m];
                eye.errors += y[m] > 0;
            }
        }
        if (eye.valid())
            eye.inner = lowest_one - highest_zero;
        return eye;
    };

    // Latency search within a UI either side of the pulse's peak. A search over the whole pulse
    // would also find a periodic pattern's aliases whole periods away, where the zero symbols
    // before the first bit reach the compared ones.
    const long reach = long(std::ceil(ui_s / setup.step));
    const double from = pulse.peak_time() - reach * setup.step;
    const long steps = 2 * reach;
    std::vector<LatencyEye> grid(size_t(steps) + 1);
    long best = -1;
    for (long i = 0; i <= steps; ++i) {
        grid[i] = eye_at(from + i * setup.step);
        if (!grid[i].valid())
            throw Failure("the compared bits hold only ones or only zeros");
        if (best < 0 || grid[i].errors < grid[best].errors ||
            (grid[i].errors == grid[best].errors && grid[i].inner > grid[best].inner))
            best = i;
    }

    // a flat eye ties over a range of latencies, so the middle of the longest tied run is taken
    auto tied = [&](long i) {
        return grid[i].errors == grid[best].errors && std::abs(grid[i].inner - grid[best].inner) <= 1e-12;
    };
    long run_start = -1, longest_start = best, longest = 0;
    for (long i = 0; i <= steps + 1; ++i) {
        bool in_run = i <= steps && tied(i);
        if (in_run && run_start < 0)
            run_start = i;
        if (!in_run && run_start >= 0) {
            if (i - run_start > longest) {
                longest = i - run_start;
                longest_start = run_start;
            }
            run_start = -1;
        }
    }
    const long centre = longest_start + (longest - 1) / 2;
    const double latency = from + centre * setup.step;
    const LatencyEye& chosen = grid[centre];

    long width_steps = 0;
    if (chosen.open()) {
        width_steps = 1;
        for (int direction : {-1, 1})
            for (long j = 1; j <= reach; ++j) {
                if (!eye_at(latency + direction * j * setup.step).open())
                    break;
                ++width_steps;
            }
    }

    LaneEye eye;
    eye.bits = chosen.ones + chosen.zeros;
    eye.errors = chosen.errors;
    eye.height = chosen.inner;
    eye.width_ui = width_steps * setup.step / ui_s;
    eye.latency = latency;
    eye.swing_ratio = ratio;
    eye.ripple_v = sent.ripple;
    eye.samples = samples_at(latency);
    return eye;
}

int run_lane_eye(const Source& source, const std::string& bits_path, const LaneEyeSetup& setup, std::ostream& out,
                 const std::string& samples_path)
{
    const std::vector<uint8_t> bits = read_lane_bits(bits_path);
    const LaneEye eye = lane_eye(source.tables, bits, setup);
    if (!samples_path.empty()) {
        std::vector<std::vector<double>> rows;
        for (long m = 0; m < setup.compare; ++m)
            rows.push_back({double(setup.lead_in + m), double(bits[setup.lead_in + m]), eye.samples[m]});
        write_table(samples_path, "far-end samples of the lane's compared bits at the model's latency, " + source.about,
                    {"bit", "sent", "y_v"}, rows);
    }
    out << "# model: " << source.about << "\n";
    out << "# the lane's bits from " << bits_path << ", " << setup.channel << " channel, lead-in " << setup.lead_in
        << ", noise-free samples at the best latency in " << setup.step * 1e12
        << " ps steps, the Vs ripple as amplitude modulation\n";
    figure(out, "bits", eye.bits);
    figure(out, "errors", eye.errors);
    figure(out, "eye_height_mv", eye.height * 1e3);
    figure(out, "eye_width_ui", eye.width_ui);
    figure(out, "latency_ps", eye.latency * 1e12);
    figure(out, "vs_ripple_mv", eye.ripple_v * 1e3);
    figure(out, "swing_ratio", eye.swing_ratio);
    figure(out, "post_code", setup.post_code);
    figure(out, "pu_code", setup.pu_code);
    figure(out, "pd_code", setup.pd_code);
    return 0;
}

}  // namespace model
