CAVNUL design review record
===========================

The plan was reviewed before design by reviewers who had the requirements and the plan alone.
A second review later checked three cases against the first whole circuit, a third read the
changed plan (retiming, impulse method, layout, CI budget) with the specification, and a fourth
measured the drawn-bank circuit and read the changed verification plan; a fifth measured the
whole circuit at specification and read the plan beyond it. Each row gives
the failing case, its severity, the fix (or the reason for none) and the bench, test or run that
covers it, or says that none does yet.

First review
------------

The first review's findings were fixed in the plan before design began.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 27 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - B1, L2
     - sampling switches lose their drive at the top of the swing at ss, -40 C, 1.62 V
     - high
     - vcm 0.50-0.55 V, gm 0.4 mS, 3 um switches (Ron C 0.32 ns at ss, -40 C)
     - sine bench `min_overdrive_v` and `samp_top_v` at every corner; crossings run
   * - B2, L1
     - follower and CMFB sense pairs in triode at ss, -40 C, 1.62 V
     - high
     - weak inversion, own wells, long-L loads
     - sine bench `min_headroom_v` (input tail, CMFB tails, follower loads) at every corner;
       crossings run
   * - B3, L3
     - reset charge sags a shared vcm by 30-400 mV
     - high
     - quiet vcm for the CMFB, stiff 80 uA vrst follower with 22 pF
     - startup bench `cm_v` and `vrst_v`; impulse bench `samp_cm_v` and `vrst_v`
   * - O1, L4
     - a small unit-2 group overlaps the incoming units, 37.5 dB
     - high
     - dummy gates pad s2_4, s2_2 and s2_1 to 16 switch gates; one driver for every line
     - drivers bench, twelve lines of one handover at code 111, gap from the 1 % switch current
       (bbm_gap row)
   * - O2
     - one impulse sees one of five bank phases
     - medium
     - five pulses, one a phase, 7 periods apart
     - impulse bench `worst_phase_atten_db` and `image_dbc` (atten_worst_phase row)
   * - O3, B5
     - the null budget is spent at 39.7 dB with terms missing
     - medium
     - RSS budget with named parts, x nodes shielded in layout
     - impulse `a_error_pct` and `atten_db` at every corner and in the mismatch run; extracted
       coupling of the x nodes (bank configuration, reported)
   * - O4
     - a swing of 0.167 V at code 000 exceeds the range
     - medium
     - gm 0.4 mS, SFDR judged at code 000
     - sine bench at every corner (sfdr row)
   * - O5
     - a registered strobe cannot mark 0.5 ns before the read ends
     - medium
     - strobe in tick 2, its falling edge the sample instant (second review, case 3)
     - seqcheck bench (strobe_lead row); analysis tests with a swapped edge
   * - L5
     - both supply tones at once, drift leaking into the bin
     - medium
     - separate tone windows, fit over whole cycles with DC and slope
     - supply bench; spectrum and supply tests (tone on a ramp, swapped sign)
   * - B4
     - the CI budget rested on a quarter of the devices
     - low
     - measured run table
     - the README's CI table

Second review
-------------

The second review's cases were each run against the first whole circuit.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 27 27

   * - case
     - failing case
     - severity
     - fix or reason
     - covered by
   * - 1
     - a routed s1 leaving 150 ps after the incoming phases overlaps three fresh units by 75 ps
       (drivers bench at tt with the outgoing inputs 150 ps late: gap -96 ps)
     - high
     - fixed: every sampling line is retimed by its own cavnul_rt flop on one pclk line, so
       the sequencer's skew never reaches a switch
     - drivers bench `gap_skewed_ps` with D inputs moved by up to +-1 ns (bbm_gap_skewed row)
   * - 2
     - pulses that end inside a period hide edge skew and unequal RC
     - high
     - pulses held across the closing sampling edge, each phase divided by its own two-period
       charge
     - impulse bench (atten_worst_phase row)
   * - 3
     - the next stage can sample after the read switches open, and the rising strobe comes
       before the follower settles
     - medium
     - strobe in tick 2, falling 5 ns before rd, is the output sample instant; readout settles
       in 10 ns
     - seqcheck (strobe_lead row), sfcheck (read_settle row)

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 27 27

   * - id
     - failing case
     - severity
     - fix or reason
     - covered by
   * - R1
     - the additions (wider impulse spacing, thirty flops, model codes) take CI to about 56
       minutes on 8 cores
     - high
     - 7-period spacing kept, both poles fitted over the whole record; the flops' cost measured on
       one impulse run (about twice the run time, not 24 %); no saving pays for it yet, so the
       case still holds for CI time
     - impulse post tests (two poles, overlapping pulses 7 periods apart); the README's CI table
   * - R2
     - gate-line resistance closes the fast-corner gap unseen (500 um of minimum metal 1 lags
       about 40 ps)
     - high
     - gate lines on metal 2 rows with metal 1 spines, equal wire on the six sampling lines;
       far end 1.07 ps behind the near end
     - line_lag row and the drivers bench on the RC-extracted lines (bbm_gap_drawn row), both in
       the bank's configuration
   * - R3
     - a model driven by the raw states integrates unit 1 for 15 ns: taps 0.75 : 1 : 1, null
       moved 0.016 fs
     - high
     - the model holds the thirty pclk registers
     - the model's bench (tests/test_model.py) puts charge in ticks 2-3 of a period and a DC
       input at every code; with the flops removed the same bench fails (DC reads 0.75 of the
       gain); seqbench checks the retimed states against the timing table; the model bench
       compares the model's null with the whole circuit's at tt for every code
       (model_agreement row)
   * - R4
     - the first reads after release are not valid
     - medium
     - period 0's state presented before the first pclk edge after release
     - startup bench (period0_units, reset_powerup and reset_from_running rows); seqbench checks
       that the first valid output is the fifth read after release; every bench discards the
       reads before the fifth
   * - R5
     - a one-cell group cannot share the array's centroid
     - low
     - the two u2_1 cells on the centre cells of one diagonal, the dummies on the other; each
       half's u2_1 half a pitch off
     - the layout script's map and the layout plot

Review of the drawn-bank circuit and the changed verification plan
------------------------------------------------------------------

The review measured the landed drawn-bank circuit at tt (code 111 unless said) through
`signoff sim`, with the extracted bank edited in copies of the run folder. A direct tone at the
null read 52.5 dB at code 011 where the impulse bench read 53.8 dB (about 89 dB on the
schematic): the null of the drawn bank was real. Its fitted taps: tap 0 -0.58 % of the main tap,
unit 1 1.69 % heavier than unit 3, a -1.13 % (the schematic: all within 0.03 %). With every
coupling capacitor of the extracted bank moved to ground the run read a +0.02 % and 88.8 dB; the
four samp-rbus capacitors (12.2, 2.7 and 2.2 fF a bank) and the 28 line-to-line capacitors were
the main paths, the held x nodes' coupling to samp and rbus (0.085 % at the worst node) the rest.
Line loads, bus capacitance and vrst's couplings were not the cause. One whole-circuit run cost
75-100 s of set-up and 0.3-0.56 s a simulated ns, and the thirty flops about a third of it.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 27 27

   * - id
     - failing case
     - severity
     - fix or reason
     - covered by
   * - R6
     - one pole before the FIR fitted across three codes, though it moves with the code
       (C_p / (C_p + (24 + k) C0/8)): 0.6-1 % of each pulse misplaced onto an outer tap, the
       reading capped near 60 dB
     - high
     - the impulse fit takes each period's code from the run and the pole before the FIR as
       C_p / (C_p + (24 + k) C0/8) with one fitted C_p, indexed by the code of the period that
       leaves the charge; offsets per code; outputs that mix codes left out of the taps
     - tests/test_impulse_post.py: a synthetic three-segment record (poles 0.184, 0.167, 0.150
       and 0.13; a = 1, 1.375, 1.875) returns each code's a and outer taps within 0.01 %; the
       shared-pole fit on the same record is kept as a listed miss; one three-code run at tt
       against three one-code runs and `make tone` (design notes, section 19)
   * - R7
     - the CI budget did not close on the cost model: 640-770 CPU-minutes, 78-110 minutes on
       8 cores
     - high
     - a pulsed static retiming latch in place of the dynamic flop (measured on one run: 2 % of
       its time, not the third that its devices promised); three codes in one impulse run (26 %
       less than three one-code runs at tt); the drivers bench's shorter record and thresholds
       bisected from 14 operating points; the bank's hold bench's 100 ps step limit; no
       `at = {code}` on an impulse
       row; the model's fault judged on a row of its block runs (model_blocks_a), run by the
       block runs alone (the `blocks` bench); KLU kept after `reset` in the drivers and hold
       benches and used in the lines bench; the benches started from the sequencer's reset
       state, the model bench's one-pulse record three periods shorter, and fixed gmin steps
       in the bank's drivers bench; minutes a bench from measured runs
     - the README's CI table, from the clean-clone CI run's own logs (section 6: the CI run of
       commit e92e0f1 took 66.8 minutes, over the 60 allowed); the levers' measurements in the
       design notes, sections 13, 17, 19 and 21
   * - R8
     - shields beside some lines and not others make line loads unequal; s2 lines kept 20-27 fF
       to each other
     - high
     - every sampling line between identical vss shields on three tracks, half of each line's
       stubs on the lower and half on the upper track (or all on the middle one), dummy stubs
       for the lines with fewer cells; totals 166.5 to 169.5 fF (design notes, section 18)
     - line_spread row (coupling bench, each line's capacitance printed) in the bank's
       configuration
   * - R9
     - the layout budget named a alone, while unequal outer taps and a direct path also set the
       drawn bank's null
     - high
     - samp below the switch strip and rbus above it, each between vss shields and on spines of
       their own (worst samp-rbus pair 0.047 fF); p and n swap tracks by row (0.32 % apart);
       attenuation 69.20, 69.74 and 75.14 dB at 000, 011 and 111 (tt, three-code impulse run of
       the clean-clone CI run of commit 1616e9c, 2026-12-24 22:20). Still open after three
       recorded attempts: a -0.304, -0.240 and -0.107 %, outer taps 0.113, 0.158 and 0.412 %
       apart and tap 0 0.111, 0.092 and 0.068 % of the main tap, set by the held x nodes'
       coupling to samp across the sampling switch (x_coupling 0.0727 %)
     - samp_rbus_coupling, pn_balance and x_coupling (pending, out of reach) rows in the bank's
       configuration; bank_a_budget, bank_outer_taps and bank_tap0 (pending, out of reach, with
       three attempts each in doc/attempts) on the impulse bench's per-code figures
   * - R21
     - latches' D fed by the port buffer: the gate drew x's charge from D; drawn gap 196.6 ps
       at ss_cold
     - high
     - clocked-inverter latch input and clocked keeper: 51.5 to 128.9 ps
     - drivers bench with buffered D and pclk (bbm_gap, bbm_gap_drawn)

Review of the whole circuit at specification and of the plan beyond it
-----------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 27 27

   * - id
     - failing case
     - severity
     - fix or reason
     - covered by
   * - R10
     - the direct tone reads the null shallower than the impulse fit (67.0, 67.5 and 69.3 dB
       against 69.2, 69.7 and 75.1 dB at tt)
     - high
     - not traced yet; the datasheet quotes the fit and points to the tone's figures in the design
       notes (section 20), both referred to the input charge a period
     - `make tone` outside CI; listed in signoff/pending (impulse_tone_agreement)
   * - R11
     - an interferer at the null passes the transconductor whole; its headroom at ss, 1.62 V,
       -40 C was unchecked
     - high
     - none yet: the sine bench prints min_headroom_v of the input tail, CMFB tails and
       follower loads (0.071 V at ss_cold in run E), not of the cascodes, and no row holds it
     - none yet
   * - R12
     - the handover gap is judged at three corners without mismatch
     - high
     - crossings run for every change of the driver or latch (design notes, sections 15, 20
       and 22); 8 mismatch samples at ss_cold on the drawn cells overlap in some samples
       (-35.7 to 46.0 ps, design notes section 22)
     - no mismatch row yet; the crossings' figures in the design notes
   * - R13
     - vcm tracks the supply, and a filter against a supply tone would break start-up
     - medium
     - vcm left unfiltered; how much of a 1 MHz tone reaches vcm is not measured yet
     - none yet
   * - R14
     - the accuracy rule was looser than the rows it guards, and the cost budget did not close
     - high
     - reltol 3e-4 and the step limits judged against `make reference` (reltol 1e-5); the
       hold bench's step limit against a 5 ps reference (design notes, sections 13 and 21);
       CI at 66.8 minutes, over its 60 (signoff/pending, ci_time)
     - the comparison tables in the design notes; the README's CI table from run E
