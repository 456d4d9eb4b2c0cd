#include "lane_eye.hpp"
#include "runs.hpp"

#include <fstream>
#include <iostream>

namespace model {

namespace {

const char* usage =
    "usage: tx_model tables --out FOLDER [ideal options]\n"
    "       tx_model cal (--tables FOLDER | --ideal) [options]\n"
    "       tx_model train --channel short|long [--trace FILE] [--start-post-code N] [--slicer-phase-ui P]\n"
    "                      (--tables FOLDER | --ideal) [options]\n"
    "       tx_model prbs --channel short|long [--bits N] [--poly 7|31] (--tables FOLDER | --ideal) [options]\n"
    "       tx_model bathtub --channel short|long [--steps N] (--tables FOLDER | --ideal) [options]\n"
    "       tx_model sweep --channel short|long (--tables FOLDER | --ideal) [options]\n"
    "       tx_model seeds [--channel short|long [--count N] [--slicer-phase-ui P]] (--tables FOLDER | --ideal)\n"
    "                      [options]\n"
    "       tx_model bench [--bits N] [--wake-seeds N] (--tables FOLDER | --ideal) [options]\n"
    "       tx_model worst --channel short|long --post-code N --out FILE (--tables FOLDER | --ideal) [options]\n"
    "       tx_model lane --channel short|long --bits FILE --lead-in N --compare N --pu-code N --pd-code N\n"
    "                     --post-code N [--samples FILE] (--tables FOLDER | --ideal) [options]\n"
    "       tx_model logic\n"
    "ideal options: --vs V --pullup-offset-mv MV --untrimmed-pu-ohm R --untrimmed-pd-ohm R --r-ext-ohm R\n"
    "               --cmp-offset-mv MV --cmp-resolution-mv MV --driver-cap-ff C --cscale S --edge-ps T\n"
    "options: --noise-mv MV (1) --jitter-ps PS (0.625) --seed N (1) --rate-gbps R (16)\n";

std::set<std::string> with(std::set<std::string> names, std::initializer_list<const char*> more)
{
    for (const char* name : more)
        names.insert(name);
    return names;
}

std::string channel_of(const Arguments& arguments)
{
    std::string channel = arguments.text("channel", "");
    if (channel != "short" && channel != "long")
        throw Failure("--channel must be short or long");
    return channel;
}

int poly_of(const Arguments& arguments)
{
    long poly = arguments.whole("poly", 31);
    if (poly != 7 && poly != 31)
        throw Failure("--poly must be 7 or 31");
    return int(poly);
}

}  // namespace

int tx_model(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    if (args.empty()) {
        err << usage;
        return 2;
    }
    const std::string command = args[0];
    const std::vector<std::string> rest(args.begin() + 1, args.end());
    try {
        if (command == "tables") {
            Arguments arguments(rest, with(source_options(), {"out"}));
            if (!arguments.has("out") || arguments.has("tables"))
                throw Failure("tables writes the ideal blocks' tables and needs --out FOLDER");
            IdealBlocks blocks = ideal_blocks(arguments);
            write_tables(ideal_tables(blocks), arguments.text("out", ""),
                         "written by tx_model tables from the " + describe(blocks));
            out << "tables written to " << arguments.text("out", "") << "\n";
            return 0;
        }
        if (command == "logic") {
            if (!rest.empty())
                throw Failure("logic takes no options");
            return logic_bench(out);
        }

        Arguments arguments(rest, with(source_options(), {"channel", "bits", "poly", "trace", "lead-in", "compare",
                                                          "pu-code", "pd-code", "post-code", "samples", "steps",
                                                          "start-post-code", "out", "count", "slicer-phase-ui",
                                                          "wake-seeds"}));
        for (const char* name : {"trace", "start-post-code"})
            if (arguments.has(name) && command != "train")
                throw Failure(std::string("--") + name + " belongs to train");
        if (arguments.has("slicer-phase-ui") && command != "train" && command != "seeds")
            throw Failure("--slicer-phase-ui belongs to train and seeds");
        if (arguments.has("count") && command != "seeds")
            throw Failure("--count belongs to seeds");
        if (arguments.has("wake-seeds") && command != "bench")
            throw Failure("--wake-seeds belongs to bench");
        if (arguments.has("steps") && command != "bathtub")
            throw Failure("--steps belongs to bathtub");
        for (const char* name : {"lead-in", "compare", "pu-code", "pd-code", "samples"})
            if (arguments.has(name) && command != "lane")
                throw Failure(std::string("--") + name + " belongs to lane");
        if (arguments.has("post-code") && command != "lane" && command != "worst")
            throw Failure("--post-code belongs to lane and worst");
        if (arguments.has("out") && command != "worst")
            throw Failure("--out belongs to tables and worst");
        for (const char* name : {"bits", "poly"})
            if (arguments.has(name) && (command == "bathtub" || command == "worst"))
                throw Failure(std::string("--") + name + " belongs to prbs and bench, not " + command);
        // a bench folder without the slice's steps holds calibration alone (bench/lib/tables.sh)
        const bool calibration_only =
            command == "cal" ||
            (command == "bench" && arguments.has("tables") &&
             !std::ifstream(arguments.text("tables", "") + "/steps.txt") &&
             std::ifstream(arguments.text("tables", "") + "/calibration_only.txt"));
        Source source = load_source(arguments, calibration_only);
        if (command == "cal")
            return run_calibration(source, out);
        if (command == "train") {
            long start = arguments.whole("start-post-code", 0);
            if (start < 0 || start > max_post_code)
                throw Failure("--start-post-code must lie between 0 and 23");
            return run_training(source, channel_of(arguments), out, arguments.text("trace", ""), int(start),
                                arguments.has("slicer-phase-ui"), arguments.number("slicer-phase-ui", 0));
        }
        if (command == "seeds" && !arguments.has("channel")) {
            if (arguments.has("count") || arguments.has("slicer-phase-ui"))
                throw Failure("--count and --slicer-phase-ui need --channel; without it seeds runs the model bench's sweep");
            state_assumptions(out, source);
            report_training_seeds(out, source);
            return 0;
        }
        if (command == "seeds") {
            long count = arguments.whole("count", bench_seed_count);
            if (count < 1 || count > 10000)
                throw Failure("--count must lie between 1 and 10000");
            return run_seeds(source, channel_of(arguments), int(count), arguments.has("slicer-phase-ui"),
                             arguments.number("slicer-phase-ui", 0), out);
        }
        if (command == "sweep")
            return run_sweep(source, channel_of(arguments), out);
        if (command == "lane") {
            LaneEyeSetup setup;
            setup.channel = channel_of(arguments);
            for (const char* name : {"bits", "lead-in", "compare", "pu-code", "pd-code", "post-code"})
                if (!arguments.has(name))
                    throw Failure(std::string("lane needs --") + name);
            setup.lead_in = arguments.whole("lead-in", 0);
            setup.compare = arguments.whole("compare", 0);
            auto code = [&](const char* name, long top) {
                long value = arguments.whole(name, 0);
                if (value < 0 || value > top)
                    throw Failure(std::string("--") + name + " must lie between 0 and " + std::to_string(top));
                return int(value);
            };
            setup.pu_code = code("pu-code", 255);
            setup.pd_code = code("pd-code", 255);
            setup.post_code = code("post-code", max_post_code);
            return run_lane_eye(source, arguments.text("bits", ""), setup, out, arguments.text("samples", ""));
        }
        if (command == "worst") {
            if (!arguments.has("post-code") || !arguments.has("out"))
                throw Failure("worst needs --post-code N and --out FILE");
            long code = arguments.whole("post-code", 0);
            if (code < 0 || code > max_post_code)
                throw Failure("--post-code must lie between 0 and 23");
            return run_worst(source, channel_of(arguments), int(code), arguments.text("out", ""), out);
        }
        if (command == "bathtub") {
            long steps = arguments.whole("steps", stat_phases_per_ui);
            if (steps < 4 || steps > 1000 || steps % 2 != 0)
                throw Failure("--steps must be an even number from 4 to 1000");
            return run_bathtub(source, channel_of(arguments), int(steps), out);
        }
        long bits = arguments.whole("bits", 1000000);
        if (bits < 10000 || bits > 100000000)
            throw Failure("--bits must lie between 1e4 and 1e8");
        if (command == "prbs")
            return run_prbs(source, channel_of(arguments), bits, poly_of(arguments), out);
        if (command == "bench") {
            long wake_seeds = arguments.whole("wake-seeds", 0);
            if (wake_seeds < 0 || wake_seeds > 10000)
                throw Failure("--wake-seeds must lie between 0 and 10000");
            return source.calibration_only ? run_bench_failed_calibration(source, int(wake_seeds), out)
                                           : run_bench(source, bits, int(wake_seeds), out);
        }
        err << "tx_model: unknown command '" << command << "'\n" << usage;
        return 2;
    } catch (const std::exception& problem) {
        err << "tx_model: " << problem.what() << "\n";
        return 1;
    }
}

}  // namespace model
