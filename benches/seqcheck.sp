* ----------------------------------------------------------------------------
* seqcheck.sp : co-simulated sequencer timing check
* ----------------------------------------------------------------------------
.include ../spice/cavnul_seq.spice

.param code=3
.param code2={floor(code/4)}
.param code1={floor(code/2) - 2*floor(code/4)}
.param code0={code - 2*floor(code/2)}

* ---- supply, clock, reset, code ---------------------------------------------
vdd vdd 0 {vdd}
.include clock.inc
vrst rst_n 0 pwl(0 0 50n 0 50.1n {vdd})
vc2 code2 0 {vdd*code2}
vc1 code1 0 {vdd*code1}
vc0 code0 0 {vdd*code0}

xseq vdd 0 clk rst_n code2 code1 code0
+ flop_set flop_clr_n pclk strobe s1_0 s2_8_0 s2_4_0 s2_2_0 s2_1_0 s3_0 rd_0 rs_0 s1_1 s2_8_1 s2_4_1 s2_2_1 s2_1_1
+ s3_1 rd_1 rs_1 s1_2 s2_8_2 s2_4_2 s2_2_2 s2_1_2 s3_2 rd_2 rs_2 s1_3 s2_8_3 s2_4_3 s2_2_3
+ s2_1_3 s3_3 rd_3 rs_3 s1_4 s2_8_4 s2_4_4 s2_2_4 s2_1_4 s3_4 rd_4 rs_4
+ cavnul_seq_cosim

.save v(vdd) v(clk) v(pclk) v(flop_set) v(flop_clr_n) v(strobe) v(s1_0) v(s2_8_0) v(s2_4_0) v(s2_2_0) v(s2_1_0) v(s3_0)
+ v(rd_0) v(rs_0) v(s1_1) v(s2_8_1) v(s2_4_1) v(s2_2_1) v(s2_1_1) v(s3_1) v(rd_1)
+ v(rs_1) v(s1_2) v(s2_8_2) v(s2_4_2) v(s2_2_2) v(s2_1_2) v(s3_2) v(rd_2) v(rs_2)
+ v(s1_3) v(s2_8_3) v(s2_4_3) v(s2_2_3) v(s2_1_3) v(s3_3) v(rd_3) v(rs_3) v(s1_4)
+ v(s2_8_4) v(s2_4_4) v(s2_2_4) v(s2_1_4) v(s3_4) v(rd_4) v(rs_4)
.tran 10p 190n

* Release at 50 ns: a start-up period follows, the flops are let go at its
* tick 3, and period 0 starts at the pclk edge at 82.6 ns. Period 1 starts at
* 102.6 ns: bank 0 samples unit 2, bank 1 unit 1, bank 3 is read and bank 2
* is reset. The sampling lines here are the flops' D inputs, presented on
* tick 2 of the period before.
.control
run
meas tran vsup find v(vdd) at=40n
let half = vsup/2
let low10 = 0.1*vsup
let high90 = 0.9*vsup

* ---- reset state at 40 ns, and in the operating point -------------------------
* The operating point (time 0) must hold the reset state too, or the banks'
* reset switches close only at the first time step (spice/cavnul_seq.spice).
let wrong = 0
let op_wrong = 0
foreach line s1_0 s1_1 s1_2 s1_3 s1_4 rs_0 rs_1 rs_2 rs_3 rs_4 flop_set
  meas tran level find v($line) at=40n
  let wrong = wrong + (level lt 0.9*vsup)
  let op_wrong = op_wrong + (v($line)[0] lt 0.9*vsup)
end
foreach line pclk flop_clr_n strobe s2_8_0 s2_4_0 s2_2_0 s2_1_0 s3_0 rd_0 s2_8_1 s2_4_1 s2_2_1 s2_1_1 s3_1 rd_1 s2_8_2 s2_4_2 s2_2_2 s2_1_2 s3_2 rd_2 s2_8_3 s2_4_3 s2_2_3 s2_1_3 s3_3 rd_3 s2_8_4 s2_4_4 s2_2_4 s2_1_4 s3_4 rd_4
  meas tran level find v($line) at=40n
  let wrong = wrong + (level gt 0.1*vsup)
  let op_wrong = op_wrong + (v($line)[0] gt 0.1*vsup)
end

* ---- release and start-up period --------------------------------------------
meas tran t_p0 when v(pclk)=$&half rise=1
meas tran t_set_fall when v(flop_set)=$&half fall=1
meas tran t_clr_rise when v(flop_clr_n)=$&half rise=1
meas tran t_s1_1_d0 when v(s1_1)=$&half fall=1 td=60n
meas tran t_s2_4_d0 when v(s2_8_4)=$&half rise=1 td=60n
meas tran t_rs_0_fall when v(rs_0)=$&half fall=1 td=60n

* ---- edges of period 1 ------------------------------------------------------
meas tran t_p1 when v(pclk)=$&half rise=1 td=101n
meas tran t_p1_fall when v(pclk)=$&half fall=1 td=101n
meas tran t_p2 when v(pclk)=$&half rise=1 td=121n
meas tran t_s1_0_fall when v(s1_0)=$&half fall=1 td=60n
meas tran t_s1_1_rise when v(s1_1)=$&half rise=1 td=80n
meas tran t_s1_1_fall when v(s1_1)=$&half fall=1 td=100n
meas tran t_s1_1_r10 when v(s1_1)=$&low10 rise=1 td=80n
meas tran t_s1_1_r90 when v(s1_1)=$&high90 rise=1 td=80n
meas tran t_rd_3_rise when v(rd_3)=$&half rise=1 td=100n
meas tran t_rd_3_fall when v(rd_3)=$&half fall=1 td=100n
meas tran t_st_rise when v(strobe)=$&half rise=1 td=105n
meas tran t_st_fall when v(strobe)=$&half fall=1 td=105n
meas tran t_rs_2_rise when v(rs_2)=$&half rise=1 td=100n
meas tran t_rs_2_fall when v(rs_2)=$&half fall=1 td=100n
meas tran t_s1_0_rise when v(s1_0)=$&half rise=1 td=100n

* ---- unit-2 lines of bank 0 presented for period 1 --------------------------
meas tran v_s2_8 find v(s2_8_0) at=100n
meas tran v_s2_4 find v(s2_4_0) at=100n
meas tran v_s2_2 find v(s2_2_0) at=100n
meas tran v_s2_1 find v(s2_1_0) at=100n

let flop_set_end_ns = (t_p0 - t_set_fall) * 1e9
let flop_clr_end_ns = (t_p0 - t_clr_rise) * 1e9
let release_ns = (t_p0 - 50e-9) * 1e9
let p0_setup_ns = (t_p0 - t_s2_4_d0) * 1e9
let p0_reset_end_ns = (t_p0 - t_rs_0_fall) * 1e9
let handover_ps = (t_s1_1_rise - t_s1_0_fall) * 1e12
let d_setup_ns = (t_p1 - t_s1_1_rise) * 1e9
let d_hold_ns = (t_s1_1_fall - t_p1) * 1e9
let pclk_high_ns = (t_p1_fall - t_p1) * 1e9
let rise_ps = (t_s1_1_r90 - t_s1_1_r10) * 1e12
let rd_start_ns = (t_rd_3_rise - t_p1) * 1e9
let rd_end_ns = (t_rd_3_fall - t_p2) * 1e9
let strobe_start_ns = (t_st_rise - t_p1) * 1e9
let strobe_to_rd_end_ns = (t_rd_3_fall - t_st_fall) * 1e9
let rs_start_ns = (t_rs_2_rise - t_p1) * 1e9
let rs_to_edge_ns = (t_p2 - t_rs_2_fall) * 1e9
let ring_ns = (t_s1_0_rise - t_s1_1_rise) * 1e9
let s2_code = (4*v_s2_4 + 2*v_s2_2 + v_s2_1) / vsup
let s2_8_level = v_s2_8 / vsup
echo "reset_wrong_lines = $&wrong"
echo "op_wrong_lines = $&op_wrong"
echo "flop_set_end_ns = $&flop_set_end_ns"
echo "flop_clr_end_ns = $&flop_clr_end_ns"
echo "release_to_period0_ns = $&release_ns"
echo "period0_setup_ns = $&p0_setup_ns"
echo "period0_reset_end_ns = $&p0_reset_end_ns"
echo "handover_ps = $&handover_ps"
echo "d_setup_ns = $&d_setup_ns"
echo "d_hold_ns = $&d_hold_ns"
echo "pclk_high_ns = $&pclk_high_ns"
echo "rise_ps = $&rise_ps"
echo "rd_start_ns = $&rd_start_ns"
echo "rd_end_ns = $&rd_end_ns"
echo "strobe_start_ns = $&strobe_start_ns"
echo "strobe_to_rd_end_ns = $&strobe_to_rd_end_ns"
echo "rs_start_ns = $&rs_start_ns"
echo "rs_to_edge_ns = $&rs_to_edge_ns"
echo "ring_period_ns = $&ring_ns"
echo "s2_code = $&s2_code"
echo "s2_8_level = $&s2_8_level"
.endc
.end
