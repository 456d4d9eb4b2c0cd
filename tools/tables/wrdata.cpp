#include "tables.hpp"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace tables {

const std::vector<double>& Wrdata::column(const std::string& name) const
{
    for (std::size_t i = 0; i < names.size(); ++i)
        if (names[i] == name) return columns[i];
    throw std::runtime_error("no column '" + name + "' in the simulator output");
}

Wrdata read_wrdata(const std::string& path, std::size_t expected_rows)
{
    std::ifstream in(path, std::ios::binary);
    if (!in) throw std::runtime_error(path + ": cannot open the simulator output");
    std::stringstream buffer;
    buffer << in.rdbuf();
    const std::string text = buffer.str();
    if (text.empty()) throw std::runtime_error(path + ": empty simulator output");

    // wrdata ends every row with a newline, so a missing one means the file was cut short
    if (text.back() != '\n') throw std::runtime_error(path + ": truncated (no final newline)");

    Wrdata data;
    std::istringstream lines(text);
    std::string line;
    int number = 0;
    while (std::getline(lines, line)) {
        ++number;
        std::istringstream fields(line);
        std::vector<std::string> tokens;
        for (std::string token; fields >> token;) tokens.push_back(token);
        if (tokens.empty()) continue;

        if (data.names.empty()) {
            data.names = tokens;
            data.columns.resize(tokens.size());
            continue;
        }

        const std::string where = path + ":" + std::to_string(number);
        if (tokens.size() != data.names.size())
            throw std::runtime_error(where + ": " + std::to_string(tokens.size()) +
                                     " fields, expected " + std::to_string(data.names.size()));
        for (std::size_t i = 0; i < tokens.size(); ++i) {
            char* end = nullptr;
            const double value = std::strtod(tokens[i].c_str(), &end);
            if (*end != '\0' || !std::isfinite(value))
                throw std::runtime_error(where + ": '" + tokens[i] + "' is not a number");
            data.columns[i].push_back(value);
        }
    }

    for (const auto& name : data.names) {
        char* end = nullptr;
        std::strtod(name.c_str(), &end);
        if (*end == '\0')
            throw std::runtime_error(path + ": no header line of vector names");
    }
    if (data.rows() == 0) throw std::runtime_error(path + ": no data rows");
    if (expected_rows != 0 && data.rows() != expected_rows)
        throw std::runtime_error(path + ": " + std::to_string(data.rows()) + " rows, expected " +
                                 std::to_string(expected_rows));
    return data;
}

}  // namespace tables
