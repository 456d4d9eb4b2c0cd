#include "runs.hpp"

#include "Vtx_top.h"

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <functional>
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
                 int start_post_code)
{
    if (start_post_code < 0 || start_post_code > max_post_code)
        throw Failure("start post code " + std::to_string(start_post_code) + " outside 0 to 23");
    state_assumptions(out, source);
    Lane lane(source.tables, lane_options(source, channel));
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

int run_bathtub(const Source& source, const std::string& channel, long bits, int poly, int steps, std::ostream& out)
{
    describe_source(out, source);
    out << "# noise_mv and jitter_ps are rms at the slicer\n";
    figure(out, "noise_mv", source.noise.sigma_v * 1e3);
    figure(out, "jitter_ps", source.noise.jitter_s * 1e12);

    Lane lane(source.tables, lane_options(source, channel));
    lane.start();
    TrainResult cold = cold_training(lane);
    report_run(out, "cold_" + channel, cold);
    figure(out, "pu_code", cold.pu_code);
    figure(out, "pd_code", cold.pd_code);
    PrbsRun run = prbs_run(lane, bits, poly);
    Bathtub tub = bathtub(lane.link.pulse(), lane.link.cursor_time(run.post_code), lane.link.sent_symbols,
                          lane.link.sent_bits, run_lead_in, source.noise, steps);

    out << "# PRBS-" << poly << ", " << channel << " channel, at the trained codes; eye from noise-free samples at "
        << "the slicer's phase\n";
    figure(out, "bits", run.bits);
    figure(out, "post_code", run.post_code);
    figure(out, "eye_height_mv", run.eye.height * 1e3);
    figure(out, "eye_width_ui", run.eye.width_ui);
    figure(out, "vs_ripple_mv", run.ripple_v * 1e3);
    figure(out, "checker_errors", run.checker_errors);
    figure(out, "checker_locked", run.locked);

    out << "# bathtub: phase in UI from the slicer's phase, and the log10 of the error rate that the model "
           "estimates there from the noise-free samples at the stated noise and jitter; not a measured rate\n";
    figure(out, "bathtub_steps", steps);
    size_t lowest = 0;
    for (size_t k = 0; k < tub.phase_ui.size(); ++k) {
        figure(out, "bathtub_phase_ui_" + std::to_string(k), tub.phase_ui[k]);
        figure(out, "bathtub_log10_ber_" + std::to_string(k), tub.log10_ber[k]);
        if (tub.log10_ber[k] < tub.log10_ber[lowest])
            lowest = k;
    }
    figure(out, "log10_ber", tub.log10_ber[steps / 2]);
    figure(out, "bathtub_lowest_log10_ber", tub.log10_ber[lowest]);
    figure(out, "bathtub_lowest_phase_ui", tub.phase_ui[lowest]);
    if (tub.log10_ber.front() < -12 || tub.log10_ber.back() < -12)
        out << "# the estimate is still below 1e-12 at an end of the sweep, so the width ends there\n";
    figure(out, "bathtub_width_1e12_ui", bathtub_width_ui(tub, -12));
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

    // a run that did not train or lock is judged by its figures, which are all printed
    figure(out, "runs_not_done", pass ? 0 : 1);
    return 0;
}

}  // namespace model
