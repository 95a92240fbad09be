# ----------------------------------------------------------------------------
# constraint.sdc : tap logic clock, ports and derates
# ----------------------------------------------------------------------------

current_design ricfir_taps

# ---- Clock -------------------------------------------------------------------
# ORFS reads clk_period for synthesis, so the period stays in this form.
set clk_period 3.9467
create_clock -name clk -period $clk_period [get_ports clk]
set_input_transition 0.06 [get_ports clk]

# ---- Derates -----------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- Inputs ------------------------------------------------------------------
# The modulator changes code_x, code_y and rst_n at the clk fall, half a
# period ahead of the rise that samples them. The 0.5 ns is its own
# clock-to-output.
set inputs [get_ports {code_x code_y rst_n}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs
set_input_delay -clock clk -clock_fall -max 0.5 $inputs
set_input_delay -clock clk -clock_fall -min 0.0 $inputs

# ---- Outputs -----------------------------------------------------------------
# The switch cells' latches are open while clk is low. A maximum delay of
# 2.75 ns makes the outputs arrive by 1.2 ns after the rise, which leaves
# about 0.8 ns before the fall for the latch and its driver.
#
# The latches close at the clk rise, but their NMOS half closes only when the
# cell's own clkb falls, 56 ps after the rise (ngspice, ifswitch of 31 units
# at ss, 1.14 V, -30 C). The minimum delay of -0.15 ns keeps every output
# steady until 0.15 ns after the rise at the clk port, which covers that and
# the clk wire across the array.
#
# The load is that of the largest tap's switch cell: 35 fF of latch input
# (ifswitch of 31 units, ngspice at tt) and 250 um of wire, about the array's
# width, at the platform's 0.17 fF/um.
set outputs [get_ports {sw_p[*] sw_n[*] sw_d[*]}]
set_output_delay -clock clk -max  2.75 $outputs
set_output_delay -clock clk -min -0.15 $outputs
set_load 0.080 $outputs
