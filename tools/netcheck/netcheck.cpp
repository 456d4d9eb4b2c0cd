#include "netcheck.hpp"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <map>
#include <sstream>

namespace netcheck {

namespace {

const std::string wire_load = "{0.15f*cscale*wl}";

struct Logical {
    std::string text;
    int line;
};

[[noreturn]] void fail(const std::string& file, int line, const std::string& message)
{
    throw Failure(file + ":" + std::to_string(line) + ": " + message);
}

std::string lower(std::string text)
{
    for (auto& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::string trim(const std::string& text)
{
    auto first = text.find_first_not_of(" \t");
    if (first == std::string::npos)
        return "";
    auto last = text.find_last_not_of(" \t");
    return text.substr(first, last - first + 1);
}

// an inline comment starts at a $ that begins the line or follows a blank
std::string strip_comment(const std::string& text)
{
    for (size_t i = 0; i < text.size(); ++i)
        if (text[i] == '$' && (i == 0 || text[i - 1] == ' ' || text[i - 1] == '\t'))
            return text.substr(0, i);
    return text;
}

std::vector<Logical> logical_lines(std::istream& in, const std::string& file)
{
    std::vector<Logical> lines;
    std::string raw;
    int number = 0;
    while (std::getline(in, raw)) {
        ++number;
        if (!raw.empty() && raw.back() == '\r')
            raw.pop_back();
        std::string text = trim(strip_comment(raw));
        if (text.empty() || text[0] == '*')
            continue;
        if (text[0] == '+') {
            if (lines.empty())
                fail(file, number, "continuation line with no line before it");
            lines.back().text += " " + text.substr(1);
            continue;
        }
        lines.push_back({text, number});
    }
    if (in.bad())
        throw Failure(file + ": read error");
    return lines;
}

// blanks split tokens outside () and {}, and blanks around = are dropped
std::vector<std::string> tokens(const std::string& text, const std::string& file, int line)
{
    std::vector<std::string> raw;
    std::string current;
    int paren = 0, brace = 0;
    for (char c : text) {
        if (c == '(')
            ++paren;
        else if (c == ')')
            --paren;
        else if (c == '{')
            ++brace;
        else if (c == '}')
            --brace;
        if (paren < 0 || brace < 0)
            fail(file, line, "unbalanced ')' or '}'");
        if ((c == ' ' || c == '\t') && paren == 0 && brace == 0) {
            if (!current.empty())
                raw.push_back(current);
            current.clear();
        } else {
            current += c;
        }
    }
    if (paren != 0 || brace != 0)
        fail(file, line, "unbalanced '(' or '{'");
    if (!current.empty())
        raw.push_back(current);

    std::vector<std::string> out;
    for (auto& token : raw) {
        if (!out.empty() && (token[0] == '=' || out.back().back() == '=')) {
            out.back() += token;
            continue;
        }
        if (token[0] == '=')
            fail(file, line, "'=' with no name before it");
        out.push_back(token);
    }
    for (auto& token : out)
        token = lower(token);
    return out;
}

bool is_assignment(const std::string& token)
{
    auto equals = token.find('=');
    return equals != std::string::npos && equals > 0 && token.find_first_of("{(") > equals;
}

bool is_node(const std::string& token)
{
    return !token.empty() && token.find_first_of("=(){}") == std::string::npos;
}

bool is_identifier(const std::string& text)
{
    if (text.empty() || !(std::isalpha(static_cast<unsigned char>(text[0])) || text[0] == '_'))
        return false;
    return std::all_of(text.begin(), text.end(),
                       [](char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_'; });
}

// a positive integer of at most nine digits, else 0
long positive(const std::string& text)
{
    if (text.empty() || text.size() > 9 || text[0] == '0' ||
        !std::all_of(text.begin(), text.end(), [](char c) { return std::isdigit(static_cast<unsigned char>(c)); }))
        return 0;
    return std::stol(text);
}

Element element(const std::vector<std::string>& words, const std::string& file, int line)
{
    Element e;
    e.name = words[0];
    e.kind = e.name[0];
    e.line = line;
    auto node_at = [&](size_t i) {
        if (!is_node(words[i]))
            fail(file, line, e.name + ": '" + words[i] + "' is not a node");
        e.nodes.push_back(words[i]);
    };

    switch (e.kind) {
    case 'n':
    case 'm':
        if (words.size() < 6)
            fail(file, line, e.name + ": a device needs four nodes and a model");
        for (size_t i = 1; i <= 4; ++i)
            node_at(i);
        if (!is_node(words[5]))
            fail(file, line, e.name + ": '" + words[5] + "' is not a model name");
        e.model = words[5];
        e.values.assign(words.begin() + 6, words.end());
        break;

    case 'x': {
        size_t end = 1;
        while (end < words.size() && !is_assignment(words[end]))
            ++end;
        if (end < 2)
            fail(file, line, e.name + ": an instance needs a subcircuit name");
        for (size_t i = 1; i + 1 < end; ++i)
            node_at(i);
        if (!is_node(words[end - 1]))
            fail(file, line, e.name + ": '" + words[end - 1] + "' is not a subcircuit name");
        e.model = words[end - 1];
        for (size_t i = end; i < words.size(); ++i)
            if (!is_assignment(words[i]))
                fail(file, line, e.name + ": '" + words[i] + "' follows the parameters");
        e.values.assign(words.begin() + end, words.end());
        break;
    }

    // e, g and b are read as their two output nodes; the project's IP has none of them
    case 'r':
    case 'c':
    case 'l':
    case 'v':
    case 'i':
    case 'e':
    case 'g':
    case 'b': {
        size_t least = (e.kind == 'v' || e.kind == 'i') ? 3 : 4;
        if (words.size() < least)
            fail(file, line, e.name + ": needs two nodes and a value");
        node_at(1);
        node_at(2);
        e.values.assign(words.begin() + 3, words.end());
        break;
    }

    default:
        fail(file, line, "cannot classify '" + words[0] + "'");
    }
    return e;
}

const std::set<std::string> ignored_dot_lines = {".param", ".func",    ".include", ".inc", ".model",
                                                 ".option", ".options", ".ic",      ".nodeset"};

}

Netlist parse(std::istream& in, const std::string& file)
{
    Netlist netlist;
    netlist.file = file;
    Subckt* open = nullptr;

    for (const auto& logical : logical_lines(in, file)) {
        auto words = tokens(logical.text, file, logical.line);
        const std::string& head = words[0];

        if (head == ".subckt") {
            if (open)
                fail(file, logical.line, ".subckt inside .subckt " + open->name);
            if (words.size() < 2 || !is_node(words[1]))
                fail(file, logical.line, ".subckt needs a name");
            netlist.subckts.push_back({});
            open = &netlist.subckts.back();
            open->name = words[1];
            open->line = logical.line;
            bool parameters = false;
            for (size_t i = 2; i < words.size(); ++i) {
                if (words[i] == "params:" || is_assignment(words[i])) {
                    parameters = true;
                    continue;
                }
                if (parameters || !is_node(words[i]))
                    fail(file, logical.line, ".subckt " + open->name + ": '" + words[i] + "' is not a port");
                open->ports.push_back(words[i]);
            }
        } else if (head == ".ends") {
            if (!open)
                fail(file, logical.line, ".ends without .subckt");
            if (words.size() > 1 && words[1] != open->name)
                fail(file, logical.line, ".ends " + words[1] + " closes .subckt " + open->name);
            open = nullptr;
        } else if (head == ".end") {
            break;
        } else if (head[0] == '.') {
            if (!ignored_dot_lines.count(head))
                fail(file, logical.line, "cannot classify '" + head + "'");
        } else {
            auto e = element(words, file, logical.line);
            (open ? open->elements : netlist.top).push_back(e);
        }
    }

    if (open)
        fail(file, open->line, ".subckt " + open->name + " has no .ends");
    return netlist;
}

Netlist parse_file(const std::string& file)
{
    std::ifstream in(file);
    if (!in)
        throw Failure(file + ": cannot open");
    return parse(in, file);
}

long wire_load_weight(const Element& capacitor)
{
    if (capacitor.kind != 'c' || capacitor.nodes.size() != 2 || capacitor.values.empty() ||
        capacitor.values.size() > 2)
        return 0;

    const std::string& value = capacitor.values[0];
    long count = 0;
    if (value == wire_load) {
        count = 1;
    } else {
        auto star = value.find('*');
        if (value.size() < 2 || value[0] != '{' || star == std::string::npos ||
            "{" + value.substr(star + 1) != wire_load)
            return 0;
        count = positive(value.substr(1, star - 1));
    }

    long multiplier = 1;
    if (capacitor.values.size() == 2) {
        const std::string& m = capacitor.values[1];
        if (m.rfind("m=", 0) != 0)
            return 0;
        std::string given = m.substr(2);
        if (given.size() > 2 && given.front() == '{' && given.back() == '}')
            // a unit subcircuit's own multiplier: the instance stands for mult units, each with one load
            multiplier = is_identifier(given.substr(1, given.size() - 2)) ? 1 : 0;
        else
            multiplier = positive(given);
    }
    return count * multiplier;
}

std::string format(const Violation& violation)
{
    return violation.file + ":" + std::to_string(violation.line) + ": " + violation.subckt + ": net " + violation.net +
           " " + violation.text;
}

const std::set<std::string>& default_supplies()
{
    static const std::set<std::string> supplies = {"0", "vss", "vdd", "vs"};
    return supplies;
}

// a violation names the first line that uses the net
std::vector<Violation> check(const Netlist& netlist, const std::set<std::string>& supplies, Tally& tally)
{
    struct Net {
        int line = 0;
        long load = 0;
        std::map<std::string, long> instances;
        std::vector<const Element*> other_capacitors;
    };

    std::vector<Violation> out;
    for (const auto& subckt : netlist.subckts) {
        std::set<std::string> ports(subckt.ports.begin(), subckt.ports.end());
        auto local = [&](const std::string& node) { return !ports.count(node) && !supplies.count(node); };

        std::map<std::string, Net> nets;
        std::vector<std::string> order;
        for (const auto& e : subckt.elements) {
            for (const auto& node : e.nodes)
                if (local(node) && !nets.count(node)) {
                    nets[node].line = e.line;
                    order.push_back(node);
                }

            if (e.kind == 'x') {
                std::set<std::string> touched(e.nodes.begin(), e.nodes.end());
                for (const auto& node : touched)
                    if (local(node))
                        ++nets[node].instances[e.model];
            }

            if (e.kind == 'c') {
                long weight = wire_load_weight(e);
                for (int side = 0; side < 2; ++side) {
                    const auto& net = e.nodes[side];
                    const auto& other = e.nodes[1 - side];
                    if (!local(net) || !supplies.count(other))
                        continue;
                    if (weight > 0)
                        nets[net].load += weight;
                    else
                        nets[net].other_capacitors.push_back(&e);
                }
            }
        }

        ++tally.subckts;
        tally.nets += static_cast<long>(order.size());
        for (const auto& name : order) {
            const Net& net = nets[name];
            Violation violation{netlist.file, net.line, subckt.name, name, ""};
            if (net.load == 0) {
                violation.text = "carries no wire load " + wire_load;
                for (const auto* capacitor : net.other_capacitors) {
                    std::string value;
                    for (const auto& word : capacitor->values)
                        value += " " + word;
                    violation.text += "; " + capacitor->name + " (line " + std::to_string(capacitor->line) +
                                      ") is written" + value;
                }
                out.push_back(violation);
                continue;
            }
            for (const auto& [model, count] : net.instances)
                if (count > 1 && net.load < count) {
                    violation.text = "runs past " + std::to_string(count) + " instances of " + model +
                                     " and carries a wire load of weight " + std::to_string(net.load) +
                                     ", under " + std::to_string(count);
                    out.push_back(violation);
                }
        }
    }
    return out;
}

int run(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    std::set<std::string> supplies = default_supplies();
    std::vector<std::string> files;
    for (size_t i = 0; i < args.size(); ++i) {
        if (args[i] == "--supply") {
            if (i + 1 >= args.size()) {
                err << "tx_netcheck: --supply needs a list of nets\n";
                return 2;
            }
            std::stringstream list(lower(args[++i]));
            std::string name;
            while (std::getline(list, name, ','))
                if (!name.empty())
                    supplies.insert(name);
        } else if (args[i].rfind("--", 0) == 0) {
            err << "tx_netcheck: unknown option " << args[i] << "\n";
            return 2;
        } else {
            files.push_back(args[i]);
        }
    }
    if (files.empty()) {
        err << "usage: tx_netcheck [--supply NET,...] FILE...\n";
        return 2;
    }

    Tally tally;
    long unread = 0, violations = 0;
    for (const auto& file : files) {
        try {
            Netlist netlist = parse_file(file);
            if (netlist.subckts.empty())
                throw Failure(file + ": no subcircuit to check");
            for (const auto& violation : check(netlist, supplies, tally)) {
                out << format(violation) << "\n";
                ++violations;
            }
        } catch (const Failure& failure) {
            err << failure.what() << "\n";
            ++unread;
        }
    }

    if (unread > 0) {
        err << "tx_netcheck: " << unread << " of " << files.size() << " files could not be checked\n";
        return 2;
    }
    out << "tx_netcheck: files " << files.size() << ", subcircuits " << tally.subckts << ", local nets " << tally.nets
        << ", violations " << violations << "\n";
    return violations > 0 ? 1 : 0;
}

}
