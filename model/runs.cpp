#include "runs.hpp"

#include "Vtx_top.h"

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <iostream>
#include <memory>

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
        "cscale",        "edge-ps",        "noise-mv",     "jitter-ps",        "seed",             "rate-gbps"};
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
    blocks.ui_s = ui_of_rate(a.number("rate-gbps", default_rate_gbps));
    return blocks;
}

Source load_source(const Arguments& a, bool calibration_only)
{
    Source source;
    if (a.has("tables") == a.has("ideal"))
        throw Failure("give exactly one of --tables FOLDER and --ideal");
    if (a.has("tables")) {
        for (const char* name : {"vs", "pullup-offset-mv", "untrimmed-pu-ohm", "untrimmed-pd-ohm", "r-ext-ohm",
                                 "cmp-offset-mv", "cmp-resolution-mv", "driver-cap-ff", "cscale", "edge-ps"})
            if (a.has(name))
                throw Failure(std::string("--") + name + " sets an ideal block and needs --ideal, not --tables");
        const std::string folder = a.text("tables", "");
        const double ui_s = ui_of_rate(a.number("rate-gbps", default_rate_gbps));
        source.tables = calibration_only ? read_calibration_tables(folder) : read_tables(folder, ui_s);
        source.tables.ui_s = ui_s;
        source.calibration_only = calibration_only;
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

void describe_source(std::ostream& out, const Source& source)
{
    const double ui_s = source.tables.ui_s;
    out << "# model: " << source.about << "\n";
    out << "# rate " << 1e-9 / ui_s << " Gb/s (UI " << ui_s * 1e12 << " ps); the logic's clocks follow it, so every "
        << "time in us is counted in ck500 cycles of " << 32 * ui_s * 1e9 << " ns (" << 1e-6 / (32 * ui_s)
        << " MHz)\n";
    out << "# far-end slicer: Gaussian noise and random jitter as stated, seed " << source.noise.seed << "\n";
}

void state_assumptions(std::ostream& out, const Source& source)
{
    describe_source(out, source);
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
    options.back_cycles = back_channel_cycles(source.tables.ui_s);
    return options;
}

void report_run(std::ostream& out, const std::string& suffix, const TrainResult& result)
{
    out << "# " << suffix << ": ended by " << (result.ended ? end_name(result.end_reason) : "the model's limit")
        << " after " << result.time_us() << " us\n";

    // a run that did not end done never trained: its time is the model's limit of 100 us, so
    // that its row cannot pass
    if (result.done) {
        figure(out, "train_" + suffix + "_us", result.time_us());
    } else {
        out << "# train_" << suffix << "_us is the model's limit, because the run did not end done\n";
        figure(out, "train_" + suffix + "_us", train_limit_cycles * result.cycle_s * 1e6);
    }
    figure(out, "end_" + suffix, result.ended ? result.end_reason : -1);
    figure(out, "post_code_" + suffix, result.post_code);
    figure(out, "level_mv_" + suffix, result.level_mv);
    figure(out, "steps_" + suffix, result.steps);
}

void report_seed_runs(std::ostream& out, const std::string& prefix, const SeedRuns& runs)
{
    figure(out, prefix + "runs", runs.runs);
    figure(out, prefix + "not_done", runs.not_done);
    figure(out, prefix + "cold_worst_us", runs.cold_worst_us);
    figure(out, prefix + "warm_worst_us", runs.warm_worst_us);
    figure(out, prefix + "code_off_worst", runs.code_off_worst);
}

}  // namespace

namespace {

// dV/dI at vs/2 over +-10 mV of the replica's whole 64-unit PU1 (half leg off) and PD
double replica_pullup_ohm(const Tables& tables, int code)
{
    const double middle = 0.5 * tables.setup.vs, span = 0.01;
    const LegGroups& up = tables.replica.pu1;
    return 2 * span / (up.current(code, false, middle - span) - up.current(code, false, middle + span));
}

double replica_pulldown_ohm(const Tables& tables, int code)
{
    const double middle = 0.5 * tables.setup.vs, span = 0.01;
    const LegGroups& down = tables.replica.pd;
    return 2 * span / (down.current(code, false, middle + span) - down.current(code, false, middle - span));
}

// the logic with only its calibration loop closed, so that it needs no link table: the replica
// and comparator behind cmp_out, dm and dp unread while the driver stays idle
struct CalibrationRig {
    Logic logic;
    ReplicaBench replica;
    long decisions = 0;

    CalibrationRig(const Tables& tables, uint64_t seed)
        : logic(32 * tables.ui_s), replica(tables, seed ^ 0x5a5a5a5aull)
    {
        logic.on_ck500 = [this] {
            Vtx_top& top = logic.top();
            if (!top.cmp_en)
                return;
            ReplicaInputs inputs;
            inputs.enable = top.rep_en;
            inputs.pulldown = top.rep_mode;
            inputs.pu_code = top.rep_pu;
            inputs.pd_code = top.rep_pd;
            inputs.pu_half = top.rep_pu_half;
            inputs.pd_half = top.rep_pd_half;
            inputs.swap = top.cmp_swap;
            top.cmp_out = replica.decide(inputs);
            ++decisions;
        };
        logic.hold_reset(4);
        logic.release_reset(0);
        logic.cycles(8);
    }
};

// a run from the command's write edge to the fall of train_busy, timed as the lane's runs are;
// watch, when given, is called after every cycle with the cycles since the write
TrainResult command_run(Logic& logic, uint32_t command, const std::function<void(long)>& watch = {},
                        long limit_cycles = train_limit_cycles)
{
    TrainResult result;
    logic.write(reg::ctrl, command);
    const long start = logic.ck500_edges();
    logic.cycles(2);
    while (logic.top().train_busy && logic.ck500_edges() - start < limit_cycles) {
        logic.cycle();
        if (watch)
            watch(logic.ck500_edges() - start);
    }
    result.ended = !logic.top().train_busy;
    result.cycles = logic.ck500_edges() - start;
    result.cycle_s = logic.cycle_s();
    result.status = logic.read(reg::status);
    result.end_reason = reg::end_reason(result.status);
    result.done = result.status & reg::done;
    result.cal_fail = result.status & reg::cal_fail;
    result.logic_cycles = logic.read(reg::train_cycles);
    uint32_t codes = logic.read(reg::codes);
    result.pu_code = codes & 255;
    result.pd_code = (codes >> 8) & 255;
    result.post_code = (codes >> 16) & 31;
    uint32_t trained = logic.read(reg::train_result);
    result.trained_code = trained & 31;
    result.level_mv = (trained >> 8) & 255;
    result.steps = (trained >> 16) & 63;
    result.windows = (trained >> 24) & 255;
    return result;
}

TrainResult calibrate(Logic& logic) { return command_run(logic, reg::cal | reg::idle); }

// post code, level and the figures of merit of a training run, sampled every 32 cycles: the post
// sum of the last refinement window, and the count of each preset once the logic has moved on
// from it (the next post code or the end of the preset state)
class Trace {
public:
    explicit Trace(Logic& logic) : logic(logic) {}

    void sample(int run, long cycles)
    {
        // the reads below advance the clock too, so the samples are taken by time, not by count
        if (run != last_run) {
            last_run = run;
            next = 0;
        }
        if (cycles < next)
            return;
        next = cycles + 32;

        const int presets_state = 3;
        int state = reg::state(logic.read(reg::status));
        int16_t post_sum = int16_t(logic.read(reg::sums) & 0xffff);
        Vtx_top& top = logic.top();
        int post = decode_post(top.post_seg);
        int preset = -1;
        if (state == presets_state && !in_presets) {
            in_presets = true;
            finished = 0;
        } else if (in_presets && (state != presets_state || post != last_post) && finished < 8) {
            preset = finished++;
        }
        if (state != presets_state)
            in_presets = false;
        last_post = post;
        double count = preset >= 0 ? double(logic.read(reg::fom0 + preset) & 0x1fff) : -1.0;
        rows.push_back({double(run), cycles * logic.cycle_s() * 1e6, double(state), double(post), double(top.fe_level),
                        double(post_sum), double(preset), count});
    }

    std::vector<std::vector<double>> rows;
    static const std::vector<std::string>& columns()
    {
        static const std::vector<std::string> names = {"run",      "time_us",  "state",  "post_code",
                                                       "level_mv", "post_sum", "preset", "fom"};
        return names;
    }

private:
    Logic& logic;
    int last_run = -1;
    long next = 0;
    bool in_presets = false;
    int finished = 0;
    int last_post = -1;
};

}  // namespace

int run_calibration(const Source& source, std::ostream& out)
{
    state_assumptions(out, source);
    CalibrationRig rig(source.tables, source.noise.seed);
    TrainResult result = calibrate(rig.logic);
    uint32_t pu = rig.logic.read(reg::cal_pu), pd = rig.logic.read(reg::cal_pd);
    out << "# calibration ended by " << (result.ended ? end_name(result.end_reason) : "the model's limit") << "\n";
    out << "# pullup_ohm and pulldown_ohm: dV/dI at vs/2 of the replica's PU1 and PD at the codes found\n";
    figure(out, "cal_us", result.time_us());
    figure(out, "cal_fail", result.cal_fail);
    figure(out, "end_cal", result.ended ? result.end_reason : -1);
    figure(out, "pu_code", result.pu_code);
    figure(out, "pd_code", result.pd_code);
    figure(out, "pu_pass_a", pu & 255);
    figure(out, "pu_pass_b", (pu >> 8) & 255);
    figure(out, "pd_pass_a", pd & 255);
    figure(out, "pd_pass_b", (pd >> 8) & 255);
    figure(out, "pullup_ohm", replica_pullup_ohm(source.tables, result.pu_code));
    figure(out, "pulldown_ohm", replica_pulldown_ohm(source.tables, result.pd_code));
    figure(out, "comparator_offset_mv", rig.replica.offset() * 1e3);
    figure(out, "comparator_resolution_mv", rig.replica.resolution() * 1e3);
    figure(out, "decisions", rig.decisions);
    return result.ended && result.end_reason == 1 ? 0 : 1;
}

int run_training(const Source& source, const std::string& channel, std::ostream& out, const std::string& trace_path,
                 int start_post_code, bool hold_phase, double phase_ui)
{
    if (start_post_code < 0 || start_post_code > max_post_code)
        throw Failure("start post code " + std::to_string(start_post_code) + " outside 0 to 23");
    state_assumptions(out, source);
    LaneOptions options = lane_options(source, channel);
    options.hold_phase = hold_phase;
    options.phase_ui = phase_ui;
    if (hold_phase)
        out << "# the slicer is held at " << phase_ui << " UI from the pulse's peak at every post code\n";
    Lane lane(source.tables, options);
    lane.start();
    if (start_post_code != 0) {
        out << "# the cold run locks at post code " << start_post_code << ", written to the codes register first\n";
        lane.logic.write(reg::codes, uint32_t(start_post_code) << 16);
    }
    TrainResult cold, warm;
    if (trace_path.empty()) {
        cold = cold_training(lane);
        warm = warm_training(lane);
    } else {
        // the warm run starts from idle with the stored codes, as warm_training runs it
        Trace trace(lane.logic);
        cold = command_run(lane.logic, reg::cold | reg::idle, [&](long cycles) { trace.sample(0, cycles); });
        lane.logic.write(reg::ctrl, reg::idle);
        lane.logic.cycles(500);
        warm = command_run(lane.logic, reg::warm | reg::idle, [&](long cycles) { trace.sample(1, cycles); });
        write_table(trace_path,
                    "training trace, " + channel + " channel, run 0 cold and 1 warm, every 32 ck500 cycles, " +
                        source.about,
                    Trace::columns(), trace.rows);
    }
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

namespace {

std::string number(double value)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.4g", value);
    return text;
}

void scale_cursors(EdgeCursors& cursors, double ratio)
{
    for (double& value : cursors.h)
        value *= ratio;
    for (double& value : cursors.dh)
        value *= ratio;
    for (double& value : cursors.recent)
        value *= ratio;
    for (double& value : cursors.recent_slope)
        value *= ratio;
    for (double& value : cursors.ahead)
        value *= ratio;
    for (double& value : cursors.dahead)
        value *= ratio;
}

int sweep_steps(const StatEye& eye) { return int(eye.tub.phase_ui.size()) - 1; }

}  // namespace

ChannelCursors channel_cursors(const Source& source, const std::string& channel, int post_code, double ratio)
{
    if (!(ratio > 0) || !std::isfinite(ratio))
        throw Failure("the swing ratio must be above zero");
    const Tables& tables = source.tables;
    auto steps = std::make_shared<FarEndSteps>(tables.steps, tables.channel(channel), tables.ui_s);
    auto edges = std::make_shared<EdgeTable>(tables.edges);
    ChannelCursors cursors;
    cursors.centre_time = best_phase(Pulse(tables.pulse(channel)), post_code).cursor_time;
    cursors.transmitter_jitter_s = tables.edges.random_jitter_s;
    cursors.jitter_source = "the residual of the edge table, " + tables.edges.path;
    cursors.at = [steps, edges, post_code, ratio](double time) {
        WindowCursors windows;
        for (int w = 0; w < 4; ++w) {
            windows[w] = edge_cursors(*steps, *edges, post_code, time, w);
            scale_cursors(windows[w], ratio);
        }
        return windows;
    };
    return cursors;
}

StatNoise stat_noise(const Source& source, const ChannelCursors& cursors)
{
    StatNoise noise;
    noise.sigma_v = source.noise.sigma_v;
    noise.slicer_jitter_s = source.noise.jitter_s;
    noise.transmitter_jitter_s = cursors.transmitter_jitter_s;
    return noise;
}

void report_stat_eye(std::ostream& out, const StatEye& eye, const StatNoise& noise, const ChannelCursors& cursors,
                     const std::string& suffix)
{
    const int steps = sweep_steps(eye);
    const std::string basis = "(128 states, cursors 5 to " + std::to_string(eye.cursors - 1) + " and " +
                              std::to_string(eye.later) + " later bits convolved on a 0.01 mV grid over +-" +
                              number(eye.isi_span_v * 1e3) + " mV, noise " + number(noise.sigma_v * 1e3) +
                              " mV rms, jitter " + number(noise.slicer_jitter_s * 1e12) + " and " +
                              number(noise.transmitter_jitter_s * 1e12) + " ps rms, floor 1e-40)";
    out << "# statistical eye at post code " << eye.best[0].code << ", at the best phase "
        << number((eye.best_time - eye.centre_time) / eye.ui_s) << " UI from the slicer's phase, swept in 1/" << steps
        << " UI steps. The 32 states of the last five bits in each of the 4 serialiser windows are enumerated, "
        << "each of the 128 equally likely, and cursors 5 to " << eye.cursors - 1 << " and the cursors of the "
        << eye.later << " later bits are convolved over random data on a 0.01 mV grid. Gaussian noise "
        << number(noise.sigma_v * 1e3) << " mV rms at the slicer. Gaussian jitter in quadrature: the slicer's "
        << number(noise.slicer_jitter_s * 1e12) << " ps rms and the transmitter's random jitter "
        << number(noise.transmitter_jitter_s * 1e12) << " ps rms, " << cursors.jitter_source << ", "
        << number(noise.jitter_s() * 1e12) << " ps rms in all\n";
    out << "# the jitter acts through the slope of each state's sample, an approximation that leaves out the slopes "
           "of the cursors convolved; the Vs ripple is left out\n";

    if (eye.log10_ber < stat_floor_log10)
        out << "# log10_ber" << suffix << " is floored: the estimate is " << number(eye.log10_ber) << "\n";
    out << "# log10_ber" << suffix << ": the mean over the states and the convolved cursors of Q(margin / sigma) at "
        << "the threshold 0, floored at -40 " << basis << "\n";
    figure(out, "log10_ber" + suffix, floored_log10(eye.log10_ber));

    for (int exponent : {12, 15}) {
        const std::string tag = "1e-" + std::to_string(exponent);
        const std::string height = "eye_height_1e" + std::to_string(exponent) + suffix + "_mv";
        const std::string width = "eye_width_1e" + std::to_string(exponent) + suffix + "_ui";
        out << "# " << height << ": the one rail's lower contour less the zero rail's upper contour, each where its "
            << "own rail's share beyond it is " << tag << " " << basis << "\n";
        figure(out, height, (exponent == 12 ? eye.height_1e12 : eye.height_1e15) * 1e3);
        out << "# " << width << ": the span of phase around the best over which the estimate stays below " << tag
            << ", interpolated in log10 between phases 1/" << steps << " UI apart " << basis << "\n";
        if (eye.tub.log10_ber.front() < -exponent || eye.tub.log10_ber.back() < -exponent)
            out << "# the estimate is still below " << tag << " at an end of the sweep, so the width ends there\n";
        figure(out, width, exponent == 12 ? eye.width_1e12_ui : eye.width_1e15_ui);
    }

    out << "# worst_eye" << suffix << "_mv: noise-free at the best phase, every cursor from 5 on and every later "
        << "bit's at its worst sign, and each rail in its worst state and window; lowest one "
        << number(eye.worst_one * 1e3) << " mV, highest zero " << number(eye.worst_zero * 1e3) << " mV\n";
    figure(out, "worst_eye" + suffix + "_mv", eye.worst_eye * 1e3);
}

int run_bathtub(const Source& source, const std::string& channel, int steps, std::ostream& out)
{
    describe_source(out, source);
    Lane lane(source.tables, lane_options(source, channel));
    lane.start();
    TrainResult cold = cold_training(lane);
    report_run(out, "cold_" + channel, cold);
    figure(out, "pu_code", cold.pu_code);
    figure(out, "pd_code", cold.pd_code);
    figure(out, "post_code", cold.post_code);

    Driver driver(source.tables);
    ChannelCursors cursors =
        channel_cursors(source, channel, cold.post_code, driver.swing_ratio(cold.pu_code, cold.pd_code));
    const StatNoise noise = stat_noise(source, cursors);
    StatEye eye = statistical_eye(cursors.at, cursors.centre_time, source.tables.ui_s, noise, steps);

    out << "# noise_mv is rms at the slicer; jitter_ps is the slicer's and the transmitter's random jitter in "
           "quadrature\n";
    figure(out, "noise_mv", noise.sigma_v * 1e3);
    figure(out, "jitter_ps", noise.jitter_s() * 1e12);
    figure(out, "slicer_jitter_ps", noise.slicer_jitter_s * 1e12);
    figure(out, "transmitter_jitter_ps", noise.transmitter_jitter_s * 1e12);

    out << "# bathtub on the " << channel << " channel at the trained codes: phase in UI from the slicer's phase, and "
        << "the log10 of the error rate that the statistical eye estimates there, floored at -40; not a measured "
           "rate\n";
    figure(out, "bathtub_steps", steps);
    bool floored = false;
    for (size_t k = 0; k < eye.tub.phase_ui.size(); ++k) {
        figure(out, "bathtub_phase_ui_" + std::to_string(k), eye.tub.phase_ui[k]);
        figure(out, "bathtub_log10_ber_" + std::to_string(k), floored_log10(eye.tub.log10_ber[k]));
        floored = floored || eye.tub.log10_ber[k] < stat_floor_log10;
    }
    if (floored)
        out << "# every bathtub_log10_ber under -40 is printed as -40\n";
    figure(out, "bathtub_lowest_phase_ui", (eye.best_time - eye.centre_time) / eye.ui_s);
    figure(out, "bathtub_width_1e12_ui", eye.width_1e12_ui);
    figure(out, "bathtub_width_1e15_ui", eye.width_1e15_ui);
    report_stat_eye(out, eye, noise, cursors, "");
    return cold.done ? 0 : 1;
}

int run_worst(const Source& source, const std::string& channel, int post_code, const std::string& path,
              std::ostream& out)
{
    state_assumptions(out, source);
    ChannelCursors cursors = channel_cursors(source, channel, post_code);
    const StatNoise noise = stat_noise(source, cursors);
    StatEye eye = statistical_eye(cursors.at, cursors.centre_time, source.tables.ui_s, noise);
    WorstSequence worst = worst_sequence(eye.best);

    std::ofstream file(path);
    for (uint8_t bit : worst.bits)
        file << char('0' + bit);
    file << "\n";
    file.close();
    if (!file)
        throw Failure(path + ": cannot write the worst-case sequence");

    const std::string phase = number((eye.best_time - eye.centre_time) / eye.ui_s);
    out << "# worst-case sequence, " << channel << " channel, post code " << post_code << ", at the tables' codes, "
        << "written to " << path << ": the one's history, the one and its later bits, then the zero's history, the "
        << "zero and its later bits, each history oldest first, every bit from n-5 back and every later bit at "
           "minus the sign of its cursor for the one and at its sign for the zero\n";
    out << "# the one is bit " << worst.one_index << " (window " << worst.one_window << ", state " << worst.one_state
        << ") and the zero bit " << worst.zero_index << " (window " << worst.zero_window << ", state "
        << worst.zero_state << "); the windows are the worst, counted from a word boundary at the first bit, and "
        << worst.one_pad << " and " << worst.zero_pad << " older bits of the same histories pad the start of each "
        << "half to put its target there\n";
    out << "# worst_bits: the sequence's length\n";
    figure(out, "worst_bits", double(worst.bits.size()));
    out << "# worst_cursors: J, the smallest index beyond which the sum of |h_j| is under 2 mV\n";
    figure(out, "worst_cursors", worst.cursors);
    out << "# worst_later_bits: P, the later bits after each target, beyond which the sum of their cursors is under "
           "2 mV\n";
    figure(out, "worst_later_bits", worst.later);
    const std::string basis = "noise-free, at the best phase of the statistical eye (" + phase +
                              " UI from the slicer's phase), from the threshold 0, the bits before and after the "
                              "sequence taken as zeros";
    out << "# worst_one_mv: the one's sample on the sequence, " << basis << "\n";
    figure(out, "worst_one_mv", worst.one * 1e3);
    out << "# worst_zero_mv: the zero's sample on the sequence, " << basis << "\n";
    figure(out, "worst_zero_mv", worst.zero * 1e3);
    auto later_sum = [&](int window) {
        double sum = 0;
        for (double value : eye.best[window].ahead)
            sum += std::abs(value);
        return sum;
    };
    out << "# the " << eye.later << " later bits' cursors act on each target through the sequence's own next bits; "
        << "at their worst signs they would lower the one by "
        << number((worst.one_later + later_sum(worst.one_window)) * 1e3) << " mV and raise the zero by "
        << number((later_sum(worst.zero_window) - worst.zero_later) * 1e3) << " mV more than they do\n";
    out << "# worst_eye_mv: worst_one_mv less worst_zero_mv, the model's worst-case eye on the sequence; every cursor "
        << "at its worst sign gives " << number(eye.worst_eye * 1e3) << " mV there\n";
    figure(out, "worst_eye_mv", (worst.one - worst.zero) * 1e3);
    return 0;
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

// bench/lib/tables.sh stops after calibration when the logic's SAR on the replica and comparator
// tables ends in cal_fail, because no driver, slice or link table can follow from it. Neither
// channel then trains, and each training's figures are the model's limit, as for any run that does
// not end done. A calibration that ends done here means that the link tables are missing.
int run_bench_failed_calibration(const Source& source, int wake_seeds, std::ostream& out)
{
    state_assumptions(out, source);
    CalibrationRig rig(source.tables, source.noise.seed);
    TrainResult result = calibrate(rig.logic);
    if (result.ended && result.end_reason == 1)
        throw Failure(source.tables.source + ": calibration ends done, but the driver and link tables are missing");
    out << "# calibration ended by " << (result.ended ? end_name(result.end_reason) : "the model's limit")
        << ", so the tables stop there and no channel trains\n";
    figure(out, "cal_fail", result.cal_fail);
    for (const std::string channel : {"short", "long"}) {
        report_run(out, "cold_" + channel, result);
        report_run(out, "warm_" + channel, result);
    }
    figure(out, "pu_code", result.pu_code);
    figure(out, "pd_code", result.pd_code);
    figure(out, "runs_not_done", 1);

    // every run of the seed sweep would end in cal_fail too
    SeedRuns none;
    none.runs = none.not_done = 2 * 2 * long(bench_seed_phases.size() + 1) * bench_seed_count;
    none.cold_worst_us = none.warm_worst_us = train_limit_cycles * 32 * source.tables.ui_s * 1e6;
    none.code_off_worst = max_post_code;
    out << "# seeds_*: no run of the seed sweep can train, so each counts as not done, at the model's limit and "
           "at the largest distance of a post code\n";
    report_seed_runs(out, "seeds_", none);
    if (wake_seeds > 0) {
        none.runs = none.not_done = 2 * long(wake_seeds);
        report_seed_runs(out, "wake_seeds_", none);
    }
    return 0;
}

int run_bench(const Source& source, long bits, int wake_seeds, std::ostream& out)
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
            out << "# PRBS-31 on the long channel at the trained codes: eye from noise-free samples of "
                << run.bits << " bits of PRBS-31 at the slicer's phase\n";
            figure(out, "bits_long", run.bits);
            figure(out, "eye_height_long_mv", run.eye.height * 1e3);
            figure(out, "eye_width_long_ui", run.eye.width_ui);
            figure(out, "vs_ripple_long_mv", run.ripple_v * 1e3);
            pass = pass && run.locked;

            Driver driver(source.tables);
            ChannelCursors cursors = channel_cursors(source, channel, run.post_code,
                                                     driver.swing_ratio(warm.pu_code, warm.pd_code));
            const StatNoise noise = stat_noise(source, cursors);
            report_stat_eye(out, statistical_eye(cursors.at, cursors.centre_time, source.tables.ui_s, noise), noise,
                            cursors, "_long");
        }
    }
    figure(out, "pu_code", pu);
    figure(out, "pd_code", pd);

    report_training_seeds(out, source);
    if (wake_seeds > 0) {
        int best = 0;
        SeedRuns runs = training_seeds(source, "short", 1, wake_seeds, false, 0, nullptr, &best);
        out << "# wake_seeds_*: cold training, idle and a warm run from the stored codes on the short channel, "
               "slicer at each code's best phase, noise seeds 1 to "
            << wake_seeds << "; a run that did not end done counts at the model's limit in the worst times, "
            << "and the code of the widest worst-case eye is " << best << "\n";
        report_seed_runs(out, "wake_seeds_", runs);
    }

    // a run that did not train or lock is judged by its figures, which are all printed
    figure(out, "runs_not_done", pass ? 0 : 1);
    return 0;
}

void SeedRuns::add(const TrainResult& run, bool warm, int best_code)
{
    ++runs;
    not_done += !run.done;
    double& worst = warm ? warm_worst_us : cold_worst_us;
    worst = std::max(worst, run.done ? run.time_us() : train_limit_cycles * run.cycle_s * 1e6);
    if (run.done)
        code_off_worst = std::max(code_off_worst, std::abs(run.trained_code - best_code));
}

void SeedRuns::add(const SeedRuns& other)
{
    runs += other.runs;
    not_done += other.not_done;
    cold_worst_us = std::max(cold_worst_us, other.cold_worst_us);
    warm_worst_us = std::max(warm_worst_us, other.warm_worst_us);
    code_off_worst = std::max(code_off_worst, other.code_off_worst);
}

SeedRuns training_seeds(const Source& source, const std::string& channel, uint64_t first_seed, int count,
                        bool hold_phase, double phase_ui, std::ostream* each, int* best_code)
{
    const Pulse pulse(source.tables.pulse(channel));
    const int best = hold_phase ? best_code_at(pulse, pulse.peak_time() + phase_ui * pulse.ui())
                                : sweep_post_codes(pulse).best_code;
    if (best_code)
        *best_code = best;

    SeedRuns result;
    for (int n = 0; n < count; ++n) {
        LaneOptions options = lane_options(source, channel);
        options.noise.seed = first_seed + uint64_t(n);
        options.hold_phase = hold_phase;
        options.phase_ui = phase_ui;
        Lane lane(source.tables, options);
        lane.start();
        TrainResult cold = cold_training(lane);
        TrainResult warm = warm_training(lane);
        result.add(cold, false, best);
        result.add(warm, true, best);

        if (each) {
            auto describe = [](const TrainResult& run) {
                return std::string(run.ended ? end_name(run.end_reason) : "the model's limit") + " after " +
                       number(run.time_us()) + " us at post code " + std::to_string(run.trained_code) + ", level " +
                       std::to_string(run.level_mv) + " mV, " + std::to_string(run.steps) + " steps";
            };
            *each << "# seed " << options.noise.seed << ", " << channel << ": cold ended by " << describe(cold)
                  << "; warm ended by " << describe(warm) << "\n";
        }
    }
    return result;
}

int run_seeds(const Source& source, const std::string& channel, int count, bool hold_phase, double phase_ui,
              std::ostream& out)
{
    state_assumptions(out, source);
    if (hold_phase)
        out << "# the slicer is held at " << number(phase_ui) << " UI from the pulse's peak at every post code\n";
    else
        out << "# the slicer samples at the best phase of the post code in use\n";
    int best = 0;
    SeedRuns runs = training_seeds(source, channel, source.noise.seed, count, hold_phase, phase_ui, &out, &best);
    out << "# a run that did not end done counts at the model's limit in the worst times; the code of the widest "
           "worst-case eye at the slicer's phase is "
        << best << "\n";
    report_seed_runs(out, "seed_", runs);
    return 0;
}

void report_training_seeds(std::ostream& out, const Source& source)
{
    out << "# seeds_*: cold training and then a warm run from idle on each channel, for noise seeds 1 to "
        << bench_seed_count << ", with the slicer at each code's best phase and held at -6/64 to +4/64 UI from the "
        << "pulse's peak in steps of 2/64; a run that did not end done counts at the model's limit in the worst "
        << "times, and seeds_code_off_worst is the largest distance of a done run's post code from the code of the "
        << "widest worst-case eye at the slicer's phase\n";
    SeedRuns all;
    for (const std::string channel : {"short", "long"})
        for (int setting = -1; setting < int(bench_seed_phases.size()); ++setting) {
            const bool held = setting >= 0;
            const double phase = held ? bench_seed_phases[size_t(setting)] : 0;
            int best = 0;
            SeedRuns runs = training_seeds(source, channel, 1, bench_seed_count, held, phase, nullptr, &best);
            out << "# " << channel << " channel, slicer "
                << (held ? "held at " + number(phase * 64) + "/64 UI" : std::string("at each code's best phase"))
                << ": " << runs.not_done << " of " << runs.runs << " runs not done, worst cold "
                << number(runs.cold_worst_us) << " us, worst warm " << number(runs.warm_worst_us)
                << " us, best code " << best << ", largest distance " << runs.code_off_worst << "\n";
            all.add(runs);
        }
    report_seed_runs(out, "seeds_", all);
}

}  // namespace model
