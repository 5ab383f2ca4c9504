CAVNUL model bench: block runs for the model's parameters
* ----------------------------------------------------------------------------
* model_blocks.sp : model parameters from transconductor, banks and readout
* ----------------------------------------------------------------------------
* Bench lines drive every bank line through its own cavnul_drv. Times are ns.
*
* |   time   | what                                                           |
* |----------|----------------------------------------------------------------|
* |   0- 20  | reset state; bank 3 unit 1 and bank 4 unit 1 hold samp at vrst |
* |  20- 40  | bank 0 unit 1, bank 1 unit 2 (code), bank 2 unit 3 sample;     |
* |          | input pulse 23-33; bank 4 clears the bus until 35              |
* |  40-120  | bank 3, all three units, samples no input (samp memory)        |
* |  45- 60  | read bank 2 (unit 3 held 5 ns, as in the circuit)              |
* |  65- 80  | read bank 1 (unit 2 held 25 ns)                                |
* |  85-100  | read bank 0 (unit 1 held 45 ns)                                |
* | 105-120  | read bank 4, reset and empty (read-bus memory)                 |
.param vid = 60m
.param vicm = 0.45
.param ibench = 20u
.param e = 100p
.param bit2 = {floor(code/4)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit0 = {code - 2*floor(code/2)}

* ---- supply, bias current --------------------------------------------------
vsup  vsup 0 {vdd}
rsup  vsup vdd 0.2
iref  vdd iref {ibench}
riref vdd iref 10meg

* ---- input: one pulse inside the first sampling period, 500 ohm a side ------
vinp inp_s 0 pwl(0 {vicm} 23n {vicm} {23n+e} {vicm+vid/2} 33n {vicm+vid/2} {33n+e} {vicm})
vinn inn_s 0 pwl(0 {vicm} 23n {vicm} {23n+e} {vicm-vid/2} 33n {vicm-vid/2} {33n+e} {vicm})
rinp  inp_s inp 500
rinn  inn_s inn 500

* ---- blocks -----------------------------------------------------------------
xbias vdd 0 iref vcm vrst vbp vbpc vbnc vbn vbsf cavnul_bias
xgm   vdd 0 inp inn samp_p samp_n vcm vbp vbpc vbnc vbn cavnul_gm
xbank0 0 samp_p samp_n rbus_p rbus_n vrst g0_s1 g0_s2_8 g0_s2_4 g0_s2_2 g0_s2_1 g0_s3 g0_rd g0_rs cavnul_bank
xbank1 0 samp_p samp_n rbus_p rbus_n vrst g1_s1 g1_s2_8 g1_s2_4 g1_s2_2 g1_s2_1 g1_s3 g1_rd g1_rs cavnul_bank
xbank2 0 samp_p samp_n rbus_p rbus_n vrst g2_s1 g2_s2_8 g2_s2_4 g2_s2_2 g2_s2_1 g2_s3 g2_rd g2_rs cavnul_bank
xbank3 0 samp_p samp_n rbus_p rbus_n vrst g3_s1 g3_s2_8 g3_s2_4 g3_s2_2 g3_s2_1 g3_s3 g3_rd g3_rs cavnul_bank
xbank4 0 samp_p samp_n rbus_p rbus_n vrst g4_s1 g4_s2_8 g4_s2_4 g4_s2_2 g4_s2_1 g4_s3 g4_rd g4_rs cavnul_bank
xsf   vdd 0 rbus_p rbus_n outp outn vbsf cavnul_sf
xcl_p outp 0 sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5 MF=1
xcl_n outn 0 sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5 MF=1

* ---- wire estimates of cavnul_top ---------------------------------------------
cw_samp_p samp_p 0 80f
cw_samp_n samp_n 0 80f
cw_rbus_p rbus_p 0 80f
cw_rbus_n rbus_n 0 80f
cw_vrst   vrst   0 90f
cw_vcm    vcm    0 25f
cw_vbp    vbp    0 25f
cw_vbpc   vbpc   0 25f
cw_vbnc   vbnc   0 25f
cw_vbn    vbn    0 25f
cw_vbsf   vbsf   0 25f
cw_outp   outp   0 10f
cw_outn   outn   0 10f

* ---- bench lines ----------------------------------------------------------------
* bank 0: unit 1 in the first period, read third
v0_s1 l0_s1 0 pwl(0 {vdd} 10n {vdd} {10n+e} 0 20n 0 {20n+e} {vdd} 40n {vdd} {40n+e} 0)
v0_rd l0_rd 0 pwl(0 0 85n 0 {85n+e} {vdd} 100n {vdd} {100n+e} 0)
v0_rs l0_rs 0 pwl(0 {vdd} 15n {vdd} {15n+e} 0)
* bank 1: unit 2 of the code in the first period, read second
v1_s1 l1_s1 0 pwl(0 {vdd} 10n {vdd} {10n+e} 0)
v1_s2_8 l1_s2_8 0 pwl(0 0 20n 0 {20n+e} {vdd} 40n {vdd} {40n+e} 0)
v1_s2_4 l1_s2_4 0 pwl(0 0 20n 0 {20n+e} {vdd*bit2} 40n {vdd*bit2} {40n+e} 0)
v1_s2_2 l1_s2_2 0 pwl(0 0 20n 0 {20n+e} {vdd*bit1} 40n {vdd*bit1} {40n+e} 0)
v1_s2_1 l1_s2_1 0 pwl(0 0 20n 0 {20n+e} {vdd*bit0} 40n {vdd*bit0} {40n+e} 0)
v1_rd l1_rd 0 pwl(0 0 65n 0 {65n+e} {vdd} 80n {vdd} {80n+e} 0)
v1_rs l1_rs 0 pwl(0 {vdd} 15n {vdd} {15n+e} 0)
* bank 2: unit 3 in the first period, read first
v2_s1 l2_s1 0 pwl(0 {vdd} 10n {vdd} {10n+e} 0)
v2_s3 l2_s3 0 pwl(0 0 20n 0 {20n+e} {vdd} 40n {vdd} {40n+e} 0)
v2_rd l2_rd 0 pwl(0 0 45n 0 {45n+e} {vdd} 60n {vdd} {60n+e} 0)
v2_rs l2_rs 0 pwl(0 {vdd} 15n {vdd} {15n+e} 0)
* bank 3: holds samp at vrst, then samples from the second period on
v3_s1 l3_s1 0 pwl(0 {vdd} 20n {vdd} {20n+e} 0 40n 0 {40n+e} {vdd})
v3_s2_8 l3_s2_8 0 pwl(0 0 40n 0 {40n+e} {vdd})
v3_s2_4 l3_s2_4 0 pwl(0 0 40n 0 {40n+e} {vdd*bit2})
v3_s2_2 l3_s2_2 0 pwl(0 0 40n 0 {40n+e} {vdd*bit1})
v3_s2_1 l3_s2_1 0 pwl(0 0 40n 0 {40n+e} {vdd*bit0})
v3_s3 l3_s3 0 pwl(0 0 40n 0 {40n+e} {vdd})
v3_rs l3_rs 0 pwl(0 {vdd} 35n {vdd} {35n+e} 0)
* bank 4: holds samp at vrst, clears the bus, then is read empty
v4_s1 l4_s1 0 pwl(0 {vdd} 20n {vdd} {20n+e} 0)
v4_rd l4_rd 0 pwl(0 {vdd} 35n {vdd} {35n+e} 0 105n 0 {105n+e} {vdd})
v4_rs l4_rs 0 pwl(0 {vdd} 100n {vdd} {100n+e} 0)

* ---- drivers, one a line ------------------------------------------------------
xd0_s1 vdd 0 l0_s1 g0_s1 cavnul_drv
xd0_s2_8 vdd 0 0 g0_s2_8 cavnul_drv
xd0_s2_4 vdd 0 0 g0_s2_4 cavnul_drv
xd0_s2_2 vdd 0 0 g0_s2_2 cavnul_drv
xd0_s2_1 vdd 0 0 g0_s2_1 cavnul_drv
xd0_s3 vdd 0 0 g0_s3 cavnul_drv
xd0_rd vdd 0 l0_rd g0_rd cavnul_drv
xd0_rs vdd 0 l0_rs g0_rs cavnul_drv
xd1_s1 vdd 0 l1_s1 g1_s1 cavnul_drv
xd1_s2_8 vdd 0 l1_s2_8 g1_s2_8 cavnul_drv
xd1_s2_4 vdd 0 l1_s2_4 g1_s2_4 cavnul_drv
xd1_s2_2 vdd 0 l1_s2_2 g1_s2_2 cavnul_drv
xd1_s2_1 vdd 0 l1_s2_1 g1_s2_1 cavnul_drv
xd1_s3 vdd 0 0 g1_s3 cavnul_drv
xd1_rd vdd 0 l1_rd g1_rd cavnul_drv
xd1_rs vdd 0 l1_rs g1_rs cavnul_drv
xd2_s1 vdd 0 l2_s1 g2_s1 cavnul_drv
xd2_s2_8 vdd 0 0 g2_s2_8 cavnul_drv
xd2_s2_4 vdd 0 0 g2_s2_4 cavnul_drv
xd2_s2_2 vdd 0 0 g2_s2_2 cavnul_drv
xd2_s2_1 vdd 0 0 g2_s2_1 cavnul_drv
xd2_s3 vdd 0 l2_s3 g2_s3 cavnul_drv
xd2_rd vdd 0 l2_rd g2_rd cavnul_drv
xd2_rs vdd 0 l2_rs g2_rs cavnul_drv
xd3_s1 vdd 0 l3_s1 g3_s1 cavnul_drv
xd3_s2_8 vdd 0 l3_s2_8 g3_s2_8 cavnul_drv
xd3_s2_4 vdd 0 l3_s2_4 g3_s2_4 cavnul_drv
xd3_s2_2 vdd 0 l3_s2_2 g3_s2_2 cavnul_drv
xd3_s2_1 vdd 0 l3_s2_1 g3_s2_1 cavnul_drv
xd3_s3 vdd 0 l3_s3 g3_s3 cavnul_drv
xd3_rd vdd 0 0 g3_rd cavnul_drv
xd3_rs vdd 0 l3_rs g3_rs cavnul_drv
xd4_s1 vdd 0 l4_s1 g4_s1 cavnul_drv
xd4_s2_8 vdd 0 0 g4_s2_8 cavnul_drv
xd4_s2_4 vdd 0 0 g4_s2_4 cavnul_drv
xd4_s2_2 vdd 0 0 g4_s2_2 cavnul_drv
xd4_s2_1 vdd 0 0 g4_s2_1 cavnul_drv
xd4_s3 vdd 0 0 g4_s3 cavnul_drv
xd4_rd vdd 0 l4_rd g4_rd cavnul_drv
xd4_rs vdd 0 l4_rs g4_rs cavnul_drv

.options klu
.tran 0.5n 120n
.save v(inp) v(inn) v(samp_p) v(samp_n) v(rbus_p) v(rbus_n) v(outp) v(outn)
+ v(g0_s1) v(g0_rd) v(g1_rd) v(g2_rd) v(g4_rd) v(g4_rs)

.control
run
let vin = v(inp) - v(inn)
let samp = v(samp_p) - v(samp_n)
let rbus = v(rbus_p) - v(rbus_n)
let vout = v(outp) - v(outn)
let sample = v(g0_s1)
let read0 = v(g0_rd)
let read1 = v(g1_rd)
let read2 = v(g2_rd)
let read4 = v(g4_rd)
let reset4 = v(g4_rs)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata blocks_pos.dat vin samp rbus vout sample read0 read1 read2 read4 reset4
rusage all
alterparam vid = -60m
reset
run
let vin = v(inp) - v(inn)
let samp = v(samp_p) - v(samp_n)
let rbus = v(rbus_p) - v(rbus_n)
let vout = v(outp) - v(outn)
let sample = v(g0_s1)
let read0 = v(g0_rd)
let read1 = v(g1_rd)
let read2 = v(g2_rd)
let read4 = v(g4_rd)
let reset4 = v(g4_rs)
wrdata blocks_neg.dat vin samp rbus vout sample read0 read1 read2 read4 reset4
rusage all
.endc
.end
