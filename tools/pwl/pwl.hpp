#pragma once

#include <ostream>
#include <string>
#include <vector>

struct WordPair {
    unsigned dm;
    unsigned dp;
};

struct Breakpoint {
    double time_ps;
    double level;
};

struct PwlOptions {
    double vdd = 0.7;
    double edge_ps = 10;
    double period_ps = 500;
    double launch_ps = 0;
};

constexpr int word_bits = 8;

std::vector<WordPair> read_words(const std::string& path);

double parse_time_ps(const std::string& text);

std::vector<Breakpoint> bit_waveform(const std::vector<WordPair>& words, bool post, int bit,
                                     const PwlOptions& options);

void write_sources(std::ostream& out, const std::vector<WordPair>& words, const PwlOptions& options,
                   const std::string& command);

int run_pwl(const std::vector<std::string>& args);
