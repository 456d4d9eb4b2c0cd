#include "energy.hpp"

#include "cli.hpp"

#include <algorithm>
#include <cctype>

namespace measure {

std::string sanitise(const std::string& column)
{
    std::string name = column;
    if (name.size() > 3 && (name[0] == 'i' || name[0] == 'I') && name[1] == '(' && name.back() == ')')
        name = name.substr(2, name.size() - 3);
    for (char& symbol : name)
        symbol = std::isalnum(static_cast<unsigned char>(symbol))
                     ? static_cast<char>(std::tolower(static_cast<unsigned char>(symbol)))
                     : '_';
    return name;
}

Supply parse_supply(const std::string& spec)
{
    auto equals = spec.rfind('=');
    if (equals == std::string::npos || equals == 0)
        throw Failure("supply '" + spec + "' is not COLUMN=VOLTS");
    Supply supply;
    supply.column = spec.substr(0, equals);
    supply.name = sanitise(supply.column);
    supply.volts = parse_number(spec.substr(equals + 1), "supply " + supply.column);
    if (!(supply.volts > 0))
        throw Failure("supply " + supply.column + " has voltage " + show(supply.volts) + ", expected above 0");
    return supply;
}

double integrate(const std::vector<double>& time, const std::vector<double>& value, double from, double to)
{
    if (!(from >= time.front() && to <= time.back()))
        throw Failure("window " + show(from) + " to " + show(to) + " s is outside the waveform (" +
                      show(time.front()) + " to " + show(time.back()) + " s)");
    if (!(to > from))
        throw Failure("window end " + show(to) + " s is not after its start " + show(from) + " s");

    double sum = 0;
    double last_time = from, last_value = interpolate(time, value, from);
    size_t i = std::upper_bound(time.begin(), time.end(), from) - time.begin();
    for (; i < time.size() && time[i] < to; ++i) {
        sum += 0.5 * (value[i] + last_value) * (time[i] - last_time);
        last_time = time[i];
        last_value = value[i];
    }
    sum += 0.5 * (interpolate(time, value, to) + last_value) * (to - last_time);
    return sum;
}

EnergyResult measure_energy(const Wave& wave, const std::vector<Supply>& supplies, double from, double to,
                            long bits)
{
    if (supplies.empty())
        throw Failure("no supply given");
    if (bits <= 0)
        throw Failure("bit count " + std::to_string(bits) + " must be positive");
    for (size_t i = 0; i < supplies.size(); ++i)
        for (size_t j = 0; j < i; ++j)
            if (supplies[i].name == supplies[j].name)
                throw Failure("supply " + supplies[i].name + " given twice");

    EnergyResult result;
    for (const auto& supply : supplies) {
        // ngspice reads the current into the + terminal, so a supply that delivers power is negative
        double charge = integrate(wave.time(), wave.column(supply.column), from, to);
        double energy = -supply.volts * charge / bits * 1e12;
        if (energy < 0)
            throw Failure("supply " + supply.column + " takes in " + show(-energy) +
                          " pJ/bit instead of delivering it (current sign or column wrong)");
        result.supplies.push_back({supply.name, energy});
        result.total_pj_per_bit += energy;
    }
    return result;
}

int run_energy(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    try {
        Options options(args, {"wave", "supply", "from", "to", "bits"}, {"supply"});
        std::vector<Supply> supplies;
        for (const auto& spec : options.all("supply"))
            supplies.push_back(parse_supply(spec));
        double from = options.number("from");
        double to = options.number("to");
        long bits = options.count("bits");
        Wave wave = read_wave(options.get("wave"));

        EnergyResult result = measure_energy(wave, supplies, from, to, bits);

        print_figure(out, "energy_pj_per_bit", result.total_pj_per_bit);
        for (const auto& supply : result.supplies)
            print_figure(out, "energy_" + supply.name + "_pj_per_bit", supply.pj_per_bit);
        return 0;
    } catch (const std::exception& failure) {
        err << "tx_energy: " << failure.what() << "\n";
        return 1;
    }
}

}
