# Design notes

Each entry is a design failure met while building the macro: what failed, its cause and its fix. Figures name
the bench and corner, and whether they come from the schematic or the extracted core; runs are `signoff sim`
runs unless an entry says otherwise.

## Differentiator

**A direct-term biquad formed H(0) by cancellation.** The first form of the differentiator summed K·(vP − vN)
with its two states at VH. Its DC gain came out as 5 − 4.8 = 0.2 at alpha 0.5, so 1 % of ratio error moved
the low zero by about 24 %, far outside the phase budget. Cause: a numerator whose constant term is much
smaller than K times the denominator's, built as a difference. Fix: the input is distributed into the loop
(K·gh into VH, −g1/K into the band-pass state, −g_gamma into the low-pass state) and VH is the loop's own
summing node, so every numerator term is a sum of positive contributions and each gm ratio maps 1:1 onto
one coefficient.

**Integrating capacitors on N stopped the element floating.** With C1 and C2 returned to N, the state
currents (about 50 nA of 1 uA at 31.6 kHz) left through N and not through P. Fix: the capacitors return to
VSS, with their bottom plates there, and every state is sensed against N by the OTAs.

**The summing node's pole sat at 2.6 MHz.** With 64 fF per OTA input and 22 OTA outputs on VH, the node's
capacitance was about 300 fF against a 5 uS load OTA; the port loop kept 37 degrees at alpha 0.7. Fix: the
unit's input devices went from W/L 60 to W/L 16 (17 fF per input), and every current on the summing node
(gh, K·gh, c1·gh, K·gh) was doubled, so gh is 10 uS.

## OTA unit

**Gm per bias current came out at 18.5 uS/uA, not the planned 10.** The symmetrical output with B = 2 gives
twice the pair's differential current. The emulator's |Z| read 37 kOhm and its time constant was 1.7 times
short. Fix: the bias's two tier diodes are 1.81 times wider (506 and 725 units in place of 280 and 401), which
scales every line by 0.553.

**Tails drifted with IB, 38 % high at 5 nA.** lv nmos in weak inversion shift their current by 0.5 to 1.1 %
per 10 mV of drain voltage, even at L = 4 to 8 um, and the tails sat 0.4 to 0.56 V above the IB diode's drain.
Fix: the IB pin feeds a stacked diode pair, and each tail is cascoded from the IB pin at the same density, so
tail and diode see the same drain voltage. Gm/IB then stays within 1.1 % from 10 nA to 1 uA.

**Finger count changed a mirror's current threefold.** In weak inversion the same total width with another
number of fingers moved the current up to three times. Fix: every mirror pair and the degeneration use the
finger width of their reference device.

**Half-width degeneration was expansive.** With degeneration devices half the input's W/L the cell gained
4.5 % at 50 mV. Cause: the input devices sit at 0.33 to 0.41 V drain-source and the degeneration devices at
0 V, and the drain sensitivity of the lv nmos in weak inversion makes the inputs about 40 % stronger. Fix:
the degeneration devices take 3 of the input's 4 fingers.

**The NMOS output mirror's low-voltage cascode went into triode below about 100 nA.** Fix: a stacked NMOS
mirror.

**Mirror cascodes at L = 2 um put a pole near 8 MHz.** Fix: small, dense cascodes.

**Power-down leaked 2.3 nA per OTA at ff, 85 C.** Long lv nmos leak nanoamperes at zero gate voltage there.
Fix: a PMOS header at L = 0.5 um on the PMOS sources, the cascode bias pulled to the switched rail, and its
sink opened by two stacked minimum NMOS.

## Port stage

**The currents at P and N differ by 1.27 % at 10 kHz (open).** The floating row (own row, at most 1 %) is
missed at every corner: 1.27 % at tt, 1.13 % at slow, 1.64 % at fast (zac, schematic), largest at 10 kHz.
At tt and 10 kHz the missing current out of N is in phase with the port voltage: a conductance of about
0.14 uS from P to the supplies. One port cell's output, measured alone with its inputs held (a sandbox AC
run, IB 1.107 uA), conducts 42.5 nS, and six outputs sit on P (R1, R2, C1, C2, F1, F2: 0.26 uS in all);
its two outputs carry equal gains to six digits, so the pair of paths is not the cause. A try with the
output cascodes twice as long (PMOS 16u/1u, NMOS 2u/2u) cut the output's conductance only to 38.3 nS, raised
the float error to 1.64 % and cut the port margin at alpha 0.7 from 54.6 to 48.9 deg (zac and stab at tt,
schematic); it was not kept. Still open: the output needs several times the gain of a plain cascode at
this current (a regulated cascode, say), within the port loop's margin.

## Floating element

**The element floated only with N held.** Driven as a front end may drive it, the element read another
impedance: with the bench's Norton source (1 MOhm and 10 pF) into N and P returned to the common mode through
100 Ohm, the phase read +43.5 deg at 31.6 kHz and the largest error from 10 to 100 kHz was 133.4 deg; with the
source across P and N and each terminal to the common mode through 2 MOhm, 107.3 deg; |Z| at 31.6 kHz came out
10.7 % and 38.0 % off the forward drive's, which read 3.79 deg (float at tt, schematic, on the netlists of
commit b84e0f9). The currents at P and N still agreed within 0.4 %, so the floating row was met. Cause: the
states sit on capacitors to VSS, but every state, VH and F were sensed against N, so a moving N entered the
states as a common-mode input of about (s/w0)*v(N), which the forward drive, with N held, never shows. Fix:
an internal reference VR (yucca_vr). Every input that sensed N as a reference senses VR: the summing node's load
unit, the band-pass and low-pass units that sense the states, the integrators' minus inputs and F; only the
input units (K*gh, beta, gamma), R and C sense P - N, and the hold clamps VH, VBP and VLP to VR. float gives
3.36 / 3.37 / 3.32 deg forward, reversed and balanced at tt, |Z| within 0.06 % of the forward drive (schematic,
R and C at gm/10).

**A divider for VR cost 0.71 deg at 100 kHz.** VR from two 400 kOhm halves of VDD, with 5 pF to VSS, gave
3.99 deg at tt against 3.28 deg with an ideal VR (zac, schematic, ngspice runs on copies of the netlists). The
states' units couple about 0.74 nA into VR at 100 kHz for each microampere at the port (read with an ideal VR),
and VR is then a common-mode input of the states as N was: 20 kOhm behind an ideal source cost 0.05 deg, 50 kOhm
0.13 deg, the divider's 170 kOhm at 100 kHz 0.71 deg. A capacitor does not help at 100 kHz (24 kOhm takes about
66 pF), and an OTA follower with 1/gm of 25 kOhm needs about 8 uA of supply. Fix: a class-AB source follower,
NMOS up and PMOS down, its gates one vgs either side of a resistor-diode string; 0.7 uA flows in the output and
VR sees about 25 kOhm. 3.35 deg at tt, 0.07 deg over the ideal VR. Either side turns hard on while VR is away
from its level, so the held states are charged quickly on wake.

**With a symmetric string VR sat 76 mV above vdd/2, and the operating point needed source stepping.** The PMOS
diode's vsg exceeds the NMOS diode's vgs by about 150 mV at 0.35 uA, and the string's midpoint moves by half
of it (zac at tt, schematic: gmin stepping failed, source stepping converged). Fix: eight resistor units above
the diodes and five below: VR sits 21.8 / 33.6 / 3.7 mV above vdd/2 at tt / slow / fast (zac, schematic), and
the operating point converges by gmin stepping again.

**VR cost the port loop 12 deg at alpha 0.7.** With VR from the follower and 2.4 pF on it, stab at tt gave the
port loop 36.3 deg at alpha 0.7 against 48.1 with an ideal VR (schematic; with R and C back at gm, 36.2, so not
R and C). The loop crosses near 3 MHz, past the followers' bandwidth, where VR was held only by its capacitor
(about 22 kOhm) and the inputs of F and of the summing units coupled VH's swing into it; F, sensing VH - VR,
then lost part of its drive. Fix: about 20 pF on VR (cap_cmim 115 x 115 um): 46.4 deg (10 pF: 44.5). The row
was already missed before VR (stability_port, pending).

**idd's operating point failed once the states were held at VR.** In power-down the clamps tie VH, VBP and VLP
to VR, whose followers are off. Floating there, or pulled to VSS, or to VDD, the island of VR and the states left
the differentiator's units with their inputs off and their inner nodes undriven, and idd's operating point (the
macro in power-down at its start, with a transistor copy of the sequencer preset by .ic) failed through dynamic
and true gmin stepping, source stepping and the transient fallback (idd at tt, schematic, four variants; the
committed netlists of commit b84e0f9 converged by dynamic gmin stepping). Fix: in power-down a transmission gate
ties VR to N, the level that the states were held at before, so the units' inputs sit where they did and a wake
starts from N: dynamic gmin stepping converges again. In operation the gate is open, so the element still floats.

## Benches

**The main job stopped at its netlist.** `make impedance` runs zac as it stands, outside signoff, and failed with
"unknown subckt" on the servo's first thick-oxide device: zac, float, stab, sstab, thd and servo loaded only the
thin-oxide corner library, and signoff's runs passed because signoff writes every corner library into each run's
header in place of the deck's own. Fix: those decks load cornerMOShv.lib too, as func, idd, pd, pup and wake
already did, and `make check` runs the main job, so CI fails when its deck does not run. `make impedance` with
the fix, schematic at tt: 7 s, phase error 3.44 deg, |Z| 49.4 kOhm at 31.6 kHz.

**The differentiator's loop, opened on VH's sense line, read a sign error.** VH also closes loops through
the port: F's output current returns through the bench's 100 Ohm on N, and every differentiator input senses
N; with P's sense line closed the port loop runs through VH as well. Fix: the differentiator's loops are
opened with P's sense line held in AC and N on the common-mode source, so each break opens one loop.

**stab gave no figure at ff, 1.32 V, -10 C, R and C bcs (the crossing ff_cold).** On the schematic at commit
5b1ae55 the post refused loop_diffint_a07: "the loop's sign is wrong at the lowest frequency: its phase is -83
degrees off the minimum-phase value" (|T| 1.6e7 at -147 deg at 10 Hz; swept down to 2.5 mHz, 2.17e7 at
-180.0 deg). The refusal was right about the table: the opened copy had a pole in the right half-plane. Cause:
the bench opened VH's sense line to xi1 but read the return from VH alone, while xi1 senses VHI against VR. VR is
a follower's output (about 15 kOhm there) and follows VH by 1.2e-7 through the gate current of the F units'
pairs: per volt on VHI at 0.1 Hz, VH moved 2.17e7 V and VR 2.66 V, so xi1 saw -1.66 V. With the F units' VR input
held in AC (scratch copy) VR moved 0.17 V and T at DC turned positive; with P held it still moved 2.66 V, so the
path is VH through the F pairs, not P. That share, times the states' DC gain of about 1e7, closed a second,
positive loop of gain 1.6 at DC (0.54 at alpha 0.5, which read). The macro itself is stable there: the same
copy closed, kicked with 10 pA for 1 ms into VBP, was back at its operating point within 0.5 ms and stayed for
100 ms. Fix (benches/stab.sp): both differentiator loops are read at the sensing OTA's differential input,
T = -(VH - VR)/(VHI - VR), and VHR likewise. It gives 81.61, 79.94 and 76.47 deg at alpha 0.3, 0.5, 0.7; where the
old reading read it agrees within 0.01 deg (81.62, 79.94), and at 10 Hz it agrees with a copy whose VR is held
in AC (1.185e7 against 1.184e7), which would have dropped VR's share in band (75.31 deg at alpha 0.7). diffres
moves by +0.4 deg (tt: 63.33 against 62.97 at alpha 0.7). The sweep now starts at 0.1 Hz, below the states' leak
poles (near 15 Hz at ff, -10 C), so a loop's sign at DC is read: from 10 Hz a pole in the right half-plane a
decade lower leaves about 11 deg of lead and passes. And pivrel is 0.1: at the default 1e-3 the three copies'
1 F holds and 1e12 H breaks left diffint at ss, 1.14 V, -10 C, alpha 0.3 (crossing ss_cold_rc_bcs) as noise from
30 kHz up, refused with the old bench too (51 deg of lead at 3.16 MHz), clean in a deck of its own and with pivrel
0.1; pivrel moves diffres by up to 0.14 deg. After (schematic): ff_cold diff 61.00 deg, port 36.69; tt 63.38 and
36.28; ss_cold_rc_bcs 64.68 and 49.31; slow 66.47 and 51.64. The post now names the table that it refuses.

**stab's operating point failed on the extracted core once the element had VR.** At tt, slow and fast the
first operating point (alpha 0.3) failed through dynamic and true gmin stepping and source stepping and fell to
the transient, which ran for over 20 minutes (`signoff sim` stab, extracted, the bench before the differential
reading). Each of the three copies in a deck of its own converged by dynamic gmin stepping in about two minutes,
and so did the three together at alpha 0.5 and 0.7; at alpha 0.3 they did not (ngspice runs of the operating
point alone on copies of the run's deck, tt). Fix: nodesets at vdd/2 on every copy's VR, VH, VBP, VLP and P, the
design's own state; the three copies at alpha 0.3 then converge by dynamic gmin stepping.

**With VR, KLU lost operating points at slow, and the default solver spent over 30 minutes on stab at fast.** In
the CI run of commit d5115aa (extracted core) thd at slow gave no figure (gmin and source stepping and the
transient fallback failed, with KLU) and func at slow stopped with 'timestep too small' 0.4 us after PD fell
(with KLU); zac and float, DC-identical to thd but on the default solver, converged by gmin stepping. On the
default solver thd at slow converges by gmin stepping (-44.01 dBc) and func at slow runs to its end after the
transient fallback (1.20 deg; `signoff sim` at slow, extracted). Fix: thd and func on the default solver. stab
went the other way: at fast its operating points needed source stepping on the default solver and the run took
over 30 CPU-minutes (CI run of commit d5115aa), where KLU took 4.6 minutes with the same margins; but with KLU the
operating points at tt and slow fell to the transient fallback and ran longer still, so stab keeps the default
solver. Not mended: the operating point of the element with VR is harder than before at every corner, the subject
of the DC servo's work (every sample converging), and stab at fast holds CI above 30 minutes.

**stab at fast spent 13 of its 17 minutes on one operating point.** At ff, 85 C, alpha 0.3 the three copies' operating
point failed through dynamic and true gmin stepping and converged by source stepping; alpha 0.5 and 0.7 took 2
minutes each by dynamic gmin stepping (`signoff sim` stab at fast, extracted, one thread). Each copy alone
converged by dynamic gmin stepping in 25 to 28 s, and so did the copies two at a time (1 to 1.8 minutes); the
same operating point with gmin at 1e-10 in place of 1e-12 moved no node by more than 13 uV, so no node floats:
the three high-gain element loops together are what gmin stepping loses. Cause: reltol 1e-4, the sign-off's
setting for the transients, asks the operating point for a tenth of ngspice's default. Fix: stab sets reltol
to 1e-3 for its runs, where only the operating point uses it (the sweep is linear): every operating point then
converges by dynamic gmin stepping, stab took 7.1 minutes at fast and 11.4 at tt (14.3 before), and every margin
read the same to 0.05 deg (diffres at fast 70.94 / 70.94 / 71.17 against 70.98 / 70.98 / 71.19 deg; every other
loop and both rows identical; at tt every loop within 0.02 deg, both rows identical). At tt each operating point still takes 3.8 minutes of gmin stepping. With it, and the benches listed longest first, CI on a clean clone
(commit 03f372a) took 25.5 minutes and 165.5 CPU-minutes on 8 cores, against 39.2 minutes and 167 at d5115aa.

**The same crossing's refusal on the drawn core (commit 723d51b, doc/crossings.md) is a second cause, not mended.**
At b84e0f9, the last commit before VR, stab at ff_cold reads on the schematic (diff 69.34 deg, port 43.41) but
not on the extracted core: loop_diffint_a03's phase runs from 0 to +180 deg across a peak of 8.1e6 at 40 Hz, a
pair of poles in the right half-plane ("leads ... by 81 degrees at 31.6 Hz"). Cause: 26 fF of wiring between VBP
and VLP (Cw1749 in the extraction). With the loop open, VBP drives VLP through xi2 at the states' DC gain and VLP
couples back onto VBP; that loop does not pass VHI, so no reading at xi1 opens it. With that capacitor removed
the table reads 78.32 deg. A break on VBP's sense line opens it: in a scratch copy of the extraction with the 70
gate devices that sense VBP (xi2, the nine xb) on their own net, diffint read 78.37, 75.18 and 68.30 deg at
alpha 0.3, 0.5, 0.7 (VHI's break: refused, 75.27, 68.59). Before stab runs on the redrawn core, yucca_diff needs
a VBP sense pin for that break, or wiring that keeps VLP off VBP; that break was not tried on the VR design. On the
redrawn core with VR, stab reads every loop at ff_cold (`make crossings` at commit e68b980: diffint 79.48 /
76.91 / 70.99 deg, diffres 71.84 / 71.95 / 72.10, port 82.24 / 65.14 / 34.34 at alpha 0.3 / 0.5 / 0.7), with the
loops read at the sensing OTA's differential input; the redrawn core's VBP-to-VLP wiring capacitance was not read.

**Transients with the sequencer stop with 'timestep too small' at clock edges.** Every transient that
held the gate netlist as transistors with its clock running stopped somewhere from 6 to 217 us in (of those
run for sign-off, only wake at tt finished), most often 0.6 ns into a rising clock edge, naming whichever
node comes first in the netlist (CLK, ALPHA1, RST_N, PD, P). A run with the clock gated (pd, after EN falls)
finished. The stop is not tied to one part of the sequencer or to its drive: twenty toggling flip-flops
stopped once four inverters were added to them, and the sequencer stopped with every input driven through
1 Ohm, without its clock gate, without its tie cell and with a clock tree of buffers. Tolerances from 1e-4
to 5e-3, trap, backward Euler (maxord=1) at reltol 1e-4 (50 s per microsecond) and 1e-3, gmin, rshunt,
vntol, abstol, chgtol, trtol, pivrel, the Sparse solver in place of KLU, cshunt (0.1 and 1 fF on every
node), a smooth clock without breakpoints and 0.5 pF on each pin each moved the stop and none removed it in
every run; the run is deterministic, so a configuration stops where it stopped before. Cause: not found;
the runs point at the solver and the kit's MOS model in fast switching rather than at the circuit. Fix:
func, wake and idd run the synthesised gate netlist in Icarus under d_cosim, from adc_bridges on the pin
nets into dac_bridges that drive the macro's output drivers (`yucca_drv`, kit buffers on VDD), which stay
transistors with the whole analog part. pd keeps the sequencer as transistors, since its leakage is the
figure: adding the output drivers moved its stop to 9.25 us, inside the clocked wake, so pd now starts
with every flip-flop preset by .ic in BOOST (count at 4) and drops EN before the first clock edge; CLK then
runs through the whole power-down. idd takes the sequencer's own current from a transistor copy on its own
supply, preset ready and clocked for three cycles.

**The cosimulated benches spent three quarters of their time on the clock pin.** With d_cosim in the deck,
ngspice sets trtol to 1 for the whole circuit, and the 1 kOhm and 0.5 pF route of the CLK pin cost about 60
time points at every edge: 126 time points a microsecond against 36 without that route and 12 without a
clock (func at tt, 30 us runs). func took 15 minutes a run. Fix: in the cosimulated benches CLK keeps its
1 kOhm source and 2 ns edges but no capacitor, since only the bridge sees that net there; func now takes
about 4.5 minutes. The other pins keep their route, and pd, whose sequencer is transistors, keeps it on CLK.

**CI took 40.7 minutes and 259.6 CPU-minutes on 8 cores, over its 30 and 200.** Of the benches' 255
CPU-minutes, func (five runs), wake (three) and idd took 182; idd alone ran 24.6 minutes (CI run of commit
710a81c, from the run folders' times). Causes: the CLK pulse's corners are breakpoints, after each of which
ngspice cuts its step to a tenth, which made 32 time points a microsecond once the wake-up was over against
the 10 of the maximum step (func at tt, 60 us, 3,303 time points against 1,821); and the default sparse
solver on a circuit of about 2,760 MOS devices and 6,000 capacitors. Fix: in the cosimulated benches CLK is a
tanh of a sine with the same 2 ns edges through the same 1 kOhm, without breakpoints (only the sequencer's
bridge sees it, which registers an edge at the first step past it); KLU in the transient benches (zac at
tt gave the same figures with it in 51 s against 71, but zac keeps the default solver: with KLU the operating
point of the slow corner's sample 24 failed through gmin and source stepping and the transient fallback in the
CI run of commit d3837c1, and converged without it, 27.6 deg in 153 s); a 200 ns maximum step in func and thd. One run each:
func at tt 1.2052 deg in 382 s (1.2049 in CI, about 1,050 s), wake at tt 8.34 and 11.99 us in 531 s (8.28
and 11.9, 1,189 s), pd at fast 51.86 nA in 422 s (51.86, 567 s), thd at fast -45.285 dBc in 130 s (-45.273,
267 s), idd at tt 107.93 uA in 881 s (107.92, 1,476 s), of which the sequencer's transistor copy, clocked for three
cycles, took about 450 s; clocked for two and read over the second, 107.95 uA in 663 s. A 200 ns step with a sine clock and KLU stalled func
near 4.2 us in one trial, which was not followed up; the tanh clock at 200 ns ran func to its end.

**The CI run of commit d3837c1 failed, at 30.4 minutes and 205.5 CPU-minutes.** Two runs stopped: pup at
slow with 'timestep too small' at 14.45 ns (node clk), after its operating point had come from the transient
fallback (gmin and source stepping failed there since the fast-corner fix of the bias); and zac's sample 24
at slow, whose operating point failed with KLU (above). The transients started last: signoff starts the
benches in the configuration's order, and func began 17 minutes in, behind the 35 zac runs. Fixes: pup at a
1 ns maximum step (ran to its end at slow, 574 s, the same figures); zac on the default solver; and zac reads the states' DC from the
operating point that its AC analysis solves (keepopinfo) rather than solving it twice, which saves about 20 s
a run over 35 runs (zac at tt: the same figures). Listing the benches longest first in the configuration did
not change the order in which signoff started them (CI run of commit dc788a0: zac from 2.6 minutes in, func
from 13.8), and was taken back. That run took 29.96 minutes and 186.8 CPU-minutes and ended SIGNOFF OPEN;
without KLU, sample 12's operating point at slow failed instead (1,222 s), and pup at slow took 269 s of
which its operating point's fallback is most.

**The sequencer's Verilog models did not compile in Icarus.** Icarus 13 refuses the kit's cell models
(ifnone on edge-sensitive paths in every specify block), and those blocks also drive the models' delayed_*
nets. Fix: the netlist writer compiles a copy without the specify blocks, each delayed net tied to its pin,
so the cosimulated sequencer has zero delay; an input between the bridge's thresholds read as unknown and
turned the clock gate's output unknown, so the bridges read every pin at the single threshold vdd/2.

**READY came 334 us after the enable at fast (cause not found).** The first cut's func at fast, with the
sequencer as transistors, saw READY 334 us after the enable against 257 at the same run's clock, like one restart
about 77 cycles into the count with ALPHA static. Short transistor-level runs at fast, the first cut's sequencer
preset by .ic at counts 74, 76 and 78 with the pins' 1 kOhm and 0.5 pF, counted 74 to 80 cleanly, and 74 to 83
with the first cut's emulator attached and a 100 ns maximum step; ALPHA moved by at most 22 uV and the SEL
registers by 0.8 mV, so no restart happened; a start from reset at fast was normal too (PD falls and BOOST rises
at 6.25 us). No circuit race was seen at the suspect counts. A solver artefact of the kind that stopped these
runs (above) fits, but was not shown. The cosimulated sequencer gives 257.25 us at every corner; the logic's
bench with the flow's fast-corner delays is still to come.

## Corners, mismatch and the drawn core

**The bias lines starved at slow.** At ss, 1.14 V, -10 C the port OTAs' gm fell from 20.0 to 10.1 uS (blocks).
The OTA itself kept its gm with an ideal IB; the bias did not deliver it: the unit's stacked IB diode held the pin
at about 0.66 V, which the NMOS power-down cuts in yucca_bias (gate at VDD) cannot pass at slow, so IBF carried
0.49 of 1.107 uA. Fix: a self-cascoded IB diode and tails (both bottom gates on the IB pin), which put the pin
at 0.54 V at slow; unit gm 20.05 / 22.93 / 16.96 uS at tt / slow / fast (blocks, schematic). The old tail
cascode had 7 mV of drain-source voltage left at slow.

**The 11 nA unit ran 21 % strong at fast, and the circuit spent 2.6 deg at 31.6 kHz there.** Its IB diode sat
at 44 mV of vgs at ff, 85 C, below saturation. Fix: tail bottoms 0.3u/16u with their gates on IB; zac at fast
gives -42.01 deg at 31.6 kHz in place of -41.04 (schematic).

**Excitation at fast fell to -31.3 dBc.** Each state sat well off N in DC at fast (P -35.7 mV, VBP -50.9 mV,
VLP +61.7 mV; zac's DC prints): at 5.5 nA a side the NMOS mirror diode (W/L 2) ran at vgs = vds = 30 mV, about
one thermal voltage, while its copy ran at 47 mV and carried 30 % more, so the 11 nA unit had 21.6 mV of
offset. Fix: the NMOS mirror and its stacked diode at W/L 0.15 (0.3u/2u) in both units: 9.2 mV, and thd gives
-45.2 / -42.3 / -45.1 dBc at tt / slow / fast (schematic). Cost: about 0.8 deg more phase error at tt and slow,
mostly at 100 kHz, and about 7 deg of port margin at alpha 0.7.

**lv NMOS tails cannot go uncascoded.** A mirror copy at 5.5 nA gains 14 to 40 % from 0.15 to 0.7 V of
drain voltage even at L = 16 um; plain tails gave 5 to 9 % of ratio error at 55 nA (unit runs with an ideal IB).

**Yield: mismatch samples end with VLP near a rail (open, three attempts).** zac over 30 fixed-seed samples at
slow: worst 46.0 deg, median 13.2 deg, |Z| from 30.3 to 1,494 kOhm (self-cascoded unit). zac's DC prints show
VLP 0.38 to 0.55 V off N in the failing samples (sigma 301 mV) and P up to 0.39 V off N (sigma 111 mV). Cause:
the states' DC is set by pure integrators. Any exact realisation of the approximant keeps H(0) = 0.2, so P's DC
gain from offsets stays gF/(0.2 gF + G), about 4, and the summing node sets VLP at about -2.24 vP plus twice
the low-pass integrator's offsets; the unit's input offset is about 18 mV sigma (its degenerated pair runs at
gm/I about 9 /V, so mirror errors refer to the input 3.3 times larger than with a plain pair). Attempts, 30
samples at slow each (worst / median / best phase error; |Z|; sigma of VLP and P DC):
1. NMOS mirror at W/L 0.15 (kept): 45.7 / 11.5 / 3.93 deg; 35.5 to 980 kOhm; 309 / 69 mV; 25 samples outside.
2. Also the PMOS mirrors at 2u/2u (4 um2): 48.1 / 8.16 / 2.81 deg over 27 runs, 3 runs with no operating
   point; 36.5 to 174 kOhm; 237 / 134 mV. Not kept.
3. PMOS mirrors at 1u/2u (2 um2): 46.2 / 9.05 / 2.72 deg over 29 runs, 1 with no operating point; 35.9 to
   201 kOhm; 254 / 104 mV. Not kept.
Larger mirrors move the median, not the worst, and add lag in the 11 to 55 nA integrator units. A leak on
either integrator, resynthesised to keep H exact, leaves P's DC gain alone (a band-pass leak needs beta < 0; a
low-pass leak of 0.5 drives the VLP weight from 5 to 0.25 and gamma from 1.6 to 22.4). Next: a DC servo that
acts only below 1 kHz, or a new scaling of the states; both need capacitance (about 2 pF left in the budget)
or sub-nanoampere units. With the fast-corner fix, 29 of the 30 samples at slow give worst 47.3 / median
13.0 / best 4.05 deg, |Z| 38.2 to 1,072 kOhm, and sample 12's operating point fails (CI run of commit dc788a0).

**The floating row met once the port outputs' offsets went.** With the NMOS mirror at W/L 0.15 the current out
of N matches the current into P within 0.33 / 0.29 / 0.38 % at tt / slow / fast (zac, schematic), against
1.27 / 1.13 / 1.64 % before; 0.45 % at fast with the extracted core.

**The drawn core's phase was 3.69 deg against 0.12 on the schematic at tt.** Every net ran on every column's
bus at 0.6 um pitch, which put about 500 fF on VH and its sense taps, with VBP-VLP 124 fF, VH-N 98 fF and
VBP-VHR 92 fF of coupling. Fix: each column carries only its own nets, 2.4 um apart, VH between the supplies
and the integrating nodes apart from each other and from VH: 0.35 to 0.46 deg (diff, extracted, tt). The
core's phase moves by about 0.007 deg per fF on VH.

**The unit took 1,385 um2 with routing channels between its rows.** Fix: tracks over the rows, gate contacts
anywhere on the strap: 817 um2 for the first-cut sizes.

**xkb at w = 0.175 um came out of the PCell without contacts** (not a multiple of 10 nm). Fix: the script adds
its own; the self-cascoded unit's xkb is 0.15 um.

**DRC failed at abutted units (Cnt.b, M1.b) and between columns (NBL.b).** Fix: neighbouring rows share one tap
strip drawn exactly over itself, the taps stay inside the unit, and the columns are 1.4 um apart.

**At the self-cascoded sizes the unit did not fit in three rows.** The L = 16 and 32 um devices made it 82.85 x
21.44 um, and a first five-row try put xkb's 32 um gate across 8 um of field. Fix: five rows, the L = 16 um
mirror as a quad over two thin rows (xt1 and xt2 on one diagonal, xb's halves on the other), xkb in a thin row
of its own: 43.43 x 27.08 um at the final sizes, DRC clean and matching.

**LVS: port VLP lacked one cap_cmim top plate.** The wider unit moved column 2's VLP bus past the capacitor
sheet, where the plate lines stopped. Fix: the plate lines run on to their net's bus lines.

**`make build` did not draw the core.** LAYOUT was set after the build rule that used it, so the prerequisite
was empty. Fix: set before the rule.

**The core spent 1.5 to 1.7 deg of phase at ff, 85 C.** diff at fast: 1.67 deg on the extracted core, 1.52
on the schematic, against 0.56 at tt and slow. Split runs (diff, schematic): 0.52 deg at ff 1.32 V 27 C, 1.25 at
ff 1.2 V 85 C, 2.16 at ff 85 C with typical R and C, 0.99 at tt 85 C: temperature, not supply or R and C. A
biquad fit at fast gave c0/b0 = 23.4 against 25, so g1/gbeta ran 10 % low. Causes: the bias's tier 2 (0.276 nA
units) sat at 109 mV of VSG at ff, 85 C and ran its lines 6 to 9 % high (ibi1/ibbeta 4.68 against 4.99 at tt,
the bias block alone); the 11 nA OTA unit, fed fixed currents, ran 3.5 % stronger per ampere than the 55 nA
unit, since its diode's bottom device had 83 mV of drain-source voltage against the tails' 172 mV; and with
the fixed 10 uA reference the unit's gm per ampere fell from 18.23 to 15.06 /V, which the smaller bcs MIMs
offset only in part (w0 = gm/C about 7 % low at fast, 5 % high at slow). Junction leakage and output
conductance on the integrating nodes were ruled out (the hold switches and the line pull-downs removed, the
OTA's junction areas zeroed: no change). Fix: tier 2 at five times the unit current (1.379 nA units, mirror
0.15u/6u; diff at fast 0.93 deg); the OTA's tail and IB-diode bottoms at 0.6u/32u (the 11 nA unit's gm per
ampere within 0.6 % of the 55 nA unit's at fast); an rppd resistor of about 206 kOhm across the reference
stack, whose share of IREF falls with temperature, so the lines run 12 % above tt at fast and 6 % below at
slow and w0 holds. diff 0.535 / 0.545 / 0.525 deg on the schematic, 0.70 / 0.70 / 0.73 extracted (`signoff
run` of the core's configuration on the branch that made it); the planted C1 fault reads 3.93 / 3.97 / 4.40
deg there and is caught. zac's phase at fast rose from 2.63 to 3.82 deg, since the core's error at fast had
offset part of the approximant's own; unit_gm 20.03 / 21.60 / 18.54 uS, inside its stretch row at fast now.
Not kept: tier 2 at L = 12 um (ibi1/ibbeta 4.83); its cascodes four times wider (4.54); the OTA's cascode tops
at 0.5 um (the 11 nA unit still 3.4 % strong); bottoms at 0.15u/16u (6.6 % strong); bottoms at 0.3u/24u (fast
0.76 deg, but the IB pins rose about 60 mV and starved the lines at slow: 7.07 deg). About 0.5 deg remains at
every corner, mostly a lead at 100 kHz, whose cause was not found.

**A longer mirror pushed the input pair past the tap distance.** With the OTA's mirror at L = 32 um in four
thin rows, DRC gave 312 LU.b errors: the input pair's row ended about 24 um from the VSS tap, beyond 20 um,
because the NMOS cascode row was 8 um tall. Fix: the cascodes at 2 um fingers (same W/L); the unit is 43.43 x
26.04 um.

**The port loop's margin at alpha 0.7 fell below 45 deg with the core drawn (open, three attempts).** stab at
tt, alpha 0.7, on the extracted core: 31.4 deg at tt, 48.9 at slow and 30.0 at fast (CI run of commit 56db2df,
read from its loop tables); 49.7 deg at tt on the schematic without wire loads. The loop crosses 1 at 3.4 MHz;
at 3.16 MHz its phase is P's -90 deg, -38 deg in H (VH's pole and the input units' own lag) and -16 deg in the F
units. VH, the summing node, carries about 147 fF of drawn wiring on top of 22 unit outputs against the 10 uS
of its load OTA; about 70 fF of it is the units' own output nets (3.2 fF each, the unit extracted alone) and
about 77 fF the core's buses. Bounds (port loop alone at alpha 0.7, tt, a scratch deck on the extracted core):
all of VH's coupling capacitance removed from the extracted netlist 41.0 deg; halved 35.3; the four summing
lines (IBH, IBIN, IBL, IBB) doubled in a scratch bias 64.3 deg at tt and 49.2 at fast, but zac at slow 7.87 deg
(the input units leave weak inversion) and idd at alpha 0.7 127.7 uA. Attempts:
1. The port unit's NMOS mirror back at W/L 2: 41.1 deg (on a core drawn before the W/L 0.15 mirror), but thd
   at fast -32.3 dBc. Not kept.
2. The NMOS mirror at W/L 0.5 in both units: 38.0 deg (thd at fast -39.0). Not kept.
3. One F unit on the whole IBF line in place of two sharing it, and the port unit's NMOS mirror at W/L 0.15
   with L = 1 um: 40.5 deg at tt, 68.2 at slow, 38.7 at fast; thd at fast -45.4 dBc, zac phase 4.20 / 4.00 /
   2.72 deg, but zac's magnitude at slow 65.9 kOhm against 65. Not kept (45.1 deg at tt with VH's wiring also
   halved).
The drawing alone can't close it: with none of VH's wiring the loop reads 41 deg. VH needs more conductance at
the same coefficient ratios with every unit still in weak inversion (more or larger summing units, or a
faster unit); doubling the lines' currents broke the phase row at slow.

**The differentiator's resistive loop read a loop that the macro does not have.** stab refused diffres at
every corner (CI run of commit 56db2df): the bench held VHI, the band-pass integrator's sense line, which left
the state VBP floating on the outputs of xi1 and xbeta; VH's 6.5 fF of drawn coupling into VBP then closed a
loop VH - VBP - xi2 - VLP - xl - VH, with two right-half-plane zeros near 40 Hz, 150 to 170 deg off the
minimum-phase value. Fix: yucca_core brings its states VBP and VLP out as pins (joined inside yucca_emu, so the
macro is unchanged), and diffres holds them in AC through 1 F while VHI stays on VH; the loop then has a flat
DC gain of 32 to 42 dB and one pole. stability_diff 70.3 / 71.3 / 67.9 deg at tt / slow / fast (stab, extracted
core, before the bias of the fast-corner fix). Tied straight to VH, VHI made the operating point at fast,
alpha 0.5, fall through to source stepping (22 minutes); an inductor and a capacitor join them, which keeps
the hold's DC network (10 m 44 s at fast). The sweep runs at 10 points a decade (every margin within 0.09 deg
of 20 points) and still to 1 GHz: cut at 100 MHz, diffres at tt was refused as unstable at 50 MHz. KLU made
the port loop's run slower (63 s against 49 s) and is not used in stab.

**wake read the bias lines inside the differentiator.** Its probes named devices of yucca_diff, which the
extracted netlist renumbers flat: 'no such vector ib_h' at every corner (CI run of commit 56db2df). Fix: the
differentiator's lines are read where yucca_bias drives them, as the sum of the output cascodes that feed
each line at alpha 0.5. When the fast-corner fix removed tier 2's base beta group (xtc),
wake stopped with 'no such vector ib_beta' (`signoff sim`, wake at slow); the beta line is read at xt35c, its
one group at alpha 0.5.

**The drawn core missed its phase row once the states sensed VR.** With the units rewired to VR (VR's bus between
PD and P, VH's Metal5 line between the supplies, the unit as it was): core_phase 1.01 / 1.13 / 0.98 deg at tt /
slow / fast, extracted (`signoff run signoff/yucca_diff.toml` on branch layout-vr), against 0.63 / 0.71 / 0.58 on
the schematic; a lead at 94 kHz. Cause: the unit's own wiring in the band-pass integrator xi1. Taken out of the
extracted netlist at tt, xi1's wiring capacitance alone moved the row from 1.01 to 0.30 deg, and VR's from 1.01
to 0.82: VR is a 25 kOhm node, where N was held by the bench, and the units' input wiring couples signal into it.
The unit's input tracks ran beside its mirror nodes (INP-g1 4.1 fF, INM-g2 4.8 fF, g1-vbp 4.6 fF, the unit
extracted alone). At slow, 5 fF added in the extracted netlist at xi1 moved the row by 0.12 deg per fF of g2-gc,
0.10 of INP-gc, 0.08 of INP-g1, 0.07 of g1-g2 and 0.04 of gc to ground. Fix: the unit's OUT, input and
mirror-node tracks are placed first, with free Metal3 slots beside them (four between the inputs and between g1
and g2, three between a port and a mirror node, one otherwise); the unit stays 43.43 x 26.04 um, and g1 / g2 / gc
/ ga carry 9.5 / 10.4 / 8.5 / 7.3 fF against 14.0 / 12.8 / 10.0 / 7.8, its output 2.4 fF against 2.9. VR's bus
runs at each column's far left beside a bias line, its Metal5 line between PD and VDD: VR-VH 1.6 fF against 10.9,
and VH 126 fF against 136. core_phase 0.62 / 0.74 / 0.62 deg; the planted C1 fault reads 3.89 / 3.95 / 4.37 deg
and is caught (`signoff run signoff/yucca_diff.toml` on branch layout-vr, extracted). Not kept (`signoff sim
signoff/yucca_diff.toml diff`, extracted): VR's bus and line moved, the unit as it was, 0.86 / 0.99 / 0.83 deg;
VH's Metal5 line between the supplies, which removes 4.5 fF of VH-VBP coupling that offsets 0.14 to 0.17 deg of
the lead, 0.77 / 0.88 / 0.79 deg; OUT's track left to the search, which put it at the unit's foot (9 fF a unit,
VH 282 fF).
With 20 pF on VR (Floating element), core_phase reads 0.631 / 0.758 / 0.622 deg (CI run of commit d5115aa on a
clean clone, the core's configuration, extracted).

## Power-down

**The sequencer leaked 669.6 nA in power-down at fast.** Its kit cells leak about 9 nA each at 1.32 V, 85 C
although the clock was gated. Fix: the logic supply switch (spice/yucca_lsw.sp): a 40 um thick-oxide PMOS
header on the sequencer's rail VLOG, VLOG pulled to 0 V in power-down, a power-good vlog_ok formed on VDD
from a detector on VLOG, the clear EN*RST_N*vlog_ok formed on VDD, and thick-oxide always-on gates that hold
PD, PDB, BOOST, SEL and READY until EN*vlog_ok. pd at fast: 52.2 nA in all, of which analog 51.59, the
sequencer's domain (header) 0.38 and the always-on gates 0.23 (schematic).

**The switched rail dipped 0.3 V at a clock edge.** The counting sequencer as transistors at fast, from count
74, pulled VLOG from 1.32 to 1.01 V behind a 20 um header; a deeper dip would have cleared the count through
vlog_ok. Cause: the rail's own capacitance was too small for the flip-flops' edge charge. Fix: thin-oxide
decoupling on VLOG (92 mV dip left), a 40 um header, and a slow pull-down in the power-good's detector, so a
short dip does not clear the sequencer.

**pd's operating point failed with the switch.** At fast, gmin and source stepping failed and ended in NaN; the
thick-oxide isolation gates driving the emulator's PD and BOOST lines were the cause (found by bisection). Fix:
pd presets the switch's nodes with the flip-flops (rail up, vlog_ok, clear, PD, PDB, BOOST).

**The power-up run stopped at tt with 'timestep too small' (node clk)** while the rail rose through the gates
as transistors; a soft-start header gate stopped it twice, and a 20 um header with decoupling at slow. Fix: in
pup, CLK is held low through its 1 kOhm without the route capacitor.

**A clear formed on VLOG never shows a low.** The power-up run with the clear taken from VLOG left all 20
registers uncleared at tt (pup, transistors): the case DR9 of the second revision's review. The clear now
comes from VDD.

## DC servo

**First cut (spice/yucca_servo.sp, block bench benches/servo.sp, schematic, ideal VR, IBS 20 nA, IBO 0.3 uA, P
and N on vdd/2; `make servo CORNER=...`), tt / slow / fast:** gm_s 13.5 / 17.0 / 9.6 nS settled and 979 / 1131 /
878 nS with ACQ (x72 / x67 / x91); gm_o 3.57 / 2.90 / 4.71 uS, the same out of N within 0.02 %; the servo's own
admittance at 10 kHz (loop part plus P's conductance, P's 110 fF left to the port capacitance row) 9.1 / 12.7 /
11.9 nS against 44; P's conductance with the loop cut 15.4 / 18.3 / 12.9 nS; capture 1.29 / 1.00 / 1.52 uA (the
smaller of the two signs, sx held at VR +- 0.5 V); standing current 5.01 / 4.93 / 5.14 uA settled, 5.14 / 5.06 /
5.27 uA with ACQ, the 0.32 uA of bias included, against 6; power-down supply current 0.77 / 0.05 / 17.4 nA, of
which 5.3 nA into each of P and N at fast. Open: power-down at fast (a few nA is the servo's share of the
60 nA analog budget), capture at slow (1.00 uA, no margin), P's conductance (part of the port's net-conductance
window of 0 to +0.2 uS), the offset (1.01 mV sigma by Pelgrom, not yet simulated), the loops' margins and ACQ's
settling (stab, wake), and the crossings.

**A five-transistor sense OTA had no output range.** At 1 nA the pair's sources sat about 50 mV below VR, so
the output device left saturation as soon as sx fell below VR (vds 53 mV, tt). Fix: a symmetrical OTA, the
output on a PMOS copy and a self-cascoded NMOS copy.

**The long-l NMOS have little output resistance.** With self-cascoded mirrors P read 138 to 150 nS of
conductance with the loop cut (tt): NMOS at l 1 um showed an early voltage near 1 V, and 3 V at l 16 um, while
the PMOS at l 2 um reach about 30 V. Fix: the NMOS sinks on stacked diodes (the cascode one vgs above the
bottom), bottoms at l 16 um, PMOS self-cascode tops at l 2 um: 15.4 nS at tt. More would need a regulated
cascode or a lower standing current.

**The settled gm_s doubled at ff, 85 C.** The acquisition branch's two series switches at l 0.5 um leaked
1.35 nA into the 1 nA tail (26.3 nS at fast against 13.5 at tt). Fix: the switches at minimum l, whose vth is
the highest, and the acquisition tail's gate tied to VSS while ACQ = 0: 9.6 nS at fast. The settled tail (w/l
0.0025 against the IBS diode's 0.2) runs 1/23 of IBS, not 1/80, by its narrow width; gm_s was set by its length.

**Power-down leaked 44.5 nA at fast.** The output unit's long-l tails and sinks at vgs 0 leaked 20 nA each
from the PMOS pull-ups through the pair and 15 nA from each of P and N. Fix: the output unit's NMOS sources on
a minimum-l foot switch (about 3 mV of drop, common to every ratio): 17.4 nA, still too much (below).

**In the emulator the servo left 6.2 mV at tt with nominal devices** (zac at tt, schematic, first run with the
servo built in). The sense OTA's NMOS mirror was self-cascoded: at 0.42 nA the thin-oxide NMOS run at vgs 44 to
120 mV, so the diode's top device (w/l 64 times its bottom's) sat at vgs = vds of 6 mV, out of saturation, and
its copy, whose drain is at sx near 0.6 V, ran 19 % high (offset 6.3 mV at tt in the block bench, which now
prints it as offset_sys_mv). Narrower and longer thin-oxide devices took it to 0.13 mV at tt but left 7 to 12
mV at fast, 85 C, where no lv NMOS at 0.4 nA has 4 ut of vds. Fix: a thick-oxide NMOS mirror (sg13_hv_nmos
2u/100u, vgs about 0.4 V, so diode and copy are both saturated; 200 um2 for 0.70 mV of sigma), no pull-ups on
the sense diodes (their two open devices leaked 225 pA each at ff, 85 C) and a thick-oxide pull-down on the
mirror's gate. Block bench offset 0.36 / 0.21 / 0.02 mV at fast / tt / slow; in the emulator 0.25 mV at tt and
0.04 mV at slow (zac, schematic, nominal).

**Power-down: P and N still leaked 5.3 nA each at fast behind the foot.** The sinks' and tails' gates were
pulled to VSS while their sources sat on the foot's node, so the current went round the foot: P, the sink, the
foot's node, the sinks' diodes backwards into their pulled-down gates. Fix: every pull-down of the output
unit (IBO, the sinks' gates, the diodes' bottoms) goes to the foot's node, and the foot is two devices in
series; only the foot then joins the unit to VSS. Block bench at fast: 5.2 nA from the supply (was 17.4), P
and N 0.93 nA each.

**ACQ's fall moved P by millivolts: the first cut switched the sense OTA's tail.** With ACQ as a 2x tail of
40 nA beside a settled tail of 0.86 nA, a transient of the emulator (tt, schematic: PD released at 5 us, BOOST to
13 us, ACQ to 197 us) read v(P) - v(N) at -0.98 mV before ACQ's fall and -7.9 mV 200 us after it, against -0.25
mV settled. Two causes. The mirrors' gates slewed for 100 to 200 us at 0.4 nA after the fall, the NMOS side a
stage later than the PMOS side, and the imbalance pulled Cs by 7 mV. And the PI's zero (Rz 2.1 Mohm, 2.5 kHz)
leaves a closed-loop pole beside it that settled in about 65 us, so 2.3 mV still stood across Rz at the fall and
its short stepped the output by 8 nA. Fixes: the tail at 40 nA in both modes, ACQ steering a 1:1 copy set
between the integrator and the rails, a settled set of 1/128 copies always on; Rz 0.84 Mohm (6.3 kHz).

**A single-ended settled set came up in milliseconds.** Its NMOS mirror at 0.16 nA on 1.5 pF, pulled to VSS in
power-down, needed milliseconds to reach its bias, and P drifted by 3 mV after ACQ's fall (the same transient).
A 1/128 division inside the NMOS mirror would put the ratio of a thin-oxide PMOS copy against a thick-oxide
NMOS copy into the offset ((delta r / r) x n UT, 0.34 mV a percent). Fix: the settled set drives a differential
integrator (side A's copy into sa, side B's into sb, each on 30 pF), whose common mode a slow loop (about 20 Hz)
holds at VR with two matched thick-oxide sinks; the slow start is then common mode, which the output unit (now
on sa and sb) does not see. The same transient: -0.09 mV at ACQ's fall, -0.13 mV 10 us later, -0.19 mV at 1.2 ms.

**Steered into VR, the acquisition set moved the states.** In the settled mode the 1:1 copies first went to VR,
whose signal current (the pair's gm times v(P) - v(N)) moved VR: zac at slow read 5.79 deg against 3.52 (schematic,
nominal). Steered to the rails instead, one open switch with its far side on a rail leaked 0.35 nA out of sa at
ff, 85 C (block bench offset 31.5 mV). Fix: two switches in series toward sa, their midpoint on VR while ACQ = 0:
block bench offset 0.41 / 0.20 / 0.02 mV at fast / tt / slow, zac at slow 3.525 deg.

**Taken out, the servo moved the phase at 10 kHz by 0.30 deg at fast** (zac, alpha 0.5, schematic, the servo's
instance removed from a copy), more than its own admittance there can account for (0.15 % of the element's,
servo_inband): without it the states' DC point moved too (P by 11.8 mV at fast), and with it the units' gm.
`make servo-inband` therefore compares the servo with the same circuit whose Cs is an ideal 1 F: the same
operating point, no gain in band. With the present servo the phase at 10 kHz moves by at most 0.060 deg
(fast, alpha 0.3; every corner and code, schematic).

**Every operating point now converges without the transient fallback.** With the servo, v(P) - v(N) has a DC
path: the servo's integrator is solved by the operating point, and the states follow P. zac's 30 samples at
slow converge by dynamic gmin stepping (schematic, 3.3 minutes on 4 cores, against a failing sample's 13 to 18
minutes of CI before), and so do wake and pup at tt and stab at tt. No node is left floating in the power-down
state: the sequencer's rail VLOG has its pull-down, the servo's foot node sits on its pull-downs' leak.

**pup stopped again at its rail's rise.** With the servo and ACQ, pup at slow stopped at 14.34 ns with
'timestep too small' on CLK (held low through its 1 kOhm), as the first cut had at a 5 ns step; trapezoidal
integration ran slow but stopped at tt. Fix: a maximum step of 0.5 ns (slow 393 s, tt 174 s, fast 135 s).

**wake's "final" is a second emulator.** The settled on-state is the operating point of a second yucca_emu in
the wake deck, its pins held by kit buffers at the levels the sequencer leaves once READY is high, with its own
reference and port network; the transient carries it at rest (tt: 9.0 minutes, schematic, against 6.6 minutes
for the extracted core in the CI run of commit 03f372a without it).

**Steered to the rails, the acquisition set's open switch leaked as sa moved.** With its copies' drains switched
between sa and the rails (two switches in series, their midpoint on VR while settled), the switch next to sa saw
sa - VR, half the output unit's input, once the servo carried current: wake at fast (schematic) read P at +0.73
mV when ACQ fell against -1.10 mV settled. Fix: the copies' drains on sa in both modes, each cut at its source
by a thick-oxide switch (a thin-oxide one leaked about 1 nA through the copy at ff, 85 C), with the same copies
and open switches on sb as dummies. Block bench, settled / acquisition offset: tt -0.20 / -0.29, slow -0.02 /
-0.32, fast +0.47 / -0.33 mV.

**The power-down state's operating point at slow needs a shunt.** The emulator alone with PD high (the zac deck
at slow, schematic) failed through dynamic and true gmin and source stepping; with a 1 Tohm shunt on every node
(ngspice's rshunt) it converged by dynamic gmin stepping, and with 100 Tohm it failed again: in power-down at
-10 C the nodes behind open switches (the bias arrays behind their line cuts, the units' nodes behind their open
headers and feet, the servo's foot node and cut copies) are set by leakage alone, femtoamperes at slow. In wake
the transient fallback then brought the second emulator up latched (v(P) - v(N) -0.54 V). With the servo in, float
at fast and stab at slow, whose operating point is the on-state, also spent 20 and 28 minutes in it on the
extracted core (CI run of commit fcc3d39, 51 minutes and 288 CPU-minutes in all). Every deck now carries rshunt =
1e12 (the configuration's spice options): float at fast and stab at slow, alpha 0.7, converge by dynamic gmin
stepping in 2.6 and 2.7 minutes; it moves wake's settled state at slow from -0.08 to -0.29 mV.

**CI over its time with the servo in.** The CI run of commit 17d1446 on a clean clone (../shared beside it) was
green (SIGNOFF PASS for the core, SIGNOFF OPEN for the macro, faults 3 of 3) but took 42.5 minutes of wall time and
263 CPU-minutes on 8 cores, against 30 and 200 (commit fcc3d39, before rshunt: 51.1 minutes, 288 CPU-minutes).
Its longest runs: stab at fast 24 minutes (extracted core, three copies' operating points), wake 13 to 14
minutes a corner (the second emulator, for the settled state, costs about 6 of them), idd 11, func 8 to 11 for
each of its five runs, pup at slow 7 (the 0.5 ns step). Not yet done: cutting wake's second emulator (its
operating point solved once in a deck of its own), stab at fast's operating point (nodesets from the design's
own state on the servo's nodes), and func's alpha runs.

**The operating points by gmin stepping were most of CI's time.** A zac run at slow (sample 8, extracted core)
spent 55 of its 57 s in its operating point: direct Newton failed (also with 1,000 iterations), and dynamic gmin
stepping took 2,466 iterations; forced instead (gminsteps=20, or 0 for source stepping alone), the fixed gmin
ladder and source stepping failed and fell back to the transient. stab at
fast, alpha 0.5 alone took 18 minutes in 2,156 iterations, its pivots' fill-in 4.6 times the matrix (711,000
non-zeroes against 155,000) from the repeated reorders. With every node of the circuit nodeset to the state that
it converged to, the same point took 9 iterations and 2.2 s, at the same figures (v(P) - v(N) -0.13982 against
-0.13992 mV); with the named nodes alone (444, none of the drawn core's own nets) it still took 2,472. Cause: the
nodes inside the drawn core's OTA units, whose start from zero puts every loop in a rail. Fix: nodesets from the
design's own settled state. `make nodesets` solves zac's operating point at every corner and ALPHA code, nominal
devices, extracted and schematic, and writes the emulator's node voltages to benches/state; `make build` writes,
for each instance of the emulator or its core that a deck holds, one block of .nodeset lines for each corner and
code, chosen by .if on vdd and alpha. The values are plain numbers: ngspice passes over a plain nodeset on a node
that the netlist lacks (a schematic name in a run of the extracted core), but stops with '.nodeset syntax error'
on a braced expression there. A sample's operating point from the nominal state of its corner took 13 to 16
iterations (slow, samples 1, 5, 12, 30); alpha 0.3 and 0.7 at fast from alpha 0.5's state did not (gmin stepping
again), hence a block for each code. ``signoff sim`` at one corner, extracted core, against the CI run of commit
17d1446: stab at fast 236 s against 1,478, at tt 205 against 467, at slow 211 against 636, every margin within
0.02 deg; float at fast 136 s against 190; thd at fast 169 against 246; zac's 30 samples at slow 11 s a run
against about 55, yield, servo_offset and the nominal rows the same to four digits. sstab's runs with ACQ high
still stepped gmin from the settled state (its switches' gates acqb, sqa and sqb lie 0.4 to 1.3 V away in
acquisition; every other node within 5 mV): the state with ACQ high (zac with acq = 1) gives sstab's copy a second
set of blocks, chosen by .if on acq: sstab at fast 61 s against 181 s with the settled state alone (266 in CI),
60.27 deg as before.

**wake's second emulator.** The settled on-state that wake's port settles towards was a second emulator in the
wake deck, which cost about 6 of a corner's 14 minutes in the transient, where it did nothing. It is now solved
after the run, as an operating point of its own (benches/wake_settled.sp, run by python/yucca/settled.py in
wake's post with that run's header: the corner's models, options, temperature, supply and cells): 10 s at tt,
final -0.572513 mV against -0.572465 from the second emulator (the CI run of commit 17d1446's wake at tt). Under a
mismatch seed it draws its own devices, as the second emulator did: it is the nominal settled state.

**The servo's planted fault went uncaught with the nodesets.** The patch that swaps the servo's output sense
(its loop turns positive) was caught by the phase row while zac's operating point came by gmin stepping, which
found the servo railed. From the settled state's nodesets the operating point lands on the unstable equilibrium
near that state, a solution of the patched circuit too: phase 3.53 / 3.61 / 3.46 deg, servo_offset 0.57 / 0.29 /
1.12 mV, servo_y10k 0.26 / 0.21 / 0.42 % at tt / slow / fast (``signoff run --only faults``, extracted core), all
within their rows. At that point only the loop's sign shows the slip: sstab on the patched copy (tt, extracted core) refuses the
loop, "the loop's sign is wrong at the lowest frequency: its phase is -169 degrees off the minimum-phase value", so
stability_servo has no figure and fails; but signoff counts a fault as caught only where a row goes from a figure
that passes to one that fails, and the post's refusal voided the run's every figure (the CI run of commit 1e79df0:
faults 2 of 3). Fix: sstab prints the loop's real part at 0.1 Hz, its lowest frequency, for every code and mode
(servo_dc_gain: 47 to 3,124 at fast, 54.5 to 2,047 at slow on the clean copy; -100 to -5,529 at tt on the
patched one), which the own row servo_loop_sign holds at 1 or more (negative feedback that holds P), and the fault
is aimed at that row. The stab post no longer voids the run where a loop's margin can't be read: it leaves that
margin and its group's out, with a note giving the reason, so their rows have no figure and fail while the deck's
own figures stand. The planted fault of the differentiator (floating_reversed) still reads 20.9 / 21.4 / 21.1 deg
reversed, from the same nodesets.

**CI time after the nodesets.** The CI run of commit 1e79df0 on a clean clone (../shared beside it): 21.2 minutes
of wall time and 137.1 CPU-minutes on 8 cores (against 42.5 and 263 for commit 17d1446), the macro's spec stage
16.8 minutes and its faults 2.9; every row as before (24 of 32 spec items, the 8 open all pending). Besides the
nodesets and the settled state: func at a 400 ns maximum step; pup to 0.8 us (the registers read at 0.75 us, 0.63
us or more after the clear; pup at slow 288 s against 428 in CI); and the own rows with the longest runs first,
since signoff starts the runs in the rows' order. That run failed on the servo's fault alone (above). With
servo_loop_sign, the CI run of commit f345146 (../shared beside it) was green in 24.2 minutes and 154.9
CPU-minutes: spec stage 18.7 minutes, faults 4.0 (3 of 3 caught), 25 of 33 spec items, the 8 open all pending.
The CI run of commit 369dc50 (the figures above in the documents only) on a clean clone with nothing beside it and
an empty HOME was green in 24.6 minutes and 150.2 CPU-minutes: spec stage 18.0 minutes, faults 5.0 (3 of 3),
the lock not compared (no ../shared/lock), every other verdict as above.
