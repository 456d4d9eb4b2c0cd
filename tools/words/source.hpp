#pragma once

#include <cstdint>
#include <istream>
#include <memory>
#include <string>
#include <vector>

class VerilatedContext;
class Vtx_src;

// serial PRBS reference, b[n] = b[n-long_tap] ^ b[n-short_tap], started from 31 ones like the RTL
class PrbsReference {
public:
    explicit PrbsReference(int poly);
    int next_bit();
    uint32_t next_word();

private:
    uint32_t history = 0x7fffffffu;
    int long_tap;
    int short_tap;
};

bool valid_poly(int poly);

std::vector<int> parse_pattern(std::istream& in, const std::string& source);
std::vector<int> read_pattern(const std::string& path);

// word n of a sequence repeated without a break, bit 0 first
uint32_t pattern_word(const std::vector<int>& pattern, long long n);

// Verilated tx_src on a 125 ps time step, clocks edge-aligned every 2 ns
class SourceSim {
public:
    explicit SourceSim(int poly);
    explicit SourceSim(const std::vector<int>& pattern);
    ~SourceSim();
    SourceSim(const SourceSim&) = delete;
    SourceSim& operator=(const SourceSim&) = delete;

    void hold_reset(int ck500_cycles);
    void release_reset(int phase);
    void step();
    void step_to_ck2i_edge();
    void step_to_ck500_edge();

    double now_ns() const { return time_ps / 1000.0; }
    bool at_ck500_edge() const { return time_ps % 2000 == 0; }
    double released_ns() const { return release_ps / 1000.0; }
    Vtx_src& top() { return *model; }

    static constexpr int tick_ps = 125;
    static constexpr int phases = 4;

private:
    void set_clocks();

    std::unique_ptr<VerilatedContext> context;
    std::unique_ptr<Vtx_src> model;
    std::vector<int> pattern;
    long long words_taken = 0;
    long long time_ps = 0;
    long long release_ps = -1;
};

struct Capture {
    std::vector<uint8_t> dm;
    std::vector<uint8_t> dp;
    double latency_ns = 0;
    double first_word_ns = 0;
};

// Runs reset, waits for the first valid word and records `cycles` words at 2 GHz.
// inject_ck500 >= 0 asserts the error injection for inject_cycles ck500 cycles after that many
// ck500 edges counted from the first valid word.
Capture capture_words(int poly, int cycles, int reset_phase, int inject_ck500 = -1, int inject_cycles = 1);

// The same with the bench's words in place of the generator's: the sequence repeated from the first word.
Capture capture_pattern(const std::vector<int>& pattern, int cycles, int reset_phase);

std::vector<int> serial_bits(const std::vector<uint8_t>& words);

// Feeds words to the checker one per ck500 cycle and returns its error count.
// clear_after >= 0 pulses chk_clear after that many words.
unsigned check_words(int poly, const std::vector<uint32_t>& words, int clear_after = -1);

int run_words(const std::vector<std::string>& args);
