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
vclk clk 0 pulse(0 {vdd} 2.5n 100p 100p 2.4n 5n)
vrst rst_n 0 pwl(0 0 50n 0 50.1n {vdd})
vc2 code2 0 {vdd*code2}
vc1 code1 0 {vdd*code1}
vc0 code0 0 {vdd*code0}

xseq vdd 0 clk rst_n code2 code1 code0
+ strobe s1_0 s2_8_0 s2_4_0 s2_2_0 s2_1_0 s3_0 rd_0 rs_0 s1_1 s2_8_1 s2_4_1 s2_2_1 s2_1_1
+ s3_1 rd_1 rs_1 s1_2 s2_8_2 s2_4_2 s2_2_2 s2_1_2 s3_2 rd_2 rs_2 s1_3 s2_8_3 s2_4_3 s2_2_3
+ s2_1_3 s3_3 rd_3 rs_3 s1_4 s2_8_4 s2_4_4 s2_2_4 s2_1_4 s3_4 rd_4 rs_4
+ cavnul_seq_cosim

.save v(vdd) v(clk) v(strobe) v(s1_0) v(s2_8_0) v(s2_4_0) v(s2_2_0) v(s2_1_0) v(s3_0)
+ v(rd_0) v(rs_0) v(s1_1) v(s2_8_1) v(s2_4_1) v(s2_2_1) v(s2_1_1) v(s3_1) v(rd_1)
+ v(rs_1) v(s1_2) v(s2_8_2) v(s2_4_2) v(s2_2_2) v(s2_1_2) v(s3_2) v(rd_2) v(rs_2)
+ v(s1_3) v(s2_8_3) v(s2_4_3) v(s2_2_3) v(s2_1_3) v(s3_3) v(rd_3) v(rs_3) v(s1_4)
+ v(s2_8_4) v(s2_4_4) v(s2_2_4) v(s2_1_4) v(s3_4) v(rd_4) v(rs_4)
.tran 10p 170n

* Release at 50 ns: period 0 tick 0 starts on the third rising clock edge
* after it (62.55 ns). Period 1 starts at 82.55 ns: bank 0 samples unit 2,
* bank 1 unit 1, bank 3 is read and bank 2 is reset.
.control
run
meas tran vsup find v(vdd) at=40n
let half = vsup/2
let low10 = 0.1*vsup
let high90 = 0.9*vsup

* ---- reset state at 40 ns ---------------------------------------------------
let wrong = 0
foreach line s1_0 s1_1 s1_2 s1_3 s1_4 rs_0 rs_1 rs_2 rs_3 rs_4
  meas tran level find v($line) at=40n
  let wrong = wrong + (level lt 0.9*vsup)
end
foreach line strobe s2_8_0 s2_4_0 s2_2_0 s2_1_0 s3_0 rd_0 s2_8_1 s2_4_1 s2_2_1 s2_1_1 s3_1 rd_1 s2_8_2 s2_4_2 s2_2_2 s2_1_2 s3_2 rd_2 s2_8_3 s2_4_3 s2_2_3 s2_1_3 s3_3 rd_3 s2_8_4 s2_4_4 s2_2_4 s2_1_4 s3_4 rd_4
  meas tran level find v($line) at=40n
  let wrong = wrong + (level gt 0.1*vsup)
end

* ---- edges of period 1 ------------------------------------------------------
meas tran t_clk when v(clk)=$&half rise=17
meas tran t_s1_0_fall when v(s1_0)=$&half fall=1 td=70n
meas tran t_s1_1_rise when v(s1_1)=$&half rise=1 td=70n
meas tran t_s1_1_fall when v(s1_1)=$&half fall=1 td=70n
meas tran t_s1_1_r10 when v(s1_1)=$&low10 rise=1 td=70n
meas tran t_s1_1_r90 when v(s1_1)=$&high90 rise=1 td=70n
meas tran t_rd_3_rise when v(rd_3)=$&half rise=1 td=70n
meas tran t_rd_3_fall when v(rd_3)=$&half fall=1 td=70n
meas tran t_st_rise when v(strobe)=$&half rise=1 td=85n
meas tran t_st_fall when v(strobe)=$&half fall=1 td=85n
meas tran t_rs_2_rise when v(rs_2)=$&half rise=1 td=70n
meas tran t_rs_2_fall when v(rs_2)=$&half fall=1 td=70n
meas tran t_s1_2_rise when v(s1_2)=$&half rise=1 td=70n
meas tran t_rs_4_fall when v(rs_4)=$&half fall=1 td=50n
meas tran t_s1_0_rise when v(s1_0)=$&half rise=1 td=100n

* ---- unit-2 lines of bank 0 in period 1 -------------------------------------
meas tran v_s2_8 find v(s2_8_0) at=92n
meas tran v_s2_4 find v(s2_4_0) at=92n
meas tran v_s2_2 find v(s2_2_0) at=92n
meas tran v_s2_1 find v(s2_1_0) at=92n

let handover_ps = (t_s1_1_rise - t_s1_0_fall) * 1e12
let edge_delay_ps = (t_s1_1_rise - t_clk) * 1e12
let rise_ps = (t_s1_1_r90 - t_s1_1_r10) * 1e12
let rd_start_ns = (t_rd_3_rise - t_s1_1_rise) * 1e9
let rd_end_ns = (t_rd_3_fall - t_s1_1_fall) * 1e9
let strobe_start_ns = (t_st_rise - t_s1_1_rise) * 1e9
let strobe_to_rd_end_ns = (t_rd_3_fall - t_st_fall) * 1e9
let rs_start_ns = (t_rs_2_rise - t_s1_1_rise) * 1e9
let rs_to_edge_ns = (t_s1_2_rise - t_rs_2_fall) * 1e9
let first_period_ns = (t_rs_4_fall - 50e-9) * 1e9
let ring_ns = (t_s1_0_rise - t_s1_1_rise) * 1e9
let s2_code = (4*v_s2_4 + 2*v_s2_2 + v_s2_1) / vsup
let s2_8_level = v_s2_8 / vsup
echo "reset_wrong_lines = $&wrong"
echo "handover_ps = $&handover_ps"
echo "edge_delay_ps = $&edge_delay_ps"
echo "rise_ps = $&rise_ps"
echo "rd_start_ns = $&rd_start_ns"
echo "rd_end_ns = $&rd_end_ns"
echo "strobe_start_ns = $&strobe_start_ns"
echo "strobe_to_rd_end_ns = $&strobe_to_rd_end_ns"
echo "rs_start_ns = $&rs_start_ns"
echo "rs_to_edge_ns = $&rs_to_edge_ns"
echo "release_to_period0_ns = $&first_period_ns"
echo "ring_period_ns = $&ring_ns"
echo "s2_code = $&s2_code"
echo "s2_8_level = $&s2_8_level"
.endc
.end
