#include "tables.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>

namespace model {

namespace {

std::vector<std::string> split(const std::string& line)
{
    std::istringstream fields(line);
    std::vector<std::string> out;
    for (std::string field; fields >> field;)
        out.push_back(field);
    return out;
}

std::string joined(const std::vector<std::string>& words)
{
    std::string out;
    for (const auto& word : words)
        out += (out.empty() ? "" : " ") + word;
    return out;
}

bool blank(const std::string& line)
{
    return line.find_first_not_of(" \t\r") == std::string::npos;
}

bool comment(const std::string& line)
{
    size_t first = line.find_first_not_of(" \t");
    return first != std::string::npos && line[first] == '#';
}

bool end_marker(const std::string& line)
{
    return split(line) == std::vector<std::string>{"#", "end"};
}

std::string show(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

std::vector<std::string> group_names(const std::string& prefix, bool half)
{
    std::vector<std::string> names{prefix + "_base_a"};
    for (int bit = 0; bit < trim_bits; ++bit)
        names.push_back(prefix + "_bit" + std::to_string(bit) + "_a");
    if (half)
        names.push_back(prefix + "_half_a");
    return names;
}

std::vector<std::string> pattern_names()
{
    std::vector<std::string> names;
    for (int pattern = 0; pattern < 8; ++pattern)
        names.push_back("i_" + std::to_string((pattern >> 2) & 1) + std::to_string((pattern >> 1) & 1) +
                        std::to_string(pattern & 1) + "_a");
    return names;
}

// table shapes
const size_t many = 1000000;

TableShape setup_shape() { return {{"vdd_v", "vs_v", "cscale", "rscale", "pu_code", "pd_code"}, 1, 1, false}; }

TableShape driver_iv_shape()
{
    TableShape shape{{"v_pad_v"}, 11, many, true};
    for (const char* side : {"pu", "pd"})
        for (const auto& name : group_names(side, false))
            shape.columns.push_back(name);
    return shape;
}

TableShape driver_cap_shape() { return {{"c_pullup_on_f", "c_pulldown_on_f"}, 1, 1, false}; }

TableShape pulse_shape() { return {{"time_s", "v_diff_v"}, 64, many, true}; }

TableShape vs_current_shape()
{
    TableShape shape{{"post_code"}, max_post_code + 1, max_post_code + 1, true};
    for (const auto& name : pattern_names())
        shape.columns.push_back(name);
    return shape;
}

TableShape replica_iv_shape()
{
    TableShape shape{{"v_node_v"}, 11, many, true};
    for (const auto& name : group_names("pu1", true))
        shape.columns.push_back(name);
    for (const auto& name : group_names("pu2", false))
        shape.columns.push_back(name);
    for (const auto& name : group_names("pd", true))
        shape.columns.push_back(name);
    return shape;
}

TableShape replica_setup_shape() { return {{"v_tap_v", "r_ext_ohm", "vs_v"}, 1, 1, false}; }

TableShape comparator_shape() { return {{"v_in_v", "p_direct", "p_swapped"}, 5, many, true}; }

// checks on what the rows mean
void need(bool condition, const Table& table, size_t row, const std::string& what)
{
    if (!condition)
        throw Failure(table.where(row) + ": " + what);
}

int whole(const Table& table, size_t row, const std::string& column, int low, int high)
{
    double value = table.rows[row][table.index(column)];
    need(value == std::floor(value) && value >= low && value <= high, table, row,
         column + " " + show(value) + " is not an integer from " + std::to_string(low) + " to " +
             std::to_string(high));
    return int(value);
}

void need_span(const Table& table, double low, double high, const std::string& what)
{
    const auto& first = table.rows.front()[0];
    const auto& last = table.rows.back()[0];
    need(first <= low + 1e-6, table, 0, table.columns[0] + " starts at " + show(first) + ", above " + what);
    need(last >= high - 1e-6, table, table.rows.size() - 1,
         table.columns[0] + " ends at " + show(last) + ", short of " + what);
}

LegGroups leg_groups(const Table& table, const std::string& prefix, bool half)
{
    LegGroups groups;
    groups.volts = table.column(table.columns[0]);
    groups.has_half = half;
    for (const auto& name : group_names(prefix, half))
        groups.amps.push_back(table.column(name));
    return groups;
}

Setup read_setup(const std::string& path)
{
    Table table = read_table(path, setup_shape());
    const auto& row = table.rows[0];
    Setup setup;
    setup.vdd = row[0];
    setup.vs = row[1];
    setup.cscale = row[2];
    setup.rscale = row[3];
    need(setup.vdd > 0 && setup.vs > 0 && setup.vs < setup.vdd, table, 0, "supplies must satisfy 0 < vs < vdd");
    need(setup.cscale > 0 && setup.rscale > 0, table, 0, "cscale and rscale must be positive");
    setup.pu_code = whole(table, 0, "pu_code", 0, 255);
    setup.pd_code = whole(table, 0, "pd_code", 0, 255);
    return setup;
}

// A table made at one rate and read at another would shift every tap, so a table that states its
// rate must be read at it; one that states none was made at 16 Gb/s.
void need_rate(const Table& table, double ui_s)
{
    double made = stated_rate_gbps(table);
    if (made == 0)
        made = default_rate_gbps;
    const double asked = 1e-9 / ui_s;
    if (!(std::abs(made - asked) < 1e-6 * asked))
        throw Failure(table.path + ":1: made at " + show(made) + " Gb/s, read at " + show(asked) + " Gb/s");
}

PulseTable read_pulse(const std::string& path, double ui_s)
{
    Table table = read_table(path, pulse_shape());
    need_rate(table, ui_s);
    PulseTable pulse;
    pulse.path = path;
    pulse.ui_s = ui_s;
    pulse.start = table.rows.front()[0];
    pulse.step = (table.rows.back()[0] - pulse.start) / double(table.rows.size() - 1);
    need(pulse.step > 0 && pulse.step <= 1e-12 + 1e-18, table, 1, "time step must be 1 ps or finer");
    for (size_t row = 1; row < table.rows.size(); ++row)
        need(std::abs(table.rows[row][0] - table.rows[row - 1][0] - pulse.step) < 1e-3 * pulse.step, table, row,
             "time step is not uniform (" + show(pulse.step) + " s)");
    need((table.rows.size() - 1) * pulse.step >= 32 * ui_s, table, table.rows.size() - 1,
         "pulse response spans less than 32 UI");
    pulse.volts = table.column("v_diff_v");

    // the response must be back at its starting level at the last row
    double peak = 0;
    for (double v : pulse.volts)
        peak = std::max(peak, std::abs(v - pulse.volts.front()));
    need(peak > 0, table, 0, "pulse response is flat");
    need(std::abs(pulse.volts.back() - pulse.volts.front()) < 0.02 * peak, table, table.rows.size() - 1,
         "pulse response has not settled to its first value (" + show(pulse.volts.front()) + " V) by the last row");
    return pulse;
}

// replica and comparator tables; vs comes from replica_setup.txt and must equal the setup's when
// one is given
void read_calibration(const std::string& folder, Tables& tables, const double* setup_vs)
{
    auto path = [&](const std::string& file) { return folder + "/" + file; };
    Table replica_setup = read_table(path("replica_setup.txt"), replica_setup_shape());
    Replica& replica = tables.replica;
    replica.tap = replica_setup.rows[0][0];
    replica.r_ext = replica_setup.rows[0][1];
    replica.vs = replica_setup.rows[0][2];
    const double vs = replica.vs;
    need(vs > 0, replica_setup, 0, "vs_v must be positive");
    if (setup_vs)
        need(std::abs(vs - *setup_vs) <= 1e-6, replica_setup, 0,
             "vs_v " + show(vs) + " V differs from vs_v " + show(*setup_vs) + " V of setup.txt");
    need(replica.tap > 0 && replica.tap < vs, replica_setup, 0, "v_tap_v must lie between 0 and vs");
    need(replica.r_ext > 0, replica_setup, 0, "r_ext_ohm must be positive");

    Table legs = read_table(path("replica_iv.txt"), replica_iv_shape());
    need_span(legs, 0, vs, "0 to vs (" + show(vs) + " V)");
    replica.pu1 = leg_groups(legs, "pu1", true);
    replica.pu2 = leg_groups(legs, "pu2", false);
    replica.pd = leg_groups(legs, "pd", true);

    Table comparator = read_table(path("comparator.txt"), comparator_shape());
    need_span(comparator, -0.02, 0.02, "-20 to +20 mV");
    for (size_t row = 0; row < comparator.rows.size(); ++row)
        for (size_t column : {size_t(1), size_t(2)}) {
            double p = comparator.rows[row][column];
            need(p >= 0 && p <= 1, comparator, row, comparator.columns[column] + " " + show(p) + " is not 0 to 1");
        }
    tables.comparator.volts = comparator.column("v_in_v");
    tables.comparator.direct = comparator.column("p_direct");
    tables.comparator.swapped = comparator.column("p_swapped");
}

}  // namespace

size_t Table::index(const std::string& name) const
{
    for (size_t i = 0; i < columns.size(); ++i)
        if (columns[i] == name)
            return i;
    throw Failure(path + ": no column " + name);
}

std::vector<double> Table::column(const std::string& name) const
{
    size_t at = index(name);
    std::vector<double> values;
    for (const auto& row : rows)
        values.push_back(row[at]);
    return values;
}

std::string Table::where(size_t row) const
{
    return path + ":" + std::to_string(row < lines.size() ? lines[row] : end_line);
}

Table parse_table(const std::string& text, const std::string& path, const TableShape& shape)
{
    Table table;
    table.path = path;
    std::istringstream in(text);
    std::string line;
    int number = 0;
    auto here = [&] { return path + ":" + std::to_string(number); };

    if (!std::getline(in, line))
        throw Failure(path + ":1: empty table");
    number = 1;
    if (!comment(line) || split(line).size() < 2)
        throw Failure(here() + ": the first line must be a comment saying what the table is and its corner");
    table.about = line.substr(line.find('#') + 1);
    table.about.erase(0, std::min(table.about.size(), table.about.find_first_not_of(' ')));

    bool ended = false;
    while (std::getline(in, line)) {
        ++number;
        if (ended) {
            if (!blank(line))
                throw Failure(here() + ": text after the '# end' line");
            continue;
        }
        if (end_marker(line)) {
            ended = true;
            table.end_line = number;
            continue;
        }
        if (comment(line))
            continue;
        if (blank(line))
            throw Failure(here() + ": blank line inside the table");

        auto fields = split(line);
        if (table.columns.empty()) {
            if (fields != shape.columns)
                throw Failure(here() + ": header '" + joined(fields) + "', expected '" + joined(shape.columns) + "'");
            table.columns = fields;
            continue;
        }
        if (fields.size() != shape.columns.size())
            throw Failure(here() + ": " + std::to_string(fields.size()) + " values, expected " +
                          std::to_string(shape.columns.size()));
        std::vector<double> row;
        for (const auto& field : fields) {
            errno = 0;
            char* end = nullptr;
            double value = std::strtod(field.c_str(), &end);
            if (end != field.c_str() + field.size() || errno == ERANGE || !std::isfinite(value))
                throw Failure(here() + ": '" + field + "' is not a number");
            row.push_back(value);
        }
        if (shape.first_increases && !table.rows.empty() && !(row[0] > table.rows.back()[0]))
            throw Failure(here() + ": " + shape.columns[0] + " " + fields[0] + " does not increase (out of order)");
        table.rows.push_back(row);
        table.lines.push_back(number);
    }

    if (!ended)
        throw Failure(here() + ": truncated, no '# end' line after the last row");
    if (table.columns.empty())
        throw Failure(path + ":" + std::to_string(table.end_line) + ": no header line");
    if (table.rows.size() < shape.min_rows || table.rows.size() > shape.max_rows) {
        std::string expected = shape.min_rows == shape.max_rows
                                   ? std::to_string(shape.min_rows)
                                   : std::to_string(shape.min_rows) + " or more";
        throw Failure(path + ":" + std::to_string(table.end_line) + ": " + std::to_string(table.rows.size()) +
                      " rows, expected " + expected);
    }
    return table;
}

Table read_table(const std::string& path, const TableShape& shape)
{
    std::ifstream in(path, std::ios::binary);
    if (!in)
        throw Failure(path + ": missing table (cannot open)");
    std::stringstream text;
    text << in.rdbuf();
    return parse_table(text.str(), path, shape);
}

void write_table(const std::string& path, const std::string& about, const std::vector<std::string>& columns,
                 const std::vector<std::vector<double>>& rows)
{
    std::ofstream out(path);
    if (!out)
        throw Failure(path + ": cannot write");
    out << "# " << about << "\n" << joined(columns) << "\n";
    char text[32];
    for (const auto& row : rows) {
        for (size_t i = 0; i < row.size(); ++i) {
            std::snprintf(text, sizeof text, "%.10g", row[i]);
            out << (i ? " " : "") << text;
        }
        out << "\n";
    }
    out << "# end\n";
    out.close();
    if (!out)
        throw Failure(path + ": write failed");
}

double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at)
{
    if (at <= x.front())
        return y.front();
    if (at >= x.back())
        return y.back();
    size_t upper = std::upper_bound(x.begin(), x.end(), at) - x.begin();
    size_t lower = upper - 1;
    double share = (at - x[lower]) / (x[upper] - x[lower]);
    return y[lower] + share * (y[upper] - y[lower]);
}

double LegGroups::group(size_t index, double v) const
{
    return interpolate(volts, amps.at(index), v);
}

double LegGroups::current(int code, bool half, double v) const
{
    double amps_total = group(0, v);
    for (int bit = 0; bit < trim_bits; ++bit)
        if ((code >> bit) & 1)
            amps_total += group(1 + bit, v);
    if (half) {
        if (!has_half)
            throw Failure("half leg asked of a group that has none");
        amps_total += group(1 + trim_bits, v);
    }
    return amps_total;
}

const PulseTable& Tables::pulse(const std::string& channel) const
{
    if (channel == "short")
        return pulse_short;
    if (channel == "long")
        return pulse_long;
    throw Failure("no channel '" + channel + "' (short or long)");
}

const std::vector<std::string>& table_files()
{
    static const std::vector<std::string> files = {
        "setup.txt",      "driver_iv.txt",  "driver_cap.txt",    "pulse_short.txt", "pulse_long.txt",
        "vs_current.txt", "replica_iv.txt", "replica_setup.txt", "comparator.txt"};
    return files;
}

const std::vector<std::string>& calibration_files()
{
    static const std::vector<std::string> files = {"replica_iv.txt", "replica_setup.txt", "comparator.txt"};
    return files;
}

const TableShape& table_shape(const std::string& file)
{
    static const std::map<std::string, TableShape> shapes = {
        {"setup.txt", setup_shape()},           {"driver_iv.txt", driver_iv_shape()},
        {"driver_cap.txt", driver_cap_shape()}, {"pulse_short.txt", pulse_shape()},
        {"pulse_long.txt", pulse_shape()},      {"vs_current.txt", vs_current_shape()},
        {"replica_iv.txt", replica_iv_shape()}, {"replica_setup.txt", replica_setup_shape()},
        {"comparator.txt", comparator_shape()}};
    auto found = shapes.find(file);
    if (found == shapes.end())
        throw Failure("no table named " + file);
    return found->second;
}

Tables read_calibration_tables(const std::string& folder)
{
    Tables tables;
    tables.source = folder + " (calibration tables)";
    read_calibration(folder, tables, nullptr);
    const double none = std::nan("");
    tables.setup.vdd = none;
    tables.setup.vs = tables.replica.vs;
    tables.setup.cscale = none;
    tables.setup.rscale = none;
    tables.setup.pu_code = -1;
    tables.setup.pd_code = -1;
    return tables;
}

double ui_of_rate(double gbps)
{
    if (!(gbps >= 8 && gbps <= 32))
        throw Failure("rate " + show(gbps) + " Gb/s outside 8 to 32 Gb/s");
    return 1e-9 / gbps;
}

double stated_rate_gbps(const Table& table)
{
    const std::string key = "rate ";
    for (size_t at = table.about.find(key); at != std::string::npos; at = table.about.find(key, at + 1)) {
        if (at > 0 && table.about[at - 1] != ' ' && table.about[at - 1] != ',')
            continue;
        const char* begin = table.about.c_str() + at + key.size();
        char* end = nullptr;
        double value = std::strtod(begin, &end);
        if (end == begin || std::string(end).rfind(" Gb/s", 0) != 0)
            throw Failure(table.path + ":1: the rate in '" + table.about + "' is not 'rate N Gb/s'");
        return value;
    }
    return 0;
}

Tables read_tables(const std::string& folder, double ui_s)
{
    auto path = [&](const std::string& file) { return folder + "/" + file; };
    Tables tables;
    tables.source = folder;
    tables.ui_s = ui_s;
    tables.setup = read_setup(path("setup.txt"));
    const double vs = tables.setup.vs;

    Table driver = read_table(path("driver_iv.txt"), driver_iv_shape());
    need_span(driver, 0, vs, "0 to vs (" + show(vs) + " V)");
    tables.pullup = leg_groups(driver, "pu", false);
    tables.pulldown = leg_groups(driver, "pd", false);

    Table cap = read_table(path("driver_cap.txt"), driver_cap_shape());
    tables.cap.pullup_on = cap.rows[0][0];
    tables.cap.pulldown_on = cap.rows[0][1];
    need(tables.cap.pullup_on > 0 && tables.cap.pulldown_on > 0 && tables.cap.pullup_on < 1e-11 &&
             tables.cap.pulldown_on < 1e-11,
         cap, 0, "capacitances must lie between 0 and 10 pF");

    tables.pulse_short = read_pulse(path("pulse_short.txt"), ui_s);
    tables.pulse_long = read_pulse(path("pulse_long.txt"), ui_s);

    Table vs_current = read_table(path("vs_current.txt"), vs_current_shape());
    need_rate(vs_current, ui_s);
    for (size_t row = 0; row < vs_current.rows.size(); ++row) {
        int code = whole(vs_current, row, "post_code", 0, max_post_code);
        need(code == int(row), vs_current, row, "post_code " + std::to_string(code) + " out of order");
        for (int pattern = 0; pattern < 8; ++pattern)
            tables.vs_current.amps[row][pattern] = vs_current.rows[row][1 + pattern];
    }

    read_calibration(folder, tables, &vs);
    return tables;
}

void write_tables(const Tables& tables, const std::string& folder, const std::string& about)
{
    std::filesystem::create_directories(folder);
    auto path = [&](const std::string& file) { return folder + "/" + file; };
    auto label = [&](const std::string& what) { return what + ", " + about; };
    const Setup& setup = tables.setup;

    write_table(path("setup.txt"), label("supplies, passive scales and the codes of the pulse responses"),
                setup_shape().columns,
                {{setup.vdd, setup.vs, setup.cscale, setup.rscale, double(setup.pu_code), double(setup.pd_code)}});

    auto legs = [](const std::vector<const LegGroups*>& sides) {
        std::vector<std::vector<double>> rows;
        for (size_t row = 0; row < sides.front()->volts.size(); ++row) {
            std::vector<double> values{sides.front()->volts[row]};
            for (const LegGroups* side : sides)
                for (const auto& group : side->amps)
                    values.push_back(group[row]);
            rows.push_back(values);
        }
        return rows;
    };
    write_table(path("driver_iv.txt"), label("driver leg groups per unit against pad voltage"),
                driver_iv_shape().columns, legs({&tables.pullup, &tables.pulldown}));
    write_table(path("driver_cap.txt"), label("driver's own capacitance on each pad"), driver_cap_shape().columns,
                {{tables.cap.pullup_on, tables.cap.pulldown_on}});

    for (const char* channel : {"short", "long"}) {
        const PulseTable& pulse = tables.pulse(channel);
        std::vector<std::vector<double>> rows;
        for (size_t i = 0; i < pulse.volts.size(); ++i)
            rows.push_back({pulse.start + i * pulse.step, pulse.volts[i]});
        write_table(path(std::string("pulse_") + channel + ".txt"),
                    label(std::string("far-end pulse response, ") + channel + " channel, FFE off"),
                    pulse_shape().columns, rows);
    }

    std::vector<std::vector<double>> currents;
    for (int code = 0; code <= max_post_code; ++code) {
        std::vector<double> row{double(code)};
        for (double amps : tables.vs_current.amps[code])
            row.push_back(amps);
        currents.push_back(row);
    }
    write_table(path("vs_current.txt"), label("mean Vs current per bit pattern and post code"),
                vs_current_shape().columns, currents);

    write_table(path("replica_iv.txt"), label("replica leg groups against node voltage"), replica_iv_shape().columns,
                legs({&tables.replica.pu1, &tables.replica.pu2, &tables.replica.pd}));
    write_table(path("replica_setup.txt"), label("divider tap, external resistor and vs"),
                replica_setup_shape().columns, {{tables.replica.tap, tables.replica.r_ext, tables.setup.vs}});

    std::vector<std::vector<double>> decisions;
    for (size_t i = 0; i < tables.comparator.volts.size(); ++i)
        decisions.push_back({tables.comparator.volts[i], tables.comparator.direct[i], tables.comparator.swapped[i]});
    write_table(path("comparator.txt"), label("comparator decisions against replica node minus tap"),
                comparator_shape().columns, decisions);
}

}  // namespace model
