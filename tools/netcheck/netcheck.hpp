#pragma once

#include <istream>
#include <ostream>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

namespace netcheck {

// a netlist that cannot be read; the message starts with FILE:LINE
struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// one logical line, continuations joined and names in lower case
struct Element {
    char kind = 0;  // first letter of the name
    std::string name;
    std::vector<std::string> nodes;
    std::string model;                // device model or instance subcircuit
    std::vector<std::string> values;  // what follows the nodes and the model
    int line = 0;                     // first physical line
};

struct Subckt {
    std::string name;
    std::vector<std::string> ports;
    std::vector<Element> elements;
    int line = 0;
};

struct Netlist {
    std::string file;
    std::vector<Subckt> subckts;
    std::vector<Element> top;  // elements outside every subcircuit, read but not checked
};

Netlist parse(std::istream& in, const std::string& file);
Netlist parse_file(const std::string& file);

// weight of a capacitor as a wire load: N * m for {N*0.15f*cscale*wl} with m=M or m={name}, else 0
long wire_load_weight(const Element& capacitor);

struct Violation {
    std::string file;
    int line = 0;
    std::string subckt;
    std::string net;
    std::string text;
};

std::string format(const Violation& violation);

const std::set<std::string>& default_supplies();

struct Tally {
    long subckts = 0;
    long nets = 0;
};

std::vector<Violation> check(const Netlist& netlist, const std::set<std::string>& supplies, Tally& tally);

int run(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}
