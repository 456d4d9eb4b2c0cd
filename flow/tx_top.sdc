# times in ps, capacitances in fF

# clocks
# ck500, ck1g and ck2i come from one source and rise together at 0. ck2q is the slice's
# quadrature clock, 125 ps after ck2i. The logic has no ck2q pin, so ck2q is virtual and serves
# only the window of the dm and dp bits that its latch-muxes take.
create_clock -name ck500 -period 2000 [get_ports ck500]
create_clock -name ck1g -period 1000 [get_ports ck1g]
create_clock -name ck2i -period 500 [get_ports ck2i]
create_clock -name ck2q -period 500 -waveform {125 375}

# 10 ps for the bench source's edge jitter and 10 ps for variation of the clock tree that the
# derate leaves out (setup); hold sees only the tree's share
set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]

# on-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# drivers and loads
# every input arrives through a BUFx4, as the benches drive the slice
set_driving_cell -lib_cell BUFx4_ASAP7_75t_R -pin Y [all_inputs]

# Each dm and dp bit drives one latch-mux data input, 2 n and 2 p fins of at most 0.09 fF
# each at ff, and about 20 um of wire to the slice (2 fF).
set tx_data [get_ports {dm[*] dp[*]}]
set tx_controls [get_ports {idle post_seg[*] pu_code[*] pd_code[*] rep_* cmp_en cmp_swap fe_level[*] train_busy train_done cal_fail reg_rdata[*]}]
set_load 2.5 $tx_data

# controls reach a few gates of the slice, and reg_rdata the host, over about 30 um of wire
set_load 4.0 $tx_controls

# dm and dp window
# A word may arrive at the latch-muxes from -116 to +220 ps after the ck2i rising edge (0), the
# serialiser timing bench's window at ss (-116.7 to +220.8 ps) rounded inward.
# Against a falling capture edge at E: setup holds arrival <= E - max, so max = E - 220, and
# hold holds arrival >= (E - 500) - min, so min = E - 500 + 116.
#   ck2i fall, E = 250 (bits 0, 1, 4, 5): max 30, min -134
#   ck2q fall, E = 375 (bits 2, 3, 6, 7): max 155, min -9
set tx_on_ck2i [get_ports {dm[0] dm[1] dm[4] dm[5] dp[0] dp[1] dp[4] dp[5]}]
set tx_on_ck2q [get_ports {dm[2] dm[3] dm[6] dm[7] dp[2] dp[3] dp[6] dp[7]}]
set_output_delay -clock ck2i -clock_fall -max 30 $tx_on_ck2i
set_output_delay -clock ck2i -clock_fall -min -134 $tx_on_ck2i
set_output_delay -clock ck2q -clock_fall -max 155 $tx_on_ck2q
set_output_delay -clock ck2q -clock_fall -min -9 $tx_on_ck2q

# slice controls
# Static codes and enables for the driver, the replica and the comparator are used a cycle
# after they change, so each has half a ck500 cycle.
set_output_delay -clock ck500 -max 1000 $tx_controls
set_output_delay -clock ck500 -min 0 $tx_controls

# cmp_en clocks the comparator, and its decision must be back within the cycle. cmp_en has
# 400 ps, which holds the ck500 tree's insertion delay (about 200 ps at ss) and its register.
set_output_delay -clock ck500 -max 1600 [get_ports cmp_en]

# register bus
# Written by a ck500 register of the host beside the block, with half the cycle for its wire.
# The least is that register's clock-to-output at ff.
set tx_bus [get_ports {reg_wr reg_addr[*] reg_wdata[*]}]
set_input_delay -clock ck500 -max 1000 $tx_bus
set_input_delay -clock ck500 -min 50 $tx_bus

# comparator decision
# cmp_en reaches the comparator by 400 ps and the StrongARM's slowest decision at ss, down to
# its resolution, is 118 ps, so 700 ps holds twice that. cmp_out is taken on the ck500 edge
# that ends cmp_en, so its earliest change is cmp_en falling there and resetting the comparator.
set_input_delay -clock ck500 -max 700 [get_ports cmp_out]
set_input_delay -clock ck500 -min 80 [get_ports cmp_out]

# far-end returns
# Retimed to ck500 after the back channel and registered again on entry, so they have the
# same budget as the register bus.
set tx_returns [get_ports {fe_valid fe_d[*] fe_e[*]}]
set_input_delay -clock ck500 -max 1000 $tx_returns
set_input_delay -clock ck500 -min 50 $tx_returns

# reset
# rst_n only clears the three synchronisers and is asserted asynchronously, and each domain
# leaves reset through its own synchroniser, so the paths into their clear pins are false.
set_input_delay -clock ck500 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]
