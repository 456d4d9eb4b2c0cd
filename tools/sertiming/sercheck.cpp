#include "serwave.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

const char* usage =
    "usage: sercheck COMMAND --wave FILE --vdd V --from T [options]\n"
    "  bits     --clock NET --pos NET --neg NET --pattern BITS\n"
    "  margins  --window \"NET !NET ...\" --stream NET [--stream NET ...]\n"
    "  delay    --clock NET --signal NET [--signal NET ...]\n"
    "  skew     --pair IN,OUT [--pair IN,!OUT ...]\n"
    "  arrival  --clock NET --period T --signal NET [--signal NET ...] [--rising 1]\n"
    "  edges    --signal NET [--signal NET ...]\n"
    "  duty     --ui T --signal NET [--signal NET ...]\n"
    "  charge   --voltage NET --current NET --window T\n"
    "usage: sercheck place --wave FILE --grid T --ui T --first BIT --bits COUNT --delay-max T\n"
    "                      --pair NAME,POS,NEG,BITS [--pair ...] [--table FILE]\n"
    "times in seconds; figures are printed as name = value in ps or mV\n";

struct Options {
    std::map<std::string, std::vector<std::string>> values;

    const std::string& one(const std::string& key) const {
        auto it = values.find(key);
        if (it == values.end() || it->second.empty()) throw std::runtime_error("missing --" + key);
        if (it->second.size() > 1) throw std::runtime_error("--" + key + " given twice");
        return it->second.front();
    }
    const std::vector<std::string>& many(const std::string& key) const {
        auto it = values.find(key);
        if (it == values.end()) throw std::runtime_error("missing --" + key);
        return it->second;
    }
    double number(const std::string& key) const {
        const std::string& text = one(key);
        char* end = nullptr;
        double value = std::strtod(text.c_str(), &end);
        if (end == text.c_str() || *end != '\0') throw std::runtime_error("--" + key + " is not a number: " + text);
        return value;
    }
};

Options parse(int argc, char** argv) {
    Options options;
    for (int i = 2; i < argc; i += 2) {
        std::string key = argv[i];
        if (key.rfind("--", 0) != 0 || i + 1 >= argc) throw std::runtime_error("bad argument " + key);
        options.values[key.substr(2)].push_back(argv[i + 1]);
    }
    return options;
}

void print(const std::string& name, double value) { std::printf("%s = %.4g\n", name.c_str(), value); }

// fixed point, so that a figure near zero never prints with an exponent
void print_ps(const std::string& name, double seconds) { std::printf("%s = %.4f\n", name.c_str(), seconds * 1e12); }

long count_of(const Options& options, const std::string& key) {
    double value = options.number(key);
    if (value != std::floor(value) || value < 0) throw std::runtime_error("--" + key + " must be a whole count");
    return static_cast<long>(value);
}

int place(const serwave::Wave& wave, const Options& options) {
    std::vector<std::string> names;
    std::vector<serwave::Placement> pairs;
    for (const auto& text : options.many("pair")) {
        std::vector<std::string> fields;
        std::istringstream in(text);
        for (std::string field; std::getline(in, field, ',');) fields.push_back(field);
        if (fields.size() != 4 || fields[0].empty()) throw std::runtime_error("--pair needs NAME,POS,NEG,BITS: " + text);
        names.push_back(fields[0]);
        pairs.push_back(serwave::place_edges(wave, fields[1], fields[2], fields[3], count_of(options, "first"),
                                             count_of(options, "bits"), options.number("grid"), options.number("ui"),
                                             options.number("delay-max")));
    }

    if (options.values.count("table")) {
        std::FILE* table = std::fopen(options.one("table").c_str(), "w");
        if (!table) throw std::runtime_error("cannot write " + options.one("table"));
        std::fprintf(table, "pair bit window edge history time_ps deviation_ps residual_ps\n");
        for (size_t i = 0; i < pairs.size(); ++i)
            for (const auto& e : pairs[i].edges)
                std::fprintf(table, "%s %ld %d %s %s %.4f %.4f %.4f\n", names[i].c_str(), e.bit, e.window,
                             e.rising ? "rise" : "fall", e.history.c_str(), e.time * 1e12, e.deviation * 1e12,
                             e.residual * 1e12);
        if (std::fclose(table) != 0) throw std::runtime_error("cannot write " + options.one("table"));
    }

    for (size_t i = 0; i < pairs.size(); ++i) {
        const auto& p = pairs[i];
        const std::string& name = names[i];
        print(name + "_edges", p.edges.size());
        print_ps(name + "_delay_ps", p.delay);
        for (int w = 0; w < 4; ++w) print_ps(name + "_window_offset_w" + std::to_string(w) + "_ps", p.window_offsets[w]);
        print_ps(name + "_window_offset_ps", p.window_offset);
        print_ps(name + "_duty_distortion_ps", p.duty_distortion);
        print_ps(name + "_data_pp_ps", p.data_pp);
        print_ps(name + "_data_rms_ps", p.data_rms);
        print_ps(name + "_rise_same_ps", p.rise_same);
        print_ps(name + "_rise_differ_ps", p.rise_differ);
        print_ps(name + "_fall_same_ps", p.fall_same);
        print_ps(name + "_fall_differ_ps", p.fall_differ);
    }
    auto worst = serwave::worst_of(pairs);
    print_ps("window_offset_ps", worst.window_offset);
    print_ps("duty_distortion_ps", worst.duty_distortion);
    print_ps("data_pp_ps", worst.data_pp);
    print_ps("data_rms_ps", worst.data_rms);
    return 0;
}

int run(const std::string& command, const Options& options) {
    auto wave = serwave::read_wave_file(options.one("wave"));
    if (command == "place") return place(wave, options);
    double vdd = options.number("vdd");
    double from = options.number("from");

    if (command == "bits") {
        auto r = serwave::check_bits(wave, options.one("clock"), options.one("pos"), options.one("neg"), from,
                                     options.one("pattern"), vdd);
        print("first_ui_ps", r.first_open * 1e12);
        print("bits", r.bits);
        print("errors", r.errors);
        print("sample_phase_ui", r.sample_phase_ui);
        print("eye_min_mv", r.eye_min * 1e3);
        print("pulse_pct", r.pulse_reach * 100);
        return r.errors == 0 ? 0 : 1;
    }
    if (command == "margins") {
        std::vector<serwave::Condition> window;
        std::istringstream words(options.one("window"));
        for (std::string w; words >> w;) window.push_back(w[0] == '!' ? serwave::Condition{w.substr(1), false}
                                                                       : serwave::Condition{w, true});
        auto r = serwave::window_margins(wave, window, options.many("stream"), from, vdd);
        print("windows", r.windows);
        print("setup_ps", r.setup * 1e12);
        print("hold_ps", r.hold * 1e12);
        return 0;
    }
    if (command == "delay") {
        auto r = serwave::clock_to_out(wave, options.one("clock"), options.many("signal"), from, vdd);
        print("edges", r.edges);
        print("delay_min_ps", r.min * 1e12);
        print("delay_max_ps", r.max * 1e12);
        return 0;
    }
    if (command == "skew") {
        std::vector<serwave::Pair> pairs;
        for (const auto& text : options.many("pair")) {
            auto comma = text.find(',');
            if (comma == std::string::npos) throw std::runtime_error("--pair needs IN,OUT: " + text);
            std::string out = text.substr(comma + 1);
            bool inverted = !out.empty() && out[0] == '!';
            pairs.push_back({text.substr(0, comma), inverted ? out.substr(1) : out, inverted});
        }
        auto r = serwave::phase_error(wave, pairs, from, vdd);
        print("delay_ps", r.mean_delay * 1e12);
        print("phase_error_ps", r.phase_error * 1e12);
        return 0;
    }
    if (command == "arrival") {
        bool rising = options.values.count("rising") && options.number("rising") != 0;
        double t = serwave::arrival(wave, options.one("clock"), options.many("signal"), from,
                                    options.number("period"), vdd, rising);
        print("arrival_ps", t * 1e12);
        return 0;
    }
    if (command == "edges") {
        auto r = serwave::edge_times(wave, options.many("signal"), from, vdd);
        print("rising_edges", r.rising);
        print("falling_edges", r.falling);
        print("runts", r.runts);
        print("rise_ps", r.rise * 1e12);
        print("fall_ps", r.fall * 1e12);
        return 0;
    }
    if (command == "duty") {
        double d = serwave::duty_distortion(wave, options.many("signal"), from, options.number("ui"), vdd);
        print("duty_distortion_ps", d * 1e12);
        return 0;
    }
    if (command == "charge") {
        double c = serwave::switched_capacitance(wave, options.one("voltage"), options.one("current"), from,
                                                 options.number("window"), vdd);
        print("cap_ff", c * 1e15);
        return 0;
    }
    throw std::runtime_error("unknown command " + command);
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 2) {
        std::cerr << usage;
        return 2;
    }
    try {
        return run(argv[1], parse(argc, argv));
    } catch (const std::exception& e) {
        std::cerr << "sercheck: " << e.what() << "\n";
        return 2;
    }
}
