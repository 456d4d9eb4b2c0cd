#include "source.hpp"

#include "Vtx_src.h"
#include "verilated.h"

#include <cctype>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <set>
#include <stdexcept>

PrbsReference::PrbsReference(int poly)
{
    if (poly == 7) {
        long_tap = 7;
        short_tap = 6;
    } else if (poly == 31) {
        long_tap = 31;
        short_tap = 28;
    } else {
        throw std::invalid_argument("unknown PRBS polynomial " + std::to_string(poly));
    }
}

int PrbsReference::next_bit()
{
    int bit = ((history >> (long_tap - 1)) ^ (history >> (short_tap - 1))) & 1;
    history = ((history << 1) | bit) & 0x7fffffffu;
    return bit;
}

uint32_t PrbsReference::next_word()
{
    uint32_t word = 0;
    for (int i = 0; i < 32; i++)
        word |= uint32_t(next_bit()) << i;
    return word;
}

bool valid_poly(int poly)
{
    return poly == 7 || poly == 31;
}

std::vector<int> parse_pattern(std::istream& in, const std::string& source)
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
            throw std::runtime_error(source + ":" + std::to_string(line) + ": '" + std::string(1, symbol) +
                                     "' is not a bit");
        bits.push_back(symbol - '0');
    }
    if (bits.empty())
        throw std::runtime_error(source + ": holds no bits");
    return bits;
}

std::vector<int> read_pattern(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("cannot read pattern " + path);
    return parse_pattern(in, path);
}

uint32_t pattern_word(const std::vector<int>& pattern, long long n)
{
    if (pattern.empty())
        throw std::invalid_argument("empty pattern");
    uint32_t word = 0;
    long long length = (long long)pattern.size();
    for (int i = 0; i < 32; i++)
        word |= uint32_t(pattern[(32 * n + i) % length] & 1) << i;
    return word;
}

SourceSim::SourceSim(int poly)
    : context(std::make_unique<VerilatedContext>())
{
    if (!valid_poly(poly))
        throw std::invalid_argument("unknown PRBS polynomial " + std::to_string(poly));
    model = std::make_unique<Vtx_src>(context.get());
    model->poly31 = poly == 31;
    model->inject = 0;
    model->chk_word = 0;
    model->chk_valid = 0;
    model->chk_clear = 0;
    model->bench_select = 0;
    model->bench_word = 0;
    model->rst_n = 1;
    set_clocks();
    model->eval();
}

SourceSim::SourceSim(const std::vector<int>& bits)
    : SourceSim(7)
{
    if (bits.empty())
        throw std::invalid_argument("empty pattern");
    pattern = bits;
    model->bench_select = 1;
    model->bench_word = pattern_word(pattern, 0);
    model->eval();
}

SourceSim::~SourceSim()
{
    model->final();
}

void SourceSim::set_clocks()
{
    model->ck2i = time_ps % 500 < 250;
    model->ck1g = time_ps % 1000 < 500;
    model->ck500 = time_ps % 2000 < 1000;
}

// The register takes the bench word on a ck500 edge when bench_ready was high before it, and the
// next word is then set up for the following edge.
void SourceSim::step()
{
    time_ps += tick_ps;
    set_clocks();
    bool taken = !pattern.empty() && time_ps % 2000 == 0 && model->bench_ready;
    model->eval();
    if (taken) {
        model->bench_word = pattern_word(pattern, ++words_taken);
        model->eval();
    }
}

void SourceSim::hold_reset(int ck500_cycles)
{
    model->rst_n = 0;
    model->eval();
    for (int i = 0; i < ck500_cycles; i++)
        step_to_ck500_edge();
}

// Release falls between clock edges, at ck2i phase `phase` of a ck500 cycle, so that
// no synchroniser samples it on the same evaluation.
void SourceSim::release_reset(int phase)
{
    if (phase < 0 || phase >= phases)
        throw std::invalid_argument("reset phase must be 0 to 3");
    do
        step();
    while (time_ps % 2000 != phase * 500 + tick_ps);
    model->rst_n = 1;
    model->eval();
    release_ps = time_ps;
}

void SourceSim::step_to_ck2i_edge()
{
    do
        step();
    while (time_ps % 500 != 0);
}

void SourceSim::step_to_ck500_edge()
{
    do
        step();
    while (time_ps % 2000 != 0);
}

namespace {

Capture record_words(SourceSim& sim, int cycles, int reset_phase, int inject_ck500, int inject_cycles)
{
    sim.hold_reset(4);
    sim.release_reset(reset_phase);

    const int max_wait = 64;
    int waited = 0;
    do {
        sim.step_to_ck2i_edge();
        if (++waited > max_wait)
            throw std::runtime_error("no valid word within 64 ck2i cycles of reset release");
    } while (!sim.top().dvalid);

    Capture capture;
    capture.first_word_ns = sim.now_ns();
    capture.latency_ns = sim.now_ns() - sim.released_ns();

    int ck500_edges = 0;
    for (int n = 0; n < cycles; n++) {
        if (n > 0)
            sim.step_to_ck2i_edge();
        if (!sim.top().dvalid)
            throw std::runtime_error("valid dropped at word " + std::to_string(n));
        capture.dm.push_back(sim.top().dm);
        capture.dp.push_back(sim.top().dp);

        if (sim.at_ck500_edge()) {
            sim.top().inject = inject_ck500 >= 0 && ck500_edges >= inject_ck500 &&
                               ck500_edges < inject_ck500 + inject_cycles;
            ck500_edges++;
        }
    }
    return capture;
}

}

Capture capture_words(int poly, int cycles, int reset_phase, int inject_ck500, int inject_cycles)
{
    SourceSim sim(poly);
    return record_words(sim, cycles, reset_phase, inject_ck500, inject_cycles);
}

Capture capture_pattern(const std::vector<int>& pattern, int cycles, int reset_phase)
{
    SourceSim sim(pattern);
    return record_words(sim, cycles, reset_phase, -1, 1);
}

std::vector<int> serial_bits(const std::vector<uint8_t>& words)
{
    std::vector<int> bits;
    bits.reserve(words.size() * 8);
    for (uint8_t word : words)
        for (int i = 0; i < 8; i++)
            bits.push_back((word >> i) & 1);
    return bits;
}

unsigned check_words(int poly, const std::vector<uint32_t>& words, int clear_after)
{
    SourceSim sim(poly);
    sim.hold_reset(4);
    sim.release_reset(0);
    for (int i = 0; i < 4; i++)
        sim.step_to_ck500_edge();

    for (size_t n = 0; n < words.size(); n++) {
        sim.top().chk_word = words[n];
        sim.top().chk_valid = 1;
        sim.top().chk_clear = clear_after >= 0 && n == size_t(clear_after);
        sim.step_to_ck500_edge();
    }
    sim.top().chk_valid = 0;
    sim.top().chk_clear = 0;
    sim.step_to_ck500_edge();
    return sim.top().chk_errors;
}

namespace {

struct WordsOptions {
    long cycles = -1;
    int poly = 7;
    bool poly_given = false;
    int reset_phase = 0;
    std::string pattern;
    std::string out;
    std::string bits;
};

const char* usage =
    "usage: tx_words --cycles N (--poly 7|31 | --pattern FILE) --out FILE [--reset-phase 0..3] [--bits FILE]\n";

long parse_integer(const std::string& option, const std::string& text)
{
    size_t used = 0;
    long value = 0;
    try {
        value = std::stol(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used == 0 || used != text.size())
        throw std::invalid_argument(option + " needs an integer, got '" + text + "'");
    return value;
}

WordsOptions parse_options(const std::vector<std::string>& args)
{
    WordsOptions options;
    for (size_t i = 0; i < args.size(); i++) {
        const std::string& option = args[i];
        static const std::set<std::string> known = {"--cycles", "--poly", "--pattern", "--reset-phase", "--out",
                                                     "--bits"};
        if (!known.count(option))
            throw std::invalid_argument("unknown option " + option);
        if (i + 1 >= args.size())
            throw std::invalid_argument(option + " needs a value");
        const std::string& value = args[++i];
        if (option == "--cycles")
            options.cycles = parse_integer(option, value);
        else if (option == "--poly") {
            options.poly = int(parse_integer(option, value));
            options.poly_given = true;
        } else if (option == "--pattern")
            options.pattern = value;
        else if (option == "--reset-phase")
            options.reset_phase = int(parse_integer(option, value));
        else if (option == "--out")
            options.out = value;
        else
            options.bits = value;
    }

    if (options.cycles < 1 || options.cycles > 100000000)
        throw std::invalid_argument("--cycles must be given, from 1 to 100000000");
    if (!valid_poly(options.poly))
        throw std::invalid_argument("--poly must be 7 or 31");
    if (options.poly_given && !options.pattern.empty())
        throw std::invalid_argument("--poly and --pattern exclude each other");
    if (options.reset_phase < 0 || options.reset_phase >= SourceSim::phases)
        throw std::invalid_argument("--reset-phase must be 0 to 3");
    if (options.out.empty())
        throw std::invalid_argument("--out must be given");
    return options;
}

}

int run_words(const std::vector<std::string>& args)
{
    WordsOptions options;
    try {
        options = parse_options(args);
    } catch (const std::exception& problem) {
        std::cerr << "tx_words: " << problem.what() << "\n" << usage;
        return 2;
    }

    try {
        std::vector<int> pattern;
        if (!options.pattern.empty())
            pattern = read_pattern(options.pattern);
        Capture capture = pattern.empty() ? capture_words(options.poly, int(options.cycles), options.reset_phase)
                                          : capture_pattern(pattern, int(options.cycles), options.reset_phase);

        std::ofstream out(options.out);
        if (!out)
            throw std::runtime_error("cannot write " + options.out);
        out << "# tx_words --cycles " << options.cycles;
        if (pattern.empty())
            out << " --poly " << options.poly;
        else
            out << " --pattern " << options.pattern;
        out << " --reset-phase " << options.reset_phase << ": " << options.cycles << " words at 2 GHz from the RTL source";
        if (!pattern.empty())
            out << ", the pattern's " << pattern.size() << " bits repeated from the first word";
        out << ", columns cycle dm dp in hex, bit 0 sent first\n";
        char line[64];
        for (size_t n = 0; n < capture.dm.size(); n++) {
            std::snprintf(line, sizeof line, "%zu %02x %02x\n", n, unsigned(capture.dm[n]),
                          unsigned(capture.dp[n]));
            out << line;
        }
        out.close();
        if (!out)
            throw std::runtime_error("write to " + options.out + " failed");

        if (!options.bits.empty()) {
            std::ofstream bits(options.bits);
            if (!bits)
                throw std::runtime_error("cannot write " + options.bits);
            for (int bit : serial_bits(capture.dm))
                bits << (bit ? '1' : '0');
            bits << "\n";
            bits.close();
            if (!bits)
                throw std::runtime_error("write to " + options.bits + " failed");
        }

        std::cout << "tx_words: " << capture.dm.size() << " words of ";
        if (pattern.empty())
            std::cout << "PRBS-" << options.poly;
        else
            std::cout << "the " << pattern.size() << "-bit pattern " << options.pattern;
        std::cout << " in " << options.out << ", first valid word " << capture.latency_ns
                  << " ns after reset release\n";
    } catch (const std::exception& problem) {
        std::cerr << "tx_words: " << problem.what() << "\n";
        return 1;
    }
    return 0;
}
