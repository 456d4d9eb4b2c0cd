#include "tables.hpp"

#include "edges.hpp"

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

TableShape steps_shape() { return {{"time_s", "rising_v", "falling_v"}, 2, many, true}; }

TableShape edges_shape() { return {{"window", "direction", "earlier", "deviation_s", "count"}, 16, 16, false}; }

TableShape jitter_shape()
{
    return {{"residual_rms_s", "residual_pp_s", "fit_edges", "check_edges", "duty_distortion_s"}, 1, 1, false};
}

TableShape channel_shape() { return {{"time_s", "volts"}, 2, many, true}; }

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

Setup setup_of(const Table& table)
{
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

// first-line conditions of one table
struct Stated {
    std::string path;
    Conditions conditions;
};

Stated stated(const Table& table) { return {table.path, stated_conditions(table)}; }

// corner, temperature and supplies must be those of the reference table
void need_same(const Stated& table, const Stated& reference)
{
    const Conditions& a = table.conditions;
    const Conditions& b = reference.conditions;
    auto differs = [&](const std::string& field, const std::string& mine, const std::string& theirs) {
        throw Failure(table.path + ":1: " + field + " " + mine + " differs from " + field + " " + theirs + " of " +
                      reference.path);
    };
    auto close = [](double x, double y) { return std::abs(x - y) <= 1e-9 * std::max(1.0, std::abs(y)); };
    if (a.corner != b.corner)
        differs("corner", a.corner, b.corner);
    if (!close(a.temp_c, b.temp_c))
        differs("temp", show(a.temp_c) + " C", show(b.temp_c) + " C");
    if (!close(a.vdd, b.vdd))
        differs("vdd", show(a.vdd) + " V", show(b.vdd) + " V");
    if (!close(a.vs, b.vs))
        differs("vs", show(a.vs) + " V", show(b.vs) + " V");
}

// a table made at other codes would scale every level, so its codes must be the setup's
void need_codes(const Stated& table, const Setup& setup, const std::string& setup_path)
{
    auto check = [&](const std::string& field, int mine, int theirs) {
        if (mine >= 0 && mine != theirs)
            throw Failure(table.path + ":1: " + field + " " + std::to_string(mine) + " differs from " + field + " " +
                          std::to_string(theirs) + " of " + setup_path);
    };
    check("pu_code", table.conditions.pu_code, setup.pu_code);
    check("pd_code", table.conditions.pd_code, setup.pd_code);
}

// a table made at one rate and read at another would shift every edge
void need_rate(const Stated& table, double ui_s)
{
    const double made = table.conditions.rate_gbps;
    const double asked = 1e-9 / ui_s;
    if (made != 0 && !(std::abs(made - asked) < 1e-6 * asked))
        throw Failure(table.path + ":1: made at " + show(made) + " Gb/s, read at " + show(asked) + " Gb/s");
}

// rows in one uniform time step of at most `finest`
double uniform_step(const Table& table, double finest, const std::string& what)
{
    const double step = (table.rows.back()[0] - table.rows.front()[0]) / double(table.rows.size() - 1);
    need(step > 0 && step <= finest * (1 + 1e-6), table, 1, "time step must be " + what + " or finer");
    for (size_t row = 1; row < table.rows.size(); ++row)
        need(std::abs(table.rows[row][0] - table.rows[row - 1][0] - step) < 1e-3 * step, table, row,
             "time step is not uniform (" + show(step) + " s)");
    return step;
}

PadSteps read_steps(const Table& table, double ui_s)
{
    PadSteps steps;
    steps.path = table.path;
    steps.step = uniform_step(table, 0.5e-12, "0.5 ps");
    steps.start = table.rows.front()[0];
    steps.rising = table.column("rising_v");
    steps.falling = table.column("falling_v");
    const size_t last = table.rows.size() - 1;
    need(steps.start <= -30e-12 * (1 - 1e-6), table, 0, "time_s starts at " + show(steps.start) + ", after -30 ps");
    need(table.rows.back()[0] >= 4 * ui_s * (1 - 1e-6), table, last,
         "time_s ends at " + show(table.rows.back()[0]) + ", short of 4 UI (" + show(4 * ui_s) + " s)");

    // rising ends at +D and falling at -D, both from rest
    const double swing = steps.rising.back();
    need(swing > 0, table, last, "rising_v must end above zero");
    need(std::abs(steps.falling.back() + swing) <= 1e-6 * swing, table, last,
         "falling_v " + show(steps.falling.back()) + " must end at minus rising_v " + show(swing));
    need(std::abs(steps.rising.front()) < 0.02 * swing && std::abs(steps.falling.front()) < 0.02 * swing, table, 0,
         "the steps must start within 2% of the swing from zero");
    return steps;
}

ChannelStep read_channel(const Table& table, double ui_s)
{
    ChannelStep channel;
    channel.path = table.path;
    channel.step = uniform_step(table, 1e-12, "1 ps");
    channel.start = table.rows.front()[0];
    channel.volts = table.column("volts");
    const size_t last = table.rows.size() - 1;
    need(std::abs(channel.start) < 1e-15, table, 0, "time_s must start at 0");
    need(table.rows.back()[0] >= 32 * ui_s * (1 - 1e-6), table, last, "channel step spans less than 32 UI");

    // settled: its change over the last UI under 2% of the largest change over one UI
    const size_t per_ui = size_t(std::lround(ui_s / channel.step));
    double largest = 0;
    for (size_t i = per_ui; i < channel.volts.size(); ++i)
        largest = std::max(largest, std::abs(channel.volts[i] - channel.volts[i - per_ui]));
    need(largest > 0, table, 0, "channel step is flat");
    const double tail = std::abs(channel.volts[last] - channel.volts[last - per_ui]);
    need(tail < 0.02 * largest, table, last,
         "channel step has not settled by the last row (" + show(tail) + " V over its last UI)");
    return channel;
}

EdgeTable read_edges(const Table& edges, const Table& jitter, double ui_s)
{
    EdgeTable table;
    table.path = edges.path;
    std::array<std::array<std::array<bool, 2>, 2>, 4> seen{};
    for (size_t row = 0; row < edges.rows.size(); ++row) {
        int window = whole(edges, row, "window", 0, 3);
        int direction = whole(edges, row, "direction", 0, 1);
        int earlier = whole(edges, row, "earlier", 0, 1);
        const int count = whole(edges, row, "count", 1, 1000000000);
        bool& cell = seen[size_t(window)][size_t(direction)][size_t(earlier)];
        need(!cell, edges, row, "window " + std::to_string(window) + ", direction " + std::to_string(direction) +
                                    ", earlier " + std::to_string(earlier) + " given twice");
        cell = true;
        const double deviation = edges.rows[row][edges.index("deviation_s")];
        need(std::abs(deviation) < 0.5 * ui_s, edges, row,
             "deviation_s " + show(deviation) + " is not within half a UI");
        table.deviation_s[size_t(window)][size_t(direction)][size_t(earlier)] = deviation;
        table.count[size_t(window)][size_t(direction)][size_t(earlier)] = count;
    }

    const auto& row = jitter.rows[0];
    need(row[0] >= 0 && row[1] >= row[0], jitter, 0, "residual_rms_s must not be negative nor above residual_pp_s");
    table.fit_edges = whole(jitter, 0, "fit_edges", 16, 1000000000);
    table.check_edges = whole(jitter, 0, "check_edges", 1, 1000000000);
    table.residual_pp_s = row[1];
    need(std::abs(row[4]) < 0.5 * ui_s, jitter, 0, "duty_distortion_s is not within half a UI");
    table.random_jitter_s = row[0];
    table.duty_distortion_s = row[4];
    return table;
}

// Every table of a set is read through one Agreement, which holds the first table's conditions
// and refuses a table of another corner, temperature or supply, of other codes than the setup's,
// or of another rate than the run's.
struct Agreement {
    Stated reference;
    bool started = false;
    const Setup* setup = nullptr;
    std::string setup_path;
    double ui_s = 0;

    Table read(const std::string& path, const TableShape& shape)
    {
        Table table = read_table(path, shape);
        Stated mine = stated(table);
        if (started)
            need_same(mine, reference);
        else
            reference = mine;
        started = true;
        if (setup)
            need_codes(mine, *setup, setup_path);
        if (ui_s > 0)
            need_rate(mine, ui_s);
        return table;
    }
};

// replica and comparator tables; vs comes from replica_setup.txt and must equal the setup's when
// one is given
void read_calibration(const std::string& folder, Tables& tables, const double* setup_vs, Agreement& agreement)
{
    auto path = [&](const std::string& file) { return folder + "/" + file; };
    Table replica_setup = agreement.read(path("replica_setup.txt"), replica_setup_shape());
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

    Table legs = agreement.read(path("replica_iv.txt"), replica_iv_shape());
    need_span(legs, 0, vs, "0 to vs (" + show(vs) + " V)");
    replica.pu1 = leg_groups(legs, "pu1", true);
    replica.pu2 = leg_groups(legs, "pu2", false);
    replica.pd = leg_groups(legs, "pd", true);

    Table comparator = agreement.read(path("comparator.txt"), comparator_shape());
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

const ChannelStep& Tables::channel(const std::string& name) const
{
    if (name == "short")
        return channel_short;
    if (name == "long")
        return channel_long;
    throw Failure("no channel '" + name + "' (short or long)");
}

const std::vector<std::string>& table_files()
{
    static const std::vector<std::string> files = {
        "setup.txt",         "driver_iv.txt",    "driver_cap.txt", "steps.txt",      "edges.txt",
        "jitter.txt",        "channel_short.txt", "channel_long.txt", "vs_current.txt", "replica_iv.txt",
        "replica_setup.txt", "comparator.txt"};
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
        {"driver_cap.txt", driver_cap_shape()}, {"steps.txt", steps_shape()},
        {"edges.txt", edges_shape()},           {"jitter.txt", jitter_shape()},
        {"channel_short.txt", channel_shape()}, {"channel_long.txt", channel_shape()},
        {"vs_current.txt", vs_current_shape()}, {"replica_iv.txt", replica_iv_shape()},
        {"replica_setup.txt", replica_setup_shape()}, {"comparator.txt", comparator_shape()}};
    auto found = shapes.find(file);
    if (found == shapes.end())
        throw Failure("no table named " + file);
    return found->second;
}

Tables read_calibration_tables(const std::string& folder)
{
    Tables tables;
    tables.source = folder + " (calibration tables)";
    Agreement agreement;
    read_calibration(folder, tables, nullptr, agreement);
    tables.corner = agreement.reference.conditions.corner;
    tables.temp_c = agreement.reference.conditions.temp_c;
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

namespace {

std::vector<std::string> comma_fields(const std::string& text)
{
    std::vector<std::string> fields;
    size_t from = 0;
    while (true) {
        size_t at = text.find(',', from);
        std::string field = text.substr(from, at == std::string::npos ? std::string::npos : at - from);
        field.erase(0, std::min(field.size(), field.find_first_not_of(' ')));
        field.erase(field.find_last_not_of(' ') + 1);
        fields.push_back(field);
        if (at == std::string::npos)
            return fields;
        from = at + 1;
    }
}

}  // namespace

Conditions stated_conditions(const Table& table)
{
    const std::vector<std::string> keys = {"corner", "temp", "vdd", "vs", "pu_code", "pd_code", "rate"};
    const std::vector<std::string> fields = comma_fields(table.about);
    const std::string where = table.path + ":1: ";

    size_t first = 0;
    while (first < fields.size() && fields[first].rfind("corner ", 0) != 0)
        ++first;
    auto value_of = [&](size_t k) {
        const size_t at = first + k;
        if (at >= fields.size() || fields[at].rfind(keys[k] + " ", 0) != 0)
            throw Failure(where + "no field '" + keys[k] + "' " +
                          (k ? "after '" + fields[at - 1] + "' " : std::string()) + "in the first line ('" +
                          table.about + "')");
        return fields[at].substr(keys[k].size() + 1);
    };
    auto number = [&](size_t k, const std::string& unit) {
        const std::string text = value_of(k);
        const char* begin = text.c_str();
        char* end = nullptr;
        double value = std::strtod(begin, &end);
        if (end == begin || std::string(end) != unit || !std::isfinite(value))
            throw Failure(where + "the " + keys[k] + " in '" + table.about + "' is not '" + keys[k] + " N" + unit + "'");
        return value;
    };
    auto code = [&](size_t k) {
        const std::string text = value_of(k);
        if (text == "any")
            return -1;
        char* end = nullptr;
        long value = std::strtol(text.c_str(), &end, 10);
        if (text.empty() || *end != '\0' || value < 0 || value > 255)
            throw Failure(where + "the " + keys[k] + " in '" + table.about + "' is not a code from 0 to 255 or 'any'");
        return int(value);
    };

    Conditions conditions;
    conditions.corner = value_of(0);
    if (conditions.corner.empty() || conditions.corner.find(' ') != std::string::npos)
        throw Failure(where + "the corner in '" + table.about + "' is not one word");
    conditions.temp_c = number(1, " C");
    conditions.vdd = number(2, " V");
    conditions.vs = number(3, " V");
    conditions.pu_code = code(4);
    conditions.pd_code = code(5);
    conditions.rate_gbps = value_of(6) == "any" ? 0 : number(6, " Gb/s");
    if (conditions.rate_gbps < 0)
        throw Failure(where + "the rate in '" + table.about + "' is negative");
    return conditions;
}

std::string conditions_text(const Conditions& conditions)
{
    auto code = [](int value) { return value < 0 ? std::string("any") : std::to_string(value); };
    return "corner " + conditions.corner + ", temp " + show(conditions.temp_c) + " C, vdd " + show(conditions.vdd) +
           " V, vs " + show(conditions.vs) + " V, pu_code " + code(conditions.pu_code) + ", pd_code " +
           code(conditions.pd_code) + ", rate " +
           (conditions.rate_gbps > 0 ? show(conditions.rate_gbps) + " Gb/s" : std::string("any"));
}

double stated_rate_gbps(const Table& table) { return stated_conditions(table).rate_gbps; }

Tables read_tables(const std::string& folder, double ui_s)
{
    auto path = [&](const std::string& file) { return folder + "/" + file; };
    Tables tables;
    tables.source = folder;
    tables.ui_s = ui_s;

    Agreement agreement;
    agreement.ui_s = ui_s;
    agreement.setup_path = path("setup.txt");
    Table setup = read_table(agreement.setup_path, setup_shape());
    tables.setup = setup_of(setup);
    agreement.setup = &tables.setup;
    Stated own = stated(setup);
    need_codes(own, tables.setup, agreement.setup_path);
    need_rate(own, ui_s);
    agreement.reference = own;
    agreement.started = true;
    tables.corner = own.conditions.corner;
    tables.temp_c = own.conditions.temp_c;
    const double vs = tables.setup.vs;

    Table driver = agreement.read(path("driver_iv.txt"), driver_iv_shape());
    need_span(driver, 0, vs, "0 to vs (" + show(vs) + " V)");
    tables.pullup = leg_groups(driver, "pu", false);
    tables.pulldown = leg_groups(driver, "pd", false);

    Table cap = agreement.read(path("driver_cap.txt"), driver_cap_shape());
    tables.cap.pullup_on = cap.rows[0][0];
    tables.cap.pulldown_on = cap.rows[0][1];
    need(tables.cap.pullup_on > 0 && tables.cap.pulldown_on > 0 && tables.cap.pullup_on < 1e-11 &&
             tables.cap.pulldown_on < 1e-11,
         cap, 0, "capacitances must lie between 0 and 10 pF");

    tables.steps = read_steps(agreement.read(path("steps.txt"), steps_shape()), ui_s);
    Table edges = agreement.read(path("edges.txt"), edges_shape());
    Table jitter = agreement.read(path("jitter.txt"), jitter_shape());
    tables.edges = read_edges(edges, jitter, ui_s);
    tables.channel_short = read_channel(agreement.read(path("channel_short.txt"), channel_shape()), ui_s);
    tables.channel_long = read_channel(agreement.read(path("channel_long.txt"), channel_shape()), ui_s);

    Table vs_current = agreement.read(path("vs_current.txt"), vs_current_shape());
    for (size_t row = 0; row < vs_current.rows.size(); ++row) {
        int code = whole(vs_current, row, "post_code", 0, max_post_code);
        need(code == int(row), vs_current, row, "post_code " + std::to_string(code) + " out of order");
        for (int pattern = 0; pattern < 8; ++pattern)
            tables.vs_current.amps[row][pattern] = vs_current.rows[row][1 + pattern];
    }

    read_calibration(folder, tables, &vs, agreement);
    form_pulses(tables);
    return tables;
}

void write_tables(const Tables& tables, const std::string& folder, const std::string& about)
{
    std::filesystem::create_directories(folder);
    auto path = [&](const std::string& file) { return folder + "/" + file; };
    const Setup& setup = tables.setup;

    // first lines: what the table is, its conditions, and where the set came from
    enum Depends { codes = 1, rate = 2 };
    auto label = [&](const std::string& what, int depends) {
        Conditions conditions;
        conditions.corner = tables.corner;
        conditions.temp_c = tables.temp_c;
        conditions.vdd = setup.vdd;
        conditions.vs = setup.vs;
        conditions.pu_code = depends & codes ? setup.pu_code : -1;
        conditions.pd_code = depends & codes ? setup.pd_code : -1;
        conditions.rate_gbps = depends & rate ? 1e-9 / tables.ui_s : 0;
        return what + ", " + conditions_text(conditions) + (about.empty() ? "" : ", " + about);
    };

    write_table(path("setup.txt"), label("supplies, passive scales and the codes of the link tables", codes),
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
    write_table(path("driver_iv.txt"), label("driver leg groups per unit against pad voltage", 0),
                driver_iv_shape().columns, legs({&tables.pullup, &tables.pulldown}));
    write_table(path("driver_cap.txt"), label("driver's own capacitance on each pad", codes),
                driver_cap_shape().columns, {{tables.cap.pullup_on, tables.cap.pulldown_on}});

    // pad steps, edge table and residual jitter
    const PadSteps& steps = tables.steps;
    std::vector<std::vector<double>> step_rows;
    for (size_t i = 0; i < steps.rising.size(); ++i)
        step_rows.push_back({steps.start + double(i) * steps.step, steps.rising[i], steps.falling[i]});
    write_table(path("steps.txt"), label("differential pad steps of the whole driver into 100 ohm", codes | rate),
                steps_shape().columns, step_rows);

    const EdgeTable& edges = tables.edges;
    std::vector<std::vector<double>> edge_rows;
    for (int window = 0; window < 4; ++window)
        for (int direction = 0; direction < 2; ++direction)
            for (int earlier = 0; earlier < 2; ++earlier)
                edge_rows.push_back({double(window), double(direction), double(earlier),
                                     edges.deviation_s[window][direction][earlier],
                                     double(edges.count[window][direction][earlier])});
    write_table(path("edges.txt"), label("edge deviations from each direction's mean placement", codes | rate),
                edges_shape().columns, edge_rows);
    write_table(path("jitter.txt"), label("residual of the edge table on the second period", codes | rate),
                jitter_shape().columns,
                {{edges.random_jitter_s, edges.residual_pp_s, double(edges.fit_edges), double(edges.check_edges),
                  edges.duty_distortion_s}});

    for (const char* name : {"short", "long"}) {
        const ChannelStep& channel = tables.channel(name);
        std::vector<std::vector<double>> rows;
        for (size_t i = 0; i < channel.volts.size(); ++i)
            rows.push_back({channel.start + double(i) * channel.step, channel.volts[i]});
        write_table(path(std::string("channel_") + name + ".txt"),
                    label(std::string("far-end voltage per volt of pad step, ") + name + " channel", 0),
                    channel_shape().columns, rows);
    }

    std::vector<std::vector<double>> currents;
    for (int code = 0; code <= max_post_code; ++code) {
        std::vector<double> row{double(code)};
        for (double amps : tables.vs_current.amps[code])
            row.push_back(amps);
        currents.push_back(row);
    }
    write_table(path("vs_current.txt"), label("mean Vs current per bit pattern and post code", codes | rate),
                vs_current_shape().columns, currents);

    write_table(path("replica_iv.txt"), label("replica leg groups against node voltage", 0),
                replica_iv_shape().columns, legs({&tables.replica.pu1, &tables.replica.pu2, &tables.replica.pd}));
    write_table(path("replica_setup.txt"), label("divider tap, external resistor and vs", 0),
                replica_setup_shape().columns, {{tables.replica.tap, tables.replica.r_ext, tables.setup.vs}});

    std::vector<std::vector<double>> decisions;
    for (size_t i = 0; i < tables.comparator.volts.size(); ++i)
        decisions.push_back({tables.comparator.volts[i], tables.comparator.direct[i], tables.comparator.swapped[i]});
    write_table(path("comparator.txt"), label("comparator decisions against replica node minus tap", 0),
                comparator_shape().columns, decisions);
}

}  // namespace model
