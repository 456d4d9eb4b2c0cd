#include "ideal.hpp"

#include "channel.hpp"
#include "edges.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>

namespace model {

namespace {

const double pi = 3.14159265358979323846;

// conductance of a whole 64-unit side in code LSB
double side_lsb(int code) { return double(units) * (units + code); }

std::vector<double> node_volts(double vs)
{
    std::vector<double> volts;
    const int steps = 90;
    for (int i = 0; i <= steps; ++i)
        volts.push_back(vs * i / steps);
    return volts;
}

// linear legs: pull-ups carry g (vs - voff - v), pull-downs g v
LegGroups linear_groups(const std::vector<double>& volts, double lsb, double scale, bool pullup, double vs,
                        double offset, bool half)
{
    LegGroups groups;
    groups.volts = volts;
    groups.has_half = half;
    std::vector<double> weights{double(units)};
    for (int bit = 0; bit < trim_bits; ++bit)
        weights.push_back(double(1 << bit));
    if (half)
        weights.push_back(0.5);
    for (double weight : weights) {
        std::vector<double> amps;
        for (double v : volts)
            amps.push_back(scale * weight * lsb * (pullup ? vs - offset - v : v));
        groups.amps.push_back(amps);
    }
    return groups;
}

// Differential pad step of the driver's average resistance per line into 100 ohm and the near-end
// pads: a straight edge through one pole, placed so that its 50% point is at time zero.
PadSteps ideal_steps(const IdealBlocks& blocks, double source_ohm)
{
    const double load_ohm = 50;
    const double near_cap = blocks.pad_cap * blocks.cscale + blocks.driver_cap;
    const double gain = load_ohm / (source_ohm + load_ohm);
    const double tau = near_cap * source_ohm * load_ohm / (source_ohm + load_ohm);
    const double swing = 2 * (blocks.vs - blocks.pullup_offset) * gain;
    const double edge = blocks.edge;
    if (!(edge > 0))
        throw Failure("ideal blocks: the data edge must be longer than zero");

    auto ramp = [&](double u) {
        if (u <= 0)
            return 0.0;
        return tau > 0 ? u - tau * (1 - std::exp(-u / tau)) : u;
    };
    auto level = [&](double t) { return swing * (ramp(t) - ramp(t - edge)) / edge; };

    // 50% point of the edge started at time zero
    double low = 0, high = edge + 40 * tau;
    for (int i = 0; i < 100; ++i) {
        double mid = 0.5 * (low + high);
        (level(mid) < 0.5 * swing ? low : high) = mid;
    }
    const double begin = -0.5 * (low + high);

    PadSteps steps;
    steps.path = "ideal pad steps";
    steps.step = blocks.step;
    const double lead = std::max(30e-12, -begin + 1e-12);
    steps.start = -blocks.step * std::ceil(lead / blocks.step);
    const double stop = std::max(4 * blocks.ui_s, edge + 40 * tau) + 10e-12;
    const long count = long(std::ceil((stop - steps.start) / blocks.step)) + 1;
    for (long i = 0; i < count; ++i) {
        double v = level(steps.start + double(i) * blocks.step - begin);
        steps.rising.push_back(v);
        steps.falling.push_back(-v);
    }
    steps.rising.back() = swing;
    steps.falling.back() = -swing;
    return steps;
}

// one line of the pair: 50 ohm source, the near-end pad and the driver's own capacitance, channel,
// far pads, half the termination; per volt of pad step into a matched load. As in the channel
// run of the tables, a current of s C V/2 into the near end gives its capacitance the charge of
// the launched wave, so the pads follow the source's half and only a returning wave meets the
// capacitance: V_far / V_source = (2 + s C R) / 2 of the uncharged path, twice for the pad step.
ChannelStep ideal_channel(const IdealBlocks& blocks, const std::string& route_name)
{
    const channel::Route& route = channel::find_route(route_name);
    const channel::Line line = channel::fit_line(route);
    const double far_cap = blocks.pad_cap * blocks.cscale;
    const double near_cap = blocks.pad_cap * blocks.cscale + blocks.driver_cap;
    const double load_ohm = 50;
    auto transfer = [&](double f) {
        channel::Complex s(0, 2 * pi * f);
        channel::Abcd path = channel::series(load_ohm) * channel::shunt(s * near_cap) *
                             channel::ideal_line(channel::reference_ohm, line.tline_delay_s, f) *
                             channel::ladder_abcd(line, f) * channel::shunt(s * far_cap);
        return (1.0 + s * near_cap * load_ohm / 2.0) / (path.a + path.b / load_ohm);
    };

    // the source is a pulse half the FFT's period long, whose response before its falling edge is
    // the step response as long as the tail settles within that half period
    const double fine = 0.5e-12;
    const int points = 1 << 15;
    channel::Pulse pulse;
    pulse.start_s = 0;
    pulse.edge_s = 1e-12;
    pulse.width_s = 0.5 * points * fine;
    pulse.amplitude_v = 2;
    const std::vector<double> wave = channel::pulse_response(transfer, pulse, fine, points);

    ChannelStep step;
    step.path = "ideal " + route_name + " channel";
    step.start = 0;
    step.step = 1e-12;
    const double stop = std::max(route_name == "long" ? 5.2e-9 : 2.7e-9, channel::pulse_stop_s(route));
    for (size_t i = 0; 2 * i < wave.size() && double(i) * step.step <= stop + 1e-15; ++i)
        step.volts.push_back(wave[2 * i]);
    return step;
}

}  // namespace

double unit_lsb(double untrimmed_ohm)
{
    if (!(untrimmed_ohm > 0))
        throw Failure("untrimmed impedance must be positive");
    return lsb_siemens * 50 / untrimmed_ohm;
}

int nearest_code(double untrimmed_ohm, double target_ohm)
{
    double lsb = 1 / (target_ohm * units * unit_lsb(untrimmed_ohm));
    return std::clamp(int(std::lround(lsb - units)), 0, 255);
}

Tables ideal_tables(const IdealBlocks& blocks)
{
    if (!(blocks.vs > 0 && blocks.vs < blocks.vdd))
        throw Failure("ideal blocks: supplies must satisfy 0 < vs < vdd");
    if (!(blocks.r_ext > 0) || !(blocks.cscale > 0) || !(blocks.comparator_resolution > 0))
        throw Failure("ideal blocks: external resistor, cscale and comparator resolution must be positive");

    Tables tables;
    tables.source = "ideal blocks";
    tables.corner = blocks.corner;
    tables.temp_c = blocks.temp_c;
    tables.ui_s = blocks.ui_s;
    Setup& setup = tables.setup;
    setup.vdd = blocks.vdd;
    setup.vs = blocks.vs;
    setup.cscale = blocks.cscale;
    setup.rscale = 1;
    setup.pu_code = blocks.pu_code >= 0 ? blocks.pu_code : nearest_code(blocks.untrimmed_pullup_ohm);
    setup.pd_code = blocks.pd_code >= 0 ? blocks.pd_code : nearest_code(blocks.untrimmed_pulldown_ohm);
    if (setup.pu_code > 255 || setup.pd_code > 255)
        throw Failure("ideal blocks: codes run from 0 to 255");

    const double pu_lsb = unit_lsb(blocks.untrimmed_pullup_ohm);
    const double pd_lsb = unit_lsb(blocks.untrimmed_pulldown_ohm);
    const double offset = blocks.pullup_offset;
    const auto volts = node_volts(blocks.vs);

    // driver legs per unit
    tables.pullup = linear_groups(volts, pu_lsb, 1, true, blocks.vs, offset, false);
    tables.pulldown = linear_groups(volts, pd_lsb, 1, false, blocks.vs, offset, false);
    tables.cap.pullup_on = blocks.driver_cap;
    tables.cap.pulldown_on = blocks.driver_cap;

    // pad steps at the setup codes with every edge at its place, and the channels
    const double pu_ohm = 1 / (pu_lsb * side_lsb(setup.pu_code));
    const double pd_ohm = 1 / (pd_lsb * side_lsb(setup.pd_code));
    tables.steps = ideal_steps(blocks, 0.5 * (pu_ohm + pd_ohm));
    tables.edges.path = "ideal edges";
    for (auto& window : tables.edges.count)
        for (auto& direction : window)
            direction.fill(1);
    tables.edges.fit_edges = 16;
    tables.edges.check_edges = 16;
    tables.channel_short = ideal_channel(blocks, "short");
    tables.channel_long = ideal_channel(blocks, "long");
    form_pulses(tables);

    // Vs current: resistive paths of each state plus the charge of the near-end pads
    const double pu_siemens = 1 / pu_ohm, pd_siemens = 1 / pd_ohm, load_siemens = 1 / 100.0;
    const double drive = blocks.vs - offset;
    const double near_cap = blocks.pad_cap * blocks.cscale + blocks.driver_cap;
    struct State {
        double vp, vn, amps;
    };
    auto state = [&](int post, int bit, int previous) {
        double up_p = double((units - post) * bit + post * (1 - previous)) / units;
        double up_n = double((units - post) * (1 - bit) + post * previous) / units;
        double gu_p = up_p * pu_siemens, gd_p = (1 - up_p) * pd_siemens;
        double gu_n = up_n * pu_siemens, gd_n = (1 - up_n) * pd_siemens;
        double a = gu_p + gd_p + load_siemens, b = -load_siemens, d = gu_n + gd_n + load_siemens;
        double det = a * d - b * b;
        double vp = (gu_p * drive * d - b * gu_n * drive) / det;
        double vn = (a * gu_n * drive - b * gu_p * drive) / det;
        return State{vp, vn, gu_p * (drive - vp) + gu_n * (drive - vn)};
    };
    for (int post = 0; post <= max_post_code; ++post)
        for (int pattern = 0; pattern < 8; ++pattern) {
            int oldest = (pattern >> 2) & 1, previous = (pattern >> 1) & 1, bit = pattern & 1;
            State before = state(post, previous, oldest), now = state(post, bit, previous);
            double charge = near_cap * (std::max(0.0, now.vp - before.vp) + std::max(0.0, now.vn - before.vn));
            tables.vs_current.amps[post][pattern] = now.amps + charge / blocks.ui_s;
        }

    // replica, 64 units, tracking the driver
    tables.replica.pu1 = linear_groups(volts, units * pu_lsb, 1, true, blocks.vs, offset, true);
    tables.replica.pu2 = linear_groups(volts, units * pu_lsb, 1, true, blocks.vs, offset, false);
    tables.replica.pd = linear_groups(volts, units * pd_lsb, 1, false, blocks.vs, offset, true);
    tables.replica.tap = blocks.tap_ratio * blocks.vs;
    tables.replica.r_ext = blocks.r_ext;

    // comparator: offset on the plus input, decisions ramp over +-resolution
    const double reach = std::max(0.05, std::abs(blocks.comparator_offset) + 0.03);
    const double grid = 0.1e-3;
    const int count = int(std::ceil(reach / grid));
    auto ramp = [&](double x) { return std::clamp(0.5 + 0.5 * x / blocks.comparator_resolution, 0.0, 1.0); };
    for (int i = -count; i <= count; ++i) {
        double x = i * grid;
        tables.comparator.volts.push_back(x);
        tables.comparator.direct.push_back(ramp(x + blocks.comparator_offset));
        tables.comparator.swapped.push_back(ramp(blocks.comparator_offset - x));
    }
    return tables;
}

std::string describe(const IdealBlocks& blocks)
{
    char text[512];
    std::snprintf(text, sizeof text,
                  "ideal blocks: vs %.4g V, pull-up offset %.4g mV, untrimmed %.4g/%.4g ohm, pads %.4g fF, "
                  "driver %.4g fF, edge %.4g ps, external resistor %.4g ohm, comparator offset %.4g mV, "
                  "resolution %.4g mV, rate %.4g Gb/s",
                  blocks.vs, blocks.pullup_offset * 1e3, blocks.untrimmed_pullup_ohm, blocks.untrimmed_pulldown_ohm,
                  blocks.pad_cap * blocks.cscale * 1e15, blocks.driver_cap * 1e15, blocks.edge * 1e12, blocks.r_ext,
                  blocks.comparator_offset * 1e3, blocks.comparator_resolution * 1e3, 1e-9 / blocks.ui_s);
    return text;
}

}  // namespace model
