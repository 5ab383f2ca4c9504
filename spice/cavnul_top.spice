* ----------------------------------------------------------------------------
* cavnul_top.spice : whole CAVNUL filter, one transconductor and five banks
* ----------------------------------------------------------------------------
.subckt cavnul_top vdd vss inp inn outp outn iref
+ s1_0 s2_8_0 s2_4_0 s2_2_0 s2_1_0 s3_0 rd_0 rs_0
+ s1_1 s2_8_1 s2_4_1 s2_2_1 s2_1_1 s3_1 rd_1 rs_1
+ s1_2 s2_8_2 s2_4_2 s2_2_2 s2_1_2 s3_2 rd_2 rs_2
+ s1_3 s2_8_3 s2_4_3 s2_2_3 s2_1_3 s3_3 rd_3 rs_3
+ s1_4 s2_8_4 s2_4_4 s2_2_4 s2_1_4 s3_4 rd_4 rs_4 pclk flop_set flop_clr_n

* ---- bias and transconductor ----------------------------------------------
xbias vdd vss iref vcm vrst vbp vbpc vbnc vbn vbsf cavnul_bias
xgm   vdd vss inp inn samp_p samp_n vcm vbp vbpc vbnc vbn cavnul_gm

* ---- banks -----------------------------------------------------------------
xbank0 vss samp_p samp_n rbus_p rbus_n vrst g_s1_0 g_s2_8_0 g_s2_4_0 g_s2_2_0 g_s2_1_0 g_s3_0 g_rd_0 g_rs_0 cavnul_bank
xbank1 vss samp_p samp_n rbus_p rbus_n vrst g_s1_1 g_s2_8_1 g_s2_4_1 g_s2_2_1 g_s2_1_1 g_s3_1 g_rd_1 g_rs_1 cavnul_bank
xbank2 vss samp_p samp_n rbus_p rbus_n vrst g_s1_2 g_s2_8_2 g_s2_4_2 g_s2_2_2 g_s2_1_2 g_s3_2 g_rd_2 g_rs_2 cavnul_bank
xbank3 vss samp_p samp_n rbus_p rbus_n vrst g_s1_3 g_s2_8_3 g_s2_4_3 g_s2_2_3 g_s2_1_3 g_s3_3 g_rd_3 g_rs_3 cavnul_bank
xbank4 vss samp_p samp_n rbus_p rbus_n vrst g_s1_4 g_s2_8_4 g_s2_4_4 g_s2_2_4 g_s2_1_4 g_s3_4 g_rd_4 g_rs_4 cavnul_bank

* ---- pclk pulse and retiming latches ----------------------------------------
* One pulse generator opens all thirty latches after each pclk rise. In reset
* the s1 latches are set (set from flop_set) and the rest cleared (clr_n from
* flop_clr_n).
xpg     vdd vss pclk ck_l ckb_l cavnul_pg
xd_set  vdd vss flop_set rst_l cavnul_drv
xd_clr  vdd vss flop_clr_n rst_n_l cavnul_drv
xr_s1_0 vdd vss s1_0 ck_l ckb_l rst_l vdd q_s1_0 cavnul_rt
xr_s2_8_0 vdd vss s2_8_0 ck_l ckb_l vss rst_n_l q_s2_8_0 cavnul_rt
xr_s2_4_0 vdd vss s2_4_0 ck_l ckb_l vss rst_n_l q_s2_4_0 cavnul_rt
xr_s2_2_0 vdd vss s2_2_0 ck_l ckb_l vss rst_n_l q_s2_2_0 cavnul_rt
xr_s2_1_0 vdd vss s2_1_0 ck_l ckb_l vss rst_n_l q_s2_1_0 cavnul_rt
xr_s3_0 vdd vss s3_0 ck_l ckb_l vss rst_n_l q_s3_0 cavnul_rt
xr_s1_1 vdd vss s1_1 ck_l ckb_l rst_l vdd q_s1_1 cavnul_rt
xr_s2_8_1 vdd vss s2_8_1 ck_l ckb_l vss rst_n_l q_s2_8_1 cavnul_rt
xr_s2_4_1 vdd vss s2_4_1 ck_l ckb_l vss rst_n_l q_s2_4_1 cavnul_rt
xr_s2_2_1 vdd vss s2_2_1 ck_l ckb_l vss rst_n_l q_s2_2_1 cavnul_rt
xr_s2_1_1 vdd vss s2_1_1 ck_l ckb_l vss rst_n_l q_s2_1_1 cavnul_rt
xr_s3_1 vdd vss s3_1 ck_l ckb_l vss rst_n_l q_s3_1 cavnul_rt
xr_s1_2 vdd vss s1_2 ck_l ckb_l rst_l vdd q_s1_2 cavnul_rt
xr_s2_8_2 vdd vss s2_8_2 ck_l ckb_l vss rst_n_l q_s2_8_2 cavnul_rt
xr_s2_4_2 vdd vss s2_4_2 ck_l ckb_l vss rst_n_l q_s2_4_2 cavnul_rt
xr_s2_2_2 vdd vss s2_2_2 ck_l ckb_l vss rst_n_l q_s2_2_2 cavnul_rt
xr_s2_1_2 vdd vss s2_1_2 ck_l ckb_l vss rst_n_l q_s2_1_2 cavnul_rt
xr_s3_2 vdd vss s3_2 ck_l ckb_l vss rst_n_l q_s3_2 cavnul_rt
xr_s1_3 vdd vss s1_3 ck_l ckb_l rst_l vdd q_s1_3 cavnul_rt
xr_s2_8_3 vdd vss s2_8_3 ck_l ckb_l vss rst_n_l q_s2_8_3 cavnul_rt
xr_s2_4_3 vdd vss s2_4_3 ck_l ckb_l vss rst_n_l q_s2_4_3 cavnul_rt
xr_s2_2_3 vdd vss s2_2_3 ck_l ckb_l vss rst_n_l q_s2_2_3 cavnul_rt
xr_s2_1_3 vdd vss s2_1_3 ck_l ckb_l vss rst_n_l q_s2_1_3 cavnul_rt
xr_s3_3 vdd vss s3_3 ck_l ckb_l vss rst_n_l q_s3_3 cavnul_rt
xr_s1_4 vdd vss s1_4 ck_l ckb_l rst_l vdd q_s1_4 cavnul_rt
xr_s2_8_4 vdd vss s2_8_4 ck_l ckb_l vss rst_n_l q_s2_8_4 cavnul_rt
xr_s2_4_4 vdd vss s2_4_4 ck_l ckb_l vss rst_n_l q_s2_4_4 cavnul_rt
xr_s2_2_4 vdd vss s2_2_4 ck_l ckb_l vss rst_n_l q_s2_2_4 cavnul_rt
xr_s2_1_4 vdd vss s2_1_4 ck_l ckb_l vss rst_n_l q_s2_1_4 cavnul_rt
xr_s3_4 vdd vss s3_4 ck_l ckb_l vss rst_n_l q_s3_4 cavnul_rt

* ---- switch drivers, one a line --------------------------------------------
xd_s1_0 vdd vss q_s1_0 g_s1_0 cavnul_drv
xd_s2_8_0 vdd vss q_s2_8_0 g_s2_8_0 cavnul_drv
xd_s2_4_0 vdd vss q_s2_4_0 g_s2_4_0 cavnul_drv
xd_s2_2_0 vdd vss q_s2_2_0 g_s2_2_0 cavnul_drv
xd_s2_1_0 vdd vss q_s2_1_0 g_s2_1_0 cavnul_drv
xd_s3_0 vdd vss q_s3_0 g_s3_0 cavnul_drv
xd_rd_0 vdd vss rd_0 g_rd_0 cavnul_drv
xd_rs_0 vdd vss rs_0 g_rs_0 cavnul_drv
xd_s1_1 vdd vss q_s1_1 g_s1_1 cavnul_drv
xd_s2_8_1 vdd vss q_s2_8_1 g_s2_8_1 cavnul_drv
xd_s2_4_1 vdd vss q_s2_4_1 g_s2_4_1 cavnul_drv
xd_s2_2_1 vdd vss q_s2_2_1 g_s2_2_1 cavnul_drv
xd_s2_1_1 vdd vss q_s2_1_1 g_s2_1_1 cavnul_drv
xd_s3_1 vdd vss q_s3_1 g_s3_1 cavnul_drv
xd_rd_1 vdd vss rd_1 g_rd_1 cavnul_drv
xd_rs_1 vdd vss rs_1 g_rs_1 cavnul_drv
xd_s1_2 vdd vss q_s1_2 g_s1_2 cavnul_drv
xd_s2_8_2 vdd vss q_s2_8_2 g_s2_8_2 cavnul_drv
xd_s2_4_2 vdd vss q_s2_4_2 g_s2_4_2 cavnul_drv
xd_s2_2_2 vdd vss q_s2_2_2 g_s2_2_2 cavnul_drv
xd_s2_1_2 vdd vss q_s2_1_2 g_s2_1_2 cavnul_drv
xd_s3_2 vdd vss q_s3_2 g_s3_2 cavnul_drv
xd_rd_2 vdd vss rd_2 g_rd_2 cavnul_drv
xd_rs_2 vdd vss rs_2 g_rs_2 cavnul_drv
xd_s1_3 vdd vss q_s1_3 g_s1_3 cavnul_drv
xd_s2_8_3 vdd vss q_s2_8_3 g_s2_8_3 cavnul_drv
xd_s2_4_3 vdd vss q_s2_4_3 g_s2_4_3 cavnul_drv
xd_s2_2_3 vdd vss q_s2_2_3 g_s2_2_3 cavnul_drv
xd_s2_1_3 vdd vss q_s2_1_3 g_s2_1_3 cavnul_drv
xd_s3_3 vdd vss q_s3_3 g_s3_3 cavnul_drv
xd_rd_3 vdd vss rd_3 g_rd_3 cavnul_drv
xd_rs_3 vdd vss rs_3 g_rs_3 cavnul_drv
xd_s1_4 vdd vss q_s1_4 g_s1_4 cavnul_drv
xd_s2_8_4 vdd vss q_s2_8_4 g_s2_8_4 cavnul_drv
xd_s2_4_4 vdd vss q_s2_4_4 g_s2_4_4 cavnul_drv
xd_s2_2_4 vdd vss q_s2_2_4 g_s2_2_4 cavnul_drv
xd_s2_1_4 vdd vss q_s2_1_4 g_s2_1_4 cavnul_drv
xd_s3_4 vdd vss q_s3_4 g_s3_4 cavnul_drv
xd_rd_4 vdd vss rd_4 g_rd_4 cavnul_drv
xd_rs_4 vdd vss rs_4 g_rs_4 cavnul_drv

* ---- readout ----------------------------------------------------------------
xsf vdd vss rbus_p rbus_n outp outn vbsf cavnul_sf

* ---- estimated wire loads ----------------------------------------------------
* Estimates for the nets between blocks, about 0.13 fF/um of routed metal;
* a drawn block takes its own nets' share from extraction instead.
* samp and rbus run past all five banks, about 600 um each.
cw_samp_p  samp_p  vss 80f
cw_samp_n  samp_n  vss 80f
cw_rbus_p  rbus_p  vss 80f
cw_rbus_n  rbus_n  vss 80f
* vrst and vcm, about 700 um and 200 um
cw_vrst    vrst    vss 90f
cw_vcm     vcm     vss 25f
* bias lines to the transconductor and the followers, about 200 um
cw_vbp     vbp     vss 25f
cw_vbpc    vbpc    vss 25f
cw_vbnc    vbnc    vss 25f
cw_vbn     vbn     vss 25f
cw_vbsf    vbsf    vss 25f
* ck and ckb past the thirty latches, about 600 um each, and the two reset lines
cw_ck      ck_l    vss 80f
cw_ckb     ckb_l   vss 80f
cw_rst     rst_l   vss 80f
cw_rst_n   rst_n_l vss 80f
* driver to bank, about 40 um a line
* bank 0
cw_s1_0 g_s1_0 vss 5f
cw_s2_8_0 g_s2_8_0 vss 5f
cw_s2_4_0 g_s2_4_0 vss 5f
cw_s2_2_0 g_s2_2_0 vss 5f
cw_s2_1_0 g_s2_1_0 vss 5f
cw_s3_0 g_s3_0 vss 5f
cw_rd_0 g_rd_0 vss 5f
cw_rs_0 g_rs_0 vss 5f
* bank 1
cw_s1_1 g_s1_1 vss 5f
cw_s2_8_1 g_s2_8_1 vss 5f
cw_s2_4_1 g_s2_4_1 vss 5f
cw_s2_2_1 g_s2_2_1 vss 5f
cw_s2_1_1 g_s2_1_1 vss 5f
cw_s3_1 g_s3_1 vss 5f
cw_rd_1 g_rd_1 vss 5f
cw_rs_1 g_rs_1 vss 5f
* bank 2
cw_s1_2 g_s1_2 vss 5f
cw_s2_8_2 g_s2_8_2 vss 5f
cw_s2_4_2 g_s2_4_2 vss 5f
cw_s2_2_2 g_s2_2_2 vss 5f
cw_s2_1_2 g_s2_1_2 vss 5f
cw_s3_2 g_s3_2 vss 5f
cw_rd_2 g_rd_2 vss 5f
cw_rs_2 g_rs_2 vss 5f
* bank 3
cw_s1_3 g_s1_3 vss 5f
cw_s2_8_3 g_s2_8_3 vss 5f
cw_s2_4_3 g_s2_4_3 vss 5f
cw_s2_2_3 g_s2_2_3 vss 5f
cw_s2_1_3 g_s2_1_3 vss 5f
cw_s3_3 g_s3_3 vss 5f
cw_rd_3 g_rd_3 vss 5f
cw_rs_3 g_rs_3 vss 5f
* bank 4
cw_s1_4 g_s1_4 vss 5f
cw_s2_8_4 g_s2_8_4 vss 5f
cw_s2_4_4 g_s2_4_4 vss 5f
cw_s2_2_4 g_s2_2_4 vss 5f
cw_s2_1_4 g_s2_1_4 vss 5f
cw_s3_4 g_s3_4 vss 5f
cw_rd_4 g_rd_4 vss 5f
cw_rs_4 g_rs_4 vss 5f
* outputs to the block's pins, about 80 um
cw_outp    outp    vss 10f
cw_outn    outn    vss 10f
.ends cavnul_top
