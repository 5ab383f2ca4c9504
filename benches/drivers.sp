* ----------------------------------------------------------------------------
* drivers.sp : break-before-make gap of one sampling handover
* ----------------------------------------------------------------------------

* ---- supplies and levels ----------------------------------------------------
.param vcm = {0.305*vdd}
vdd   vdd 0 {vdd}
vss   vss 0 0
vrst  vrst 0 {vcm}
vsp   sp 0 {vcm+0.10}
vsn   sn 0 {vcm-0.10}
rsp   sp samp_p 10
rsn   sn samp_n 10
vrbp  rbus_p 0 {vcm}
vrbn  rbus_n 0 {vcm}

* ---- bridge ramps, 100 ps, one instant --------------------------------------
* Reset ends first, so the incoming units start from vrst.
vup   up 0 pwl(0 0 2.5n 0 2.6n {vdd})
vdown down 0 pwl(0 {vdd} 2.5n {vdd} 2.6n 0)
vrs   rsin 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0)

* ---- drivers: six outgoing, six incoming ------------------------------------
xa_s1   vdd vss down a_s1   cavnul_drv
xb_s2_8 vdd vss down b_s2_8 cavnul_drv
xb_s2_4 vdd vss down b_s2_4 cavnul_drv
xb_s2_2 vdd vss down b_s2_2 cavnul_drv
xb_s2_1 vdd vss down b_s2_1 cavnul_drv
xd_s3   vdd vss down d_s3   cavnul_drv
xa_s2_8 vdd vss up   a_s2_8 cavnul_drv
xa_s2_4 vdd vss up   a_s2_4 cavnul_drv
xa_s2_2 vdd vss up   a_s2_2 cavnul_drv
xa_s2_1 vdd vss up   a_s2_1 cavnul_drv
xb_s3   vdd vss up   b_s3   cavnul_drv
xc_s1   vdd vss up   c_s1   cavnul_drv
xa_rs   vdd vss rsin a_rs   cavnul_drv
xb_rs   vdd vss rsin b_rs   cavnul_drv
xc_rs   vdd vss rsin c_rs   cavnul_drv
xd_rs   vdd vss rsin d_rs   cavnul_drv

* ---- four banks at code 111 -------------------------------------------------
* Lines that take no part are held off, and so is read.
xbank_a vss samp_p samp_n rbus_p rbus_n vrst a_s1 a_s2_8 a_s2_4 a_s2_2 a_s2_1 vss  vss a_rs cavnul_bank
xbank_b vss samp_p samp_n rbus_p rbus_n vrst vss  b_s2_8 b_s2_4 b_s2_2 b_s2_1 b_s3 vss b_rs cavnul_bank
xbank_c vss samp_p samp_n rbus_p rbus_n vrst c_s1 vss    vss    vss    vss    vss  vss c_rs cavnul_bank
xbank_d vss samp_p samp_n rbus_p rbus_n vrst vss  vss    vss    vss    vss    d_s3 vss d_rs cavnul_bank

* ---- replica switches for the 1 % threshold --------------------------------
* A switch conducts 1 % of its on current when its gate passes v1p (source at
* samp_p) or v1n (source at samp_n), found from a DC sweep of these replicas
* with 10 mV across them. The gap is then read from gate-line crossings.
vgr   gr 0 0
vdrp  drp 0 {vcm+0.11}
vdrn  drn 0 {vcm-0.09}
xrp drp gr sp vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0
xrn drn gr sn vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0

.save v(a_s1) v(b_s2_8) v(b_s2_4) v(b_s2_2) v(b_s2_1) v(d_s3)
+ v(a_s2_8) v(a_s2_4) v(a_s2_2) v(a_s2_1) v(b_s3) v(c_s1) v(vdd) v(gr) i(vdrp) i(vdrn)

.control
set num_threads=1
option klu

* ---- 1 % thresholds ---------------------------------------------------------
op
let vsup = v(vdd)
set vsup = "$&vsup"
dc vgr 0.7 $vsup 5m
let ip = -i(vdrp)
let in = -i(vdrn)
let ionp = ip[length(ip)-1]
let ionn = in[length(in)-1]
let thp = 0.01*ionp
let thn = 0.01*ionn
meas dc v1p find v(gr) when ip=$&thp
meas dc v1n find v(gr) when in=$&thn
set v1p = "$&v1p"
set v1n = "$&v1n"

* ---- handover ---------------------------------------------------------------
tran 2p 4.5n
let offp = 0
let offn = 0
let onp = 1
let onn = 1
foreach line a_s1 b_s2_8 b_s2_4 b_s2_2 b_s2_1 d_s3
  meas tran tp when v($line)=$v1p fall=1
  meas tran tn when v($line)=$v1n fall=1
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
  meas tran tp when v($line)=$v1p rise=1
  meas tran tn when v($line)=$v1n rise=1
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
let gap = gapp
if gapn < gapp
  let gap = gapn
end
let spread = (last - first)*1e12
echo "v1p_v = $v1p"
echo "v1n_v = $v1n"
echo "gap_p_ps = $&gapp"
echo "gap_n_ps = $&gapn"
echo "gap_ps = $&gap"
echo "edge_spread_ps = $&spread"
.endc
.end
