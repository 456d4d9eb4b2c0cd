#pragma once

#include <complex>
#include <functional>
#include <string>
#include <vector>

namespace channel {

using Complex = std::complex<double>;

constexpr double reference_ohm = 50.0;
constexpr double nyquist_hz = 8e9;

struct Route {
    std::string name;
    std::string about;
    double loss_db;          // traces alone at 8 GHz between 50 ohm ends
    double delay_s;          // group delay at 8 GHz
    double ladder_delay_s;   // share of the delay carried by the ladder
    int sections;
    double dc_ohm;
    double conductor_share;  // conductor part of the 8 GHz loss
};

const std::vector<Route>& routes();
const Route& find_route(const std::string& name);

struct SeriesArm {
    double r_dc = 0, l = 0;
    std::vector<double> skin_r, skin_l;
};

struct ShuntArm {
    double c = 0;
    std::vector<double> loss_r, loss_c;
};

// one line: T line, then a pi ladder whose end shunts carry half an inner shunt
struct Line {
    double tline_delay_s = 0;
    int sections = 0;
    SeriesArm series;
    ShuntArm shunt, end_shunt;
};

double round_to_deck(double value);
Line fit_line(const Route& route);

struct Abcd {
    Complex a{1}, b{0}, c{0}, d{1};
};

Abcd operator*(const Abcd& left, const Abcd& right);
Abcd series(Complex impedance);
Abcd shunt(Complex admittance);
Abcd ideal_line(double impedance, double delay_s, double frequency_hz);
Complex s21(const Abcd& network, double reference = reference_ohm);

Complex series_impedance(const SeriesArm& arm, double frequency_hz);
Complex shunt_admittance(const ShuntArm& arm, double frequency_hz);
Abcd ladder_abcd(const Line& line, double frequency_hz);
Complex line_s21(const Line& line, double frequency_hz);
double loss_db(Complex transfer);
double group_delay(const std::function<Complex(double)>& transfer, double frequency_hz);

std::string channel_deck(const Route& route, const Line& line);

struct Pulse {
    double start_s = 20e-12;
    double edge_s = 10e-12;
    double width_s = 62.5e-12;  // between the 50% points
    double amplitude_v = 1.0;

    double value(double time_s) const;
    Complex spectrum(double frequency_hz) const;
    std::string pwl(double sign) const;
};

std::vector<double> pulse_response(const std::function<Complex(double)>& transfer,
                                   const Pulse& pulse, double step_s, int points);

struct Table {
    std::vector<std::string> names;
    std::vector<std::vector<double>> rows;
    std::vector<double> column(size_t index) const;
};

Table read_wrdata(const std::string& path, size_t columns, size_t min_rows);

struct Agreement {
    double worst = 0;  // largest error over the reference peak
    double worst_time_s = 0;
    double peak = 0;
    double peak_time_s = 0;
};

Agreement compare_waveform(const std::vector<double>& time_s, const std::vector<double>& value,
                           const std::vector<double>& reference, double step_s);

std::string ac_bench(const Route& route, const std::string& root);
std::string pulse_bench(const Route& route, const std::string& root, const Pulse& pulse);
double pulse_stop_s(const Route& route);

}  // namespace channel
