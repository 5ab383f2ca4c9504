* ----------------------------------------------------------------------------
* harness.inc : the whole circuit at one code, shared by the whole-circuit benches
* ----------------------------------------------------------------------------
* The bench supplies vdd, rst_n, iref, the input nodes inp and inn and the
* parameter code (0..7), held on the code lines for the whole run.
.include circuit.inc

* ---- code ---------------------------------------------------------------------
vc2   code2 0 {vdd*floor(code/4)}
vc1   code1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vc0   code0 0 {vdd*(code - 2*floor(code/2))}
