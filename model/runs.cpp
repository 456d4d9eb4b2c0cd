#include "runs.hpp"

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <iostream>

namespace model {

Arguments::Arguments(const std::vector<std::string>& args, const std::set<std::string>& known)
{
    for (size_t i = 0; i < args.size(); ++i) {
        const std::string& arg = args[i];
        if (arg.rfind("--", 0) != 0)
            throw Failure("unexpected argument '" + arg + "'");
        std::string name = arg.substr(2);
        if (!known.count(name))
            throw Failure("unknown option " + arg);
        if (name == "ideal") {
            values[name] = "1";
            continue;
        }
        if (i + 1 >= args.size())
            throw Failure("option " + arg + " needs a value");
        if (has(name))
            throw Failure("option " + arg + " given twice");
        values[name] = args[++i];
    }
}

std::string Arguments::text(const std::string& name, const std::string& fallback) const
{
    auto found = values.find(name);
    return found == values.end() ? fallback : found->second;
}

double Arguments::number(const std::string& name, double fallback) const
{
    if (!has(name))
        return fallback;
    const std::string& text = values.at(name);
    errno = 0;
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || end != text.c_str() + text.size() || errno == ERANGE || !std::isfinite(value))
        throw Failure("--" + name + ": '" + text + "' is not a number");
    return value;
}

long Arguments::whole(const std::string& name, long fallback) const
{
    double value = number(name, double(fallback));
    if (value != std::floor(value) || std::abs(value) > 1e12)
        throw Failure("--" + name + ": '" + text(name, "") + "' is not an integer");
    return long(value);
}

const std::set<std::string>& source_options()
{
    static const std::set<std::string> names = {
        "tables",        "ideal",          "vs",           "pullup-offset-mv", "untrimmed-pu-ohm",
        "untrimmed-pd-ohm", "r-ext-ohm",   "cmp-offset-mv", "cmp-resolution-mv", "driver-cap-ff",
        "cscale",        "edge-ps",        "noise-mv",     "jitter-ps",        "seed"};
    return names;
}

IdealBlocks ideal_blocks(const Arguments& a)
{
    IdealBlocks blocks;
    blocks.vs = a.number("vs", blocks.vs);
    blocks.pullup_offset = 1e-3 * a.number("pullup-offset-mv", blocks.pullup_offset * 1e3);
    blocks.untrimmed_pullup_ohm = a.number("untrimmed-pu-ohm", blocks.untrimmed_pullup_ohm);
    blocks.untrimmed_pulldown_ohm = a.number("untrimmed-pd-ohm", blocks.untrimmed_pulldown_ohm);
    blocks.r_ext = a.number("r-ext-ohm", blocks.r_ext);
    blocks.comparator_offset = 1e-3 * a.number("cmp-offset-mv", 0);
    blocks.comparator_resolution = 1e-3 * a.number("cmp-resolution-mv", blocks.comparator_resolution * 1e3);
    blocks.driver_cap = 1e-15 * a.number("driver-cap-ff", blocks.driver_cap * 1e15);
    blocks.cscale = a.number("cscale", blocks.cscale);
    blocks.edge = 1e-12 * a.number("edge-ps", blocks.edge * 1e12);
    return blocks;
}

Source load_source(const Arguments& a)
{
    Source source;
    if (a.has("tables") == a.has("ideal"))
        throw Failure("give exactly one of --tables FOLDER and --ideal");
    if (a.has("tables")) {
        for (const char* name : {"vs", "pullup-offset-mv", "untrimmed-pu-ohm", "untrimmed-pd-ohm", "r-ext-ohm",
                                 "cmp-offset-mv", "cmp-resolution-mv", "driver-cap-ff", "cscale", "edge-ps"})
            if (a.has(name))
                throw Failure(std::string("--") + name + " sets an ideal block and needs --ideal, not --tables");
        source.tables = read_tables(a.text("tables", ""));
        source.about = "tables from " + source.tables.source;
    } else {
        IdealBlocks blocks = ideal_blocks(a);
        source.tables = ideal_tables(blocks);
        source.about = describe(blocks);
    }
    source.noise.sigma_v = 1e-3 * a.number("noise-mv", source.noise.sigma_v * 1e3);
    source.noise.jitter_s = 1e-12 * a.number("jitter-ps", source.noise.jitter_s * 1e12);
    source.noise.seed = uint64_t(a.whole("seed", long(source.noise.seed)));
    if (source.noise.sigma_v < 0 || source.noise.jitter_s < 0)
        throw Failure("noise and jitter must not be negative");
    return source;
}

void figure(std::ostream& out, const std::string& name, double value)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.6g", value);
    out << name << " = " << text << "\n";
}

void state_assumptions(std::ostream& out, const Source& source)
{
    out << "# model: " << source.about << "\n";
    out << "# far-end slicer: Gaussian noise and random jitter as stated, seed " << source.noise.seed << "\n";
    figure(out, "noise_mv_rms", source.noise.sigma_v * 1e3);
    figure(out, "jitter_ps_rms", source.noise.jitter_s * 1e12);
}

// dV/dI at vs/2 over +-10 mV
double pullup_ohm(const Tables& tables, int code)
{
    const double middle = 0.5 * tables.setup.vs, span = 0.01;
    return 2 * span /
           (units * (tables.pullup.current(code, false, middle - span) - tables.pullup.current(code, false, middle + span)));
}

double pulldown_ohm(const Tables& tables, int code)
{
    const double middle = 0.5 * tables.setup.vs, span = 0.01;
    return 2 * span / (units * (tables.pulldown.current(code, false, middle + span) -
                                tables.pulldown.current(code, false, middle - span)));
}

namespace {

LaneOptions lane_options(const Source& source, const std::string& channel)
{
    LaneOptions options;
    options.channel = channel;
    options.noise = source.noise;
    return options;
}

void report_run(std::ostream& out, const std::string& suffix, const TrainResult& result)
{
    out << "# " << suffix << ": ended by " << (result.ended ? end_name(result.end_reason) : "the model's limit")
        << " after " << result.time_us() << " us\n";

    // a run that did not end done has no training time, so that its row cannot pass
    if (result.done)
        figure(out, "train_" + suffix + "_us", result.time_us());
    else
        out << "# train_" << suffix << "_us is not printed, because the run did not end done\n";
    figure(out, "end_" + suffix, result.ended ? result.end_reason : -1);
    figure(out, "post_code_" + suffix, result.post_code);
    figure(out, "level_mv_" + suffix, result.level_mv);
    figure(out, "steps_" + suffix, result.steps);
}

}  // namespace

int run_calibration(const Source& source, std::ostream& out)
{
    state_assumptions(out, source);
    Lane lane(source.tables, lane_options(source, "short"));
    lane.start();
    TrainResult result = calibration(lane);
    uint32_t pu = lane.logic.read(reg::cal_pu), pd = lane.logic.read(reg::cal_pd);
    out << "# calibration ended by " << (result.ended ? end_name(result.end_reason) : "the model's limit") << "\n";
    figure(out, "cal_us", result.time_us());
    figure(out, "cal_fail", result.cal_fail);
    figure(out, "end_cal", result.ended ? result.end_reason : -1);
    figure(out, "pu_code", result.pu_code);
    figure(out, "pd_code", result.pd_code);
    figure(out, "pu_pass_a", pu & 255);
    figure(out, "pu_pass_b", (pu >> 8) & 255);
    figure(out, "pd_pass_a", pd & 255);
    figure(out, "pd_pass_b", (pd >> 8) & 255);
    figure(out, "pullup_ohm", pullup_ohm(source.tables, result.pu_code));
    figure(out, "pulldown_ohm", pulldown_ohm(source.tables, result.pd_code));
    figure(out, "comparator_offset_mv", lane.replica.offset() * 1e3);
    figure(out, "comparator_resolution_mv", lane.replica.resolution() * 1e3);
    figure(out, "decisions", lane.decisions);
    return result.ended && result.end_reason == 1 ? 0 : 1;
}

int run_training(const Source& source, const std::string& channel, std::ostream& out)
{
    state_assumptions(out, source);
    Lane lane(source.tables, lane_options(source, channel));
    lane.start();
    TrainResult cold = cold_training(lane);
    TrainResult warm = warm_training(lane);
    Sweep sweep = sweep_post_codes(lane.link.pulse());
    report_run(out, "cold_" + channel, cold);
    report_run(out, "warm_" + channel, warm);
    figure(out, "best_post_code_" + channel, sweep.best_code);
    figure(out, "pu_code", cold.pu_code);
    figure(out, "pd_code", cold.pd_code);
    figure(out, "cal_fail", cold.cal_fail);
    figure(out, "dp_mismatches", lane.dp_mismatches);
    figure(out, "post_seg_illegal", lane.post_seg_illegal);
    return cold.done && warm.done ? 0 : 1;
}

int run_prbs(const Source& source, const std::string& channel, long bits, int poly, std::ostream& out)
{
    state_assumptions(out, source);
    Lane lane(source.tables, lane_options(source, channel));
    lane.start();
    TrainResult cold = cold_training(lane);
    report_run(out, "cold_" + channel, cold);
    PrbsRun run = prbs_run(lane, bits, poly);
    out << "# PRBS-" << poly << ", " << channel << " channel, eye from noise-free samples at the slicer's phase; "
        << "the error rate is an estimate at the stated noise and jitter, with the Vs ripple as amplitude modulation\n";
    figure(out, "bits", run.bits);
    figure(out, "post_code", run.post_code);
    figure(out, "eye_height_mv", run.eye.height * 1e3);
    figure(out, "eye_width_ui", run.eye.width_ui);
    figure(out, "log10_ber", run.eye.log10_ber);
    figure(out, "vs_ripple_mv", run.ripple_v * 1e3);
    figure(out, "checker_errors", run.checker_errors);
    figure(out, "checker_locked", run.locked);
    figure(out, "run_seconds", run.seconds);
    return cold.done && run.locked ? 0 : 1;
}

int run_sweep(const Source& source, const std::string& channel, std::ostream& out)
{
    state_assumptions(out, source);
    Pulse pulse(source.tables.pulse(channel));
    Sweep sweep = sweep_post_codes(pulse);
    out << "# worst-case eye over every pattern at the best phase of each post code, noise-free\n";
    for (int code = 0; code <= max_post_code; ++code)
        figure(out, "eye_mv_" + std::to_string(code), sweep.eye[code] * 1e3);
    figure(out, "best_post_code", sweep.best_code);
    return 0;
}

int run_bench(const Source& source, long bits, std::ostream& out)
{
    state_assumptions(out, source);
    bool pass = true;
    int pu = 0, pd = 0;
    for (const std::string channel : {"short", "long"}) {
        Lane lane(source.tables, lane_options(source, channel));
        lane.start();
        TrainResult cold = cold_training(lane);
        TrainResult warm = warm_training(lane);
        report_run(out, "cold_" + channel, cold);
        report_run(out, "warm_" + channel, warm);
        figure(out, "best_post_code_" + channel, sweep_post_codes(lane.link.pulse()).best_code);
        pass = pass && cold.done && warm.done;
        pu = cold.pu_code;
        pd = cold.pd_code;
        if (channel == "long") {
            PrbsRun run = prbs_run(lane, bits, 31);
            out << "# PRBS-31 on the long channel at the trained codes: eye from noise-free samples, the rate an "
                   "estimate at the stated noise and jitter\n";
            figure(out, "bits_long", run.bits);
            figure(out, "eye_height_long_mv", run.eye.height * 1e3);
            figure(out, "eye_width_long_ui", run.eye.width_ui);
            figure(out, "log10_ber_long", run.eye.log10_ber);
            figure(out, "vs_ripple_long_mv", run.ripple_v * 1e3);
            pass = pass && run.locked;
        }
    }
    figure(out, "pu_code", pu);
    figure(out, "pd_code", pd);
    return pass ? 0 : 1;
}

}  // namespace model
