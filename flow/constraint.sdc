# ----------------------------------------------------------------------------
# constraint.sdc : cavnul_seq timing, 200 MHz clk
# ----------------------------------------------------------------------------
current_design cavnul_seq

# ---- ports --------------------------------------------------------------------
set sampling {}
set direct   {}
for {set bank 0} {$bank < 5} {incr bank} {
  for {set line 0} {$line < 6} {incr line} {
    lappend sampling [get_ports "phase\[[expr {8 * $bank + $line}]\]"]
  }
  lappend direct [get_ports "phase\[[expr {8 * $bank + 6}]\]"]
  lappend direct [get_ports "phase\[[expr {8 * $bank + 7}]\]"]
}
lappend direct [get_ports strobe] [get_ports flop_set] [get_ports flop_clr_n]

# ---- clocks -------------------------------------------------------------------
create_clock -name clk -period 5.0 [get_ports clk]

# pclk is high in ticks 0 and 1, so it rises on every fourth clk edge and
# falls two edges later.
create_generated_clock -name pclk -source [get_ports clk] -edges {1 5 9} [get_ports pclk]

# bench clock jitter
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# ---- on-chip variation ----------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- drivers and loads ----------------------------------------------------------
# Each output drives one cavnul_rt D input or one cavnul_drv input (about
# 3 fF) and about 120 um of wire at 0.13 fF/um.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.020 [all_outputs]

# ---- inputs -----------------------------------------------------------------------
# code comes from a register on clk in the receiver's control logic.
set_input_delay -clock clk -max 1.0 [get_ports code*]
set_input_delay -clock clk -min 0.0 [get_ports code*]

# rst_n is asserted asynchronously and released through the two-stage
# synchroniser, so it is only bounded to one tick and has no hold check.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay 5.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# ---- sampling outputs: the cavnul_rt window ---------------------------------------
# A sampling state is launched on tick 2 and taken by pclk's rise two ticks
# later, 10 ns on; it changes again on the next tick 2, 10 ns after that
# rise. The multicycles place both checks on those edges, because the
# timer would otherwise launch from every clk edge.
set_multicycle_path -setup -start 2 -from [get_clocks clk] -to $sampling
set_multicycle_path -hold  -start 3 -from [get_clocks clk] -to $sampling

# Setup and hold of the pulse generator and latch pair, counted from the
# pclk pin, so the generator's delay is in them (benches/rtwindow.sp,
# `make rtwindow`, schematic: setup -0.344, -0.242 and -0.207 ns, hold 1.444,
# 1.146 and 0.947 ns at ss_cold, tt and ff_hot). The worst of each, widened
# by about 40 ps for edges slower than the bench's 100 ps. D may arrive after
# the pclk pin's edge, because the generator delays the latch's pulse, and
# must stay while the pulse is open.
set rt_setup_ns -0.16
set rt_hold_ns   1.49
set_output_delay -clock pclk -max $rt_setup_ns $sampling
set_output_delay -clock pclk -min [expr {-$rt_hold_ns}] $sampling

# ---- rd, rs, strobe, set and clear: edges within their tick -------------------------
# These reach cavnul_drv directly. Each edge must land before the next clk
# edge with 1 ns left for the driver and its gate line, and cannot come
# before the edge that launched it.
set_output_delay -clock clk -max 1.0 $direct
set_output_delay -clock clk -min 0.0 $direct
