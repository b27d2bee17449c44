# yucca-phase

yucca-phase is a hard macro for IHP SG13G2 that emulates a floating, current-excited fractional-order
capacitor: an impedance of phase -45 degrees within 5 degrees from 10 kHz to 100 kHz, and |Z| = 50 kOhm at
31.6 kHz. A bioimpedance front end uses it as an on-chip Cole load for its self-test and powers it down
between tests. The orders 0.3 and 0.7 are selected by two pins and set by bias ratios alone.

The element is Z = 1/(gm·H(s)), where H is the second-order approximant of the fractional differentiator
(tau·s)^alpha with 1/tau = 2·pi·31.6 kHz, built as an OTA-C biquad. Three port OTAs close it around the
terminals: R and C cancel each other, and F drives gm·H(s)·(vP − vN) into P and the same current out of N.
The element floats: either terminal may move. Inside the macro every node is referenced to an internal
reference VR, near vdd/2; only the input units sense P − N, and only the port OTAs drive P and N. A DC servo
(yucca_servo) holds v(P) − v(N) at its own offset below the band, against the units' offsets, which the
element's small DC conductance would otherwise turn into tens of millivolts at P; during the wake-up its
acquisition mode (ACQ, from the sequencer, until count 192) raises its gain about a hundredfold.
The element's rows are judged with the bench's source at the driven terminal, a current source with 1 MOhm in
parallel with 10 pF, and the port's stability figures below are with it. The port needs capacitance there:
with a few picofarads at the driven terminal instead, the port loop is left with almost no margin, and at
alpha 0.7 the element oscillates at the fast corner. The least capacitance for a stable port at each code is
not measured yet (`signoff/pending`: port_capacitance_sweep).

```
            +- yucca_emu (analog) ------------------------------------------------------+
 IREF ----->| +----------+ IB lines +------------------------------+ VH +------------+ |
            | |yucca_bias|--------->| yucca_diff: OTA-C biquad     |--->| port OTAs  |<+-- P
            | +--^-------+          | H(s)*(vP-vN); states on caps |    | R, C sense | |
            |    | SEL              | to VSS, sensed against VR    |    | P-N; F     |<+-- N
            |    |  +--------+  VR  +--^-------------^-------------+    | senses     | |
            |    |  |yucca_vr|------+--|-------------|------------------>| VH-VR      | |
            |    |  +--------+         | clamps: VH, VBP, VLP at VR     +------------+ |
            |    |  +---------+        | bias lines off               +------------+ |
            |    |  |yucca_pd |--------+                              |yucca_servo |<+-- P, N
            |    |  +--^------+                                       | P-N held   | |
            |    |     |          ACQ ------------------------------->| below band | |
            |    |     |                                              +------------+ |
            +----+-----+---------------------------------------------------------------+
 EN RST_N ->+----+-----+-----------------+ PD PDB BOOST ACQ SEL3 SEL5 SEL7 READY, held at their
            | yucca_lsw (on VDD): header  | power-down levels until EN*vlog_ok
            | to VLOG, vlog_ok, the clear |
 READY <----| EN*RST_N*vlog_ok, isolation |
            +--------------^--------------+
 CLK ------>+--------------+---+
 ALPHA1:0 ->|  yucca_ctrl on   |  (kit standard cells)
            |  VLOG: clock     |
            |  gate, sync,     |
            |  count           |
            +------------------+
```

## Results

Figures from the CI run of commit f345146 on a clean clone with ../shared beside it (`signoff run`, table in
`build/signoff/yucca_phase/spec/table.md`): transistors, with the differentiator core drawn and extracted
(capacitance only) and every other block its schematic with estimated wire loads. `make sim BENCH=NAME
CORNER=C` reruns one. Rows not met stand in `signoff/pending` with their reasons.

| Row (bench) | Limit | tt | slow | fast |
|---|---|---|---|---|
| phase (zac), 10 to 100 kHz | at most 5 deg | 3.49 | 3.61 | 3.47 |
| magnitude (zac), 31.6 kHz | 35 to 65 kOhm | 48.0 | 44.5 | 51.8 |
| excitation (thd), 1 uA peak | at most -34 dBc | -44.8 | -44.4 | -47.3 |
| floating (zac), own row | at most 1 % | 0.648 | 0.599 | 0.700 |
| floating_reversed (float), own row: source into N | at most 5 deg | 3.56 | 3.68 | 3.52 |
| floating_reversed_zmag (float), own row | at most 5 % | 0.054 | 0.060 | 0.017 |
| floating_balanced (float), own row: both terminals move | at most 5 deg | 3.44 | 3.54 | 3.39 |
| floating_balanced_zmag (float), own row | at most 5 % | 0.357 | 0.032 | 0.756 |
| servo_offset_nominal (zac), own row: v(P) - v(N) the servo leaves | at most 5 mV | 0.573 | 0.288 | 1.42 |
| servo_inband (zac), own row: the servo's admittance at 10 kHz, the largest of the three codes | at most 0.5 % | 0.208 | 0.175 | 0.373 |
| stability_diff (stab) | at least 45 deg | 71.8 | 71.1 | 70.1 |
| stability_port (stab), alpha 0.7 the least | at least 45 deg | 35.5 | 47.1 | 33.6 |
| stability_servo (sstab), own row: ACQ low and high, every code | at least 45 deg | 70.0 | 79.8 | 60.3 |
| servo_loop_sign (sstab), own row: the servo's loop gain at 0.1 Hz, the least | at least 1 | 99.6 | 54.5 | 47.1 |
| function (func), logic acting | at most 5 deg | 1.24 | 1.21 | 1.36 |
| wake_bias (wake), bias lines within 1 % | at most 20 us | 8.21 | 9.39 | 7.16 |
| wake_port (wake), port within 2 mV of the settled state | at most 250 us | 26.3 | 46.3 | 74.3 |
| pup_cleared (pup), own row | 0 | 0 | 0 | 0 |
| pup_pd_held / pup_ctl_held / pup_acq_held (pup), own rows | at most 50 mV | 0.961 / 1.26 / 0.052 | 1.07 / 1.25 / 0.051 | 0.829 / 1.20 / 0.049 |
| port_conductance (blocks), stretch | 0 to 0.2 uS | 0.0143 | 0.0153 | 0.0179 |
| unit_gm (blocks), stretch | 17 to 23 uS | 20.0 | 21.6 | 18.5 |
| gm_ratio (blocks), stretch | 0.049 to 0.051 | 0.0506 | 0.0507 | 0.0502 |

| Row (bench), one corner | Limit | Result |
|---|---|---|
| function_tt (func) | at most 5 deg | 1.24 deg |
| function_alpha (func), ALPHA 01 / 10 | at most 6 deg | 0.951 / 1.22 deg |
| stretch_alpha (zac), alpha 0.3 / 0.7 | at most 6 deg | 2.81 / 3.45 deg |
| budget (idd), largest of the three codes, tt | at most 150 uA | 103.8 uA: the macro's supply pin plus a clocked transistor copy of the sequencer |
| power_down (pd), fast | at most 200 nA | 65.1 nA |
| servo_offset (zac), worst of 30 samples at slow | at most 5 mV | 3.70 mV (sample 15), median 1.09 |
| yield (zac), worst of 30 samples at slow | at most 6 deg | 10.02 deg worst of 30 (sample 30; median 6.17, 17 over 6 deg): missed, pending |
| core_phase (diff, the drawn core's own configuration), tt / slow / fast | at most 0.9 deg | 0.631 / 0.758 / 0.621 deg |

That CI run took 24.2 minutes of wall time and 154.9 CPU-minutes on 8 cores, from the clone to the pending list. The core's own configuration (DRC, LVS, extraction, core_phase and its planted layout fault) ends SIGNOFF PASS; the macro's ends SIGNOFF OPEN, every missed or unbuilt row standing in `signoff/pending`, and its three planted circuit faults are caught. The crossings (`make crossings`, outside CI, before the DC servo) are in doc/crossings.md.

In func, wake and idd the sequencer runs as its synthesised gate netlist in Icarus under ngspice's d_cosim,
between bridges on the pin nets and the logic supply switch's always-on gates, which stay transistors with the
whole analog part; the sequencer's transistor netlist, held static, loads the switched rail VLOG. pd and pup keep
the sequencer as transistors with its clock stopped. Design failures and their fixes are in doc/design-notes.md;
the design review's cases and results in doc/design_review.rst; the crossings in doc/crossings.md.

## Use

Two commands, from a fresh clone on a machine with the kit and tools installed:

    make impedance    # the main job: the emulator's impedance at typical, |Z| and phase against frequency
    make check        # builds everything, runs the tests and signoff run on every configuration

`make impedance` runs the zac deck once with ngspice at typical (tt, 1.2 V, 27 C, alpha 0.5) in
`build/impedance`, prints |Z| and phase from 1 kHz to 10 MHz and the deck's figures, and exits 0 when the
run finishes; it judges no row. `make check` judges the rows.

`make check` is what CI runs (`.ci/run`). It synthesises the sequencer with Yosys into a netlist of kit
standard cells, written as a SPICE subcircuit (`build/logic/yucca_ctrl.sp`, with two copies whose
flip-flops are preset by .ic) and as Verilog compiled by Icarus for d_cosim (`build/logic/yucca_ctrl.vvp`),
all generated and not committed, and the AC decks' nodesets (`build/nodeset/`) from the design's settled state
in `benches/state/`; it then runs the pytest tests of the measurement code and the main job (`make impedance`,
which fails if its deck does not run), runs `signoff run` on each configuration in `signoff/`, and prints
`signoff/pending`.

The project needs `signoff`, the project's sign-off tool, installed on the machine. Its last line is its
verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed stands on
the pending list.

While designing, one bench at one corner: `make sim BENCH=thd CORNER=slow`. The DC servo alone:
`make servo CORNER=slow`; its in-band cost, zac's phase at 10 kHz with the servo and with its Cs made 1 F at
every corner and code: `make servo-inband` (outside CI). After a change of the design, `make nodesets` solves
the settled on-state again (zac's operating point at every corner and code, extracted and schematic, and with ACQ
high for sstab's acquisition) and writes
`benches/state/`, from which the AC decks' operating points start, each solved in full from there (outside CI).

## Pins

| Pin | Direction | Function |
|---|---|---|
| P, N | analog | terminals of the floating element; N is the internal signal reference |
| IREF | in | 10 uA reference current into the pin; open in power-down |
| EN | in | 1 = on; 0 powers down at once and clears the sequencer |
| CLK | in | 1 MHz sequencer clock |
| RST_N | in | asynchronous reset, low active |
| ALPHA1, ALPHA0 | in | order: 00 = 0.5, 01 = 0.3, 10 = 0.7, 11 = 0.5 |
| READY | out | 1 once the wake-up is over, 256 CLK cycles after the enable is seen |
| VDD, VSS | supply | 1.14 V to 1.32 V, analog and logic alike |

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file: yucca_ota, yucca_port, yucca_diff, yucca_bias, yucca_vr (the internal reference), yucca_servo (the DC servo), yucca_pd, yucca_lsw (the logic supply switch), yucca_emu, yucca_phase |
| rtl/ | yucca_ctrl.sv, the sequencer |
| layout/ | yucca_diff.py, the differentiator core drawn with the kit's PCells (`make layout`), and the script of its picture (`make layout-png`) |
| benches/ | ngspice decks: zac, float (the element driven reversed and balanced), thd, stab, sstab (the servo's loop), idd, pd, pup, wake, func, blocks, diff (the core alone), servo (the servo alone, `make servo CORNER=...`, with servo.toml); emu_pins.inc, the supply, pin and reference lines that zac, float, thd and stab share; cosim/, the sequencer for d_cosim; state/, the settled on-state for the nodesets (generated by `make nodesets`); crossings.toml, the crossings' corners (`make crossings`) |
| python/ | measurements (lock-in, THD, settling, phase margin), the main job's report, and the logic netlist writer |
| signoff/ | the sign-off configurations (the macro, and the drawn core of kind analog), the locked limits and the pending list |
| tests/ | pytest tests, and the planted faults in tests/faults/ |
| doc/ | the design review with each case's result, the design notes, the crossings' table and the core's layout picture |
