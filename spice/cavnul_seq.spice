* ----------------------------------------------------------------------------
* cavnul_seq.spice : sequencer in ngspice through d_cosim
* ----------------------------------------------------------------------------
.subckt cavnul_seq_cosim vdd vss clk rst_n code2 code1 code0
+ flop_set flop_clr_n pclk strobe s1_0 s2_8_0 s2_4_0 s2_2_0 s2_1_0 s3_0 rd_0 rs_0 s1_1 s2_8_1 s2_4_1 s2_2_1 s2_1_1
+ s3_1 rd_1 rs_1 s1_2 s2_8_2 s2_4_2 s2_2_2 s2_1_2 s3_2 rd_2 rs_2 s1_3 s2_8_3 s2_4_3 s2_2_3
+ s2_1_3 s3_3 rd_3 rs_3 s1_4 s2_8_4 s2_4_4 s2_2_4 s2_1_4 s3_4 rd_4 rs_4

* ---- input bridges ---------------------------------------------------------
* in_low equals in_high, so a slow edge never passes through an unknown state
* (an x on clk would give Icarus two rising edges).
.model seq_adc adc_bridge (in_low={vdd/2} in_high={vdd/2}
+ rise_delay=1e-12 fall_delay=1e-12)
a_in [rst_n code2 code1 code0] [d_rst_n d_code2 d_code1 d_code0] seq_adc
* The clock is read near the top of its 100 ps rise, so its edge is seen at the
* rise's end, a time point ngspice takes anyway, rather than at one of its own
* halfway up (11 % fewer Newton iterations on a 300 ns impulse record). At
* 0.999 vdd a tick was missed once, where that corner's point was not taken.
.model seq_adc_clk adc_bridge (in_low={0.9*vdd} in_high={0.9*vdd}
+ rise_delay=1e-12 fall_delay=1e-12)
a_clk [clk] [d_clk] seq_adc_clk

* ---- sequencer -------------------------------------------------------------
* Ports map MSB first: flop_set, flop_clr_n, pclk, strobe, then phase[39]
* down to phase[0].
.model seq_rtl d_cosim (simulation="ivlng" delay=1e-12
+ sim_args=["$ROOT/build/seq/cavnul_seq_cosim.vvp"])
* The lines high in reset come inverted (d_*_n; see rtl/cavnul_seq_cosim.sv
* and the inverters below), the others as q_*.
a_seq [d_clk d_rst_n d_code2 d_code1 d_code0]
+ [d_flop_set_n q_flop_clr_n q_pclk q_strobe
+ d_rs_n_4 q_rd_4 q_s3_4 q_s2_1_4 q_s2_2_4 q_s2_4_4 q_s2_8_4 d_s1_n_4 d_rs_n_3 q_rd_3 q_s3_3
+ q_s2_1_3 q_s2_2_3 q_s2_4_3 q_s2_8_3 d_s1_n_3 d_rs_n_2 q_rd_2 q_s3_2 q_s2_1_2 q_s2_2_2
+ q_s2_4_2 q_s2_8_2 d_s1_n_2 d_rs_n_1 q_rd_1 q_s3_1 q_s2_1_1 q_s2_2_1 q_s2_4_1 q_s2_8_1 d_s1_n_1
+ d_rs_n_0 q_rd_0 q_s3_0 q_s2_1_0 q_s2_2_0 q_s2_4_0 q_s2_8_0 d_s1_n_0]
+ seq_rtl

* ---- lines high in reset ---------------------------------------------------
* d_cosim's outputs are 0 in ngspice's operating point, before Icarus has run,
* so the lines that are high in reset (every s1 and rs, and flop_set) come
* inverted from the wrapper and are turned back here: the operating point is
* then the reset state, with every bank's capacitors at the reset level. The
* other lines pass a buffer of the same 1 ps, so all keep their timing.
.model seq_inv d_inverter (rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15)
.model seq_buf d_buffer (rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15)
a_inv_flop_set d_flop_set_n d_flop_set seq_inv
a_inv_s1_0 d_s1_n_0 d_s1_0 seq_inv
a_inv_rs_0 d_rs_n_0 d_rs_0 seq_inv
a_inv_s1_1 d_s1_n_1 d_s1_1 seq_inv
a_inv_rs_1 d_rs_n_1 d_rs_1 seq_inv
a_inv_s1_2 d_s1_n_2 d_s1_2 seq_inv
a_inv_rs_2 d_rs_n_2 d_rs_2 seq_inv
a_inv_s1_3 d_s1_n_3 d_s1_3 seq_inv
a_inv_rs_3 d_rs_n_3 d_rs_3 seq_inv
a_inv_s1_4 d_s1_n_4 d_s1_4 seq_inv
a_inv_rs_4 d_rs_n_4 d_rs_4 seq_inv
a_buf_flop_clr_n q_flop_clr_n d_flop_clr_n seq_buf
a_buf_pclk q_pclk d_pclk seq_buf
a_buf_strobe q_strobe d_strobe seq_buf
a_buf_s2_8_0 q_s2_8_0 d_s2_8_0 seq_buf
a_buf_s2_4_0 q_s2_4_0 d_s2_4_0 seq_buf
a_buf_s2_2_0 q_s2_2_0 d_s2_2_0 seq_buf
a_buf_s2_1_0 q_s2_1_0 d_s2_1_0 seq_buf
a_buf_s3_0 q_s3_0 d_s3_0 seq_buf
a_buf_rd_0 q_rd_0 d_rd_0 seq_buf
a_buf_s2_8_1 q_s2_8_1 d_s2_8_1 seq_buf
a_buf_s2_4_1 q_s2_4_1 d_s2_4_1 seq_buf
a_buf_s2_2_1 q_s2_2_1 d_s2_2_1 seq_buf
a_buf_s2_1_1 q_s2_1_1 d_s2_1_1 seq_buf
a_buf_s3_1 q_s3_1 d_s3_1 seq_buf
a_buf_rd_1 q_rd_1 d_rd_1 seq_buf
a_buf_s2_8_2 q_s2_8_2 d_s2_8_2 seq_buf
a_buf_s2_4_2 q_s2_4_2 d_s2_4_2 seq_buf
a_buf_s2_2_2 q_s2_2_2 d_s2_2_2 seq_buf
a_buf_s2_1_2 q_s2_1_2 d_s2_1_2 seq_buf
a_buf_s3_2 q_s3_2 d_s3_2 seq_buf
a_buf_rd_2 q_rd_2 d_rd_2 seq_buf
a_buf_s2_8_3 q_s2_8_3 d_s2_8_3 seq_buf
a_buf_s2_4_3 q_s2_4_3 d_s2_4_3 seq_buf
a_buf_s2_2_3 q_s2_2_3 d_s2_2_3 seq_buf
a_buf_s2_1_3 q_s2_1_3 d_s2_1_3 seq_buf
a_buf_s3_3 q_s3_3 d_s3_3 seq_buf
a_buf_rd_3 q_rd_3 d_rd_3 seq_buf
a_buf_s2_8_4 q_s2_8_4 d_s2_8_4 seq_buf
a_buf_s2_4_4 q_s2_4_4 d_s2_4_4 seq_buf
a_buf_s2_2_4 q_s2_2_4 d_s2_2_4 seq_buf
a_buf_s2_1_4 q_s2_1_4 d_s2_1_4 seq_buf
a_buf_s3_4 q_s3_4 d_s3_4 seq_buf
a_buf_rd_4 q_rd_4 d_rd_4 seq_buf

* ---- output bridges --------------------------------------------------------
* The default 1 ns edges would blur the handover, so 100 ps here.
* Outputs swing from ground to the vdd parameter, not from the vss and vdd nodes.
.model seq_dac dac_bridge (out_low=0 out_high={vdd} out_undef=0
+ t_rise=100e-12 t_fall=100e-12 input_load=1e-15)
a_out
+ [d_flop_set d_flop_clr_n d_pclk d_strobe
+ d_s1_0 d_s2_8_0 d_s2_4_0 d_s2_2_0 d_s2_1_0 d_s3_0 d_rd_0 d_rs_0 d_s1_1 d_s2_8_1 d_s2_4_1
+ d_s2_2_1 d_s2_1_1 d_s3_1 d_rd_1 d_rs_1 d_s1_2 d_s2_8_2 d_s2_4_2 d_s2_2_2 d_s2_1_2 d_s3_2
+ d_rd_2 d_rs_2 d_s1_3 d_s2_8_3 d_s2_4_3 d_s2_2_3 d_s2_1_3 d_s3_3 d_rd_3 d_rs_3 d_s1_4
+ d_s2_8_4 d_s2_4_4 d_s2_2_4 d_s2_1_4 d_s3_4 d_rd_4 d_rs_4]
+ [flop_set flop_clr_n pclk strobe
+ s1_0 s2_8_0 s2_4_0 s2_2_0 s2_1_0 s3_0 rd_0 rs_0 s1_1 s2_8_1 s2_4_1 s2_2_1 s2_1_1 s3_1
+ rd_1 rs_1 s1_2 s2_8_2 s2_4_2 s2_2_2 s2_1_2 s3_2 rd_2 rs_2 s1_3 s2_8_3 s2_4_3 s2_2_3
+ s2_1_3 s3_3 rd_3 rs_3 s1_4 s2_8_4 s2_4_4 s2_2_4 s2_1_4 s3_4 rd_4 rs_4]
+ seq_dac
.ends cavnul_seq_cosim
