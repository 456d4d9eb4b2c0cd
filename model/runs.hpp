#pragma once

#include "ideal.hpp"
#include "lane.hpp"
#include "stateye.hpp"

#include <array>
#include <iosfwd>
#include <map>
#include <set>

namespace model {

// --name value options
class Arguments {
public:
    Arguments(const std::vector<std::string>& args, const std::set<std::string>& known);
    bool has(const std::string& name) const { return values.count(name) > 0; }
    std::string text(const std::string& name, const std::string& fallback) const;
    double number(const std::string& name, double fallback) const;
    long whole(const std::string& name, long fallback) const;

private:
    std::map<std::string, std::string> values;
};

// where the tables come from, and the noise that every report states
struct Source {
    Tables tables;
    std::string about;
    Noise noise;
    bool calibration_only = false;
};

const std::set<std::string>& source_options();
// calibration_only reads the replica and comparator tables alone, which is all that CAL needs
Source load_source(const Arguments& arguments, bool calibration_only = false);
IdealBlocks ideal_blocks(const Arguments& arguments);

void figure(std::ostream& out, const std::string& name, double value);
void describe_source(std::ostream& out, const Source& source);
void state_assumptions(std::ostream& out, const Source& source);

double pullup_ohm(const Tables& tables, int code);
double pulldown_ohm(const Tables& tables, int code);

int run_calibration(const Source& source, std::ostream& out);
// trace_path, when given, receives the post code and figures of merit of both runs against time;
// start_post_code is written to the codes register before the cold run, which holds it until the
// presets begin
int run_training(const Source& source, const std::string& channel, std::ostream& out,
                 const std::string& trace_path = "", int start_post_code = 0, bool hold_phase = false,
                 double phase_ui = 0);
int run_prbs(const Source& source, const std::string& channel, long bits, int poly, std::ostream& out);

// the cursors of a channel at a post code, the far-end swing scaled by `ratio`, around the phase
// that the lane's slicer takes
struct ChannelCursors {
    CursorsAt at;
    double centre_time = 0;
    double transmitter_jitter_s = 0;
    std::string jitter_source;
};

ChannelCursors channel_cursors(const Source& source, const std::string& channel, int post_code, double ratio = 1);
StatNoise stat_noise(const Source& source, const ChannelCursors& cursors);
// the statistical eye's figures, each after a comment that states its assumptions; suffix ends
// every name (for example "_long")
void report_stat_eye(std::ostream& out, const StatEye& eye, const StatNoise& noise, const ChannelCursors& cursors,
                     const std::string& suffix);

// cold training, and the statistical eye at the trained codes across one UI of sampling phase
int run_bathtub(const Source& source, const std::string& channel, int steps, std::ostream& out);
// the worst-case sequence of a channel at a post code, written to path as the lane's bits
int run_worst(const Source& source, const std::string& channel, int post_code, const std::string& path,
              std::ostream& out);
int run_sweep(const Source& source, const std::string& channel, std::ostream& out);
// wake_seeds > 0 adds the wake sweep: cold training, idle and a warm run on the short channel at
// each code's best phase, for noise seeds 1 to wake_seeds (figures wake_seeds_*)
int run_bench(const Source& source, long bits, int wake_seeds, std::ostream& out);

// cold and warm runs of a seed sweep, each run that did not end done counted at the model's limit
struct SeedRuns {
    long runs = 0;
    long not_done = 0;
    double cold_worst_us = 0, warm_worst_us = 0;
    int code_off_worst = 0;  // largest distance of a done run's post code from the best

    void add(const TrainResult& run, bool warm, int best_code);
    void add(const SeedRuns& other);
};

// cold training and then a warm run from idle, once for each of `count` noise seeds from
// first_seed; the slicer at each code's best phase, or held at phase_ui from the pulse's peak.
// best_code, when given, receives the code of the widest worst-case eye at the slicer's phase.
SeedRuns training_seeds(const Source& source, const std::string& channel, uint64_t first_seed, int count,
                        bool hold_phase, double phase_ui, std::ostream* each = nullptr, int* best_code = nullptr);
int run_seeds(const Source& source, const std::string& channel, int count, bool hold_phase, double phase_ui,
              std::ostream& out);

// the model bench's sweep: seeds 1 to 48 on each channel, at each code's best phase and held at
// each phase below (UI from the pulse's peak)
constexpr int bench_seed_count = 48;
constexpr std::array<double, 6> bench_seed_phases = {-6 / 64.0, -4 / 64.0, -2 / 64.0, 0, 2 / 64.0, 4 / 64.0};
void report_training_seeds(std::ostream& out, const Source& source);

// the model bench on a corner whose tables stop after calibration, which must end in cal_fail
int run_bench_failed_calibration(const Source& source, int wake_seeds, std::ostream& out);

int logic_bench(std::ostream& out);

int tx_model(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}  // namespace model
