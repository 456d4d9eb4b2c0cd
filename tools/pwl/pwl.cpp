#include "pwl.hpp"

#include <cctype>
#include <cmath>
#include <fstream>
#include <iostream>
#include <iterator>
#include <map>
#include <regex>
#include <sstream>
#include <stdexcept>

namespace {

std::runtime_error file_error(const std::string& path, size_t line, const std::string& what)
{
    return std::runtime_error(path + ": line " + std::to_string(line) + ": " + what);
}

bool parse_hex_byte(const std::string& text, unsigned& value)
{
    if (text.size() != 2 || !std::isxdigit(static_cast<unsigned char>(text[0])) ||
        !std::isxdigit(static_cast<unsigned char>(text[1])))
        return false;
    value = unsigned(std::stoul(text, nullptr, 16));
    return true;
}

bool parse_decimal(const std::string& text, unsigned long& value)
{
    if (text.empty() || text.size() > 12)
        return false;
    for (char c : text)
        if (!std::isdigit(static_cast<unsigned char>(c)))
            return false;
    value = std::stoul(text);
    return true;
}

std::string number(double value)
{
    std::ostringstream text;
    text.precision(12);
    text << value;
    return text.str();
}

std::string time_text(double time_ps)
{
    return time_ps == 0 ? "0" : number(time_ps) + "p";
}

}

std::vector<WordPair> read_words(const std::string& path)
{
    std::ifstream in(path, std::ios::binary);
    if (!in)
        throw std::runtime_error("cannot open words file " + path);
    std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
    if (text.empty())
        throw std::runtime_error(path + ": empty words file");
    if (text.back() != '\n')
        throw std::runtime_error(path + ": truncated, the last line has no end");

    std::istringstream lines(text);
    std::string line;
    std::getline(lines, line);
    static const std::regex heading(R"(^# tx_words .*: ([0-9]+) words at 2 GHz.*)");
    std::smatch match;
    if (!std::regex_match(line, match, heading))
        throw file_error(path, 1, "not a tx_words file, the first line must be its '# tx_words' heading");
    const unsigned long promised = std::stoul(match[1].str());

    std::vector<WordPair> words;
    size_t line_number = 1;
    while (std::getline(lines, line)) {
        line_number++;
        std::istringstream fields(line);
        std::vector<std::string> field{std::istream_iterator<std::string>(fields),
                                       std::istream_iterator<std::string>()};
        if (field.size() != 3)
            throw file_error(path, line_number, "expected 'cycle dm dp', found " +
                                                    std::to_string(field.size()) + " fields");
        unsigned long cycle = 0;
        if (!parse_decimal(field[0], cycle))
            throw file_error(path, line_number, "cycle '" + field[0] + "' is not a number");
        if (cycle != words.size())
            throw file_error(path, line_number, "cycle " + field[0] + " out of order, expected " +
                                                    std::to_string(words.size()));
        WordPair word{};
        if (!parse_hex_byte(field[1], word.dm) || !parse_hex_byte(field[2], word.dp))
            throw file_error(path, line_number, "dm and dp must be two hex digits each");

        // the post set repeats the main set one bit later
        unsigned previous_top = words.empty() ? 0 : words.back().dm >> 7;
        if (word.dp != (((word.dm << 1) & 0xffu) | previous_top))
            throw file_error(path, line_number, "dp is not dm one bit later");
        words.push_back(word);
    }

    if (words.empty())
        throw std::runtime_error(path + ": no words");
    if (words.size() != promised)
        throw std::runtime_error(path + ": truncated, heading promises " + std::to_string(promised) +
                                 " words and the file has " + std::to_string(words.size()));
    return words;
}

double parse_time_ps(const std::string& text)
{
    static const std::map<std::string, double> scale_ps = {
        {"", 1e12}, {"s", 1e12}, {"m", 1e9}, {"ms", 1e9}, {"u", 1e6}, {"us", 1e6},
        {"n", 1e3}, {"ns", 1e3}, {"p", 1}, {"ps", 1}, {"f", 1e-3}, {"fs", 1e-3}};
    size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    auto scale = used ? scale_ps.find(text.substr(used)) : scale_ps.end();
    if (scale == scale_ps.end() || !std::isfinite(value))
        throw std::invalid_argument("'" + text + "' is not a time (for example 500p)");
    return value * scale->second;
}

// Each bit starts at 0, the reset value of the serialiser, and steps at the launch of every
// word that changes it.
std::vector<Edge> bit_edges(const std::vector<WordPair>& words, bool post, int bit, const PwlOptions& options)
{
    std::vector<Edge> edges;
    bool level = false;
    for (size_t n = 0; n < words.size(); n++) {
        unsigned word = post ? words[n].dp : words[n].dm;
        bool next = (word >> bit) & 1;
        if (next == level)
            continue;
        edges.push_back({options.launch_ps + double(n) * options.period_ps, next});
        level = next;
    }
    return edges;
}

// The same step as benchedge in bench/lib/rules.sp, which the written sources call.
double source_level(const std::vector<Edge>& edges, const PwlOptions& options, double time_ps)
{
    double sum = 0;
    for (const Edge& edge : edges) {
        double step = 0.5 + 0.5 * std::tanh((time_ps - edge.start_ps - options.edge_ps / 2) /
                                            (edge_shape * options.edge_ps));
        sum += edge.rising ? step : -step;
    }
    return options.vdd * sum;
}

void write_sources(std::ostream& out, const std::vector<WordPair>& words, const PwlOptions& options,
                   const std::string& command)
{
    out << "* generated by " << command << "\n";
    out << "* each source steps through benchedge of bench/lib/rules.sp, which sets no breakpoint\n";
    const std::string edge = time_text(options.edge_ps);
    for (bool post : {false, true}) {
        const std::string set = post ? "dp" : "dm";
        for (int bit = 0; bit < word_bits; bit++) {
            const std::string node = set + std::to_string(bit);
            auto edges = bit_edges(words, post, bit, options);
            out << "b_" << node << " " << node << "_src vssb v=";
            if (edges.empty()) {
                out << "0\n";
            } else {
                out << number(options.vdd) << "*(";
                for (size_t i = 0; i < edges.size(); i++) {
                    if (i > 0 && i % 4 == 0)
                        out << "\n+ ";
                    out << (edges[i].rising ? (i > 0 ? "+" : "") : "-") << "benchedge("
                        << time_text(edges[i].start_ps) << "," << edge << ")";
                }
                out << ")\n";
            }
            out << "x_" << node << " vssb vddb " << node << "_src " << node << " BUFx4_ASAP7_75t_L\n";
        }
    }
}

namespace {

const char* usage =
    "usage: tx_pwl --in WORDS --out INCLUDE [--vdd 0.7] [--edge 10p] [--period 500p] [--launch 0]\n";

struct PwlRun {
    std::string in;
    std::string out;
    PwlOptions options;
};

PwlRun parse_options(const std::vector<std::string>& args)
{
    PwlRun run;
    for (size_t i = 0; i < args.size(); i++) {
        const std::string& option = args[i];
        if (i + 1 >= args.size())
            throw std::invalid_argument(option + " needs a value");
        const std::string& value = args[++i];
        if (option == "--in")
            run.in = value;
        else if (option == "--out")
            run.out = value;
        else if (option == "--edge")
            run.options.edge_ps = parse_time_ps(value);
        else if (option == "--period")
            run.options.period_ps = parse_time_ps(value);
        else if (option == "--launch")
            run.options.launch_ps = parse_time_ps(value);
        else if (option == "--vdd") {
            size_t used = 0;
            try {
                run.options.vdd = std::stod(value, &used);
            } catch (const std::exception&) {
                used = 0;
            }
            if (used == 0 || used != value.size())
                throw std::invalid_argument("--vdd needs a number in volts, got '" + value + "'");
        } else
            throw std::invalid_argument("unknown option " + option);
    }

    const PwlOptions& options = run.options;
    if (run.in.empty() || run.out.empty())
        throw std::invalid_argument("--in and --out must be given");
    if (!(options.vdd > 0 && options.vdd < 2))
        throw std::invalid_argument("--vdd must be between 0 and 2 V");
    if (!(options.period_ps > 0))
        throw std::invalid_argument("--period must be positive");
    if (!(options.edge_ps > 0 && options.edge_ps < options.period_ps))
        throw std::invalid_argument("--edge must be positive and shorter than the period");
    if (!(options.launch_ps >= 0))
        throw std::invalid_argument("--launch must not be negative");
    return run;
}

}

int run_pwl(const std::vector<std::string>& args)
{
    PwlRun run;
    try {
        run = parse_options(args);
    } catch (const std::exception& problem) {
        std::cerr << "tx_pwl: " << problem.what() << "\n" << usage;
        return 2;
    }

    try {
        auto words = read_words(run.in);
        std::string command = "tx_pwl";
        for (const std::string& arg : args)
            command += " " + arg;

        std::ofstream out(run.out);
        if (!out)
            throw std::runtime_error("cannot write " + run.out);
        write_sources(out, words, run.options, command);
        out.close();
        if (!out)
            throw std::runtime_error("write to " + run.out + " failed");
    } catch (const std::exception& problem) {
        std::cerr << "tx_pwl: " << problem.what() << "\n";
        return 1;
    }
    return 0;
}
