#pragma once

#include "wave.hpp"

#include <ostream>
#include <string>
#include <vector>

namespace supply {

struct Window {
    double from = 0;
    double to = 0;
};

struct NodeFigures {
    double ripple = 0;
    double mean = 0;
};

// peak to peak and time-weighted mean of a node voltage over the window, ends interpolated
NodeFigures node_figures(const std::vector<double>& time, const std::vector<double>& value, const Window& window);

// mean current that a source delivers over the window; ngspice reads a source's current into its
// + terminal, so a source that feeds the circuit reads negative
double delivered_current(const std::vector<double>& time, const std::vector<double>& value, const Window& window);

int run_supply(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

// the bench's Vs network, vs through a series inductor and resistor onto a bypass capacitor; its
// start is the state at the load's first time from which the network, carrying that load, reaches
// at the end time the operating state of the mean current (the inductor at the mean, the bypass
// below vs by its drop across the resistor)
struct Network {
    double vs = 0;
    double inductance = 0;
    double resistance = 0;
    double capacitance = 0;
};

struct NetworkState {
    double current = 0;
    double bypass = 0;
};

// load current delivered to the circuit at each time, linear between points
struct Load {
    std::vector<double> time;
    std::vector<double> current;
};

NetworkState settle_backward(const Network& network, double mean, const Load& load, double end);

// the network carrying the load from a state at the load's first time to the end time
NetworkState run_forward(const Network& network, NetworkState start, const Load& load, double end);

int run_start(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}
