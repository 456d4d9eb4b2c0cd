#include "tables.hpp"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <stdexcept>

namespace tables {

namespace {

std::string trim(const std::string& text)
{
    const auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos) return "";
    const auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

std::string strip_comment(const std::string& line)
{
    bool quoted = false;
    for (std::size_t i = 0; i < line.size(); ++i) {
        if (line[i] == '"') quoted = !quoted;
        if (line[i] == '#' && !quoted) return line.substr(0, i);
    }
    return line;
}

std::string unquote(const std::string& value)
{
    if (value.size() >= 2 && value.front() == '"' && value.back() == '"')
        return value.substr(1, value.size() - 2);
    return value;
}

double to_number(const std::string& text, const std::string& where)
{
    const std::string value = trim(text);
    char* end = nullptr;
    const double number = std::strtod(value.c_str(), &end);
    if (value.empty() || *end != '\0' || !std::isfinite(number))
        throw std::runtime_error(where + ": '" + value + "' is not a number");
    return number;
}

// key = value pairs of one line, or of an inline table { a = 1, b = 2 }
std::map<std::string, std::string> inline_table(const std::string& text, const std::string& where)
{
    const std::string body = trim(text);
    if (body.size() < 2 || body.front() != '{' || body.back() != '}')
        throw std::runtime_error(where + ": expected an inline table { ... }");
    std::map<std::string, std::string> entries;
    std::size_t start = 1;
    while (start < body.size() - 1) {
        auto stop = body.find(',', start);
        if (stop == std::string::npos) stop = body.size() - 1;
        const std::string item = trim(body.substr(start, stop - start));
        start = stop + 1;
        if (item.empty()) continue;
        const auto equals = item.find('=');
        if (equals == std::string::npos)
            throw std::runtime_error(where + ": '" + item + "' has no '='");
        entries[trim(item.substr(0, equals))] = trim(item.substr(equals + 1));
    }
    return entries;
}

void check_corner(const Corner& corner, const std::map<std::string, bool>& seen,
                  const std::string& where)
{
    const std::string label = where + ": corner '" + corner.name + "'";
    if (corner.name.empty()) throw std::runtime_error(where + ": corner without a name");
    for (const char* key : {"process", "temp", "vdd", "rscale", "cscale"})
        if (!seen.count(key))
            throw std::runtime_error(label + " has no " + key);
    try {
        model_file(corner.process);
    } catch (const std::runtime_error& failure) {
        throw std::runtime_error(label + ": " + failure.what());
    }
    if (corner.vdd <= 0) throw std::runtime_error(label + " has a vdd of zero or less");
}

}  // namespace

std::string model_file(const std::string& process)
{
    if (process == "tt") return "7nm_TT.pm";
    if (process == "ss") return "7nm_SS.pm";
    if (process == "ff") return "7nm_FF.pm";
    throw std::runtime_error("unknown process '" + process + "' (expected tt, ss or ff)");
}

std::vector<Corner> read_corners(const std::string& path)
{
    std::ifstream in(path);
    if (!in) throw std::runtime_error(path + ": cannot open the limits file");

    std::vector<Corner> corners;
    std::map<std::string, bool> seen;
    std::string corner_start;
    bool inside = false;
    auto finish = [&]() {
        if (inside) check_corner(corners.back(), seen, corner_start);
        inside = false;
    };

    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        const std::string where = path + ":" + std::to_string(number);
        const std::string text = trim(strip_comment(line));
        if (text.empty()) continue;

        if (text.front() == '[') {
            finish();
            if (text == "[[corner]]") {
                corners.emplace_back();
                seen.clear();
                corner_start = where;
                inside = true;
            }
            continue;
        }
        if (!inside) continue;

        const auto equals = text.find('=');
        if (equals == std::string::npos)
            throw std::runtime_error(where + ": expected key = value");
        const std::string key = trim(text.substr(0, equals));
        const std::string value = trim(text.substr(equals + 1));
        Corner& corner = corners.back();

        if (key == "name") {
            corner.name = unquote(value);
        } else if (key == "process") {
            corner.process = unquote(value);
            seen["process"] = true;
        } else if (key == "temp") {
            corner.temp = to_number(value, where);
            seen["temp"] = true;
        } else if (key == "vdd") {
            corner.vdd = to_number(value, where);
            seen["vdd"] = true;
        } else if (key == "params") {
            for (const auto& [param, setting] : inline_table(value, where)) {
                if (param == "vs") corner.vs = to_number(setting, where);
                if (param == "rscale") corner.rscale = to_number(setting, where);
                if (param == "cscale") corner.cscale = to_number(setting, where);
                seen[param] = true;
            }
        }
    }
    finish();

    if (corners.empty()) throw std::runtime_error(path + ": no [[corner]] blocks");
    return corners;
}

}  // namespace tables
