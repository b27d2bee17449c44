# yucca-phase

yucca-phase is a hard macro for IHP SG13G2 that emulates a floating, current-excited fractional-order
capacitor: an impedance of phase -45 degrees within 5 degrees from 10 kHz to 100 kHz, and |Z| = 50 kOhm at
31.6 kHz. A bioimpedance front end uses it as an on-chip Cole load for its self-test and powers it down
between tests. The orders 0.3 and 0.7 are selected by two pins and set by bias ratios alone.

The element is Z = 1/(gm·H(s)), where H is the second-order approximant of the fractional differentiator
(tau·s)^alpha with 1/tau = 2·pi·31.6 kHz, built as an OTA-C biquad. Three port OTAs close it around the
terminals: R and C cancel each other, and F drives gm·H(s)·(vP − vN) into P and the same current out of N.

```
            +- yucca_emu (analog) ------------------------------------------------------+
 IREF ----->| +----------+ IB lines +------------------------------+ VH +------------+ |
            | |yucca_bias|--------->| yucca_diff: OTA-C biquad     |--->| port OTAs  |<+-- P
            | +--^-------+          | H(s)*(vP-vN), states to VSS, |    | R, C, F    | |
            |    | SEL, BOOST       | sensed against N             |    | (floating) |<+-- N
            |    |  +---------+     +--^---------------------------+    +------------+ |
            |    |  |yucca_pd |--------+ clamps: lines off, VH/VBP/VLP held at N         |
            |    |  +--^------+                                                         |
            +----+-----+----------------------------------------------------------------+
 EN RST_N ->+----+-----+-----------------+ PD PDB BOOST SEL3 SEL5 SEL7 READY, held at their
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

Figures of the first cut, from the schematic (transistors, no layout), typical corner (tt, 1.2 V, 27 C)
unless the row says otherwise. Each names the bench that made it; `make sim BENCH=NAME` reruns it. The
complete table, every corner included, is printed by `signoff run` into
`build/signoff/yucca_phase/spec/table.md`.

| Row (figure) | Limit | Result at tt | Run |
|---|---|---|---|
| phase (zac.phase_err_deg), 10 to 100 kHz | at most 5 deg | 3.20 deg (-47.7 at 10 kHz, -43.6 at 31.6 kHz, -48.3 at 100 kHz) | zac, schematic |
| magnitude (zac.zmag_kohm), 31.6 kHz | 35 to 65 kOhm | 48.9 kOhm | zac, schematic |
| stretch_alpha (zac.phase_err_deg), alpha 0.3 / 0.7 | at most 6 deg | 2.23 / 3.03 deg | zac, schematic |
| floating (zac.float_err_pct), own row | at most 1 % | 1.27 %, unmet | zac, schematic |
| excitation (thd.thd_dbc), 1 uA peak | at most -34 dBc | -45.4 dBc | thd, schematic |
| stability_port (stab.pm_port_deg) | at least 45 deg | 54.6 deg (88.6 / 77.6 / 54.6 at alpha 0.3 / 0.5 / 0.7) | stab, schematic |
| stability_diff (stab.pm_diff_deg) | at least 45 deg | 76.3 deg | stab, schematic |
| port_conductance (blocks.port_g_us), stretch | 0 to 0.2 uS | 0.136 uS | blocks, schematic |
| unit_gm (blocks.gm_port_us), stretch | 17 to 23 uS | 20.0 uS | blocks, schematic |
| gm_ratio (blocks.gm_ratio), stretch | 0.049 to 0.051 | 0.0507 | blocks, schematic |
| power_down (pd.ipd_na), at fast | at most 200 nA | 762.3 nA, unmet: the sequencer's cells leak 669.6 nA | pd at fast, schematic |
| budget (idd.idd_ua), largest of the three codes | at most 150 uA | 108.6 uA: 108.1 uA at ALPHA 10 from the macro's supply, 0.50 uA from the sequencer's transistor copy | idd, schematic |
| wake_bias / wake_port (wake), second wake | at most 20 / 250 us | 9.68 / 15.3 us (slow 19.4 / 20.4 us, fast 9.33 / 89.5 us) | wake at each corner, schematic |
| function_tt (func.phase_err_deg), logic acting | at most 5 deg | 1.43 deg (-43.57 deg, 48.6 kOhm), READY 257.25 us after the enable | func, schematic |
| function (func.phase_err_deg), every corner | at most 5 deg | 1.43 deg (slow 2.97 deg and 95.3 kOhm, fast 4.05 deg and 53.6 kOhm) | func at each corner, schematic |
| function_alpha (func.phase_err_deg), own row, ALPHA 01 / 10 | at most 6 deg | 1.10 / 1.40 deg (-25.90 / -61.60 deg) | func, schematic |

The slow corner (ss, 1.14 V, -10 C) misses phase (8.3 deg), magnitude (92.7 kOhm), excitation (-29.8 dBc)
and the stability bench, because the port OTAs lose headroom there (unit gm 10.1 uS against 20.0 uS at tt);
the fast corner meets phase (3.96 deg), magnitude (52.2 kOhm) and stability (50.6 deg). Those runs are
`signoff sim` runs of zac, thd, stab and blocks at slow and fast, on the schematic.

In func, wake and idd the sequencer runs as its synthesised gate netlist in Icarus under ngspice's d_cosim,
between bridges on the pin nets and the macro's output drivers, which stay transistors with the whole
analog part; clocked kit cells as transistors stop ngspice in long transients (see the design notes). The
cosimulated sequencer has zero delay and draws no current, so idd adds the current of a transistor copy of
the sequencer in its ready state, and pd, where the leakage is the figure, keeps the sequencer as
transistors from a state preset in BOOST.

Rows not met yet, and parts not built yet, are listed in `signoff/pending` with their figures and reasons.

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
all generated and not committed; it then runs the pytest tests of the measurement code, runs `signoff run`
on each configuration in `signoff/`, and prints `signoff/pending`.

The project needs `signoff`, the project's sign-off tool, installed on the machine. Its last line is its
verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed stands on
the pending list.

While designing, one bench at one corner: `make sim BENCH=thd CORNER=slow`.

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
| spice/ | one block a file: yucca_ota, yucca_port, yucca_diff, yucca_bias, yucca_pd, yucca_lsw (the logic supply switch), yucca_emu, yucca_phase |
| rtl/ | yucca_ctrl.sv, the sequencer |
| layout/ | yucca_diff.py, the differentiator core drawn with the kit's PCells (`make layout`), and the script of its picture (`make layout-png`) |
| benches/ | ngspice decks: zac, thd, stab, idd, pd, pup, wake, func, blocks, diff (the core alone); cosim/, the sequencer for d_cosim; crossings.toml, the crossings' corners (`make crossings`) |
| python/ | measurements (lock-in, THD, settling, phase margin), the main job's report, and the logic netlist writer |
| signoff/ | the sign-off configurations (the macro, and the drawn core of kind analog), the locked limits and the pending list |
| tests/ | pytest tests, and the planted faults in tests/faults/ |
| doc/ | the design review with each case's result, the design notes, the crossings' table and the core's layout picture |
