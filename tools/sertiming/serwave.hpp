#pragma once

#include <iosfwd>
#include <string>
#include <vector>

namespace serwave {

struct Wave {
    std::vector<std::string> names;
    std::vector<double> time;
    std::vector<std::vector<double>> columns;

    const std::vector<double>& column(const std::string& name) const;
    double at(const std::vector<double>& values, double t) const;
};

// ngspice wrdata with wr_singlescale and wr_vecnames: a header of names, then one row a time point
Wave read_wave(std::istream& in, const std::string& source);
Wave read_wave_file(const std::string& path);

struct Crossing {
    double time;
    bool rising;
};

std::vector<Crossing> crossings(const Wave& wave, const std::vector<double>& values, double threshold,
                                double from);

struct BitResult {
    double first_open = 0;
    int bits = 0;
    int errors = 0;
    double sample_phase_ui = 0;
    double eye_min = 0;
    double pulse_reach = 0;
};

// bit k of the pattern is sent in UI k, and UI 0 opens at the first clock rise after from
BitResult check_bits(const Wave& wave, const std::string& clock, const std::string& pos,
                     const std::string& neg, double from, const std::string& pattern, double vdd);

struct Condition {
    std::string name;
    bool high;
};

struct MarginResult {
    int windows = 0;
    double setup = 0;
    double hold = 0;
};

// a window is open while every condition holds; streams are the data nets that it samples
MarginResult window_margins(const Wave& wave, const std::vector<Condition>& window,
                            const std::vector<std::string>& streams, double from, double vdd);

struct DelayResult {
    int edges = 0;
    double min = 0;
    double max = 0;
};

// from each signal crossing back to the latest clock crossing of either direction
DelayResult clock_to_out(const Wave& wave, const std::string& clock, const std::vector<std::string>& signals,
                         double from, double vdd);

struct Pair {
    std::string input;
    std::string output;
    bool inverted;
};

struct SkewResult {
    double mean_delay = 0;
    double phase_error = 0;
};

// mean delay of each pair and edge direction, and the largest departure from the mean of them all
SkewResult phase_error(const Wave& wave, const std::vector<Pair>& pairs, double from, double vdd);

struct EdgeResult {
    int rising = 0;
    int falling = 0;
    int runts = 0;
    double rise = 0;
    double fall = 0;
};

// slowest 10 to 90% rise and 90 to 10% fall of full-swing transitions; a transition that turns back
// before it completes is counted as a runt
EdgeResult edge_times(const Wave& wave, const std::vector<std::string>& signals, double from, double vdd);

// half-supply crossing of the rising edges less that of the falling edges, each the circular mean
// of its crossings folded on the unit interval; of several signals the one of largest magnitude,
// with its sign
double duty_distortion(const Wave& wave, const std::vector<std::string>& signals, double from, double ui,
                       double vdd);

// largest charge drawn per volt over a full-swing input edge, the current integrated over window
// centred on the half-supply crossing
double switched_capacitance(const Wave& wave, const std::string& voltage, const std::string& current,
                            double from, double window, double vdd);

// circular mean of the signal crossings after a clock rise, folded into (-period/2, period/2]
double arrival(const Wave& wave, const std::string& clock, const std::vector<std::string>& signals,
               double from, double period, double vdd, bool rising_only = false);

struct PlacedEdge {
    long bit = 0;
    int window = 0;
    bool rising = false;
    std::string history;
    double time = 0;
    double deviation = 0;
    double residual = 0;
};

struct Placement {
    double delay = 0;
    std::vector<PlacedEdge> edges;
    double window_offsets[4] = {0, 0, 0, 0};
    double window_offset = 0;
    double duty_distortion = 0;
    double data_pp = 0;
    double data_rms = 0;
    double rise_same = 0;
    double rise_differ = 0;
    double fall_same = 0;
    double fall_differ = 0;
};

// Serial edges against an ideal grid: bit n of the pattern is sent in the window that opens at
// grid + n*ui, and the edge into bit n is measured for n from first to first + count - 1. Every
// transition of the pattern there must give exactly one crossing of pos - neg through zero in its
// direction, within half a UI of its place, and there must be no other crossing; the delay from
// the grid is searched in whole UI up to delay_max and must fit exactly once. Each edge is labelled
// by its window (n mod 4), its direction and its stream's bits n-16, n-12, n-8, n-4 and n.
Placement place_edges(const Wave& wave, const std::string& pos, const std::string& neg, const std::string& pattern,
                      long first, long count, double grid, double ui, double delay_max);

// figures of labelled edges whose deviation holds the mean delay already removed: window offsets
// (each window's rising and falling means averaged, less the mean of the four), duty distortion
// (rising mean less falling mean), data dependence (deviation less its window and direction mean,
// largest peak to peak of a group and rms of all), and the means split by the stream bit four UI
// earlier against the new bit
Placement edge_figures(std::vector<PlacedEdge> edges);

struct EdgeWorst {
    double window_offset = 0;
    double duty_distortion = 0;
    double data_pp = 0;
    double data_rms = 0;
};

// offsets and duty distortion of largest magnitude with their sign, the largest spreads
EdgeWorst worst_of(const std::vector<Placement>& pairs);

}  // namespace serwave
