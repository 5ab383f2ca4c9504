* ----------------------------------------------------------------------------
* pulses.inc : code steps and fifteen input pulses of the three-code record
* ----------------------------------------------------------------------------
* The bench sets tedge, ts, vid, vicm, the first pulse's period p0, the
* spacing sp of the five pulses a code (coprime to 5, so they visit every
* bank phase once) and the quiet periods after a code step. Code 000 runs
* from reset; 011 from period e1 and 111 from period e2. The last pulse of a
* code leaves its four taps and the charge it hands on in periods s+1 to
* s+4, so the next code starts at s+5. The three outputs after a code step
* mix two codes (their taps 0 to 3 span the step) and carry no pulse of
* their own; the next code's first pulse comes `quiet` periods after them,
* where that code's offsets and the tails show alone.
.param e1   = {p0 + 4*sp + 5}
.param p1   = {e1 + 3 + quiet}
.param e2   = {p1 + 4*sp + 5}
.param p2   = {e2 + 3 + quiet}
.param pend = {p2 + 4*sp + 6}

* ---- code lines ----------------------------------------------------------------
* The sequencer takes the code at the clock edge that presents a period's
* state, 10 ns before the period; the lines move 12.5 ns before it, between
* two ticks.
.param tc1 = {tedge + e1*ts - 12.5n}
.param tc2 = {tedge + e2*ts - 12.5n}
.param ec  = 100p
vc2   code2 0 pwl(0 0 {tc2} 0 {tc2+ec} {vdd})
vc1   code1 0 pwl(0 0 {tc1} 0 {tc1+ec} {vdd})
vc0   code0 0 pwl(0 0 {tc1} 0 {tc1+ec} {vdd})

* ---- input pulses ---------------------------------------------------------------
* Each pulse runs from mid-period to 3 ns past the closing sampling edge, so
* the handover is crossed with current flowing.
.param w = 13n
.param e = 200p
.param ta0 = {tedge + p0*ts + 10n}
.param ta1 = {ta0 + sp*ts}
.param ta2 = {ta0 + 2*sp*ts}
.param ta3 = {ta0 + 3*sp*ts}
.param ta4 = {ta0 + 4*sp*ts}
.param tb0 = {tedge + p1*ts + 10n}
.param tb1 = {tb0 + sp*ts}
.param tb2 = {tb0 + 2*sp*ts}
.param tb3 = {tb0 + 3*sp*ts}
.param tb4 = {tb0 + 4*sp*ts}
.param tg0 = {tedge + p2*ts + 10n}
.param tg1 = {tg0 + sp*ts}
.param tg2 = {tg0 + 2*sp*ts}
.param tg3 = {tg0 + 3*sp*ts}
.param tg4 = {tg0 + 4*sp*ts}
.param vhp = {vicm + vid/2}
.param vhn = {vicm - vid/2}
vinp inp_s 0 pwl(0 {vicm}
+ {ta0} {vicm} {ta0+e} {vhp} {ta0+w} {vhp} {ta0+w+e} {vicm}
+ {ta1} {vicm} {ta1+e} {vhp} {ta1+w} {vhp} {ta1+w+e} {vicm}
+ {ta2} {vicm} {ta2+e} {vhp} {ta2+w} {vhp} {ta2+w+e} {vicm}
+ {ta3} {vicm} {ta3+e} {vhp} {ta3+w} {vhp} {ta3+w+e} {vicm}
+ {ta4} {vicm} {ta4+e} {vhp} {ta4+w} {vhp} {ta4+w+e} {vicm}
+ {tb0} {vicm} {tb0+e} {vhp} {tb0+w} {vhp} {tb0+w+e} {vicm}
+ {tb1} {vicm} {tb1+e} {vhp} {tb1+w} {vhp} {tb1+w+e} {vicm}
+ {tb2} {vicm} {tb2+e} {vhp} {tb2+w} {vhp} {tb2+w+e} {vicm}
+ {tb3} {vicm} {tb3+e} {vhp} {tb3+w} {vhp} {tb3+w+e} {vicm}
+ {tb4} {vicm} {tb4+e} {vhp} {tb4+w} {vhp} {tb4+w+e} {vicm}
+ {tg0} {vicm} {tg0+e} {vhp} {tg0+w} {vhp} {tg0+w+e} {vicm}
+ {tg1} {vicm} {tg1+e} {vhp} {tg1+w} {vhp} {tg1+w+e} {vicm}
+ {tg2} {vicm} {tg2+e} {vhp} {tg2+w} {vhp} {tg2+w+e} {vicm}
+ {tg3} {vicm} {tg3+e} {vhp} {tg3+w} {vhp} {tg3+w+e} {vicm}
+ {tg4} {vicm} {tg4+e} {vhp} {tg4+w} {vhp} {tg4+w+e} {vicm})
vinn inn_s 0 pwl(0 {vicm}
+ {ta0} {vicm} {ta0+e} {vhn} {ta0+w} {vhn} {ta0+w+e} {vicm}
+ {ta1} {vicm} {ta1+e} {vhn} {ta1+w} {vhn} {ta1+w+e} {vicm}
+ {ta2} {vicm} {ta2+e} {vhn} {ta2+w} {vhn} {ta2+w+e} {vicm}
+ {ta3} {vicm} {ta3+e} {vhn} {ta3+w} {vhn} {ta3+w+e} {vicm}
+ {ta4} {vicm} {ta4+e} {vhn} {ta4+w} {vhn} {ta4+w+e} {vicm}
+ {tb0} {vicm} {tb0+e} {vhn} {tb0+w} {vhn} {tb0+w+e} {vicm}
+ {tb1} {vicm} {tb1+e} {vhn} {tb1+w} {vhn} {tb1+w+e} {vicm}
+ {tb2} {vicm} {tb2+e} {vhn} {tb2+w} {vhn} {tb2+w+e} {vicm}
+ {tb3} {vicm} {tb3+e} {vhn} {tb3+w} {vhn} {tb3+w+e} {vicm}
+ {tb4} {vicm} {tb4+e} {vhn} {tb4+w} {vhn} {tb4+w+e} {vicm}
+ {tg0} {vicm} {tg0+e} {vhn} {tg0+w} {vhn} {tg0+w+e} {vicm}
+ {tg1} {vicm} {tg1+e} {vhn} {tg1+w} {vhn} {tg1+w+e} {vicm}
+ {tg2} {vicm} {tg2+e} {vhn} {tg2+w} {vhn} {tg2+w+e} {vicm}
+ {tg3} {vicm} {tg3+e} {vhn} {tg3+w} {vhn} {tg3+w+e} {vicm}
+ {tg4} {vicm} {tg4+e} {vhn} {tg4+w} {vhn} {tg4+w+e} {vicm})
rinp  inp_s inp 500
rinn  inn_s inn 500
