CAVNUL design review record
===========================

The plan was reviewed before design by reviewers who had the requirements and the plan alone,
and a second review later read the plan and the specification again. Each row gives the failing
case, its severity, the fix (or the reason for none) and the test or run that covers it.

First review
------------

The first review's findings were fixed in the plan before design began.

=======  ==========================================================  ========  ==============================================  =====================================
id       failing case                                                severity  fix                                             covered by
=======  ==========================================================  ========  ==============================================  =====================================
B1, L2   switch overdrive gone at the top of the swing, ss, -40 C    high      vcm 0.50-0.55 V, gm 0.4 mS, sized switches      sine bench overdrive, every corner
B2, L1   follower and sense pairs in triode at ss, -40 C, 1.62 V     high      weak inversion, own wells, long-L loads         sine bench headroom, every corner
B3, L3   reset charge sags the shared vcm by 30-400 mV               high      quiet vcm and stiff vrst follower               startup bench, impulse samp CM
O1, L4   small unit-2 group overlaps the incoming units, 37.5 dB     high      equal line loads, one driver for all lines      drivers bench, twelve lines
O2       one impulse sees one of five bank phases                    medium    five pulses, one a phase                        impulse bench
O3, B5   null budget spent at 39.7 dB with terms missing             medium    RSS budget with named parts                     impulse bench, every corner
O4       swing of 0.167 V at code 000 exceeds the range              medium    gm 0.4 mS, SFDR at code 000                     sine bench
O5       registered strobe cannot mark 0.5 ns before read ends       medium    strobe timing moved (second review, case 3)     seqcheck bench
L5       both supply tones at once, drift leaking into the bin       medium    separate tones, fit with DC and slope           supply bench, spectrum tests
B4       CI budget on a quarter of the devices                       low       measured run table                              README run table
=======  ==========================================================  ========  ==============================================  =====================================

Second review
-------------

The second review's cases were each checked against the built circuit, as below. For case 1
the drivers bench was run once at tt with the outgoing lines' inputs 150 ps late: the gap
became -96 ps, an overlap, so the case holds for any sequencer whose outputs skew that much.

=====  ==============================================================  ========  =====================================================  ===========================================
case   failing case                                                    severity  fix or reason                                          covered by
=====  ==============================================================  ========  =====================================================  ===========================================
1      a routed s1 leaving 150 ps after the incoming phases overlaps   high      not built: the sequencer is not routed yet; its flow   pending (seqflow)
       three fresh units by 75 ps and loses 13 % of its charge                   must bound the skew between the sampling phases
2      pulses that end inside a period hide edge skew and unequal RC   high      pulses held across the closing sampling edge, each     impulse bench, atten_worst_phase row
                                                                                 phase divided by its own two-period charge
3      the next stage can sample after the read switches open, and     medium    strobe in tick 2, falling 5 ns before rd, is the       seqcheck (strobe_lead row), sfcheck
       the rising strobe comes before the follower settles                       output sample instant; readout settles in 10 ns        (read_settle row)
=====  ==============================================================  ========  =====================================================  ===========================================
