#pragma once

#include <ostream>
#include <string>
#include <vector>

struct WordPair {
    unsigned dm;
    unsigned dp;
};

struct Edge {
    double start_ps;
    bool rising;
};

struct PwlOptions {
    double vdd = 0.7;
    double edge_ps = 10;
    double period_ps = 500;
    double launch_ps = 0;
};

constexpr int word_bits = 8;

// time constant of benchedge over its edge time, 0.8 / (2 atanh 0.8), for a 10-90% time of 0.8 edge
constexpr double edge_shape = 0.3641;

std::vector<WordPair> read_words(const std::string& path);

double parse_time_ps(const std::string& text);

std::vector<Edge> bit_edges(const std::vector<WordPair>& words, bool post, int bit, const PwlOptions& options);

double source_level(const std::vector<Edge>& edges, const PwlOptions& options, double time_ps);

void write_sources(std::ostream& out, const std::vector<WordPair>& words, const PwlOptions& options,
                   const std::string& command);

int run_pwl(const std::vector<std::string>& args);
