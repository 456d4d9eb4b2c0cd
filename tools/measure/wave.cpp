#include "wave.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iomanip>
#include <sstream>

namespace measure {

const std::vector<double>& Wave::column(const std::string& name) const
{
    for (size_t i = 0; i < names.size(); ++i)
        if (names[i] == name)
            return columns[i];
    throw Failure("no column '" + name + "' in " + source);
}

std::string show(double value)
{
    std::ostringstream text;
    text << std::setprecision(9) << value;
    return text.str();
}

double parse_number(const std::string& text, const std::string& what)
{
    errno = 0;
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || end != text.c_str() + text.size() || errno == ERANGE || !std::isfinite(value))
        throw Failure(what + ": '" + text + "' is not a finite number");
    return value;
}

long parse_count(const std::string& text, const std::string& what)
{
    errno = 0;
    char* end = nullptr;
    long value = std::strtol(text.c_str(), &end, 10);
    if (text.empty() || end != text.c_str() + text.size() || errno == ERANGE)
        throw Failure(what + ": '" + text + "' is not an integer");
    return value;
}

static std::vector<std::string> split(const std::string& line)
{
    std::istringstream fields(line);
    std::vector<std::string> out;
    std::string field;
    while (fields >> field)
        out.push_back(field);
    return out;
}

Wave parse_wave(std::istream& in, const std::string& source)
{
    Wave wave;
    wave.source = source;

    std::string line;
    long number = 0;
    while (wave.names.empty() && std::getline(in, line)) {
        ++number;
        wave.names = split(line);
    }
    if (wave.names.empty())
        throw Failure(source + " is empty");
    for (size_t i = 0; i < wave.names.size(); ++i)
        for (size_t j = 0; j < i; ++j)
            if (wave.names[i] == wave.names[j])
                throw Failure(source + ": column '" + wave.names[i] + "' appears twice (was wr_singlescale set?)");
    if (std::find(wave.names.begin(), wave.names.end(), "time") == wave.names.end())
        throw Failure(source + ": no time column in '" + line + "'");
    wave.columns.resize(wave.names.size());

    // a blank line is accepted only at the end of the file
    long blank = 0;
    while (std::getline(in, line)) {
        ++number;
        auto fields = split(line);
        if (fields.empty()) {
            if (!blank)
                blank = number;
            continue;
        }
        std::string where = source + " line " + std::to_string(number);
        if (blank)
            throw Failure(source + " line " + std::to_string(blank) + ": blank line inside the data");
        if (fields.size() != wave.names.size())
            throw Failure(where + ": " + std::to_string(fields.size()) + " fields, expected " +
                          std::to_string(wave.names.size()));
        for (size_t i = 0; i < fields.size(); ++i)
            wave.columns[i].push_back(parse_number(fields[i], where));
    }
    if (in.bad())
        throw Failure(source + ": read failed");

    const auto& time = wave.time();
    if (time.size() < 2)
        throw Failure(source + ": " + std::to_string(time.size()) + " data rows, at least 2 needed");
    for (size_t i = 1; i < time.size(); ++i)
        if (!(time[i] > time[i - 1]))
            throw Failure(source + " data row " + std::to_string(i + 1) + ": time " + show(time[i]) +
                          " does not increase");
    return wave;
}

Wave read_wave(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw Failure("cannot open wave file " + path);
    return parse_wave(in, path);
}

double interpolate(const std::vector<double>& time, const std::vector<double>& value, double at)
{
    if (!(at >= time.front() && at <= time.back()))
        throw Failure("interpolation at " + show(at) + " s outside the waveform");
    auto upper = std::upper_bound(time.begin(), time.end(), at);
    if (upper == time.end())
        return value.back();
    size_t i = upper - time.begin();
    double fraction = (at - time[i - 1]) / (time[i] - time[i - 1]);
    return value[i - 1] + fraction * (value[i] - value[i - 1]);
}

}
