#include "eye.hpp"

#include "cli.hpp"
#include "wave.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>

namespace measure {

std::vector<int> parse_bits(std::istream& in, const std::string& source)
{
    std::vector<int> bits;
    long line = 1;
    char symbol;
    while (in.get(symbol)) {
        if (symbol == '\n')
            ++line;
        if (std::isspace(static_cast<unsigned char>(symbol)))
            continue;
        if (symbol != '0' && symbol != '1')
            throw Failure(source + " line " + std::to_string(line) + ": '" + std::string(1, symbol) +
                          "' is not a bit");
        bits.push_back(symbol - '0');
    }
    if (bits.empty())
        throw Failure(source + " holds no bits");
    return bits;
}

std::vector<int> read_bits(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw Failure("cannot open bits file " + path);
    return parse_bits(in, path);
}

LatencyEye eye_at(const std::vector<double>& time, const std::vector<double>& diff, const std::vector<int>& bits,
                  const EyeSetup& setup, double latency)
{
    LatencyEye eye;
    double lowest_one = 0, highest_zero = 0;
    for (size_t k = setup.lead_in; k < bits.size(); ++k) {
        double at = setup.t0 + k * setup.ui + latency;
        if (at < time.front())
            continue;
        if (at > time.back())
            break;
        double value = interpolate(time, diff, at);
        ++eye.bits;
        if (bits[k]) {
            lowest_one = eye.ones++ ? std::min(lowest_one, value) : value;
            eye.errors += value <= 0;
        } else {
            highest_zero = eye.zeros++ ? std::max(highest_zero, value) : value;
            eye.errors += value > 0;
        }
    }
    if (eye.valid())
        eye.inner = lowest_one - highest_zero;
    return eye;
}

static bool better(const LatencyEye& a, const LatencyEye& b)
{
    return a.errors < b.errors || (a.errors == b.errors && a.inner > b.inner);
}

static bool tied(const LatencyEye& a, const LatencyEye& b)
{
    return a.valid() && b.valid() && a.errors == b.errors && std::fabs(a.inner - b.inner) <= 1e-12;
}

EyeResult measure_eye(const std::vector<double>& time, const std::vector<double>& diff,
                      const std::vector<int>& bits, const EyeSetup& setup)
{
    if (!(setup.ui > 0) || !(setup.step > 0) || !(setup.max_latency >= 0))
        throw Failure("ui and step must be positive and max latency not negative");
    if (setup.step > setup.ui / 4)
        throw Failure("latency step " + show(setup.step) + " s is coarser than a quarter UI");
    if (setup.lead_in < 0 || setup.lead_in >= static_cast<long>(bits.size()))
        throw Failure("lead-in " + std::to_string(setup.lead_in) + " leaves none of the " +
                      std::to_string(bits.size()) + " bits to compare");
    double steps = std::floor(setup.max_latency / setup.step + 1e-9);
    if (steps > 1e7)
        throw Failure("latency search of " + show(steps) + " steps is too long");

    // latency search
    std::vector<LatencyEye> grid(static_cast<size_t>(steps) + 1);
    long best = -1;
    for (size_t i = 0; i < grid.size(); ++i) {
        grid[i] = eye_at(time, diff, bits, setup, i * setup.step);
        if (grid[i].valid() && (best < 0 || better(grid[i], grid[best])))
            best = i;
    }
    if (best < 0)
        throw Failure("no latency up to " + show(setup.max_latency) +
                      " s samples both a one and a zero inside the waveform");

    // a flat eye ties over a range of latencies, so the middle of the longest tied run is taken
    long run_start = -1, longest_start = best, longest = 0;
    for (long i = 0; i <= static_cast<long>(grid.size()); ++i) {
        bool in_run = i < static_cast<long>(grid.size()) && tied(grid[i], grid[best]);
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
    long centre = longest_start + (longest - 1) / 2;
    double latency = centre * setup.step;
    const LatencyEye& chosen = grid[centre];

    // eye width around the chosen latency
    long width_steps = 0;
    if (chosen.open()) {
        long reach = static_cast<long>(std::ceil(setup.ui / setup.step));
        width_steps = 1;
        for (int direction : {-1, 1})
            for (long j = 1; j <= reach; ++j) {
                if (!eye_at(time, diff, bits, setup, latency + direction * j * setup.step).open())
                    break;
                ++width_steps;
            }
    }

    EyeResult result;
    result.bits = chosen.bits;
    result.errors = chosen.errors;
    result.height = chosen.inner;
    result.width_ui = width_steps * setup.step / setup.ui;
    result.latency = latency;
    result.phase_ui = std::fmod(latency, setup.ui) / setup.ui;
    return result;
}

void write_eye_data(std::ostream& out, const std::vector<double>& time, const std::vector<double>& diff,
                    const std::vector<int>& bits, const EyeSetup& setup, double latency)
{
    auto point = [&](double at, double centre) {
        out << (at - centre) * 1e12 << " " << interpolate(time, diff, at) * 1e3 << "\n";
    };
    for (size_t k = setup.lead_in; k < bits.size(); ++k) {
        double centre = setup.t0 + k * setup.ui + latency;
        if (centre < time.front())
            continue;
        if (centre > time.back())
            break;
        double from = std::max(centre - setup.ui, time.front());
        double to = std::min(centre + setup.ui, time.back());
        point(from, centre);
        for (size_t i = std::upper_bound(time.begin(), time.end(), from) - time.begin();
             i < time.size() && time[i] < to; ++i)
            point(time[i], centre);
        point(to, centre);
        out << "\n";
    }
}

int run_eye(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    try {
        Options options(args, {"wave", "pos", "neg", "bits", "ui", "t0", "lead-in", "max-latency", "eye-data",
                               "step"});
        EyeSetup setup;
        setup.ui = options.number("ui");
        setup.t0 = options.number("t0");
        setup.lead_in = options.count("lead-in");
        setup.max_latency = options.number("max-latency", setup.max_latency);
        setup.step = options.number("step", setup.step);

        Wave wave = read_wave(options.get("wave"));
        const auto& pos = wave.column(options.get("pos"));
        const auto& neg = wave.column(options.get("neg"));
        std::vector<double> diff(pos.size());
        for (size_t i = 0; i < pos.size(); ++i)
            diff[i] = pos[i] - neg[i];
        auto bits = read_bits(options.get("bits"));

        EyeResult result = measure_eye(wave.time(), diff, bits, setup);

        if (options.has("eye-data")) {
            std::string path = options.get("eye-data");
            std::ofstream data(path);
            if (!data)
                throw Failure("cannot write eye data to " + path);
            data << "# generated by " << command_line("tx_eye", args) << "\n";
            data << "# time_ps value_mv, one trace a compared bit\n";
            write_eye_data(data, wave.time(), diff, bits, setup, result.latency);
            data.close();
            if (!data)
                throw Failure("writing " + path + " failed");
        }

        print_figure(out, "bits", result.bits);
        print_figure(out, "errors", result.errors);
        print_figure(out, "eye_height_mv", result.height * 1e3);
        print_figure(out, "eye_width_ui", result.width_ui);
        print_figure(out, "latency_ps", result.latency * 1e12);
        print_figure(out, "best_phase_ui", result.phase_ui);
        return 0;
    } catch (const std::exception& failure) {
        err << "tx_eye: " << failure.what() << "\n";
        return 1;
    }
}

}
