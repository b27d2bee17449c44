# Review table

The faults found in the plan by the first design review (DR1 to DR8; the cases are set out in the Design
review, first review) and what answers each in the first cut. Figures are from the schematic (transistors
with junction areas and estimated wire loads, no layout), from `signoff sim` runs of the bench named, at the
corner named; the whole set at every corner is printed by `signoff run`. "Later" names the part that will
answer a case that the first cut does not.

| Id | Case | Answered by | Result |
|---|---|---|---|
| DR1 | An AC operating point leaves the sequencer's flip-flops anywhere | `yucca_emu` apart from `yucca_ctrl`; zac, stab and thd hold its control pins with kit buffers (`sg13g2_buf_1` from the bench supply); the transients with the logic start from RST_N low, or, in pd, from a state preset by .ic | zac at tt: phase error 3.20 deg, \|Z\| 48.9 kOhm, with PD, BOOST, SEL held by the buffers. The control levels that the logic drives are printed at the read-out: func at tt (370 us) PD 1.0 uV, BOOST 0.07 uV, READY and SEL5 1.2 V, SEL3 and SEL7 below 0.1 uV; idd at tt PD, BOOST and READY below 1 uV at each code's read-out, with the selected SEL at 1.2 V; pd at fast PD 1.32 V, BOOST and READY below 5 uV |
| DR2 | A second wake keeps the old count, BOOST and READY; EN falling in BOOST leaves BOOST high | the synchronised enable clears every other register; PD over BOOST | wake (second wake, after EN fell during BOOST) at tt: BOOST high again 1.25 us after the second enable and for 8.0 us, READY 257.25 us after it; every bias line within 1 % 9.68 us and the port within 2 mV 15.3 us after it (slow 19.4 and 20.4 us, fast 9.33 and 89.5 us). pd (EN off during BOOST) at fast: BOOST 1.32 V before EN fell and below 5 uV after, with PD at 1.32 V. The cosimulated sequencer keeps its state through power-down, so the supply switch's cases (second revision) are not covered by these runs |
| DR3 | Breaking the port loop at R's input leaves C's negative conductance closed | stab opens the port loop on P's sense line (PS), with every input that senses P beyond the break (R, C and the differentiator's inputs); tests of the margin measurement with a loop of known margin and one that is unstable open-loop, which must fail (tests/test_measure.py) | stab at tt: port loop margin 88.6 / 77.6 / 54.6 deg at alpha 0.3 / 0.5 / 0.7; the tests pass |
| DR4 | The port loop at alpha 0.7 crosses at 3.6 MHz; stab ran one code | stab runs every ALPHA code and prints each margin and the least | stab at tt: least port margin 54.6 deg (alpha 0.7), least differentiator margin 76.3 deg; at fast 50.6 and 73.7 deg. Later: the sweep of the port's capacitance for the datasheet |
| DR5 | Synchroniser and clock gate still clocked in power-down | the first cell after CLK is the kit's clock gate `sg13g2_lgcp_1`, enabled by raw EN | pd at fast with CLK running through the power-down, macro and a second sequencer on its own supply: 762.3 nA from the macro's supply, of which the sequencer alone draws 669.6 nA: the clock is gated, and the sequencer's leakage alone misses the 200 nA row (signoff/pending) |
| DR6 | Ratio errors, a negative port conductance and OTA lag together overspend the 10 kHz edge | one unit OTA for every gm; R and C one matched pair on one bias line; the net port conductance printed | zac at tt: -47.7 deg at 10 kHz, -48.3 deg at 100 kHz; blocks at tt: net port conductance 0.136 uS (0 to 0.2 uS). At slow the edges miss (see signoff/pending) |
| DR7 | The yield budget forgot the systematic error of each sample | the yield row, 30 fixed-seed samples at slow | `signoff run`, zac over 30 fixed-seed samples at slow: worst 90.3 deg, best 4.89 deg, unmet while the slow corner lacks headroom (signoff/pending). Later: the mismatch budget of the corner sizing |
| DR8 | \|Z\| holds only if integrator and port gm move together | one OTA cell, gm set by its bias current; every coefficient a ratio of bias lines | blocks at tt: unit gm 20.0 uS, integrator-to-port gm ratio 0.0507 (0.05 by design); at fast 17.0 uS and 0.0511; at slow 10.1 uS and 0.115, where the port OTAs lose headroom (see signoff/pending) |
