#include "cli.hpp"

#include "wave.hpp"

#include <cstdio>

namespace measure {

Options::Options(const std::vector<std::string>& args, const std::set<std::string>& known,
                 const std::set<std::string>& repeatable)
{
    for (size_t i = 0; i < args.size(); ++i) {
        const std::string& arg = args[i];
        if (arg.rfind("--", 0) != 0)
            throw Failure("unexpected argument '" + arg + "'");
        std::string name = arg.substr(2);
        if (!known.count(name))
            throw Failure("unknown option " + arg);
        if (i + 1 >= args.size())
            throw Failure("option " + arg + " needs a value");
        if (has(name) && !repeatable.count(name))
            throw Failure("option " + arg + " given twice");
        values_.emplace(name, args[++i]);
    }
}

std::string Options::get(const std::string& name) const
{
    auto found = values_.find(name);
    if (found == values_.end())
        throw Failure("option --" + name + " is required");
    return found->second;
}

std::string Options::get(const std::string& name, const std::string& fallback) const
{
    return has(name) ? get(name) : fallback;
}

std::vector<std::string> Options::all(const std::string& name) const
{
    std::vector<std::string> out;
    auto range = values_.equal_range(name);
    for (auto it = range.first; it != range.second; ++it)
        out.push_back(it->second);
    return out;
}

double Options::number(const std::string& name) const
{
    return parse_number(get(name), "--" + name);
}

double Options::number(const std::string& name, double fallback) const
{
    return has(name) ? number(name) : fallback;
}

long Options::count(const std::string& name) const
{
    return parse_count(get(name), "--" + name);
}

void print_figure(std::ostream& out, const std::string& name, double value)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.6g", value);
    out << name << " = " << text << "\n";
}

void print_figure(std::ostream& out, const std::string& name, long value)
{
    out << name << " = " << value << "\n";
}

std::string command_line(const std::string& program, const std::vector<std::string>& args)
{
    std::string line = program;
    for (const auto& arg : args)
        line += (arg.find_first_of(" ()'\"$") == std::string::npos) ? " " + arg : " '" + arg + "'";
    return line;
}

}
