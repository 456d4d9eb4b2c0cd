#pragma once

#include <map>
#include <ostream>
#include <set>
#include <string>
#include <vector>

namespace measure {

// --name value pairs, each name given once unless listed as repeatable
class Options {
public:
    Options(const std::vector<std::string>& args, const std::set<std::string>& known,
            const std::set<std::string>& repeatable = {});

    bool has(const std::string& name) const { return values_.count(name) > 0; }
    std::string get(const std::string& name) const;
    std::string get(const std::string& name, const std::string& fallback) const;
    std::vector<std::string> all(const std::string& name) const;
    double number(const std::string& name) const;
    double number(const std::string& name, double fallback) const;
    long count(const std::string& name) const;

private:
    std::multimap<std::string, std::string> values_;
};

void print_figure(std::ostream& out, const std::string& name, double value);
void print_figure(std::ostream& out, const std::string& name, long value);

std::string command_line(const std::string& program, const std::vector<std::string>& args);

}
