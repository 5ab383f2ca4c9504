* ----------------------------------------------------------------------------
* drivers.sp : break-before-make gap of one retimed sampling handover
* ----------------------------------------------------------------------------

* ---- supplies and levels ----------------------------------------------------
.param vcm = {0.305*vdd}
.param dskew = 0
vdd   vdd 0 {vdd}
vss   vss 0 0
vrst  vrst 0 {vcm}
vsp   sp 0 {vcm+0.10}
vsn   sn 0 {vcm-0.10}
rsp   sp samp_p 10
rsn   sn samp_n 10
vrbp  rbus_p 0 {vcm}
vrbn  rbus_n 0 {vcm}

* ---- sequencer states, 100 ps ramps ----------------------------------------
* Set and clear load the old state and let go at 0.2 ns (the latches' own
* reset devices, in place of a first pclk edge and its pulse); pclk makes the
* handover at 3.4 ns. The D inputs change at 1.4 ns, later by dskew ns on the
* outgoing lines and earlier on the incoming ones, still 1 ns clear of the
* release and of the edge at dskew = 1.
.param tdn = {1.4n + dskew*1n}
.param tup = {1.4n - dskew*1n}
vck   pclk_a 0 pwl(0 0 3.4n 0 3.5n {vdd})
vup   up 0 pwl(0 0 {tup} 0 {tup+0.1n} {vdd})
vdown down 0 pwl(0 {vdd} {tdn} {vdd} {tdn+0.1n} 0)
vrs   rsin 0 pwl(0 {vdd} 2.4n {vdd} 2.5n 0)
vset  set   0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0)
vclr  clr_n 0 pwl(0 0 0.2n 0 0.3n {vdd})

* ---- the sequencer's port buffers -------------------------------------------
* Every line into a latch leaves the routed sequencer through the flow's port
* buffer (flow/config.mk) into the 20 fF of flow/constraint.sdc, 17 fF of it
* wire, so D and pclk have the source impedance and edges of the product. One
* buffer a line. The whole circuit's configuration takes the kit's netlist of
* the cell (no junction areas), the bank's its layout extracted by signoff.
.include ../build/stdcells/sky130_fd_sc_hd__buf_4.spice
xb_pclk   pclk_a vss vss vdd vdd pclk_in   sky130_fd_sc_hd__buf_4
xb_a_s1   down   vss vss vdd vdd a_s1_d    sky130_fd_sc_hd__buf_4
xb_b_s2_8 down   vss vss vdd vdd b_s2_8_d  sky130_fd_sc_hd__buf_4
xb_b_s2_4 down   vss vss vdd vdd b_s2_4_d  sky130_fd_sc_hd__buf_4
xb_b_s2_2 down   vss vss vdd vdd b_s2_2_d  sky130_fd_sc_hd__buf_4
xb_b_s2_1 down   vss vss vdd vdd b_s2_1_d  sky130_fd_sc_hd__buf_4
xb_d_s3   down   vss vss vdd vdd d_s3_d    sky130_fd_sc_hd__buf_4
xb_a_s2_8 up     vss vss vdd vdd a_s2_8_d  sky130_fd_sc_hd__buf_4
xb_a_s2_4 up     vss vss vdd vdd a_s2_4_d  sky130_fd_sc_hd__buf_4
xb_a_s2_2 up     vss vss vdd vdd a_s2_2_d  sky130_fd_sc_hd__buf_4
xb_a_s2_1 up     vss vss vdd vdd a_s2_1_d  sky130_fd_sc_hd__buf_4
xb_b_s3   up     vss vss vdd vdd b_s3_d    sky130_fd_sc_hd__buf_4
xb_c_s1   up     vss vss vdd vdd c_s1_d    sky130_fd_sc_hd__buf_4
cw_pclk   pclk_in  vss 17f
cw_a_s1   a_s1_d   vss 17f
cw_b_s2_8 b_s2_8_d vss 17f
cw_b_s2_4 b_s2_4_d vss 17f
cw_b_s2_2 b_s2_2_d vss 17f
cw_b_s2_1 b_s2_1_d vss 17f
cw_d_s3   d_s3_d   vss 17f
cw_a_s2_8 a_s2_8_d vss 17f
cw_a_s2_4 a_s2_4_d vss 17f
cw_a_s2_2 a_s2_2_d vss 17f
cw_a_s2_1 a_s2_1_d vss 17f
cw_b_s3   b_s3_d   vss 17f
cw_c_s1   c_s1_d   vss 17f

* ---- pulse lines: generator, wire estimates and thirty latches --------------
xpg vdd vss pclk_in ck ckb cavnul_pg
cw_ck  ck  vss 80f
cw_ckb ckb vss 80f
* outgoing lines start set, incoming ones cleared
xr_a_s1   vdd vss a_s1_d   ck ckb set vdd   a_s1_q   cavnul_rt
xr_b_s2_8 vdd vss b_s2_8_d ck ckb set vdd   b_s2_8_q cavnul_rt
xr_b_s2_4 vdd vss b_s2_4_d ck ckb set vdd   b_s2_4_q cavnul_rt
xr_b_s2_2 vdd vss b_s2_2_d ck ckb set vdd   b_s2_2_q cavnul_rt
xr_b_s2_1 vdd vss b_s2_1_d ck ckb set vdd   b_s2_1_q cavnul_rt
xr_d_s3   vdd vss d_s3_d   ck ckb set vdd   d_s3_q   cavnul_rt
xr_a_s2_8 vdd vss a_s2_8_d ck ckb vss clr_n a_s2_8_q cavnul_rt
xr_a_s2_4 vdd vss a_s2_4_d ck ckb vss clr_n a_s2_4_q cavnul_rt
xr_a_s2_2 vdd vss a_s2_2_d ck ckb vss clr_n a_s2_2_q cavnul_rt
xr_a_s2_1 vdd vss a_s2_1_d ck ckb vss clr_n a_s2_1_q cavnul_rt
xr_b_s3   vdd vss b_s3_d   ck ckb vss clr_n b_s3_q   cavnul_rt
xr_c_s1   vdd vss c_s1_d   ck ckb vss clr_n c_s1_q   cavnul_rt
* the other eighteen latches hold D low, cleared at the start, and only load
* ck and ckb; D and q stay low there, so their D lines carry no buffer
xr_x0  vdd vss vss ck ckb vss clr_n x0  cavnul_rt
xr_x1  vdd vss vss ck ckb vss clr_n x1  cavnul_rt
xr_x2  vdd vss vss ck ckb vss clr_n x2  cavnul_rt
xr_x3  vdd vss vss ck ckb vss clr_n x3  cavnul_rt
xr_x4  vdd vss vss ck ckb vss clr_n x4  cavnul_rt
xr_x5  vdd vss vss ck ckb vss clr_n x5  cavnul_rt
xr_x6  vdd vss vss ck ckb vss clr_n x6  cavnul_rt
xr_x7  vdd vss vss ck ckb vss clr_n x7  cavnul_rt
xr_x8  vdd vss vss ck ckb vss clr_n x8  cavnul_rt
xr_x9  vdd vss vss ck ckb vss clr_n x9  cavnul_rt
xr_x10 vdd vss vss ck ckb vss clr_n x10 cavnul_rt
xr_x11 vdd vss vss ck ckb vss clr_n x11 cavnul_rt
xr_x12 vdd vss vss ck ckb vss clr_n x12 cavnul_rt
xr_x13 vdd vss vss ck ckb vss clr_n x13 cavnul_rt
xr_x14 vdd vss vss ck ckb vss clr_n x14 cavnul_rt
xr_x15 vdd vss vss ck ckb vss clr_n x15 cavnul_rt
xr_x16 vdd vss vss ck ckb vss clr_n x16 cavnul_rt
xr_x17 vdd vss vss ck ckb vss clr_n x17 cavnul_rt

* ---- drivers: six outgoing, six incoming, and the reset lines ----------------
xd_a_s1   vdd vss a_s1_q   a_s1   cavnul_drv
xd_b_s2_8 vdd vss b_s2_8_q b_s2_8 cavnul_drv
xd_b_s2_4 vdd vss b_s2_4_q b_s2_4 cavnul_drv
xd_b_s2_2 vdd vss b_s2_2_q b_s2_2 cavnul_drv
xd_b_s2_1 vdd vss b_s2_1_q b_s2_1 cavnul_drv
xd_d_s3   vdd vss d_s3_q   d_s3   cavnul_drv
xd_a_s2_8 vdd vss a_s2_8_q a_s2_8 cavnul_drv
xd_a_s2_4 vdd vss a_s2_4_q a_s2_4 cavnul_drv
xd_a_s2_2 vdd vss a_s2_2_q a_s2_2 cavnul_drv
xd_a_s2_1 vdd vss a_s2_1_q a_s2_1 cavnul_drv
xd_b_s3   vdd vss b_s3_q   b_s3   cavnul_drv
xd_c_s1   vdd vss c_s1_q   c_s1   cavnul_drv
xd_a_rs vdd vss rsin a_rs cavnul_drv
xd_b_rs vdd vss rsin b_rs cavnul_drv
xd_c_rs vdd vss rsin c_rs cavnul_drv
xd_d_rs vdd vss rsin d_rs cavnul_drv

* ---- four banks at code 111 -------------------------------------------------
* Lines that take no part are held off, and so is read.
xbank_a vss samp_p samp_n rbus_p rbus_n vrst a_s1 a_s2_8 a_s2_4 a_s2_2 a_s2_1 vss  vss a_rs cavnul_bank
xbank_b vss samp_p samp_n rbus_p rbus_n vrst vss  b_s2_8 b_s2_4 b_s2_2 b_s2_1 b_s3 vss b_rs cavnul_bank
xbank_c vss samp_p samp_n rbus_p rbus_n vrst c_s1 vss    vss    vss    vss    vss  vss c_rs cavnul_bank
xbank_d vss samp_p samp_n rbus_p rbus_n vrst vss  vss    vss    vss    vss    d_s3 vss d_rs cavnul_bank

* ---- replica switches for the 1 % threshold --------------------------------
* A switch conducts 1 % of its on current when its gate passes v1p (source at
* samp_p) or v1n (source at samp_n), found from operating points of these
* replicas with 10 mV across them. The gap is then read from gate-line
* crossings.
vgrp  grp 0 {vdd}
vgrn  grn 0 {vdd}
vdrp  drp 0 {vcm+0.11}
vdrn  drn 0 {vcm-0.09}
xrp drp grp sp vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0
xrn drn grn sn vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0

.save v(a_s1) v(b_s2_8) v(b_s2_4) v(b_s2_2) v(b_s2_1) v(d_s3)
+ v(a_s2_8) v(a_s2_4) v(a_s2_2) v(a_s2_1) v(b_s3) v(c_s1) v(ck) v(vdd) i(vdrp) i(vdrn)

* KLU as a netlist option: `reset` reloads the circuit and forgets an option
* set in .control, so the runs after it fell back to SPARSE; on the RC-extracted
* bank the hold bench took two to three times as long in CI (doc/notes.md
* section 13).
.options klu
* At ss_cold (-40 C) direct Newton converges on none of the operating points
* while a driver holds a bank's sampling line low; each then takes dynamic
* gmin stepping. On the drawn bank's RC-extracted lines benches/drivers_bank.sp
* takes three fixed gmin steps instead; here, on the schematic cells, those
* fail and source stepping follows, which is slower (doc/notes.md section 21).

.control
set num_threads=1

* ---- 1 % thresholds ---------------------------------------------------------
* Every operating point solves the whole circuit, with gmin stepping at
* ss_cold, so each replica's threshold is bisected from its own gate source,
* both in the same solves: one point at the supply gives the on currents, one
* 1.2 V below it the bracket, and after twelve halvings (0.3 mV) the crossing
* is interpolated in ln(I): 14 solves in place of the 91 points of a coarse
* and a fine DC sweep, with thresholds within 0.02 mV of theirs.
op
let ip = -i(vdrp)
let in = -i(vdrn)
let thp = 0.01*ip
let thn = 0.01*in
let vsup = v(vdd)
let lo = vsup - 1.2
set thp = "$&thp"
set thn = "$&thn"
set vsup = "$&vsup"
set hip = "$vsup"
set hin = "$vsup"
set ihp = "$&ip"
set ihn = "$&in"
set lop = "$&lo"
set lon = "$&lo"
alter vgrp dc = $lop
alter vgrn dc = $lon
op
let ip = -i(vdrp)
let in = -i(vdrn)
set ilp = "$&ip"
set iln = "$&in"
repeat 12
  let mp = ($lop + $hip)/2
  let mn = ($lon + $hin)/2
  set mp = "$&mp"
  set mn = "$&mn"
  alter vgrp dc = $mp
  alter vgrn dc = $mn
  op
  let ip = -i(vdrp)
  let in = -i(vdrn)
  if ip > $thp
    set hip = "$mp"
    set ihp = "$&ip"
  else
    set lop = "$mp"
    set ilp = "$&ip"
  end
  if in > $thn
    set hin = "$mn"
    set ihn = "$&in"
  else
    set lon = "$mn"
    set iln = "$&in"
  end
end
let v1p = $lop + ($hip - $lop)*ln($thp/$ilp)/ln($ihp/$ilp)
let v1n = $lon + ($hin - $lon)*ln($thn/$iln)/ln($ihn/$iln)
set v1p = "$&v1p"
set v1n = "$&v1n"
echo "v1p_v = $v1p"
echo "v1n_v = $v1n"

* ---- handover, D aligned and then skewed ------------------------------------
* The gap is taken from gate-line crossings of one pclk edge, so the flops'
* clock-to-q spread is in it and the D skew must not be.
foreach skew 0 1
  alterparam dskew = $skew
  reset
  tran 10p 5.4n
  let half = $vsup/2
  meas tran tck when v(ck)=$&half rise=1
  let offp = 0
  let offn = 0
  let onp = 1
  let onn = 1
  foreach line a_s1 b_s2_8 b_s2_4 b_s2_2 b_s2_1 d_s3
    meas tran tp when v($line)=$v1p fall=1 td=3n
    meas tran tn when v($line)=$v1n fall=1 td=3n
    if tp > offp
      let offp = tp
    end
    if tn > offn
      let offn = tn
    end
  end
  let first = 1
  let last = 0
  foreach line a_s2_8 a_s2_4 a_s2_2 a_s2_1 b_s3 c_s1
    meas tran tp when v($line)=$v1p rise=1 td=3n
    meas tran tn when v($line)=$v1n rise=1 td=3n
    if tp < onp
      let onp = tp
    end
    if tn < onn
      let onn = tn
    end
    if tp > last
      let last = tp
    end
    if tp < first
      let first = tp
    end
  end
  let gapp = (onp - offp)*1e12
  let gapn = (onn - offn)*1e12
  let spread = (last - first)*1e12
  let delay = (first - tck)*1e12
* Each half's gap is printed under the row's name, so both are held to
* both bounds: the samp_p half has the later incoming threshold.
  if $skew eq 0
    echo "gap_p_ps = $&gapp"
    echo "gap_n_ps = $&gapn"
    echo "gap_ps = $&gapp"
    echo "gap_ps = $&gapn"
    echo "edge_spread_ps = $&spread"
    echo "pclk_to_line_ps = $&delay"
  else
    echo "gap_skewed_ps = $&gapp"
    echo "gap_skewed_ps = $&gapn"
    echo "edge_spread_skewed_ps = $&spread"
  end
end
.endc
.end
