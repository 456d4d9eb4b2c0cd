#include "channel.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>

using namespace channel;

namespace {

// pass limits
constexpr double table_tolerance_db = 0.3;
constexpr double analytic_tolerance_db = 0.001;
constexpr double analytic_tolerance = 1e-6;
constexpr double pulse_tolerance = 0.02;

constexpr double pulse_step_s = 0.25e-12;
constexpr int pulse_points = 1 << 16;

int usage() {
    std::cerr << "usage: tx_channel deck ROUTE\n"
                 "       tx_channel check-deck ROUTE FILE\n"
                 "       tx_channel bench ac|pulse ROUTE ROOT\n"
                 "       tx_channel stop ROUTE\n"
                 "       tx_channel check-ac ROUTE WRDATA\n"
                 "       tx_channel check-pulse ROUTE WRDATA\n"
                 "       tx_channel s21 ROUTE\n"
                 "ROUTE is short or long\n";
    return 2;
}

void figure(const Route& route, const char* name, double value, const char* pattern = "%.4f") {
    char text[64];
    std::snprintf(text, sizeof text, pattern, value);
    std::cout << route.name << "." << name << " = " << text << "\n";
}

int check_deck(const Route& route, const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error(path + ": cannot open");
    std::stringstream text;
    text << in.rdbuf();
    if (text.str() != channel_deck(route, fit_line(route))) {
        std::cerr << path << " differs from the generator, run make channel-decks\n";
        return 1;
    }
    return 0;
}

int check_ac(const Route& route, const std::string& path) {
    Line line = fit_line(route);
    Table table = read_wrdata(path, 3, 100);
    bool pass = true;
    double worst = 0, worst_hz = 0;
    const std::vector<double>* at_nyquist = nullptr;
    for (const auto& row : table.rows) {
        Complex simulated(row[1], row[2]);
        double error = std::abs(simulated - line_s21(line, row[0]));
        if (error > worst) {
            worst = error;
            worst_hz = row[0];
        }
        if (std::abs(row[0] - nyquist_hz) < 1e3) at_nyquist = &row;
    }
    if (!at_nyquist) throw std::runtime_error(path + ": no point at 8 GHz");

    double simulated = loss_db(Complex((*at_nyquist)[1], (*at_nyquist)[2]));
    double analytic = loss_db(line_s21(line, nyquist_hz));
    double delay = group_delay([&](double f) { return line_s21(line, f); }, nyquist_hz);
    figure(route, "loss_8ghz_db", simulated);
    figure(route, "loss_8ghz_analytic_db", analytic);
    figure(route, "delay_8ghz_ns", delay * 1e9);
    figure(route, "worst_s21_error", worst, "%.3g");
    figure(route, "worst_s21_error_ghz", worst_hz * 1e-9, "%.2f");

    if (std::abs(simulated - route.loss_db) > table_tolerance_db) {
        std::cerr << route.name << ": loss " << simulated << " dB at 8 GHz, table " << route.loss_db << " dB\n";
        pass = false;
    }
    if (std::abs(simulated - analytic) > analytic_tolerance_db || worst > analytic_tolerance) {
        std::cerr << route.name << ": ngspice S21 departs from the analytic network\n";
        pass = false;
    }
    return pass ? 0 : 1;
}

int check_pulse(const Route& route, const std::string& path) {
    Line line = fit_line(route);
    Pulse pulse;
    Table table = read_wrdata(path, 3, 1000);
    std::vector<double> time = table.column(0), positive = table.column(1), negative = table.column(2);
    if (time.back() < 0.999 * pulse_stop_s(route)) throw std::runtime_error(path + ": run stops short");

    // 50 ohm source and load, so the far end sees half of S21
    std::vector<double> reference = pulse_response(
        [&](double f) { return 0.5 * line_s21(line, f); }, pulse, pulse_step_s, pulse_points);
    for (double& value : negative) value = -value;
    Agreement p = compare_waveform(time, positive, reference, pulse_step_s);
    Agreement n = compare_waveform(time, negative, reference, pulse_step_s);
    const Agreement& worst = p.worst >= n.worst ? p : n;

    figure(route, "pulse_peak_v", p.peak);
    figure(route, "pulse_peak_ns", p.peak_time_s * 1e9, "%.3f");
    figure(route, "pulse_worst_error", worst.worst, "%.5f");
    figure(route, "pulse_worst_error_ns", worst.worst_time_s * 1e9, "%.3f");
    if (worst.worst > pulse_tolerance) {
        std::cerr << route.name << ": pulse response departs from the FFT of S21 by " << worst.worst * 100
                  << "% of the peak at " << worst.worst_time_s * 1e9 << " ns\n";
        return 1;
    }
    return 0;
}

int print_s21(const Route& route) {
    Line line = fit_line(route);
    std::cout << "frequency_ghz loss_db\n";
    for (int i = 1; i <= 400; ++i) {
        double f = i * 50e6;
        std::printf("%.3f %.5f\n", f * 1e-9, loss_db(line_s21(line, f)));
    }
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        if (argc < 3) return usage();
        std::string command = argv[1];
        if (command == "deck" && argc == 3) {
            const Route& route = find_route(argv[2]);
            std::cout << channel_deck(route, fit_line(route));
            return 0;
        }
        if (command == "check-deck" && argc == 4) return check_deck(find_route(argv[2]), argv[3]);
        if (command == "bench" && argc == 5) {
            std::string kind = argv[2];
            const Route& route = find_route(argv[3]);
            if (kind == "ac") {
                std::cout << ac_bench(route, argv[4]);
                return 0;
            }
            if (kind == "pulse") {
                std::cout << pulse_bench(route, argv[4], Pulse());
                return 0;
            }
            return usage();
        }
        if (command == "check-ac" && argc == 4) return check_ac(find_route(argv[2]), argv[3]);
        if (command == "check-pulse" && argc == 4) return check_pulse(find_route(argv[2]), argv[3]);
        if (command == "s21" && argc == 3) return print_s21(find_route(argv[2]));
        if (command == "stop" && argc == 3) {
            std::printf("%.6g\n", pulse_stop_s(find_route(argv[2])));
            return 0;
        }
        return usage();
    } catch (const std::exception& failure) {
        std::cerr << "tx_channel: " << failure.what() << "\n";
        return 1;
    }
}
