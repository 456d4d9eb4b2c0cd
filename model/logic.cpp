#include "logic.hpp"

#include "tables.hpp"

#include "Vtx_top.h"
#include "verilated.h"

namespace model {

const char* end_name(int reason)
{
    static const char* names[] = {"none",         "done",         "cal_fail",       "step_cap",
                                  "timeout_cal", "timeout_lock", "timeout_preset", "timeout_refine"};
    return reason >= 0 && reason < 8 ? names[reason] : "unknown";
}

Logic::Logic(double cycle_s) : context(std::make_unique<VerilatedContext>()), cycle_seconds(cycle_s)
{
    if (!(cycle_s > 0))
        throw Failure("the ck500 cycle must be positive");
    model = std::make_unique<Vtx_top>(context.get());
    model->rst_n = 1;
    model->reg_wr = 0;
    model->reg_addr = 0;
    model->reg_wdata = 0;
    model->cmp_out = 0;
    model->fe_valid = 0;
    model->fe_d = 0;
    model->fe_e = 0;
    set_clocks();
    model->eval();
}

Logic::~Logic() { model->final(); }

void Logic::set_clocks()
{
    model->ck2i = time_ps % 500 < 250;
    model->ck1g = time_ps % 1000 < 500;
    model->ck500 = time_ps % 2000 < 1000;
}

void Logic::step()
{
    time_ps += tick_ps;
    set_clocks();
    model->eval();
    if (time_ps % 500 == 0 && on_ck2i)
        on_ck2i();
    if (time_ps % 2000 == 0) {
        ++edges;
        if (on_ck500)
            on_ck500();
    }
}

void Logic::cycle()
{
    do
        step();
    while (time_ps % 2000 != 0);
}

void Logic::cycles(long count)
{
    for (long i = 0; i < count; ++i)
        cycle();
}

void Logic::hold_reset(int ck500_cycles)
{
    model->rst_n = 0;
    model->eval();
    cycles(ck500_cycles);
}

// release one tick after ck2i edge `phase` of a ck500 cycle, never on an edge, so that no
// synchroniser samples it in the same evaluation
void Logic::release_reset(int phase)
{
    if (phase < 0 || phase >= reset_phases)
        throw Failure("reset phase must be 0 to 3");
    do
        step();
    while (time_ps % 2000 != phase * 500 + tick_ps);
    model->rst_n = 1;
    model->eval();
}

void Logic::write(int address, uint32_t value)
{
    model->reg_wr = 1;
    model->reg_addr = address;
    model->reg_wdata = value;
    cycle();
    model->reg_wr = 0;
}

uint32_t Logic::read(int address)
{
    model->reg_addr = address;
    cycle();
    return model->reg_rdata;
}

}  // namespace model
