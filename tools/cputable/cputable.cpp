#include "cputable.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <regex>
#include <set>
#include <sstream>
#include <tuple>

namespace fs = std::filesystem;

namespace cputable {

namespace {

const char* const step_names[] = {"tools", "test", "signoff", "whole"};

// printed figures carry 0.1 s, so each one read may be off by half of that
constexpr double rounding_s = 0.05;

double number(const std::string& word, const std::string& where)
{
    const char* begin = word.c_str();
    char* end = nullptr;
    double value = std::strtod(begin, &end);
    if (word.empty() || end != begin + word.size() || !std::isfinite(value))
        throw Failure(where + ": '" + word + "' is not a number");
    if (value < 0) throw Failure(where + ": " + word + " is negative");
    return value;
}

long count(const std::string& word, const std::string& where)
{
    if (word.empty() || word.size() > 9 || word.find_first_not_of("0123456789") != std::string::npos)
        throw Failure(where + ": '" + word + "' is not a count");
    return std::stol(word);
}

std::string strip(const std::string& line)
{
    return line.substr(0, line.find_last_not_of('\r') + 1);
}

std::string fixed(double value, int digits)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.*f", digits, value);
    return text;
}

std::string counted(long count, const std::string& noun)
{
    return std::to_string(count) + " " + noun + (count == 1 ? "" : "s");
}

std::string minutes(double seconds)
{
    return fixed(seconds / 60, 2);
}

// signoff names a point's folder after the point, each space and "=" written as "_" (ss temp=-40 is
// in ss_temp_-40); the table gives it back as CORNER NAME=VALUE
std::string point_name(const std::string& folder)
{
    std::vector<std::string> parts;
    size_t start = 0;
    while (true) {
        auto end = folder.find('_', start);
        parts.push_back(folder.substr(start, end - start));
        if (end == std::string::npos) break;
        start = end + 1;
    }
    if (parts.size() % 2 == 0) return folder;
    std::string name = parts[0];
    for (size_t i = 1; i < parts.size(); i += 2) name += " " + parts[i] + "=" + parts[i + 1];
    return name;
}

std::vector<fs::path> folders_in(const fs::path& folder)
{
    std::vector<fs::path> found;
    for (const auto& entry : fs::directory_iterator(folder))
        if (entry.is_directory()) found.push_back(entry.path());
    std::sort(found.begin(), found.end());
    return found;
}

// SPEC/BENCH/POINT/command.log, every point that signoff began
void read_spec(const fs::path& spec, const std::string& fault, std::vector<BenchRun>& benches)
{
    for (const auto& bench : folders_in(spec)) {
        for (const auto& point : folders_in(bench)) {
            auto log = point / "command.log";
            std::ifstream in(log);
            if (!in) throw Failure(log.string() + ": cannot be read (bench " + bench.filename().string() + " at " +
                                   point.filename().string() + " began and left no log)");
            auto run = read_bench_log(in, log.string());
            run.fault = fault;
            run.bench = bench.filename().string();
            run.point = point.filename().string();
            benches.push_back(run);
        }
    }
}

// TEXT as a paragraph of lines up to 100 characters
void paragraph(std::ostream& out, const std::string& text)
{
    std::istringstream words(text);
    std::string word, line;
    while (words >> word) {
        if (!line.empty() && line.size() + 1 + word.size() > 100) {
            out << line << "\n";
            line.clear();
        }
        line += (line.empty() ? "" : " ") + word;
    }
    out << line << "\n\n";
}

// a simple reStructuredText table
void table(std::ostream& out, const std::vector<std::string>& heading,
           const std::vector<std::vector<std::string>>& rows)
{
    std::vector<size_t> widths;
    for (const auto& cell : heading) widths.push_back(cell.size());
    for (const auto& row : rows)
        for (size_t i = 0; i < row.size(); ++i) widths[i] = std::max(widths[i], row[i].size());
    auto rule = [&] {
        for (size_t i = 0; i < widths.size(); ++i) out << (i ? "  " : "") << std::string(widths[i], '=');
        out << "\n";
    };
    auto line = [&](const std::vector<std::string>& cells) {
        std::string text;
        for (size_t i = 0; i < cells.size(); ++i) {
            if (i) text += "  ";
            text += cells[i] + std::string(widths[i] - cells[i].size(), ' ');
        }
        out << text.substr(0, text.find_last_not_of(' ') + 1) << "\n";
    };
    rule();
    line(heading);
    rule();
    for (const auto& row : rows) line(row);
    rule();
    out << "\n";
}

}

std::pair<double, double> parse_times_line(const std::string& line, const std::string& where)
{
    static const std::regex form(R"(([0-9]+)m([0-9]+(\.[0-9]+)?)s ([0-9]+)m([0-9]+(\.[0-9]+)?)s)");
    std::smatch match;
    if (!std::regex_match(line, match, form)) throw Failure(where + ": '" + line + "' is not a line of times");
    double user_seconds = number(match[2], where), system_seconds = number(match[5], where);
    if (user_seconds >= 60 || system_seconds >= 60) throw Failure(where + ": '" + line + "' has 60 seconds or more");
    return {60 * number(match[1], where) + user_seconds, 60 * number(match[4], where) + system_seconds};
}

Step read_step(std::istream& in, const std::string& where)
{
    Step step;
    std::string line;
    int line_number = 0;
    std::set<std::string> seen;
    while (std::getline(in, line)) {
        line = strip(line);
        ++line_number;
        auto at = where + ":" + std::to_string(line_number);
        if (line_number == 1) {
            std::tie(step.times.shell_user, step.times.shell_system) = parse_times_line(line, at);
            continue;
        }
        if (line_number == 2) {
            std::tie(step.times.child_user, step.times.child_system) = parse_times_line(line, at);
            continue;
        }
        auto equals = line.find(" = ");
        if (equals == std::string::npos) throw Failure(at + ": '" + line + "' is neither times nor NAME = VALUE");
        auto name = line.substr(0, equals), value = line.substr(equals + 3);
        if (!seen.insert(name).second) throw Failure(at + ": " + name + " twice");
        if (name == "wall_s") step.wall_s = number(value, at);
        else if (name == "cores") {
            step.cores = count(value, at);
            if (step.cores == 0) throw Failure(at + ": no cores");
        } else if (name == "commit") {
            if (value.size() < 7 || value.size() > 40 || value.find_first_not_of("0123456789abcdef") != std::string::npos)
                throw Failure(at + ": '" + value + "' is not a commit");
            step.commit = value;
        } else
            throw Failure(at + ": unknown figure " + name);
    }
    if (line_number < 2) throw Failure(where + ": the two lines of times are missing");
    return step;
}

BenchRun read_bench_log(std::istream& in, const std::string& where)
{
    static const std::regex figure(R"(\s*(bench_cpu_s|cal_cpu_s|cal_runs)\s*=.*)");
    static const std::regex exact(R"((bench_cpu_s|cal_cpu_s|cal_runs) = (\S+))");
    BenchRun run;
    std::set<std::string> seen;
    std::string line;
    while (std::getline(in, line)) {
        line = strip(line);
        std::smatch match;
        if (!std::regex_match(line, figure)) continue;
        if (!std::regex_match(line, match, exact)) throw Failure(where + ": '" + line + "' is garbled");
        std::string name = match[1], value = match[2];
        if (!seen.insert(name).second) throw Failure(where + ": " + name + " printed twice");
        if (name == "bench_cpu_s") run.cpu_s = number(value, where + ": bench_cpu_s");
        else if (name == "cal_cpu_s") run.cal_cpu_s = number(value, where + ": cal_cpu_s");
        else run.cal_runs = count(value, where + ": cal_runs");
        run.lines.push_back(line);
    }
    for (const char* name : {"bench_cpu_s", "cal_cpu_s", "cal_runs"})
        if (!seen.count(name)) throw Failure(where + ": the bench printed no " + name);
    if (run.cal_cpu_s > run.cpu_s + 2 * rounding_s)
        throw Failure(where + ": calibration's " + fixed(run.cal_cpu_s, 1) + " s exceed the bench's " +
                      fixed(run.cpu_s, 1) + " s");
    if (run.cal_runs == 0 && run.cal_cpu_s > 0) throw Failure(where + ": calibration CPU without a calibration run");
    return run;
}

Run read_run(const std::string& cpu, const std::string& signoff)
{
    Run run;
    if (!fs::is_directory(cpu)) throw Failure(cpu + ": no folder of step records");
    for (const auto& entry : fs::directory_iterator(cpu)) {
        if (entry.path().extension() != ".txt") continue;
        auto step = entry.path().stem().string();
        if (std::find(std::begin(step_names), std::end(step_names), step) == std::end(step_names))
            throw Failure(entry.path().string() + ": " + step + " is not a step of the run");
    }
    for (const char* name : step_names) {
        auto path = fs::path(cpu) / (std::string(name) + ".txt");
        std::ifstream in(path);
        if (!in) throw Failure(path.string() + ": cannot be read");
        run.steps[name] = read_step(in, path.string());
    }

    auto spec = fs::path(signoff) / "spec";
    if (!fs::is_directory(spec)) throw Failure(spec.string() + ": no bench runs of signoff");
    read_spec(spec, "", run.benches);
    if (run.benches.empty()) throw Failure(spec.string() + ": no bench runs of signoff");
    auto faults = fs::path(signoff) / "faults";
    if (fs::is_directory(faults))
        for (const auto& fault : folders_in(faults))
            if (fs::is_directory(fault / "run" / "spec"))
                read_spec(fault / "run" / "spec", fault.filename().string(), run.benches);
    return run;
}

Summary summarise(const Run& run)
{
    Summary summary;
    for (const auto& bench : run.benches) {
        if (bench.fault.empty()) {
            summary.benches_s += bench.cpu_s;
            ++summary.bench_runs;
            summary.calibration_s += bench.cal_cpu_s;
            summary.calibration_runs += bench.cal_runs;
        } else {
            summary.faults_s += bench.cpu_s;
            ++summary.fault_runs;
        }
    }
    const auto& steps = run.steps;
    double signoff = steps.at("signoff").times.total();
    double slack = rounding_s * run.benches.size() + 0.01;
    summary.signoff_other_s = signoff - summary.benches_s - summary.faults_s;
    if (summary.signoff_other_s < -slack)
        throw Failure("the benches and fault reruns used " + fixed(summary.benches_s + summary.faults_s, 1) +
                      " s, more than the whole sign-off step's " + fixed(signoff, 1) +
                      " s: the records are not of one run");
    summary.signoff_other_s = std::max(0.0, summary.signoff_other_s);
    summary.sum_s = steps.at("tools").times.total() + steps.at("test").times.total() + signoff;
    summary.outside_s = steps.at("whole").times.total() - summary.sum_s;
    if (summary.outside_s < -0.01)
        throw Failure("the whole run's " + fixed(steps.at("whole").times.total(), 1) + " s are less than its steps' " +
                      fixed(summary.sum_s, 1) + " s: the records are not of one run");
    summary.outside_s = std::max(0.0, summary.outside_s);
    return summary;
}

void write_table(std::ostream& out, const Run& run, const Summary& summary, const std::string& cpu,
                 const std::string& signoff)
{
    const auto& whole = run.steps.at("whole");
    double whole_s = whole.times.total();

    out << ".. Generated by make cputable (tools/cputable) from the step records in " << cpu
        << " and the bench\n   figures in " << signoff << ". Do not edit; run make cputable again.\n\n";
    out << "CPU of the continuous integration run\n";
    out << "=====================================\n\n";
    std::string text = "These are the CPU times that a run of .ci/run on a clean clone";
    if (!whole.commit.empty()) text += " of commit " + whole.commit;
    text += " measured itself. Each time is user plus system time as the times builtin of bash gives it for a "
            "shell and every child that it waited for. Every command bench prints its own CPU and that of its "
            "calibrations. The build, the unit tests and the sign-off run are each timed by mk/cpustep.sh, and "
            ".ci/run times itself at its end.";
    if (whole.cores > 0) {
        text += " The host had " + std::to_string(whole.cores) + " cores";
        if (whole.wall_s >= 0) text += ", and the run took " + minutes(whole.wall_s) + " minutes";
        text += ".";
    }
    paragraph(out, text);
    paragraph(out, "The whole run used " + minutes(whole_s) + " CPU minutes, " +
                       fixed(100 * whole_s / 60 / budget_minutes, 1) + "% of the " + fixed(budget_minutes, 0) +
                       " CPU minutes that CI allows, so it " +
                       (whole_s / 60 <= budget_minutes ? "fits the budget." : "is over the budget."));

    out << "Summary\n-------\n\n";
    paragraph(out, "The benches, the fault reruns and the remainder of the sign-off step add up to the sign-off "
                   "step. Calibration is part of the benches that run it and is not added again.");
    const auto& steps = run.steps;
    table(out, {"Part", "CPU (min)"},
          {{"Benches of the sign-off run, " + counted(summary.bench_runs, "run"), minutes(summary.benches_s)},
           {"Calibration within the benches, " + counted(summary.calibration_runs, "run"),
            minutes(summary.calibration_s)},
           {"Fault reruns, " + counted(summary.fault_runs, "bench run"), minutes(summary.faults_s)},
           {"Sign-off outside the benches", minutes(summary.signoff_other_s)},
           {"Sign-off step (signoff run)", minutes(steps.at("signoff").times.total())},
           {"Build (make tools)", minutes(steps.at("tools").times.total())},
           {"Unit tests (make test)", minutes(steps.at("test").times.total())},
           {"Sum of the steps", minutes(summary.sum_s)},
           {"Outside the steps", minutes(summary.outside_s)},
           {"Whole run (.ci/run)", minutes(whole_s)},
           {"Budget", fixed(budget_minutes, 2)}});

    out << "Benches\n-------\n\n";
    paragraph(out, "Each line is one bench at one corner of the sign-off run.");
    std::vector<std::vector<std::string>> rows;
    for (const auto& bench : run.benches)
        if (bench.fault.empty())
            rows.push_back({bench.bench, point_name(bench.point), minutes(bench.cpu_s), minutes(bench.cal_cpu_s),
                            std::to_string(bench.cal_runs)});
    table(out, {"Bench", "Corner", "CPU (min)", "Calibration (min)", "Calibrations"}, rows);

    out << "Fault reruns\n------------\n\n";
    paragraph(out, "A fault aimed at a row reruns that row's bench on the patched copy at every corner of the row. "
                   "The build and command of a fault run no bench, and their CPU is in the sign-off step's "
                   "remainder.");
    rows.clear();
    for (const auto& bench : run.benches)
        if (!bench.fault.empty())
            rows.push_back({bench.fault, bench.bench, point_name(bench.point), minutes(bench.cpu_s),
                            minutes(bench.cal_cpu_s), std::to_string(bench.cal_runs)});
    if (rows.empty()) paragraph(out, "The run reran no bench for a fault.");
    else table(out, {"Fault", "Bench", "Corner", "CPU (min)", "Calibration (min)", "Calibrations"}, rows);

    out << "Steps\n-----\n\n";
    rows.clear();
    const std::pair<const char*, const char*> commands[] = {
        {"tools", "make tools"}, {"test", "make test"}, {"signoff", "signoff run"}, {"whole", ".ci/run"}};
    for (const auto& [name, command] : commands) {
        const auto& step = steps.at(name);
        rows.push_back({command, minutes(step.times.user()), minutes(step.times.system()), minutes(step.times.total()),
                        step.wall_s >= 0 ? minutes(step.wall_s) : "not recorded"});
    }
    table(out, {"Step", "User (min)", "System (min)", "CPU (min)", "Wall (min)"}, rows);
}

void keep(const Run& run, const std::string& cpu, const std::string& folder)
{
    auto steps = fs::path(folder) / "cpu";
    fs::create_directories(steps);
    for (const char* name : step_names)
        fs::copy_file(fs::path(cpu) / (std::string(name) + ".txt"), steps / (std::string(name) + ".txt"),
                      fs::copy_options::overwrite_existing);
    for (const auto& bench : run.benches) {
        auto point = fs::path(folder) / "signoff" / "tx";
        if (!bench.fault.empty()) point = point / "faults" / bench.fault / "run";
        point = point / "spec" / bench.bench / bench.point;
        fs::create_directories(point);
        std::ofstream out(point / "command.log");
        for (const auto& line : bench.lines) out << line << "\n";
        if (!out) throw Failure((point / "command.log").string() + ": cannot be written");
    }
}

int run_command(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    std::string cpu, signoff, table_file, kept;
    for (size_t i = 0; i < args.size(); ++i) {
        if (i + 1 >= args.size()) {
            err << "tx_cputable: " << args[i] << " needs a value\n";
            return 2;
        }
        if (args[i] == "--cpu") cpu = args[++i];
        else if (args[i] == "--signoff") signoff = args[++i];
        else if (args[i] == "--out") table_file = args[++i];
        else if (args[i] == "--keep") kept = args[++i];
        else {
            err << "tx_cputable: unknown argument " << args[i] << "\n";
            return 2;
        }
    }
    if (cpu.empty() || signoff.empty() || (table_file.empty() && kept.empty())) {
        err << "usage: tx_cputable --cpu DIR --signoff DIR [--out TABLE.rst] [--keep DIR]\n";
        return 2;
    }

    try {
        auto run = read_run(cpu, signoff);
        auto summary = summarise(run);
        if (!kept.empty()) keep(run, cpu, kept);
        if (!table_file.empty()) {
            auto part = table_file + ".part";
            {
                std::ofstream file(part);
                write_table(file, run, summary, cpu, signoff);
                if (!file) throw Failure(part + ": cannot be written");
            }
            fs::rename(part, table_file);
        }
        out << "benches_cpu_min = " << minutes(summary.benches_s) << "\n";
        out << "calibration_cpu_min = " << minutes(summary.calibration_s) << "\n";
        out << "calibration_runs = " << summary.calibration_runs << "\n";
        out << "faults_cpu_min = " << minutes(summary.faults_s) << "\n";
        out << "whole_cpu_min = " << minutes(run.steps.at("whole").times.total()) << "\n";
    } catch (const Failure& failure) {
        err << "cpu table failed: " << failure.what() << "\n";
        return 1;
    } catch (const fs::filesystem_error& failure) {
        err << "cpu table failed: " << failure.what() << "\n";
        return 1;
    }
    return 0;
}

}
