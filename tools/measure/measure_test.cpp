#define DOCTEST_CONFIG_IMPLEMENT_WITH_MAIN
#include <doctest/doctest.h>

#include "cli.hpp"
#include "energy.hpp"
#include "eye.hpp"
#include "wave.hpp"

#include <cmath>
#include <filesystem>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>

using namespace measure;

namespace {

const std::string cases = MEASURE_CASES;
const std::string scratch = MEASURE_SCRATCH;

const double ui = 62.5e-12;
const double t0 = 100e-12;
const long lead_in = 4;
const double delay = 1010e-12;
const double amplitude = 0.15;
const double edge = 15e-12;

// relative tolerance only, because latencies are of order 1e-9 s
doctest::Approx near(double value, double tolerance = 1e-6)
{
    return doctest::Approx(value).epsilon(tolerance).scale(0);
}

std::vector<int> prbs7(size_t count)
{
    std::vector<int> bits;
    unsigned state = 0x7f;
    while (bits.size() < count) {
        unsigned bit = ((state >> 6) ^ (state >> 5)) & 1;
        state = ((state << 1) | bit) & 0x7f;
        bits.push_back(bit);
    }
    return bits;
}

struct Trace {
    std::vector<double> time;
    std::vector<double> value;
};

// piecewise-linear NRZ: bit k is centred on start + (k + 0.5) ui, each change a linear ramp of one edge time
// whose middle is moved by rise_shift or fall_shift from the bit boundary
Trace nrz(const std::vector<double>& level, double start, double rise_shift = 0, double fall_shift = 0)
{
    Trace trace;
    auto add = [&](double at, double value) {
        trace.time.push_back(at);
        trace.value.push_back(value);
    };
    add(0, level.front());
    for (size_t k = 1; k < level.size(); ++k) {
        if (level[k] == level[k - 1])
            continue;
        double middle = start + k * ui + (level[k] > level[k - 1] ? rise_shift : fall_shift);
        add(middle - edge / 2, level[k - 1]);
        add(middle + edge / 2, level[k]);
    }
    add(start + (level.size() + 2) * ui, level.back());
    return trace;
}

std::vector<double> levels(const std::vector<int>& bits, double one, double zero)
{
    std::vector<double> out;
    for (int bit : bits)
        out.push_back(bit ? one : zero);
    return out;
}

EyeSetup setup()
{
    EyeSetup eye;
    eye.ui = ui;
    eye.t0 = t0;
    eye.lead_in = lead_in;
    return eye;
}

std::vector<int> sent()
{
    return prbs7(lead_in + 127);
}

EyeResult eye_of(const Trace& trace, const std::vector<int>& bits)
{
    return measure_eye(trace.time, trace.value, bits, setup());
}

std::string failure_text(const std::function<void()>& action)
{
    try {
        action();
    } catch (const Failure& failure) {
        return failure.what();
    }
    return "no failure";
}

std::map<std::string, std::string> figures(const std::string& text)
{
    std::map<std::string, std::string> out;
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line)) {
        auto equals = line.find(" = ");
        REQUIRE(equals != std::string::npos);
        out[line.substr(0, equals)] = line.substr(equals + 3);
    }
    return out;
}

struct Run {
    int status;
    std::string out;
    std::string err;
};

Run eye_cli(const std::vector<std::string>& args)
{
    std::ostringstream out, err;
    int status = run_eye(args, out, err);
    return {status, out.str(), err.str()};
}

Run energy_cli(const std::vector<std::string>& args)
{
    std::ostringstream out, err;
    int status = run_energy(args, out, err);
    return {status, out.str(), err.str()};
}

void write_wave(const std::string& path, const Trace& diff, double common)
{
    std::ofstream out(path);
    out << " time v(rxp) v(rxn)\n";
    out.precision(12);
    for (size_t i = 0; i < diff.time.size(); ++i)
        out << " " << diff.time[i] << " " << common + diff.value[i] / 2 << " " << common - diff.value[i] / 2 << "\n";
}

void write_bits(const std::string& path, const std::vector<int>& bits)
{
    std::ofstream out(path);
    for (size_t k = 0; k < bits.size(); ++k)
        out << bits[k] << ((k + 1) % 32 ? "" : "\n");
    out << "\n";
}

}

TEST_CASE("clean prbs7 eye: bits, height, width, latency")
{
    auto bits = sent();
    auto result = eye_of(nrz(levels(bits, amplitude, -amplitude), t0 + delay), bits);
    CHECK(result.bits == 127);
    CHECK(result.errors == 0);
    CHECK(result.height == near(2 * amplitude, 0.01));
    CHECK(result.latency == near(delay + ui / 2, 0.5e-12 / 1041.25e-12));
    CHECK(result.phase_ui == near(0.66, 0.01));

    // symmetric linear edges cross zero at the bit boundary, so the open range is the whole UI
    CHECK(result.width_ui == near(1.0, 0.02));
}

TEST_CASE("eye width with late rising and early falling edges is 1 - edge/UI")
{
    auto bits = sent();
    auto result = eye_of(nrz(levels(bits, amplitude, -amplitude), t0 + delay, edge / 2, -edge / 2), bits);
    CHECK(result.errors == 0);
    CHECK(result.height == near(2 * amplitude, 0.01));
    CHECK(result.width_ui == near(1 - edge / ui, 0.02));
    CHECK(result.latency == near(delay + ui / 2, 0.5e-12 / 1041.25e-12));

    // the other way round the ones are the long pulses, same width
    auto swapped = eye_of(nrz(levels(bits, amplitude, -amplitude), t0 + delay, -edge / 2, edge / 2), bits);
    CHECK(swapped.width_ui == near(1 - edge / ui, 0.02));

    // twice the edge displacement must show
    auto wider = eye_of(nrz(levels(bits, amplitude, -amplitude), t0 + delay, edge, -edge), bits);
    CHECK(wider.width_ui == near(1 - 2 * edge / ui, 0.02));
}

TEST_CASE("a flipped bit in the waveform is one error")
{
    auto bits = sent();
    auto wrong = bits;
    wrong[60] ^= 1;
    auto result = eye_of(nrz(levels(wrong, amplitude, -amplitude), t0 + delay), bits);
    CHECK(result.bits == 127);
    CHECK(result.errors == 1);
    CHECK(std::fabs(result.height) < 1e-9);
    CHECK(result.width_ui == 0);
}

TEST_CASE("inverted polarity never passes")
{
    auto bits = sent();
    auto result = eye_of(nrz(levels(bits, -amplitude, amplitude), t0 + delay), bits);
    CHECK(result.errors > 0);
    CHECK(result.height < 0);
    CHECK(result.width_ui == 0);
}

TEST_CASE("unequal one and zero levels in both orders")
{
    auto bits = sent();
    auto low_zeros = eye_of(nrz(levels(bits, amplitude, -amplitude / 2), t0 + delay), bits);
    CHECK(low_zeros.errors == 0);
    CHECK(low_zeros.height == near(1.5 * amplitude, 0.01));

    auto low_ones = eye_of(nrz(levels(bits, amplitude / 2, -amplitude), t0 + delay), bits);
    CHECK(low_ones.errors == 0);
    CHECK(low_ones.height == near(1.5 * amplitude, 0.01));
}

TEST_CASE("the weakest one and zero set the height wherever they sit")
{
    auto bits = sent();
    for (auto [weak_one, weak_zero] : {std::pair<int, int>{20, 110}, {110, 20}}) {
        auto level = levels(bits, amplitude, -amplitude);
        // isolated bits, so that the weak level is the extreme of its own ramps
        auto isolated = [&](int k, int bit) {
            return bits[k] == bit && bits[k - 1] != bit && bits[k + 1] != bit;
        };
        while (!isolated(weak_one, 1))
            ++weak_one;
        while (!isolated(weak_zero, 0))
            ++weak_zero;
        level[weak_one] = 0.6 * amplitude;
        level[weak_zero] = -0.8 * amplitude;
        auto result = eye_of(nrz(level, t0 + delay), bits);
        CHECK(result.errors == 0);
        CHECK(result.height == near(1.4 * amplitude, 0.01));
    }
}

namespace {

// each bit holds one pair of levels at each of two latencies, with 0 V between them so that neither eye
// leaks into the other and the best eye sits exactly on one of the two
Trace two_latencies(const std::vector<int>& bits, double first, double second, std::pair<double, double> first_levels,
                    std::pair<double, double> second_levels)
{
    Trace trace;
    auto add = [&](double at, double value) {
        trace.time.push_back(at);
        trace.value.push_back(value);
    };
    for (size_t k = 0; k < bits.size(); ++k) {
        add(t0 + k * ui + first, bits[k] ? first_levels.first : first_levels.second);
        add(t0 + k * ui + (first + second) / 2, 0);
        add(t0 + k * ui + second, bits[k] ? second_levels.first : second_levels.second);
    }
    return trace;
}

}

TEST_CASE("the larger of two eyes is chosen in both orders")
{
    auto bits = sent();
    const double first = 1000e-12, second = 1025e-12;
    auto better_first = eye_of(two_latencies(bits, first, second, {0.1, -0.1}, {0.06, -0.06}), bits);
    CHECK(better_first.latency == near(first, 1e-4));
    CHECK(better_first.height == near(0.2, 0.001));

    auto better_second = eye_of(two_latencies(bits, first, second, {0.06, -0.06}, {0.1, -0.1}), bits);
    CHECK(better_second.latency == near(second, 1e-4));
    CHECK(better_second.height == near(0.2, 0.001));
}

TEST_CASE("an error-free latency beats a wider eye that errs, in both orders")
{
    auto bits = sent();
    const double first = 1000e-12, second = 1025e-12;
    auto offset_first = eye_of(two_latencies(bits, first, second, {0.3, 0.1}, {0.05, -0.05}), bits);
    CHECK(offset_first.latency == near(second, 1e-4));
    CHECK(offset_first.errors == 0);
    CHECK(offset_first.height == near(0.1, 0.001));

    auto offset_second = eye_of(two_latencies(bits, first, second, {0.05, -0.05}, {0.3, 0.1}), bits);
    CHECK(offset_second.latency == near(first, 1e-4));
    CHECK(offset_second.errors == 0);
    CHECK(offset_second.height == near(0.1, 0.001));
}

TEST_CASE("eye data holds one two-UI trace a compared bit, in ps and mV")
{
    auto bits = sent();
    auto trace = nrz(levels(bits, amplitude, -amplitude), t0 + delay);
    auto result = eye_of(trace, bits);
    std::ostringstream data;
    write_eye_data(data, trace.time, trace.value, bits, setup(), result.latency);

    std::istringstream lines(data.str());
    std::string line;
    long traces = 0, points = 0;
    double first = 0, last = 0, largest = 0;
    while (std::getline(lines, line)) {
        if (line.empty()) {
            CHECK(first == near(-62.5));
            CHECK(last == near(62.5));
            ++traces;
            points = 0;
            continue;
        }
        std::istringstream fields(line);
        double time_ps, value_mv;
        REQUIRE(static_cast<bool>(fields >> time_ps >> value_mv));
        largest = std::max(largest, std::fabs(value_mv));

        // flat within the plateau around the sampling instant
        if (std::fabs(time_ps) < 23.7)
            CHECK(std::fabs(value_mv) == near(150));
        if (!points++)
            first = time_ps;
        last = time_ps;
    }
    CHECK(traces == 127);
    CHECK(largest == near(150));
}

TEST_CASE("bits file: whitespace ignored, anything else fails")
{
    std::istringstream good("0110 1\n\t10\n");
    CHECK(parse_bits(good, "good") == std::vector<int>{0, 1, 1, 0, 1, 1, 0});
    CHECK(failure_text([] { read_bits(cases + "/bits_garbled.txt"); }).find("'x' is not a bit") !=
          std::string::npos);
    CHECK(failure_text([] { read_bits(cases + "/bits_empty.txt"); }).find("no bits") != std::string::npos);
    CHECK(failure_text([] { read_bits(cases + "/absent.txt"); }).find("cannot open") != std::string::npos);
}

TEST_CASE("wave reader: columns by name, strict format")
{
    Wave wave = read_wave(cases + "/supply.txt");
    CHECK(wave.time().size() == 4);
    CHECK(wave.column("v(rxn)")[1] == near(0.25));
    CHECK(wave.column("i(vsb)")[3] == near(-4e-3));
    CHECK(interpolate(wave.time(), wave.column("v(rxp)"), 0.25e-9) == near(0.225));
    CHECK(failure_text([&] { wave.column("v(rxq)"); }).find("no column 'v(rxq)'") != std::string::npos);

    const std::map<std::string, std::string> broken = {
        {"absent.txt", "cannot open"},
        {"empty.txt", "is empty"},
        {"header_only.txt", "0 data rows"},
        {"single_row.txt", "1 data rows"},
        {"garbled_field.txt", "line 3: '2.0000000x-01' is not a finite number"},
        {"nan_field.txt", "'nan' is not a finite number"},
        {"truncated.txt", "line 4: 3 fields, expected 5"},
        {"extra_field.txt", "line 3: 6 fields, expected 5"},
        {"time_repeat.txt", "row 3: time 5e-10 does not increase"},
        {"time_backwards.txt", "row 3: time 5e-10 does not increase"},
        {"duplicate_column.txt", "'time' appears twice"},
        {"blank_inside.txt", "blank line inside the data"},
    };
    for (const auto& [name, message] : broken) {
        CAPTURE(name);
        std::string text = failure_text([&] { read_wave(cases + "/" + name); });
        CAPTURE(text);
        CHECK(text.find(message) != std::string::npos);
    }
}

TEST_CASE("tx_eye command: figures, eye data and failures")
{
    std::filesystem::create_directories(scratch);
    auto bits = sent();
    write_wave(scratch + "/eye_wave.txt", nrz(levels(bits, amplitude, -amplitude), t0 + delay), 0.225);
    write_bits(scratch + "/eye_bits.txt", bits);
    std::vector<std::string> args = {"--wave", scratch + "/eye_wave.txt", "--pos", "v(rxp)", "--neg", "v(rxn)",
                                     "--bits", scratch + "/eye_bits.txt", "--ui", "62.5e-12", "--t0", "100e-12",
                                     "--lead-in", "4", "--eye-data", scratch + "/eye_data.txt"};
    auto run = eye_cli(args);
    REQUIRE(run.status == 0);
    CHECK(run.err.empty());
    auto figure = figures(run.out);
    CHECK(figure.size() == 6);
    CHECK(figure["bits"] == "127");
    CHECK(figure["errors"] == "0");
    CHECK(std::stod(figure["eye_height_mv"]) == near(300, 0.01));
    CHECK(std::stod(figure["eye_width_ui"]) == near(1.0, 0.02));
    CHECK(std::stod(figure["latency_ps"]) == near(1041.25, 0.5 / 1041.25));
    CHECK(std::stod(figure["best_phase_ui"]) == near(0.66, 0.01));
    std::ifstream data(scratch + "/eye_data.txt");
    std::string first;
    std::getline(data, first);
    CHECK(first.rfind("# generated by tx_eye --wave", 0) == 0);

    // pos and neg swapped
    auto inverted = args;
    std::swap(inverted[3], inverted[5]);
    auto flipped = figures(eye_cli(inverted).out);
    CHECK(std::stol(flipped["errors"]) > 0);
    CHECK(std::stod(flipped["eye_height_mv"]) < 0);

    auto fails = [&](std::vector<std::string> changed, const std::string& message) {
        auto result = eye_cli(changed);
        CAPTURE(result.err);
        CHECK(result.status != 0);
        CHECK(result.out.empty());
        CHECK(result.err.rfind("tx_eye: ", 0) == 0);
        CHECK(result.err.find(message) != std::string::npos);
    };
    auto with = [&](size_t index, const std::string& value) {
        auto changed = args;
        changed[index] = value;
        return changed;
    };
    fails(with(1, cases + "/absent.txt"), "cannot open wave file");
    fails(with(1, cases + "/garbled_field.txt"), "not a finite number");
    fails(with(1, cases + "/time_backwards.txt"), "does not increase");
    fails(with(3, "v(rxq)"), "no column 'v(rxq)'");
    fails(with(7, cases + "/bits_garbled.txt"), "is not a bit");
    auto short_bits = with(7, cases + "/bits_short.txt");
    short_bits[13] = "12";
    fails(short_bits, "leaves none of the 12 bits");
    fails(with(9, "62.5ps"), "--ui: '62.5ps' is not a finite number");
    fails(with(13, "four"), "--lead-in: 'four' is not an integer");
    fails(with(15, scratch + "/no/such/dir/eye.txt"), "cannot write eye data");
    fails({args.begin() + 2, args.end()}, "option --wave is required");
    auto unknown = args;
    unknown.insert(unknown.end(), {"--thresh", "0"});
    fails(unknown, "unknown option --thresh");
    auto twice = args;
    twice.insert(twice.end(), {"--ui", "62.5e-12"});
    fails(twice, "given twice");
}

TEST_CASE("energy of constant currents is V*I*T/N for each supply")
{
    Wave wave;
    wave.source = "constant";
    wave.names = {"time", "i(vddip)", "i(vsb)"};
    wave.columns = {{0, 0.3e-9, 1e-9, 2e-9}, {-2e-3, -2e-3, -2e-3, -2e-3}, {-4e-3, -4e-3, -4e-3, -4e-3}};
    std::vector<Supply> supplies = {parse_supply("i(vddip)=0.70"), parse_supply("i(vsb)=0.45")};
    auto result = measure_energy(wave, supplies, 0.25e-9, 1.75e-9, 12);
    REQUIRE(result.supplies.size() == 2);
    CHECK(result.supplies[0].name == "vddip");
    CHECK(result.supplies[0].pj_per_bit == near(0.70 * 2e-3 * 1.5e-9 / 12 * 1e12, 1e-9));
    CHECK(result.supplies[1].name == "vsb");
    CHECK(result.supplies[1].pj_per_bit == near(0.45 * 4e-3 * 1.5e-9 / 12 * 1e12, 1e-9));
    CHECK(result.total_pj_per_bit == near(0.175 + 0.225, 1e-9));

    // twice the current, twice the energy
    for (auto& value : wave.columns[2])
        value *= 2;
    auto doubled = measure_energy(wave, supplies, 0.25e-9, 1.75e-9, 12);
    CHECK(doubled.supplies[1].pj_per_bit == near(0.45, 1e-9));
    CHECK(doubled.supplies[0].pj_per_bit == near(0.175, 1e-9));
}

TEST_CASE("trapezoid with interpolated ends is exact on a ramp")
{
    std::vector<double> time = {0, 0.4e-9, 1e-9, 3e-9};
    std::vector<double> current;
    for (double at : time)
        current.push_back(-5e6 * at);
    double from = 0.25e-9, to = 2.2e-9;
    CHECK(integrate(time, current, from, to) == near(-5e6 * (to * to - from * from) / 2, 1e-12));
    CHECK(integrate(time, current, 0.4e-9, 1e-9) == near(-5e6 * (1e-18 - 0.16e-18) / 2, 1e-12));
}

TEST_CASE("energy failures: sign, window, bits, supplies")
{
    Wave wave = read_wave(cases + "/supply.txt");
    std::vector<Supply> supplies = {parse_supply("i(vddip)=0.70"), parse_supply("i(vsb)=0.45")};
    Wave reversed = read_wave(cases + "/supply_reversed.txt");
    CHECK(failure_text([&] { measure_energy(reversed, supplies, 0, 2e-9, 32); }).find("takes in") !=
          std::string::npos);
    CHECK(failure_text([&] { measure_energy(wave, supplies, -1e-12, 1e-9, 32); }).find("outside the waveform") !=
          std::string::npos);
    CHECK(failure_text([&] { measure_energy(wave, supplies, 0, 2.1e-9, 32); }).find("outside the waveform") !=
          std::string::npos);
    CHECK(failure_text([&] { measure_energy(wave, supplies, 1e-9, 1e-9, 32); }).find("not after") !=
          std::string::npos);
    CHECK(failure_text([&] { measure_energy(wave, supplies, 0, 1e-9, 0); }).find("must be positive") !=
          std::string::npos);
    CHECK(failure_text([&] { measure_energy(wave, {supplies[0], supplies[0]}, 0, 1e-9, 32); })
              .find("given twice") != std::string::npos);
    CHECK(failure_text([&] { measure_energy(wave, {parse_supply("i(vdd)=0.7")}, 0, 1e-9, 32); })
              .find("no column 'i(vdd)'") != std::string::npos);
    CHECK(failure_text([] { parse_supply("i(vddip)"); }).find("not COLUMN=VOLTS") != std::string::npos);
    CHECK(failure_text([] { parse_supply("i(vddip)=0.7V"); }).find("not a finite number") != std::string::npos);
    CHECK(failure_text([] { parse_supply("i(vddip)=-0.7"); }).find("expected above 0") != std::string::npos);
    CHECK(sanitise("i(vddip)") == "vddip");
    CHECK(sanitise("I(V.X1.VS)") == "v_x1_vs");
}

TEST_CASE("tx_energy command: figures and failures")
{
    std::vector<std::string> args = {"--wave", cases + "/supply.txt", "--supply", "i(vddip)=0.70", "--supply",
                                     "i(vsb)=0.45", "--from", "0", "--to", "2e-9", "--bits", "32"};
    auto run = energy_cli(args);
    REQUIRE(run.status == 0);
    CHECK(run.err.empty());
    auto figure = figures(run.out);
    CHECK(figure.size() == 3);
    CHECK(std::stod(figure["energy_pj_per_bit"]) == near(0.2, 1e-6));
    CHECK(std::stod(figure["energy_vddip_pj_per_bit"]) == near(0.0875, 1e-6));
    CHECK(std::stod(figure["energy_vsb_pj_per_bit"]) == near(0.1125, 1e-6));

    auto fails = [&](std::vector<std::string> changed, const std::string& message) {
        auto result = energy_cli(changed);
        CAPTURE(result.err);
        CHECK(result.status != 0);
        CHECK(result.out.empty());
        CHECK(result.err.rfind("tx_energy: ", 0) == 0);
        CHECK(result.err.find(message) != std::string::npos);
    };
    auto with = [&](size_t index, const std::string& value) {
        auto changed = args;
        changed[index] = value;
        return changed;
    };
    fails(with(1, cases + "/supply_reversed.txt"), "takes in");
    fails(with(1, cases + "/absent.txt"), "cannot open wave file");
    fails(with(1, cases + "/truncated.txt"), "3 fields, expected 5");
    fails(with(1, cases + "/single_row.txt"), "at least 2 needed");
    fails(with(1, cases + "/empty.txt"), "is empty");
    fails(with(3, "i(vddq)=0.70"), "no column 'i(vddq)'");
    fails(with(9, "3e-9"), "outside the waveform");
    fails(with(11, "0"), "must be positive");
    fails({args.begin(), args.begin() + 2}, "option --from is required");
    fails({args.begin() + 2, args.end()}, "option --wave is required");
}
