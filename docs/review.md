# CAVNUL design review: findings and what answers them

The plan of the filter was reviewed before design, and a second review later added three cases.
This table gives one row for each finding and names the bench, test or run that answers it in
the current schematic circuit, or says that none does yet. The failing cases themselves, with
their severity and fix, are kept in the design review record.

| id | finding | answered by | state |
|---|---|---|---|
| B1, L2 | sampling switches lose drive at the top of the swing at ss, -40 C, 1.62 V | sine bench, `min_overdrive_v` and `samp_top_v`, printed at every corner; the 3 um sampling switch is sized for Ron C of 0.32 ns at ss, -40 C, source at 0.66 V | printed at tt, ss_cold, ff_hot; the crossings run is not done |
| B2, L1 | follower and CMFB sense pairs without headroom at ss, -40 C, 1.62 V | sine bench, `min_headroom_v` (input tail, CMFB tails, follower loads), at every corner | printed at every corner; the crossings run is not done |
| B3, L3 | one weak vcm node serving the CMFB and the reset | cavnul_bias has a quiet vcm and a separate 80 uA vrst follower with 22 pF; startup bench prints `cm_v` and `vrst_v`, the impulse bench prints `samp_cm_v` and `vrst_v` | startup row at every corner |
| O1, L4 | unequal driver loads make a small unit-2 group overlap the incoming units | dummy gates pad s2_4, s2_2 and s2_1 to 16 switch gates; drivers bench with all twelve lines of one handover at code 111, both samp extremes, gap from the 1 % switch-current point | bbm_gap row at every corner |
| O2 | one impulse sees one phase of a five-phase filter | impulse bench: five pulses, one in each bank phase, 7 periods apart; mean response, `worst_phase_atten_db` and `image_dbc` | atten and atten_worst_phase rows |
| O3, B5 | null-depth budget spent in full, missing terms | impulse `a_error_pct` and `atten_db` at every corner and in the mismatch run; x-node coupling needs the drawn bank | coupling not answered until the bank is drawn |
| O4 | sampling swing did not fit gm, C0 and the output range | gm 0.41 mS a side (transconductor operating-point bench, schematic, tt); sine bench at code 000 at every corner | sfdr row at every corner |
| O5 | a registered strobe cannot mark 0.5 ns before the read ends | strobe moved to tick 2 and its falling edge made the sample instant (second review, case 3); seqcheck bench `strobe_to_rd_end_ns`; the analysis tests sample at the falling edge and fail a 5 ns early edge | strobe_lead row |
| L5 | supply bench judged with both tones on, on a record too short | supply bench: tones in separate windows of one transient, each fitted over whole cycles with DC and slope after the bank pattern is subtracted, referred by the same run's measured gain; fit tested with tone on a ramp and a swapped sign | psrr rows at every corner and in the mismatch run |
| B4 | CI budget rested on a quarter of the real device count | measured run times of each whole-circuit bench in the README | measured |
| 2nd review, 1 | skew between routed sequencer outputs can turn the gap into an overlap | none yet: the routed sequencer does not exist; its flow must bound the skew between the sampling phases | pending (seqflow) |
| 2nd review, 2 | impulse bench had no current at the sampling edge | pulses run from mid-period to 3 ns past the closing edge and each phase's response is divided by its measured charge in the two periods | atten, atten_worst_phase rows |
| 2nd review, 3 | neither strobe edge marked a valid output | strobe in tick 2, falling 5 ns before rd; benches sample at its falling edge; sfcheck bench `settle_ns` for the 10 ns settling | read_settle and strobe_lead rows |
