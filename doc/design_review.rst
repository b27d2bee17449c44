Design review
=============

The design reviews of yucca-phase, with each failing case, the fix taken into the design, the test or run
that answers it, and its result. Two reviews read the plan before any circuit existed (the first review,
DR1 to DR8, and the plan's second review, R2.1 to R2.4); one read the first cut's results (R3.1 to R3.8); one
read the plan's second revision (DR9 to DR13), and ran no simulation; one read the corners work's results
(R4.1 to R4.4); one read the plan's third revision (DR14 to DR18), and ran no simulation; one read the
documents (D1). Each case held for the design as it stood. Results name the bench, the corner and whether they come from the schematic or the extracted core
(yucca_diff drawn by layout/yucca_diff.py and extracted by signoff, capacitance only; every other block is
its schematic with junction areas and estimated wire loads). "CI" in a result means the CI run of commit dc788a0 on a clean clone (``.ci/run``, ``signoff run`` of both
configurations); other results name their ``signoff sim`` runs. A case whose part is not built, or
whose row is missed, says so, and stands in signoff/pending.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 24 6 22 18 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Answered by
     - Result
   * - DR1
     - An AC operating point has no clock edge, so the sequencer's flip-flops settle anywhere; a stray PD or SEL reads as a phase of -90, -27 or -63 degrees.
     - high
     - The analog emulator ``yucca_emu`` is separate from ``yucca_ctrl``; AC and THD benches hold its control pins with kit buffers; the logic acts only in the transients, which start from reset.
     - zac, stab, thd on ``yucca_emu``; control levels printed by idd, pd and func
     - CI: zac, stab and thd on ``yucca_emu`` with its control pins held by kit buffers at every corner. func at tt prints the control levels at 370 us: PD 6e-06 V, BOOST 1.1e-07 V, READY 1.2 V, SEL5 1.2 V.
   * - DR2
     - A second wake with only the synchroniser cleared keeps the old count, BOOST and READY; EN falling during BOOST leaves BOOST high in power-down.
     - high
     - The synchronised enable is the asynchronous clear of every other register; PD overrides BOOST.
     - wake (second wake), pd (entered during BOOST)
     - CI, wake at every corner, measured wake after a sleep and an aborted rise: bias within 1 % tt 8.498; slow 9.913; fast 7.181 us, port within 2 mV tt 13.52; slow 46.86; fast 67.58 us; BOOST 8.0 us long and READY 257.41 us after the enable (wake at tt). pd at fast enters power-down from BOOST (sequencer preset there) with PD at the rail and BOOST off after EN falls.
   * - DR3
     - Breaking the port loop at R's input leaves C's negative conductance closed, so the open loop has a right-half-plane pole and its Bode margin means nothing.
     - high
     - The port loop is opened on P's sense line, with every input that senses P beyond the break.
     - stab's port loop; the margin measurement's tests with a known loop and an unstable one
     - tests/test_measure.py passes (a loop of known margin, unstable open loops that must fail). CI, stab: port loop opened on P's sense line, least margin over the codes tt 31.06; slow 42.25; fast 29.12 deg, at alpha 0.7; missed (DR4).
   * - DR4
     - The port loop crosses at 3.6 MHz at alpha 0.7 with the bench's 10.5 pF; stab ran one code.
     - high
     - stab runs every code and prints the least margin; the least port capacitance goes in the datasheet.
     - stab rows at every code; the capacitance sweep
     - CI, stab at every code: least port margin tt 31.06; slow 42.25; fast 29.12 deg, at alpha 0.7 (61 deg or more at alpha 0.3 and 0.5); missed below 45 deg with the core drawn, three attempts in the design notes, in signoff/pending. The capacitance sweep is not built yet (signoff/pending).
   * - DR5
     - Synchroniser and clock gate still clocked in power-down spend the 200 nA budget.
     - medium
     - The first cell after CLK is a clock gate enabled by raw EN; the sequencer sits on a switched rail.
     - pd with CLK running, split into analog, the sequencer's domain and the always-on gates
     - CI, pd at fast with CLK running: 49.8 nA in all: analog 49.2, the sequencer's domain 0.38, always-on gates 0.23. Met.
   * - DR6
     - Ratio errors, a negative port conductance and OTA lag together overspend the 10 kHz edge.
     - high
     - Ratio error of at most 0.6 %, R and C one matched pair, net port conductance between 0 and 0.2 uS.
     - zac's edge phases at every corner; blocks' port conductance
     - CI, zac edge phases (10 / 100 kHz): tt -48.4 / -49.1 deg; slow -48.4 / -49.2 deg; fast -48.3 / -49.0 deg; blocks' net port conductance tt 0.03439; slow 0.03658; fast 0.03431 uS.
   * - DR7
     - The yield budget forgot the systematic error that each sample also carries.
     - medium
     - Mismatch gets 1.9 degrees: sigma of the phase at most 0.5 degrees at either edge.
     - the yield row; worst, median and spread of the 30 samples
     - CI, zac over 30 fixed-seed samples at slow, extracted core: sample 12's operating point failed (gmin and source stepping and the transient fallback), so no figure there; the other 29 samples: phase error worst 47.3 deg, median 13.0, best 4.05, 25 over 6 deg; \|Z\| 38.2 to 1072 kOhm, median 51.3. Missed; three attempts in the design notes; in signoff/pending.
   * - DR8
     - \|Z\| holds only if integrator and port gm move together.
     - medium
     - One OTA cell with gm proportional to its bias current, every coefficient a bias ratio.
     - magnitude at every corner; blocks' unit gm and gm ratio
     - CI, magnitude: tt 47.92; slow 44.34; fast 51.39 kOhm; blocks' unit gm tt 20.03; slow 21.6; fast 18.54 uS (stretch row) and integrator-to-port gm ratio tt 0.05059; slow 0.05073; fast 0.05019.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 24 6 22 18 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Answered by
     - Result
   * - R2.1
     - The sequencer's order outputs were a vector and the emulator's pins were named by order, so the two readings of the bit order could swap alpha 0.3 and 0.7 unseen: every bench at the default code passes, and zac sets the order pins directly.
     - high
     - The sequencer's outputs are named SEL3, SEL5 and SEL7, as the emulator's pins are.
     - func through the logic at ALPHA 01 and 10, phase at 31.6 kHz against -27 and -63 degrees (row function_alpha)
     - CI, func at tt through the logic: ALPHA 01 / 10 give tt alpha=0.3 0.9571; tt alpha=0.7 1.007 deg.
   * - R2.2
     - No bench measured the current out of N, so a grounded element, or integrating capacitors returned to N (50 nA of 1 uA at 31.6 kHz), passed every row.
     - high
     - Integrating capacitors return to VSS; the port OTAs have balanced outputs.
     - zac's current out of N against the current into P, 10 to 100 kHz, every corner (row floating)
     - CI, zac: floating tt 0.4083; slow 0.3704; fast 0.4203 %. Met.
   * - R2.3
     - Supply current was measured at alpha 0.5 only, while 0.7 needs about twice the differentiator's current.
     - medium
     - idd steps through every code, reading each once BOOST is over and the bias has settled, and prints the largest current.
     - idd (row budget)
     - CI, idd at tt: 107.8 uA, the largest of the three codes (the macro's VDD pin 107.3 uA, of which the sequencer's static copy on VLOG leaks a little) plus 0.51 uA from a transistor copy of the sequencer clocked in its ready state. Met.
   * - R2.4
     - The crossings never set passives against transistors: slow transistors with low resistors and capacitors is the worst case for the port loop at alpha 0.7.
     - medium
     - The crossings run ss, 1.14 V, -10 C with R and C bcs, and ff, 1.32 V, 85 C with R and C wcs, each with zac and stab.
     - ``make crossings``, outside CI, table in doc/crossings.md
     - ``make crossings`` once, at commit db17c18 (doc/crossings.md, schematic with the core extracted): phase, magnitude, excitation and floating met at all seven crossings; the port loop at alpha 0.7 29.8 deg at ff 1.32 V -10 C and 31.7 deg at tt with R and C wcs. Rerun at commit e68b980 (doc/crossings.md; VR, R and C at gm/10, the core redrawn and extracted, float added): phase 3.26 to 3.62 deg, magnitude 45.8 to 50.7 kOhm, excitation -42.2 dBc at worst (ss 1.14 V -10 C, R and C bcs), floating 0.53 % at worst, floating_reversed and floating_balanced 3.60 deg at worst with \|Z\| within 0.42 %, stability_diff 68.8 deg at worst, all met at the seven crossings; stab reads every loop at ff 1.32 V -10 C (the refusal there is mended). The port loop at alpha 0.7 reads 32.4 to 48.3 deg (32.4 at ff 1.14 V 85 C), missed as at the three corners, pending as stability_port.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 24 6 22 18 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Answered by
     - Result
   * - R3.1
     - Clocked kit cells as transistors stop ngspice in long transients ('timestep too small'), so budget, wake and function had no figure.
     - high
     - func, wake and idd run the sequencer's gate netlist in Icarus under d_cosim, adc_bridges on the pin nets, dac_bridges into the supply switch's always-on gates as transistors; pd and the power-up run keep the sequencer as transistors with its clock stopped.
     - func, wake, idd at every corner, each printing the times of PD, BOOST and READY
     - CI: func, wake and idd finish at every corner they run at without an ngspice error, each printing PD, BOOST and READY: func READY tt 257.32 us; slow 257.29 us; fast 257.32 us. That CI run took 29.96 minutes of wall time and 186.8 CPU-minutes on 8 cores (the first run of commit 710a81c: 40.7 and 259.6): the clock without breakpoints, KLU in the transients and a 200 ns step in func and thd (design notes).
   * - R3.2
     - At slow (ss, 1.14 V, -10 C) the port OTAs' gm fell from 20.0 to 10.1 uS, so phase, \|Z\|, THD and the margins failed there; at fast the circuit spent 2.6 deg at 31.6 kHz.
     - high
     - Self-cascoded IB diode and tails in the OTA unit (the IB pin at 0.54 V at slow, which the bias's cuts pass); tail and IB-diode bottoms 0.6u/32u; NMOS mirror at W/L 0.15; at fast, the bias's tier 2 at five times the unit current and an rppd across the reference stack, so that gm/C holds over temperature.
     - blocks, zac, thd, stab at every corner
     - CI: unit gm tt 20.03; slow 21.6; fast 18.54 uS; phase tt 4.048; slow 4.134; fast 3.824 deg; excitation tt -44.41; slow -42.65; fast -46.29 dBc; stability_diff tt 69.92; slow 69.95; fast 67.44 deg. The fast corner's cause was found and mended (design notes: the bias's tier 2 at ff, 85 C, the 11 nA unit's diode, and gm per ampere falling with temperature); the core's own row: 0.70 / 0.70 / 0.73 deg at tt / slow / fast on the extracted core, and its planted layout fault caught (CI, the core's configuration, SIGNOFF PASS). The port margin at alpha 0.7 misses (R3.5, DR4).
   * - R3.3
     - Weak-inversion devices of about 1 um2 carry 7 to 12 % of current error where every coefficient ratio needs sigma <= 0.7 %.
     - high
     - Mirror inversion level and area tried; the states' DC, not the ratios, sets the worst sample (design notes, yield).
     - the yield row, 30 fixed-seed samples at slow; zac's DC prints of VH, VBP, VLP and P against N
     - As DR7: the worst sample is set by the states' DC, which larger mirrors do not move; missed, three attempts, in signoff/pending. Corrected by R4.3: the ratios' mismatch alone also reads up to 12.1 deg with every state held, so the states' DC is not the whole cause.
   * - R3.4
     - The sequencer leaked 669.6 nA in power-down at fast with its clock gated.
     - high
     - The logic supply switch: thick-oxide header on VLOG, vlog_ok on VDD, always-on gates on VDD, the clear EN*RST_N*vlog_ok from VDD.
     - pd at fast, split into analog, the sequencer's domain and the always-on gates
     - CI, pd at fast: 49.8 nA in all: analog 49.2, the sequencer's domain 0.38, always-on gates 0.23. pup at every corner: registers uncleared tt 0; slow 0; fast 0; PD below VDD tt 1.093; slow 1.069; fast 0.965 mV; highest control line tt 1.289; slow 0.4345; fast 1.226 mV.
   * - R3.5
     - The port loop's gain lies below 1 at the lowest frequency at alpha 0.7 (0.86 at slow), and the margin measurement refused such a loop.
     - medium
     - The measurement reads every crossing, upward ones too, and checks open-loop stability to a decade above the last downward crossing.
     - tests/test_measure.py (a loop starting below 1 with a known margin, an upward crossing, a right-half-plane pole with DC gain 0.86 that must fail, a loop that never reaches 1); stab at slow
     - tests/test_measure.py: the four cases pass. CI, stab at slow: the port loop at alpha 0.7 is measured, 42.25 deg (its least margin over the codes); at tt and fast the same loop misses (DR4).
   * - R3.6
     - The first cut's func at fast, sequencer as transistors, saw READY at 334 us against 257.
     - medium
     - Short transistor-level runs preset by .ic at counts 74 to 78 at fast; the cosimulated sequencer in the long runs.
     - the design note (READY came 334 us after the enable); func at every corner
     - Short runs at fast preset at counts 74, 76 and 78 counted without a restart; cause not found (design notes). CI: func READY tt 257.32 us; slow 257.29 us; fast 257.32 us.
   * - R3.7
     - zac's operating point converged only by ngspice's transient fallback, so a sample in another state reads as a 90 deg phase.
     - medium
     - zac runs an operating point first and prints the states' DC against N (vh_mv, vbp_mv, vlp_mv, vp_mv), so a wrong state shows.
     - zac at every corner and over the 30 samples
     - CI, zac prints the states' DC against N at every corner (tt VH 0.13, VBP -0.0626, VLP 0.0425, P -0.211 mV; slow VH 0.33, VBP 2.65, VLP -3.02, P 1.75 mV; fast VH 0.33, VBP -16.4, VLP 20.3, P -11.7 mV); over the 30 samples at slow VLP sits up to about 0.5 V off N in the failing samples (design notes, yield).
   * - R3.8
     - ``make impedance`` on a clean clone ended with make's Error 1, because the 30-sample yield row missed at tt: the first command read as broken.
     - medium
     - The main job runs the zac deck once at typical with ngspice, prints \|Z\| and phase against frequency and exits 0 when the run finishes; the rows are judged by ``make check``.
     - ``make impedance``; tests/test_impedance.py
     - ``make impedance`` on a clone exits 0 and prints the table; tests/test_impedance.py passes in CI.

Review of the plan's second revision
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 24 6 22 18 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Answered by
     - Result
   * - DR9
     - After a long sleep, a clear made by a cell on VLOG rises with the rail and never shows a low, so each flip-flop powers up its own way.
     - high
     - The clear EN*RST_N*vlog_ok is formed on VDD and driven into the reset pins; vlog_ok comes from a detector on VLOG.
     - pup at every corner: CLK low, every flip-flop preset opposite its clear, VLOG collapsed (rows pup_cleared)
     - CI, pup at every corner, registers not cleared: tt 0; slow 0; fast 0. With the clear taken from VLOG (a trial, ``signoff sim`` pup at tt) all 20 registers stayed uncleared.
   * - DR10
     - Isolation on raw EN passes the core's outputs while VLOG is below the gates' threshold: PD and PDB both low, or mid-rail.
     - medium
     - Isolation releases on EN*vlog_ok; EN falling still acts at once.
     - pup at every corner (rows pup_pd_held, pup_ctl_held)
     - CI, pup at every corner: PD below VDD by at most tt 1.093; slow 1.069; fast 0.965 mV, BOOST, SEL and READY at most tt 1.289; slow 0.4345; fast 1.226 mV before vlog_ok.
   * - DR11
     - Cosimulated benches cannot see the switched rail: Icarus keeps its registers through power-down and the bridges drive full levels at once.
     - high
     - VLOG carries the sequencer's transistor netlist held static; VLOG's level enters the cosimulation wrapper, whose cell models go unknown below retention; wake sleeps until VLOG is below 0.1 V at tt before its measured wake.
     - wake's measured wake after a long sleep, with an aborted rise before it
     - CI, wake at every corner: the measured wake follows a sleep with VLOG at 1.4e-05 V at tt before it and an aborted rise; the cosimulation's cell models go unknown below retention and come back cleared. Figures as DR2.
   * - DR12
     - A zero-delay cosimulation cannot show the first cut's late READY at fast, and it replaced the only run that showed it.
     - medium
     - The cause is looked for at transistor level first with short runs preset by .ic; the logic's bench later runs the gate netlist with the flow's fast-corner delays.
     - the design note; the gate-level run with fast-corner delays (later)
     - The design note gives the transistor-level runs; no race found. The gate-level run with the flow's fast-corner delays is not built yet (signoff/pending, logic_flow).
   * - DR13
     - A gain below 1 at the lowest frequency, accepted, let a right-half-plane pole at 20 kHz pass as a margin.
     - medium
     - Stability is checked to a decade above the last downward crossing, and margins are read at upward crossings too; a loop that never reaches 1 is refused.
     - two tests with DC gain below 1: a known margin, and a right-half-plane pole that must fail
     - tests/test_measure.py: the loop with DC gain 0.86 and a right-half-plane pole at 20 kHz fails; a loop starting below 1 gives its known margin; both pass in CI.

Review of the corners work
--------------------------

The corners work met every locked row but two at the three corners with the core extracted. Its review found
faults that the rows did not all show; the plan's third revision (architecture, Third revision) answers them.
R4.1 and R4.3 are answered by the internal reference and R and C at gm/10; R4.2 and R4.4 by the DC servo.

.. list-table::
   :header-rows: 1
   :widths: 5 24 6 22 18 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Answered by
     - Result
   * - R4.1
     - The element floats only with N held. zac with its terminals reversed (the source into N, P on the common mode through 100 Ohm) reads +43.5 deg at 31.6 kHz at tt where the forward drive reads -43.9 deg, while the currents at P and N agree within 0.5 %: the states sit on capacitors to VSS but are sensed against N, so a moving N enters them as a common-mode input of about (s/w0)*v(N).
     - high
     - An internal reference VR (``yucca_vr``, a class-AB follower near vdd/2); every input that sensed N as a reference senses VR, F senses VH - VR, only the input units, R and C sense P - N, and the hold clamps VH, VBP and VLP to VR.
     - float at every corner: the reversed drive and the balanced one (the source across P and N, each terminal to the common mode through 2 MOhm), rows floating_reversed and floating_balanced with their \|Z\| rows; the planted fault tests/faults/diff_lp_sense_on_n.patch (the low-pass integrator sensing VBP against N), which floating_reversed must catch
     - The same float deck on the netlists before VR (commit b84e0f9, tt, schematic): reversed 133.4 deg (+43.5 deg at 31.6 kHz), balanced 107.3 deg, \|Z\| 10.7 and 38.0 % off the forward drive, which read 3.79 deg. With VR (``signoff sim`` float at every corner, schematic), forward / reversed / balanced: tt 3.36 / 3.37 / 3.32; slow 3.46 / 3.45 / 3.40; fast 3.11 / 3.19 / 3.10 deg; \|Z\| within 0.32 % of the forward drive's. The planted fault on a patched copy (float at tt, schematic): forward 3.30, reversed 20.6, balanced 10.6 deg. CI run of commit d5115aa on a clean clone (extracted core), floating_reversed tt 3.514; slow 3.628; fast 3.375 deg, floating_balanced tt 3.513; slow 3.516; fast 3.345 deg, \|Z\| within 0.33 % of the forward drive's; the planted fault was caught (``signoff run``, faults 2 of 2); the CI run of commit 03f372a read the same figures and caught it again. Met.
   * - R4.3
     - Ratio mismatch alone still reads 2.5 to 12.1 deg with every state held within 10 mV (ideal holds on P, VBP and VLP, schematic; architecture, Third revision, 3), so R3.3's result, that the worst sample comes from the states' DC alone, is wrong. The largest share at 10 kHz is the port's R - C pair: two 20 uS units that cancel leave their mismatch as a net conductance across the port.
     - high
     - R and C at gm/10 (their lines at 14 units, 2 uS each), which cancel at any equal value; the integrator units' mirrors, the rest, are left to the precision work (architecture, Third revision, 3).
     - ``make contribution GROUP=yucca_port`` (zac's 30 samples at slow, schematic, mismatch on the port units alone) with R and C at gm and at gm/10; the yield row
     - ``make contribution GROUP=yucca_port`` (zac, 30 samples at slow, schematic, mismatch on the port units alone, no DC servo): with R and C at gm, sigma of the phase 10.7 deg at 10 kHz and 11.4 deg at 100 kHz, worst 44.9 deg, median 9.5 deg; at gm/10, 3.30 and 4.31 deg, worst 22.5 deg, median 4.63 deg. What is left of the port's share is F's offset, which moves the states' DC (sigma of VLP 195 mV) until the DC servo holds it. The yield row with every device mismatched (``signoff sim`` zac at slow, 30 samples, schematic): worst 46.0 deg, median 9.07 deg, 19 of 29 over 6 deg; sample 27's operating point failed. The yield row in the CI run of commit d5115aa (extracted core): worst 44.9 deg, median 17.7 deg, 24 of 30 over 6 deg, sigma of VLP's DC 350 mV. The CI run of commit 03f372a read the same worst, median and count (sigma of VLP's DC 344 mV). Missed, in signoff/pending: the port's share is taken, the states' DC (the DC servo) and the integrator units' mirrors stand open.
   * - R4.2
     - Offsets move the states: over the 30 samples at slow v(P) - v(N) had sigma 76 mV and VLP 392 mV (zac, schematic), since the element's DC conductance is only H(0)*gm (4 uS at alpha 0.5) against offset currents of about gm*sigma_os; one sample had no operating point at all.
     - high
     - The DC servo (``yucca_servo``): a sense OTA integrates v(P) - v(N) onto a differential integrator (two 30 pF Cs), an output unit drives equal and opposite currents into P and out of N; in band it is at most 0.5 % of the element's admittance at 10 kHz.
     - zac's 30 samples at slow print the residual v(P) - v(N) and the servo's current (own row servo_offset, and servo_offset_nominal at every corner); servo_inband (the servo's admittance at 10 kHz against the element's, every ALPHA code and corner); ``make servo-inband`` (zac's phase at 10 kHz with the servo and with its Cs made 1 F, which keeps the operating point); the yield row
     - Before the servo (CI run of commit 03f372a, extracted core, 30 samples at slow): phase worst 44.9 deg (sample 17), median 17.7 deg, 24 over 6 deg; \|Z\| 31.6 to 86.9 kOhm, sigma 10.1; sigma of v(P) - v(N) 147 mV, of VLP 344 mV, of VBP 144 mV, of VH 127 mV. With the servo (``signoff sim`` zac at slow, 30 samples, schematic): residual v(P) - v(N) at most 3.66 mV (sample 4), sigma 1.62 mV; the servo's current at most 0.555 uA (sample 13), against a capture of 1.00 uA at slow (block bench), 1.81 times; phase worst 24.0 deg (sample 6), median 5.78 deg, 14 over 6 deg; \|Z\| 33.2 to 86.4 kOhm, sigma 11.3; sigma of VLP 91.8 mV (458 mV in sample 6), of VBP 20.8 mV, of VH 10.2 mV. servo_inband at most 0.18 % (slow, alpha 0.7); ``make servo-inband`` (schematic, every corner and code, a servo before its last change of the acquisition set, which acts in acquisition only): the phase at 10 kHz moves by at most 0.060 deg (fast, alpha 0.3). CI run of commit 17d1446 (extracted core, 30 samples at slow): residual at most 3.70 mV (sample 15), servo current at most 0.568 uA, phase worst 10.02 deg (sample 30), median 6.17 deg, 17 over 6 deg, \|Z\| 33.6 to 61.5 kOhm, sigma of VLP 32.9 mV, of VBP 16.3 mV, of VH 10.6 mV. servo_offset met; the yield stays missed (signoff/pending): the rest is the integrator units' mirrors (architecture, Third revision, 3).
   * - R4.4
     - The operating points of zac's samples 17 and 20, and of wake, func and pup, were reached only by ngspice's transient fallback; sample 12's search alone had taken 13 to 18 minutes of CI.
     - medium
     - The DC servo gives v(P) - v(N) a DC path (its integrator is the one floating state, and the operating point solves it); every other node of the power-down state has a DC path through the clamps.
     - every run's log (signoff's notes name a transient fallback)
     - ``signoff sim`` zac at slow, 30 samples, schematic: every operating point by dynamic gmin stepping, none by the transient fallback (3.3 minutes on 4 cores, 12 CPU-minutes). The power-down state, the operating point of wake, func and pup, did not converge at slow even for the emulator alone: its nodes behind open switches are set by leakage alone (design notes); these three decks carry a 1 Tohm shunt on every node (ngspice's rshunt), and wake then converges at tt, slow and fast by dynamic gmin stepping (schematic). The CI run of commit 17d1446 (extracted core, every corner): no run by the transient fallback. Since, the AC decks (zac, thd, float, stab, sstab) and wake's settled state start their operating points from the design's own state as nodesets (``make nodesets``, design notes): ``signoff sim`` zac at slow, 30 samples, extracted core: no operating point by gmin stepping or the transient fallback, 11 s a run against about 55, the same figures to four digits (scratch copies of samples 1, 5, 12 and 30: 13 to 16 Newton iterations each).

Review of the plan's third revision
-----------------------------------

The plan's third revision (architecture, Third revision) was read by one reviewer, by hand arithmetic with a small
linear model of the element and the servo; no circuit was simulated. Each case is answered here by the DC servo.

.. list-table::
   :header-rows: 1
   :widths: 5 24 6 22 18 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Answered by
     - Result
   * - DR14
     - ACQ as a plain integrator at x100 crosses at 4.1 to 6.4 kHz, where the element's angle is 22 to 59 deg: margins 68, 49 and 31 deg before any lag; it settles too slowly (2 mV at 200 to 370 us against 184 us from BOOST's end to count 192), from P drifting to about 0.4 V while the states are held.
     - high
     - ACQ's loop is proportional-plus-integral (Rz 0.84 Mohm in series with side A's Cs while ACQ = 1, a zero near 6.3 kHz); Cs is released with PD, so the servo holds P while BOOST holds the states.
     - sstab: the servo's loop opened at its sense input with ACQ high and low at every ALPHA code and corner (own row stability_servo); wake's readings at ACQ's fall; the servo's loop gain at 0.1 Hz with ACQ low and high (own row servo_loop_sign, at least 1: negative feedback that holds P); the planted fault tests/faults/servo_output_sense_swapped.patch (the output unit's sense swapped, so the loop turns positive), which servo_loop_sign must catch
     - ``signoff sim`` sstab, schematic, settled / in acquisition, the least of alpha 0.3, 0.5, 0.7: tt 88.7 / 71.0, slow 89.1 / 80.8, fast 88.1 / 61.3 deg (acquisition crossings 2 to 4.4 kHz at tt). wake (schematic): P within 0.085 (tt), 0.091 (slow) and 1.21 mV (fast) of the settled state when ACQ falls. CI run of commit 17d1446 (extracted core): sstab's least margin 70.0 / 79.8 / 60.3 deg at tt / slow / fast (stability_servo met). The wake of the worst mismatch sample is not run. CI run of commit f345146 (extracted core): stability_servo 70.0 / 79.8 / 60.3 deg, servo_loop_sign's least 99.6 / 54.5 / 47.1 at tt / slow / fast; the planted fault caught by servo_loop_sign (-5,529 at tt, every one of its 18 values negative).
   * - DR15
     - After ACQ falls the settled servo's time constant is milliseconds, and wake read "final" as its last sample, 85 us after the fall, so a port still drifting by millivolts read as settled.
     - high
     - ACQ within 1 mV by count 192, its fall at most 0.3 mV; "final" is the settled on-state: the emulator held at the levels that the sequencer leaves once READY is high, read at its operating point. First a second emulator in the wake deck; now solved after each wake run as an operating point of its own with that run's header (benches/wake_settled.sp, python/yucca/settled.py in wake's post), since the second emulator cost about 6 of a corner's 14 minutes.
     - wake prints v(P) - v(N) at ACQ's fall, at 250 us and final (port_at_acq_fall_mv, port_at_250us_mv, port_final_mv, acq_settle_err_mv, acq_step_mv); tests/test_post.py holds a port whose last sample is not final, which must fail, and a wake without its settled state, which must fail; tests/test_settled.py holds the settled deck's assembly
     - ``signoff sim`` wake, schematic, tt / slow / fast: at ACQ's fall (193.3 us after the enable) -0.49 / -0.38 / -0.21 mV, 0.085 / 0.091 / 1.21 mV from final; its step over 10 us 0.14 / 0.11 / 0.17 mV; at 250 us 0.20 / 0.35 / 0.83 mV from final; final -0.57 / -0.29 / -1.42 mV; port_settle 23.1 / 35.2 / 73.3 us (wake_port met). CI run of commit 17d1446 (extracted core), tt / slow / fast: 0.002 / 0.65 / 1.23 mV from final at ACQ's fall, step 0.14 / 0.18 / 0.16 mV, at 250 us 0.26 / 1.01 / 0.88 mV from final, port_settle 26.4 / 46.3 / 74.4 us. With the settled state solved after the run (``signoff sim`` wake, extracted core, tt / fast): final -0.5725 / -1.4178 mV against -0.5725 / -1.4183 from the second emulator, 0.004 / 1.23 mV from final at ACQ's fall, port_settle 26.3 / 74.3 us. CI run of commit f345146, tt / slow / fast: 0.004 / 0.65 / 1.23 mV from final at ACQ's fall, step 0.14 / 0.18 / 0.16 mV, at 250 us 0.26 / 1.01 / 0.88 mV from final, final -0.573 / -0.288 / -1.418 mV, port_settle 26.3 / 46.3 / 74.3 us. The fall is met at every corner; the 1 mV by count 192 is missed at fast by 0.21 mV: the sense OTA's offset differs between its two modes by 0.80 mV at fast (block bench: +0.47 settled, -0.33 mV in acquisition), left by the acquisition set's drains against its diodes'; open, for the precision work (a cascode on the acquisition set). Transients of the emulator before the fixes (design notes) stepped by 2 to 7 mV.
   * - DR16
     - Bias units grown by area for matching put about 30 pF on the tier-2 gate line, which its 0.2 uA feed slews in about 70 us on wake.
     - medium
     - BOOST adds feed current to each tier during its 8 us; each line's wake time budgeted beside its sigma.
     - a yucca_bias wake run at slow with the resized arrays; wake's settle_ib_* figures
     - Not built yet: the arrays are not resized (the precision work after the model, signoff/pending: yield). wake prints settle_ib_* for the present arrays.
   * - DR17
     - The revision's precision budget of sigma at most 0.8 deg leaves 1.9 deg of room at 2.4 sigma: the worst of 30 fixed samples misses it about one time in three.
     - medium
     - Sigma of the phase at most 0.5 deg at either edge, from the contribution table's root-sum-square.
     - the contribution table's RSS at 10 and 100 kHz; one more 30-sample run with other seeds outside CI
     - Not built yet: the precision work after the model (signoff/pending: yield).
   * - DR18
     - A servo that captures about 1.4 to 2 uA with equal and opposite currents needs about 5 uA standing as class A, with the sense amplifier's ACQ current on top: the plan's 3 uA fails.
     - medium
     - At most 6 uA standing, capture sized from the 30 samples' largest offset current; the supply budget re-split.
     - the servo's block bench (``make servo CORNER=...``: standing current in both modes, capture at P and N); idd at every code with the servo
     - ``make servo`` (schematic, ideal VR and bias): standing 5.14 / 5.05 / 5.27 uA settled and 5.17 / 5.08 / 5.31 uA in acquisition at tt / slow / fast (the bias lines' 0.32 uA included); capture 1.29 / 1.00 / 1.52 uA, the smaller of P's two signs (N's within 2 %); the largest offset current of the 30 samples at slow 0.555 uA (capture 1.81 times). idd (``signoff sim``, tt, schematic, the largest code): 103.8 uA against 150.

Review of the documents
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 24 6 22 18 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Answered by
     - Result
   * - D1
     - No document said the port needs capacitance at the driven terminal: with a few picofarads there, it oscillates at alpha 0.7, fast.
     - medium
     - README and pending state it; the datasheet will.
     - port capacitance sweep
     - Stated; sweep not built (pending).
