* ----------------------------------------------------------------------------
* circuit.inc : sequencer, filter and loads of the whole-circuit benches
* ----------------------------------------------------------------------------
* The bench supplies vdd, rst_n, iref, the input nodes inp and inn and the
* code lines code2, code1 and code0 (benches/harness.inc holds them at the
* parameter code; benches/impulse.sp steps them).
.include ../spice/cavnul_top.spice
.include ../spice/cavnul_seq.spice

* ---- clock ------------------------------------------------------------------
.include clock.inc

* ---- filter and sequencer ----------------------------------------------------
xseq  vdd 0 clk rst_n code2 code1 code0 flop_set flop_clr_n pclk strobe
+ s1_0 s2_8_0 s2_4_0 s2_2_0 s2_1_0 s3_0 rd_0 rs_0
+ s1_1 s2_8_1 s2_4_1 s2_2_1 s2_1_1 s3_1 rd_1 rs_1
+ s1_2 s2_8_2 s2_4_2 s2_2_2 s2_1_2 s3_2 rd_2 rs_2
+ s1_3 s2_8_3 s2_4_3 s2_2_3 s2_1_3 s3_3 rd_3 rs_3
+ s1_4 s2_8_4 s2_4_4 s2_2_4 s2_1_4 s3_4 rd_4 rs_4
+ cavnul_seq_cosim
xtop  vdd 0 inp inn outp outn iref
+ s1_0 s2_8_0 s2_4_0 s2_2_0 s2_1_0 s3_0 rd_0 rs_0
+ s1_1 s2_8_1 s2_4_1 s2_2_1 s2_1_1 s3_1 rd_1 rs_1
+ s1_2 s2_8_2 s2_4_2 s2_2_2 s2_1_2 s3_2 rd_2 rs_2
+ s1_3 s2_8_3 s2_4_3 s2_2_3 s2_1_3 s3_3 rd_3 rs_3
+ s1_4 s2_8_4 s2_4_4 s2_2_4 s2_1_4 s3_4 rd_4 rs_4 pclk flop_set flop_clr_n
+ cavnul_top

* ---- next stage's load, 0.5 pF a side ----------------------------------------
xcl_p outp 0 sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5 MF=1
xcl_n outn 0 sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5 MF=1
