# Design notes

Each entry is a design failure met while building the first cut: what failed, its cause and its fix.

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

## Benches

**The differentiator's loop, opened on VH's sense line, read a sign error.** VH also closes loops through
the port: F's output current returns through the bench's 100 Ohm on N, and every differentiator input senses
N; with P's sense line closed the port loop runs through VH as well. Fix: the differentiator's loops are
opened with P's sense line held in AC and N on the common-mode source, so each break opens one loop.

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

**The sequencer's Verilog models did not compile in Icarus.** Icarus 13 refuses the kit's cell models
(ifnone on edge-sensitive paths in every specify block), and those blocks also drive the models' delayed_*
nets. Fix: the netlist writer compiles a copy without the specify blocks, each delayed net tied to its pin,
so the cosimulated sequencer has zero delay; an input between the bridge's thresholds read as unknown and
turned the clock gate's output unknown, so the bridges read every pin at the single threshold vdd/2.

**READY came 334 us after the enable at fast (open).** The first cut's func at fast, with the sequencer as
transistors, saw READY 334 us after the enable against 257 at the same run's clock, like one restart about
77 cycles into the count with ALPHA static. The cosimulated sequencer, with zero delay, gives 257.25 us at
every corner and cannot show a race or an upset, so the cause is still to be found at transistor level,
with short runs preset by .ic just before the event.
