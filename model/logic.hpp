#pragma once

#include <cstdint>
#include <functional>
#include <memory>

#include "tables.hpp"

class VerilatedContext;
class Vtx_top;

namespace model {

// register map of the logic (Logic, Registers)
namespace reg {
constexpr int ctrl = 0x00, codes = 0x01, level = 0x02, wait = 0x03, settle = 0x04, stepcap = 0x05;
constexpr int preset0 = 0x08;
constexpr int to_cal = 0x10, to_lock = 0x11, to_preset = 0x12, to_refine = 0x13, to_warm = 0x14;
constexpr int status = 0x20, cal_result = 0x21, cal_pu = 0x22, cal_pd = 0x23, train_result = 0x24;
constexpr int train_cycles = 0x25, prbs = 0x26, sums = 0x27, fom0 = 0x28;

constexpr uint32_t cold = 1u << 0, warm = 1u << 1, cal = 1u << 2, idle = 1u << 3, prbs31 = 1u << 4;
constexpr uint32_t inject = 1u << 5, clear = 1u << 6;

constexpr uint32_t busy = 1u << 0, done = 1u << 1, cal_fail = 1u << 2, saturated = 1u << 3, refused = 1u << 4;
constexpr uint32_t locked = 1u << 5, idle_status = 1u << 6;
inline int end_reason(uint32_t status) { return int((status >> 8) & 15); }
inline int state(uint32_t status) { return int((status >> 12) & 7); }
}  // namespace reg

const char* end_name(int reason);

// Verilated tx_top on a 125 ps tick, ck500, ck1g and ck2i rising together every 2 ns. The ticks are
// those of 16 Gb/s at any rate. cycle_s is a ck500 cycle (32 UI) at the line rate, which turns counts
// of cycles into time.
class Logic {
public:
    explicit Logic(double cycle_s = 32 * default_ui_s);
    ~Logic();
    Logic(const Logic&) = delete;
    Logic& operator=(const Logic&) = delete;

    void hold_reset(int ck500_cycles);
    void release_reset(int phase);
    void step();
    void cycle();
    void cycles(long count);

    void write(int address, uint32_t value);
    uint32_t read(int address);

    Vtx_top& top() { return *model; }
    long long now_ps() const { return time_ps; }
    long ck500_edges() const { return edges; }
    double cycle_s() const { return cycle_seconds; }

    std::function<void()> on_ck2i;
    std::function<void()> on_ck500;

    static constexpr int tick_ps = 125;
    static constexpr int reset_phases = 4;

private:
    void set_clocks();

    std::unique_ptr<VerilatedContext> context;
    std::unique_ptr<Vtx_top> model;
    long long time_ps = 0;
    long edges = 0;
    double cycle_seconds;
};

}  // namespace model
