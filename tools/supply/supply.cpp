#include "supply.hpp"

#include "cli.hpp"
#include "energy.hpp"

#include <algorithm>
#include <cmath>

namespace supply {

using measure::Failure;
using measure::show;

static void check_window(const std::vector<double>& time, const Window& window)
{
    if (!(window.to > window.from))
        throw Failure("window end " + show(window.to) + " s is not after its start " + show(window.from) + " s");
    if (!(window.from >= time.front() && window.to <= time.back()))
        throw Failure("window " + show(window.from) + " to " + show(window.to) + " s is outside the waveform (" +
                      show(time.front()) + " to " + show(time.back()) + " s)");
}

NodeFigures node_figures(const std::vector<double>& time, const std::vector<double>& value, const Window& window)
{
    check_window(time, window);
    double low = measure::interpolate(time, value, window.from);
    double high = low;
    double end = measure::interpolate(time, value, window.to);
    low = std::min(low, end);
    high = std::max(high, end);
    for (size_t i = std::upper_bound(time.begin(), time.end(), window.from) - time.begin();
         i < time.size() && time[i] < window.to; ++i) {
        low = std::min(low, value[i]);
        high = std::max(high, value[i]);
    }

    NodeFigures figures;
    figures.ripple = high - low;
    figures.mean = measure::integrate(time, value, window.from, window.to) / (window.to - window.from);
    return figures;
}

double delivered_current(const std::vector<double>& time, const std::vector<double>& value, const Window& window)
{
    check_window(time, window);
    double current = -measure::integrate(time, value, window.from, window.to) / (window.to - window.from);
    if (!(current > 0))
        throw Failure("the source takes in " + show(-current) + " A instead of delivering it (sign or column wrong)");
    return current;
}

int run_supply(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    try {
        measure::Options options(args, {"wave", "node", "source", "from", "to"});
        if (!options.has("node") && !options.has("source"))
            throw Failure("give --node, --source or both");
        Window window{options.number("from"), options.number("to")};
        measure::Wave wave = measure::read_wave(options.get("wave"));

        // every figure is worked out before any is printed, so a failure prints none
        NodeFigures node;
        double current = 0;
        if (options.has("node"))
            node = node_figures(wave.time(), wave.column(options.get("node")), window);
        if (options.has("source"))
            current = delivered_current(wave.time(), wave.column(options.get("source")), window);

        if (options.has("node")) {
            measure::print_figure(out, "ripple_mv", node.ripple * 1e3);
            measure::print_figure(out, "mean_mv", node.mean * 1e3);
        }
        if (options.has("source"))
            measure::print_figure(out, "current_ma", current * 1e3);
        return 0;
    } catch (const std::exception& failure) {
        err << "tx_supply: " << failure.what() << "\n";
        return 1;
    }
}

static NetworkState derivative(const Network& network, const NetworkState& state, double load)
{
    return {(network.vs - network.resistance * state.current - state.bypass) / network.inductance,
            (state.current - load) / network.capacitance};
}

static void check_network(const Network& network)
{
    if (!(network.vs > 0 && network.inductance > 0 && network.capacitance > 0 && network.resistance >= 0))
        throw Failure("the network needs vs, inductance and capacitance above 0 and resistance not below 0");
}

static void check_load(const Load& load, double end)
{
    if (load.time.size() < 2 || load.time.size() != load.current.size())
        throw Failure("the load profile needs at least two points and a current at each");
    for (size_t i = 1; i < load.time.size(); ++i)
        if (!(load.time[i] > load.time[i - 1]))
            throw Failure("load profile time " + show(load.time[i]) + " s does not increase");
    if (!(end > load.time.front() && end <= load.time.back()))
        throw Failure("end " + show(end) + " s is outside the load profile (" + show(load.time.front()) + " to " +
                      show(load.time.back()) + " s)");
}

// classical Runge-Kutta from one time to another, in steps of at most 0.05 ps
static NetworkState integrate(const Network& network, NetworkState state, const Load& load, double from, double to)
{
    long steps = std::max(1L, static_cast<long>(std::ceil(std::fabs(to - from) / 0.05e-12)));
    if (steps > 100000000L)
        throw Failure("a span of " + show(to - from) + " s is too long to integrate");
    double h = (to - from) / steps;
    auto add = [](const NetworkState& a, const NetworkState& b, double scale) {
        return NetworkState{a.current + scale * b.current, a.bypass + scale * b.bypass};
    };
    auto at = [&](double time) {
        return measure::interpolate(load.time, load.current, std::clamp(time, load.time.front(), load.time.back()));
    };
    for (long i = 0; i < steps; ++i) {
        double time = from + i * h;
        NetworkState k1 = derivative(network, state, at(time));
        NetworkState k2 = derivative(network, add(state, k1, h / 2), at(time + h / 2));
        NetworkState k3 = derivative(network, add(state, k2, h / 2), at(time + h / 2));
        NetworkState k4 = derivative(network, add(state, k3, h), at(time + h));
        state.current += h / 6 * (k1.current + 2 * k2.current + 2 * k3.current + k4.current);
        state.bypass += h / 6 * (k1.bypass + 2 * k2.bypass + 2 * k3.bypass + k4.bypass);
    }
    return state;
}

NetworkState settle_backward(const Network& network, double mean, const Load& load, double end)
{
    check_network(network);
    check_load(load, end);
    if (!(mean > 0) || !std::isfinite(mean))
        throw Failure("mean load current " + show(mean) + " A must be above 0");
    NetworkState operating{mean, network.vs - network.resistance * mean};
    return integrate(network, operating, load, end, load.time.front());
}

NetworkState run_forward(const Network& network, NetworkState start, const Load& load, double end)
{
    check_network(network);
    check_load(load, end);
    return integrate(network, start, load, load.time.front(), end);
}

int run_start(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    try {
        measure::Options options(args, {"vs", "inductance", "resistance", "capacitance", "mean", "wave", "source",
                                        "end"});
        Network network{options.number("vs"), options.number("inductance"), options.number("resistance"),
                        options.number("capacitance")};
        double mean = options.number("mean");
        double end = options.number("end");
        measure::Wave wave = measure::read_wave(options.get("wave"));

        // ngspice reads a source's current into its + terminal, so the load is its negation
        Load load{wave.time(), wave.column(options.get("source"))};
        delivered_current(load.time, load.current, {load.time.front(), std::min(end, load.time.back())});
        for (double& current : load.current)
            current = -current;

        NetworkState start = settle_backward(network, mean, load, end);
        measure::print_figure(out, "inductor_ma", start.current * 1e3);
        measure::print_figure(out, "bypass_v", start.bypass);
        return 0;
    } catch (const std::exception& failure) {
        err << "tx_vsstart: " << failure.what() << "\n";
        return 1;
    }
}

}
