* ----------------------------------------------------------------------------
* clock.inc : the sequencer's clock, shared by the benches that co-simulate it
* ----------------------------------------------------------------------------
* 200 MHz: a 100 ps rise to vdd at 2.6 ns + k 5 ns, which the sequencer's bridge
* reads near its top, then a slow fall. After rst_n rises at 50 ns the
* two-stage release and a start-up period start period 0 at 82.6 ns, so period
* edges fall at 62.6 ns + k 20 ns. The sequencer acts on rising edges only; a
* ramp with two corners a tick gives the fewest clusters of time points (13 %
* fewer than the former trapezoid clock on a 300 ns impulse record).
vclk  clk 0 pwl(0 0 2.5n 0 2.6n {vdd} 7.5n 0 7.6n {vdd}) r=2.6n
