#include "channel.hpp"

#include <fftw3.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace channel {

namespace {

constexpr double pi = 3.14159265358979323846;
const Complex j(0, 1);

// skin and dielectric branch corners
const std::vector<double> corner_hz = {0.3e9, 2e9, 13e9, 80e9};
constexpr double fit_low_hz = 0.5e9;
constexpr double fit_high_hz = 30e9;
constexpr int fit_points = 200;

std::string format(const char* pattern, double value) {
    char text[64];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

std::string number(double value) { return format("%.6g", value); }

std::vector<double> solve(std::vector<std::vector<double>> matrix, std::vector<double> rhs) {
    const size_t n = rhs.size();
    for (size_t col = 0; col < n; ++col) {
        size_t pivot = col;
        for (size_t row = col + 1; row < n; ++row)
            if (std::abs(matrix[row][col]) > std::abs(matrix[pivot][col])) pivot = row;
        if (matrix[pivot][col] == 0) throw std::runtime_error("singular fit");
        std::swap(matrix[col], matrix[pivot]);
        std::swap(rhs[col], rhs[pivot]);
        for (size_t row = col + 1; row < n; ++row) {
            double factor = matrix[row][col] / matrix[col][col];
            for (size_t k = col; k < n; ++k) matrix[row][k] -= factor * matrix[col][k];
            rhs[row] -= factor * rhs[col];
        }
    }
    std::vector<double> x(n);
    for (size_t row = n; row-- > 0;) {
        double sum = rhs[row];
        for (size_t k = row + 1; k < n; ++k) sum -= matrix[row][k] * x[k];
        x[row] = sum / matrix[row][row];
    }
    return x;
}

// least squares by the normal equations
std::vector<double> least_squares(const std::vector<std::vector<double>>& basis,
                                  const std::vector<double>& target) {
    const size_t n = basis.front().size();
    std::vector<std::vector<double>> normal(n, std::vector<double>(n, 0));
    std::vector<double> rhs(n, 0);
    for (size_t row = 0; row < basis.size(); ++row)
        for (size_t a = 0; a < n; ++a) {
            rhs[a] += basis[row][a] * target[row];
            for (size_t b = 0; b < n; ++b) normal[a][b] += basis[row][a] * basis[row][b];
        }
    std::vector<double> x = solve(normal, rhs);
    for (double weight : x)
        if (!(weight > 0)) throw std::runtime_error("branch fit gave a weight that is not positive");
    return x;
}

std::vector<double> fit_frequencies() {
    std::vector<double> f(fit_points);
    for (int i = 0; i < fit_points; ++i)
        f[i] = fit_low_hz * std::pow(fit_high_hz / fit_low_hz, double(i) / (fit_points - 1));
    return f;
}

double corner_time(double frequency_hz) { return 1 / (2 * pi * frequency_hz); }

// R||L weights fitted to sqrt(j w / w8) in relative error
std::vector<double> skin_weights() {
    const double w8 = 2 * pi * nyquist_hz;
    std::vector<std::vector<double>> basis;
    std::vector<double> target;
    for (double f : fit_frequencies()) {
        Complex s = j * 2.0 * pi * f;
        Complex ideal = std::sqrt(s / w8);
        std::vector<double> re, im;
        for (double corner : corner_hz) {
            double tau = corner_time(corner);
            Complex term = s * tau / (1.0 + s * tau) / std::abs(ideal);
            re.push_back(term.real());
            im.push_back(term.imag());
        }
        basis.push_back(re);
        target.push_back((ideal / std::abs(ideal)).real());
        basis.push_back(im);
        target.push_back((ideal / std::abs(ideal)).imag());
    }
    return least_squares(basis, target);
}

// series R-C weights fitted to a conductance of w / w8
std::vector<double> dielectric_weights() {
    const double w8 = 2 * pi * nyquist_hz;
    std::vector<std::vector<double>> basis;
    std::vector<double> target;
    for (double f : fit_frequencies()) {
        double x = 2 * pi * f / w8;
        std::vector<double> row;
        for (double corner : corner_hz) {
            double tau = w8 * corner_time(corner);
            row.push_back(x * tau / (1 + x * x * tau * tau));
        }
        basis.push_back(row);
        target.push_back(1);
    }
    return least_squares(basis, target);
}

Line build_line(const Route& route, double neper) {
    const double w8 = 2 * pi * nyquist_hz;
    const int n = route.sections;
    const double r8 = 2 * reference_ohm * neper * route.conductor_share / n;
    const double g8 = 2 * neper * (1 - route.conductor_share) / (reference_ohm * n);

    std::vector<double> skin = skin_weights(), dielectric = dielectric_weights();
    Line line;
    line.sections = n;

    // skin branches scaled to r8 at 8 GHz
    Complex skin_shape = 0;
    for (size_t k = 0; k < skin.size(); ++k) {
        double tau = corner_time(corner_hz[k]);
        skin_shape += skin[k] * j * w8 * tau / (1.0 + j * w8 * tau);
    }
    for (size_t k = 0; k < skin.size(); ++k) {
        double r = round_to_deck(skin[k] * r8 / skin_shape.real());
        line.series.skin_r.push_back(r);
        line.series.skin_l.push_back(round_to_deck(r * corner_time(corner_hz[k])));
    }

    // dielectric branches scaled to g8 at 8 GHz
    Complex loss_shape = 0;
    for (size_t k = 0; k < dielectric.size(); ++k) {
        double tau = w8 * corner_time(corner_hz[k]);
        loss_shape += dielectric[k] * j / (1.0 + j * tau);
    }
    for (size_t k = 0; k < dielectric.size(); ++k) {
        double c = round_to_deck(dielectric[k] * g8 / loss_shape.real() / w8);
        line.shunt.loss_c.push_back(c);
        line.shunt.loss_r.push_back(round_to_deck(corner_time(corner_hz[k]) / c));
    }

    // bulk L and C make 50 ohm and the section delay at 8 GHz
    const double section_delay = route.ladder_delay_s / n;
    line.series.r_dc = round_to_deck(route.dc_ohm / n);
    Complex z8 = series_impedance(line.series, nyquist_hz);
    Complex y8 = shunt_admittance(line.shunt, nyquist_hz);
    double l = reference_ohm * section_delay - z8.imag() / w8;
    double c = section_delay / reference_ohm - y8.imag() / w8;
    if (!(l > 0 && c > 0))
        throw std::runtime_error(route.name + ": branches leave no room for the ladder's own L and C");
    line.series.l = round_to_deck(l);
    line.shunt.c = round_to_deck(c);

    line.end_shunt.c = line.shunt.c * 0.5;
    for (size_t k = 0; k < line.shunt.loss_c.size(); ++k) {
        line.end_shunt.loss_c.push_back(line.shunt.loss_c[k] * 0.5);
        line.end_shunt.loss_r.push_back(line.shunt.loss_r[k] / 0.5);
    }
    return line;
}

}  // namespace

const std::vector<Route>& routes() {
    // conductor share: thin package traces weigh on the short route, FR4 dielectric on the long one
    static const std::vector<Route> table = {
        {"short", "3 cm package and 5 cm board", 4.0, 0.55e-9, 0.1e-9, 20, 1.8, 0.55},
        {"long", "25 cm FR4-class stripline", 14.0, 1.7e-9, 0.2e-9, 40, 2.0, 0.45},
    };
    return table;
}

const Route& find_route(const std::string& name) {
    for (const Route& route : routes())
        if (route.name == name) return route;
    throw std::runtime_error("no channel route '" + name + "' (short or long)");
}

double round_to_deck(double value) { return std::stod(number(value)); }

Line fit_line(const Route& route) {
    double low = 0, high = 4 * route.loss_db / 8.686;
    for (int step = 0; step < 60; ++step) {
        double mid = 0.5 * (low + high);
        Line trial = build_line(route, mid);
        if (loss_db(s21(ladder_abcd(trial, nyquist_hz))) < route.loss_db)
            low = mid;
        else
            high = mid;
    }
    Line line = build_line(route, 0.5 * (low + high));
    double ladder_delay = group_delay(
        [&](double f) { return s21(ladder_abcd(line, f)); }, nyquist_hz);
    line.tline_delay_s = round_to_deck(route.delay_s - ladder_delay);
    if (!(line.tline_delay_s > 0)) throw std::runtime_error(route.name + ": ladder delay exceeds the route's");
    return line;
}

Abcd operator*(const Abcd& x, const Abcd& y) {
    return {x.a * y.a + x.b * y.c, x.a * y.b + x.b * y.d, x.c * y.a + x.d * y.c, x.c * y.b + x.d * y.d};
}

Abcd series(Complex impedance) { return {1.0, impedance, 0.0, 1.0}; }

Abcd shunt(Complex admittance) { return {1.0, 0.0, admittance, 1.0}; }

Abcd ideal_line(double impedance, double delay_s, double frequency_hz) {
    double theta = 2 * pi * frequency_hz * delay_s;
    return {std::cos(theta), j * impedance * std::sin(theta), j * std::sin(theta) / impedance, std::cos(theta)};
}

Complex s21(const Abcd& m, double reference) {
    return 2.0 / (m.a + m.b / reference + m.c * reference + m.d);
}

Complex series_impedance(const SeriesArm& arm, double frequency_hz) {
    Complex s = j * 2.0 * pi * frequency_hz;
    Complex z = arm.r_dc + s * arm.l;
    for (size_t k = 0; k < arm.skin_r.size(); ++k)
        z += arm.skin_r[k] * s * arm.skin_l[k] / (arm.skin_r[k] + s * arm.skin_l[k]);
    return z;
}

Complex shunt_admittance(const ShuntArm& arm, double frequency_hz) {
    Complex s = j * 2.0 * pi * frequency_hz;
    Complex y = s * arm.c;
    for (size_t k = 0; k < arm.loss_r.size(); ++k)
        y += s * arm.loss_c[k] / (1.0 + s * arm.loss_r[k] * arm.loss_c[k]);
    return y;
}

Abcd ladder_abcd(const Line& line, double frequency_hz) {
    Abcd arm = series(series_impedance(line.series, frequency_hz));
    Abcd inner = shunt(shunt_admittance(line.shunt, frequency_hz));
    Abcd end = shunt(shunt_admittance(line.end_shunt, frequency_hz));
    Abcd m = end;
    for (int i = 0; i < line.sections; ++i) {
        m = m * arm;
        m = m * (i + 1 < line.sections ? inner : end);
    }
    return m;
}

Complex line_s21(const Line& line, double frequency_hz) {
    return s21(ideal_line(reference_ohm, line.tline_delay_s, frequency_hz) * ladder_abcd(line, frequency_hz));
}

double loss_db(Complex transfer) { return -20 * std::log10(std::abs(transfer)); }

double group_delay(const std::function<Complex(double)>& transfer, double frequency_hz) {
    const double delta = 1e6;
    Complex ratio = transfer(frequency_hz + delta) / transfer(frequency_hz - delta);
    return -std::arg(ratio) / (2 * pi * 2 * delta);
}

std::string channel_deck(const Route& route, const Line& line) {
    const std::string name = "chan_" + route.name;
    std::ostringstream out;
    out << "* generated by make channel-decks (tx_channel deck " << route.name << "), do not edit\n"
        << "* " << route.name << " route (" << route.about << "), " << format("%.1f", route.loss_db)
        << " dB at 8 GHz between 50 ohm ends and " << format("%.2f", route.delay_s * 1e9) << " ns\n\n";

    out << ".subckt " << name << "_series left right\n";
    out << "r0 left a " << number(line.series.r_dc) << "\n";
    out << "l0 a b0 " << number(line.series.l) << "\n";
    const size_t skin = line.series.skin_r.size();
    for (size_t k = 0; k < skin; ++k) {
        std::string from = "b" + std::to_string(k);
        std::string to = k + 1 == skin ? "right" : "b" + std::to_string(k + 1);
        out << "rs" << k + 1 << " " << from << " " << to << " " << number(line.series.skin_r[k]) << "\n";
        out << "ls" << k + 1 << " " << from << " " << to << " " << number(line.series.skin_l[k]) << "\n";
    }
    out << ".ends\n\n";

    out << ".subckt " << name << "_shunt node vss share=1\n";
    out << "c0 node vss {" << number(line.shunt.c) << "*share}\n";
    for (size_t k = 0; k < line.shunt.loss_r.size(); ++k) {
        out << "rd" << k + 1 << " node d" << k + 1 << " {" << number(line.shunt.loss_r[k]) << "/share}\n";
        out << "cd" << k + 1 << " d" << k + 1 << " vss {" << number(line.shunt.loss_c[k]) << "*share}\n";
    }
    out << ".ends\n\n";

    out << ".subckt " << name << "_line in out vss\n";
    out << "t0 in vss n0 vss z0=" << number(reference_ohm) << " td=" << number(line.tline_delay_s)
        << " rel=10\n";
    out << "xs0 n0 vss " << name << "_shunt share=0.5\n";
    for (int i = 1; i <= line.sections; ++i) {
        std::string node = i == line.sections ? "out" : "n" + std::to_string(i);
        out << "xz" << i << " n" << i - 1 << " " << node << " " << name << "_series\n";
        out << "xs" << i << " " << node << " vss " << name << "_shunt"
            << (i == line.sections ? " share=0.5" : "") << "\n";
    }
    out << ".ends\n\n";

    out << ".subckt " << name << " inp inn outp outn vss\n"
        << "xp inp outp vss " << name << "_line\n"
        << "xn inn outn vss " << name << "_line\n"
        << ".ends\n";
    return out.str();
}

double Pulse::value(double t) const {
    double rise = start_s, top = start_s + edge_s, fall = start_s + width_s, end = fall + edge_s;
    if (t <= rise || t >= end) return 0;
    if (t < top) return amplitude_v * (t - rise) / edge_s;
    if (t <= fall) return amplitude_v;
    return amplitude_v * (end - t) / edge_s;
}

// a box of the 50% width convolved with a unit-area box of one edge
Complex Pulse::spectrum(double f) const {
    auto sinc = [](double x) { return x == 0 ? 1.0 : std::sin(pi * x) / (pi * x); };
    double centre = start_s + 0.5 * edge_s + 0.5 * width_s;
    return amplitude_v * width_s * sinc(f * width_s) * sinc(f * edge_s) * std::exp(-j * 2.0 * pi * f * centre);
}

std::string Pulse::pwl(double sign) const {
    double v = sign * amplitude_v;
    std::ostringstream out;
    out << "pwl(0 0 " << number(start_s) << " 0 " << number(start_s + edge_s) << " " << number(v) << " "
        << number(start_s + width_s) << " " << number(v) << " " << number(start_s + width_s + edge_s)
        << " 0)";
    return out.str();
}

std::vector<double> pulse_response(const std::function<Complex(double)>& transfer, const Pulse& pulse,
                                   double step_s, int points) {
    if (points < 2 || points % 2) throw std::runtime_error("pulse response needs an even point count");
    const int bins = points / 2 + 1;
    const double df = 1 / (points * step_s);
    fftw_complex* spectrum = fftw_alloc_complex(bins);
    double* wave = fftw_alloc_real(points);
    fftw_plan plan = fftw_plan_dft_c2r_1d(points, spectrum, wave, FFTW_ESTIMATE);
    for (int k = 0; k < bins; ++k) {
        double f = k * df;
        Complex value = transfer(f) * pulse.spectrum(f) * df;
        if (k == 0 || k == bins - 1) value = value.real();
        spectrum[k][0] = value.real();
        spectrum[k][1] = value.imag();
    }
    fftw_execute(plan);
    std::vector<double> result(wave, wave + points);
    fftw_destroy_plan(plan);
    fftw_free(spectrum);
    fftw_free(wave);
    return result;
}

std::vector<double> Table::column(size_t index) const {
    std::vector<double> values;
    for (const auto& row : rows) values.push_back(row.at(index));
    return values;
}

Table read_wrdata(const std::string& path, size_t columns, size_t min_rows) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error(path + ": cannot open");
    Table table;
    std::string text;
    if (!std::getline(in, text)) throw std::runtime_error(path + ": empty file");
    std::istringstream header(text);
    for (std::string name; header >> name;) table.names.push_back(name);
    if (table.names.size() != columns)
        throw std::runtime_error(path + ": header has " + std::to_string(table.names.size()) +
                                 " names, expected " + std::to_string(columns));

    for (int line_no = 2; std::getline(in, text); ++line_no) {
        std::istringstream fields(text);
        std::vector<double> row;
        for (std::string field; fields >> field;) {
            size_t used = 0;
            double value = 0;
            try {
                value = std::stod(field, &used);
            } catch (const std::exception&) {
                used = 0;
            }
            if (used != field.size() || !std::isfinite(value))
                throw std::runtime_error(path + ":" + std::to_string(line_no) + ": bad number '" + field + "'");
            row.push_back(value);
        }
        if (row.empty()) continue;
        if (row.size() != columns)
            throw std::runtime_error(path + ":" + std::to_string(line_no) + ": " + std::to_string(row.size()) +
                                     " values, expected " + std::to_string(columns));
        if (!table.rows.empty() && !(row[0] > table.rows.back()[0]))
            throw std::runtime_error(path + ":" + std::to_string(line_no) + ": scale does not increase");
        table.rows.push_back(row);
    }
    if (table.rows.size() < min_rows)
        throw std::runtime_error(path + ": " + std::to_string(table.rows.size()) + " rows, expected at least " +
                                 std::to_string(min_rows));
    return table;
}

Agreement compare_waveform(const std::vector<double>& time_s, const std::vector<double>& value,
                           const std::vector<double>& reference, double step_s) {
    if (time_s.size() != value.size() || time_s.empty()) throw std::runtime_error("waveform is empty or ragged");
    Agreement result;
    for (size_t i = 0; i < reference.size(); ++i)
        if (std::abs(reference[i]) > result.peak) {
            result.peak = std::abs(reference[i]);
            result.peak_time_s = i * step_s;
        }
    if (!(result.peak > 0)) throw std::runtime_error("reference waveform is flat");

    const double span = (reference.size() - 1) * step_s;
    for (size_t i = 0; i < time_s.size(); ++i) {
        double t = time_s[i];
        if (t < 0 || t > span) throw std::runtime_error("waveform runs outside the reference span");
        size_t index = std::min(size_t(t / step_s), reference.size() - 2);
        double frac = t / step_s - index;
        double expected = reference[index] + frac * (reference[index + 1] - reference[index]);
        double error = std::abs(value[i] - expected) / result.peak;
        if (error > result.worst) {
            result.worst = error;
            result.worst_time_s = t;
        }
    }
    return result;
}

std::string ac_bench(const Route& route, const std::string& root) {
    std::ostringstream out;
    out << "* " << route.name << " channel ac sweep, differential, 50 ohm each side\n"
        << ".include " << root << "/bench/lib/rules.sp\n"
        << ".include " << root << "/bench/channel/" << route.name << ".sp\n"
        << "vp srcp 0 dc 0 ac 0.5\n"
        << "vn srcn 0 dc 0 ac 0.5 180\n"
        << "rsp srcp inp 50\n"
        << "rsn srcn inn 50\n"
        << "xch inp inn outp outn 0 chan_" << route.name << "\n"
        << "rlp outp 0 50\n"
        << "rln outn 0 50\n"
        << ".control\n"
        << "set wr_singlescale\n"
        << "set wr_vecnames\n"
        << "ac lin 400 50e6 20e9\n"
        << "let s21 = 2*(v(outp)-v(outn))\n"
        << "wrdata s21.txt s21\n"
        << ".endc\n"
        << ".end\n";
    return out.str();
}

double pulse_stop_s(const Route& route) { return route.delay_s + 2e-9; }

std::string pulse_bench(const Route& route, const std::string& root, const Pulse& pulse) {
    std::ostringstream out;
    out << "* " << route.name << " channel single-bit pulse, opposite pulses on the two lines\n"
        << ".include " << root << "/bench/lib/rules.sp\n"
        << ".include " << root << "/bench/channel/" << route.name << ".sp\n"
        << "vp srcp 0 " << pulse.pwl(1) << "\n"
        << "vn srcn 0 " << pulse.pwl(-1) << "\n"
        << "rsp srcp inp 50\n"
        << "rsn srcn inn 50\n"
        << "xch inp inn outp outn 0 chan_" << route.name << "\n"
        << "rlp outp 0 50\n"
        << "rln outn 0 50\n"
        << ".control\n"
        << "set wr_singlescale\n"
        << "set wr_vecnames\n"
        << "tran 0.5p " << number(pulse_stop_s(route)) << " 0 0.5p\n"
        << "let tend = time[length(time)-1]\n"
        << "echo \"tran_end = $&tend\"\n"
        << "wrdata pulse.txt v(outp) v(outn)\n"
        << ".endc\n"
        << ".end\n";
    return out.str();
}

}  // namespace channel
