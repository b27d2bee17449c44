* yucca_servo: the DC servo. A low-gm sense OTA integrates -(v(P) - v(N)) onto two Cs (to VSS, a differential
* integrator whose mean a common-mode loop holds at VR); an output unit senses the two integrator nodes and pushes
* equal and opposite currents into P and out of N, so v(P) - v(N) is held at the sense OTA's offset below the band.
*   IBS  bias of the sense OTA: 20 nA into the pin (sinks to VSS through a diode); its tail is a 2x copy (40 nA) in
*        both modes, and ACQ steers its output copies (gm across the integrator x100 in acquisition)
*   IBO  bias of the output unit: 0.3 uA into the pin (sinks to VSS through a diode); each of the unit's two tails is 2x (0.78 uA)
*   ACQ       acquisition (ACQ = 1): gm across the integrator x100 and Rz in series with side A's Cs (PI zero); its complement ACQB made here
*   PS        the sense of P, one net with P in the macro (a pin of its own so that a bench can open the loop there)
*   PD PDB    power-down (PD = 1, PDB its complement): both Cs clamped to VR, P and N high impedance, every bias off
* Offsets (Pelgrom, sigma of a pair's dVt = 3.9 mV.um/sqrt(WL) lv NMOS, 2.2 lv PMOS, 9.9 hv NMOS): the sense OTA's
* input offset at most 1.1 mV sigma (its devices' lines below), within the 1.5 mV that 5 mV in 30 samples allows
.subckt yucca_servo P PS N VR ACQ IBS IBO PD PDB VDD VSS

* ACQB, the complement of ACQ: ACQ is low in power-down (the supply switch's always-on gate), so ACQB is high
* and this inverter's nmos, open, is its only leak; minimum l has the kit's highest vth
xai ACQB ACQ VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; drives only three small gates
xap ACQB ACQ VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; pull-up, twice the nmos for about equal edges

* sense OTA, symmetrical, at one current in both modes: NMOS pair in weak inversion (gm = I/(n UT)), PMOS diodes,
* and two sets of copies. The settled set, 1/128 of each diode, drives a differential integrator, side A (N's)
* into sa and side B (P's) into sb, each on its own Cs, with a common-mode loop holding their mean at VR; the
* acquisition set, 1 to 1, drives sa (A's copy in, B's mirrored copy out) while ACQ = 1 and is cut at its sources
* while ACQ = 0.
* So gm across sa - sb is x100 in acquisition, and no bias node moves when ACQ falls. Failed before: with the tail
* switched from 40 to 0.86 nA the mirrors' gates slewed for 100 to 200 us after ACQ's fall, the NMOS side a stage
* later than the PMOS side, and pulled Cs by 7 mV; with a single-ended settled set, its NMOS mirror (0.16 nA on
* 1.5 pF) took milliseconds to come up from power-down, and P drifted by 3 mV after the wake (transients of the
* emulator at tt, schematic). Here the slow node is the common mode's, which the output unit does not see
xs1 da N st VSS sg13_lv_nmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; pair, on N: 32 um2, sigma dVt 0.69 mV; w/l 2 stays in weak inversion at 20 nA a side; about 0.1 pF on each pin
xs2 db PS st VSS sg13_lv_nmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; pair, on P: v(P) up lowers sa - sb (the loop's sign)
xsma da da VDD VDD sg13_lv_pmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; pmos diode, 20 nA: l 8 um, pmos keeps its output resistance at long l; with its copies about 0.7 pF, a pole near 130 kHz
xsmb db db VDD VDD sg13_lv_pmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; pmos diode, the other side
* settled set: w/l 1/256 against the diodes' 1/2, 0.16 to 0.2 nA; each long device 23 um2, sigma dVt 0.35 mV against
* its diode; both are pmos of one size, so their ratios track
xsca sa da VDD VDD sg13_lv_pmos w=0.3u l=77u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; 1/128 copy of N's side into sa; drawn as a serpentine gate
xscb sb db VDD VDD sg13_lv_pmos w=0.3u l=77u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; 1/128 copy of P's side into sb
xsna sa cmg VSS VSS sg13_hv_nmos w=2u l=100u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; common-mode sink of sa, thick oxide: saturated at 0.2 nA (vgs about 0.4 v; thin-oxide nmos at 0.4 nA run at 44 to 120 mV, below 4 ut at fast, and their mirror was 19 % off); 200 um2, sigma dVt 0.70 mV against xsnb
xsnb sb cmg VSS VSS sg13_hv_nmos w=2u l=100u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; common-mode sink of sb, matched to xsna: their difference is an offset, their mean the common mode's
* common-mode loop: a pair senses sa and sb against VR and sets the sinks' gate cmg; about 20 Hz, and common mode only
xcma cmd sa ct VSS sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; senses sa
xcmb cmd sb ct VSS sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; senses sb, in parallel with xcma
xcmr cmr VR ct VSS sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; VR's side, the two others' size
xcmt ct IBS vct VSS sg13_lv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; tail, 1x the IBS diode: about 20 nA
xcmf vct PDB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; its foot, off in power-down
xcmp cmd cmd VDD VDD sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; the sensing side's diode: the mean of sa and sb up, more current
xcmq cmg cmd VDD VDD sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; its copy into the sinks' diode: cmg up, the sinks pull sa and sb down (the common-mode loop's sign)
xcmr2 cmr cmr VDD VDD sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; VR's side's load
xcmd cmg cmg VSS VSS sg13_hv_nmos w=12u l=10u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u ; the sinks' diode, about 10 nA: w/l 60 times the sinks', so they carry about 0.2 nA; its ratio needs no precision, the loop sets the mean
* acquisition set: 1 to 1, 20 nA, into sa while ACQ = 1, its two copies cut at their sources while ACQ = 0; their
* gates (da, and hq, which xscbb keeps at its 20 nA) do not move. Failed before: steered into VR, their signal
* current (the pair's gm times v(P) - v(N)) moved VR and with it the states (phase at slow 5.8 against 3.5 deg,
* zac, schematic); steered to the rails through switches, the open switch next to sa leaked as sa moved off VR
* with the servo's current (P at fast settled 1.8 mV from where acquisition had left it, wake, schematic)
xscab sa da sqa VDD sg13_lv_pmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; copy of N's side into sa
xqa sqa ACQB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; its source switch, on while ACQ = 1, thick oxide: open it leaks almost nothing (a thin-oxide switch leaked about 1 nA through the copy at ff, 85 c, and its dummy on sb left 1.2 mV of offset in acquisition); its gate at VSS or VDD, so it is well on
xscbb hq db VDD VDD sg13_lv_pmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; copy of P's side to the nmos diode, on in both modes
xsndb hq hq VSS VSS sg13_hv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; nmos diode, thick oxide, 20 nA: 40 um2, the acquisition's offset only; w/l 1/40 puts hq nearer sa's level, so its pmos feed and xscab see alike drains (0.15 mV less offset in acquisition at fast than at 2u/20u); about 0.3 pF, a pole near 300 kHz
xsnob sa hq sqb VSS sg13_hv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; its copy, out of sa
xqb sqb ACQ VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; its source switch, on while ACQ = 1, thick oxide as xqa
* dummies on sb: the same two copies with their source switches always open, so that sb carries the junctions and
* the leak that the acquisition set leaves on sa in the settled mode
xdsa sb da sda VDD sg13_lv_pmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; as xscab
xdqa sda VDD VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as xqa, always open
xdsb sb hq sdb VSS sg13_hv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as xsnob
xdqb sdb VSS VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as xqb, always open
* offset referred to the input, settled: sqrt(0.69^2 + 2*0.35^2 + 0.70^2 x (gm/I of the hv sinks over the pair's,
* below 1)) = at most 1.1 mV sigma (every device in weak inversion)
* sense tail from IBS, the same in both modes
xsb IBS IBS VSS VSS sg13_lv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; IBS diode, w/l 0.2, 20 nA: weak inversion
xst st IBS vst VSS sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; tail, 2x the diode: about 40 nA; gm across sa - sb about 10 nS settled and x100 in acquisition
xstf vst PDB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; the tail's foot, off in power-down: at vgs 0 the long tail alone leaked about 8 nA at ff, 85 c, which the copies passed on

* integrators: Cs on each side to VSS; on side A, Rz in series while ACQ = 1 (PI zero), shorted at ACQ = 0
xcs sc VSS cap_cmim w=141u l=141u ; Cs of side A, 30 pF: gm_s*gm_o/(w Cs) at 10 kHz about 19 nS at tt (10 nS, 3.57 uS), under 44 at every corner
xcsb sb VSS cap_cmim w=141u l=141u ; Cs of side B, 30 pF, equal to side A's so the settled integrator is balanced
xrz sa sc VSS rhigh w=0.5u l=65u b=3 ; Rz about 0.84 Mohm, four 65 um legs: zero at 1/(2 pi Rz Cs), about 6.3 kHz. With 2.1 Mohm (2.5 kHz) the pole that the zero leaves near it settled in about 65 us, so 2.3 mV stood across Rz at ACQ's fall and its short stepped the output by 8 nA
xzn sa ACQB sc VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; Rz short at ACQ = 0: wide, so its ron at slow stays well below 1/(w Cs) (530 kohm at 10 khz)
xzp sa ACQ sc VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; the short's pmos half, keeps it at slow near mid-rail

* output unit: NMOS pair on sa and sb, split tails with rhigh degeneration, so gm_o = 1/(R/2 + 1/gm) a few uS
xo1 g1 sa s1 VSS sg13_lv_nmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; pair, on sa: w/l 8, weak inversion at 0.78 uA; offset inside the loop, not sized for matching
xo2 g2 sb s2 VSS sg13_lv_nmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; pair, on sb
xrd s1 s2 VSS rhigh w=0.5u l=45u b=2 ; degeneration about 0.45 Mohm, three 45 um legs: gm_o about 3.5 uS, the pair steers fully by about 0.35 V, within the drains' headroom at slow
xob IBO IBO vsf VSS sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; IBO diode, 0.3 uA
xot1 s1 IBO vsf VSS sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; tail 2x: 0.78 uA (the diode sits at lower vds), so the 1.56 uA of both tails covers 1 uA of capture at slow
xot2 s2 IBO vsf VSS sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; tail 2x
* PMOS diodes on the pair's drains, self-cascoded as the copies (a stacked cascode would leave P no headroom at slow)
xp1 y1 g1 VDD VDD sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; diode bottom, w/l 2: vsg near vth, so g1 sits high and the pair keeps its vds at full steer
xp1c g1 g1 y1 VDD sg13_lv_pmos w=32u l=2u ng=1 ad=10.88p as=10.88p pd=64.68u ps=64.68u ; self-cascode top, w/l 16 (8 times the bottom's), l 2 um for its output resistance
xp2 y2 g2 VDD VDD sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; diode bottom
xp2c g2 g2 y2 VDD sg13_lv_pmos w=32u l=2u ng=1 ad=10.88p as=10.88p pd=64.68u ps=64.68u ; self-cascode top
* into P: copy of i1 minus the NMOS copy of i2
xpp yp g1 VDD VDD sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; copy of i1 into P
xppc P g1 yp VDD sg13_lv_pmos w=32u l=2u ng=1 ad=10.88p as=10.88p pd=64.68u ps=64.68u ; self-cascode: P's conductance 15 nS at tt with its sink, the loop cut
xpa ya g2 VDD VDD sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; copy of i2 for P's sink
xpac ha g2 ya VDD sg13_lv_pmos w=32u l=2u ng=1 ad=10.88p as=10.88p pd=64.68u ps=64.68u ; self-cascode
xna za za vsf VSS sg13_lv_nmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; NMOS diode bottom, w/l 0.5 at l 16 um: the nmos' output resistance grows slowly with l in this kit
xnac ha ha za VSS sg13_lv_nmos w=16u l=2u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u ; stacked diode, w/l 8 at l 2 um: ha one vgs above za, so the sink's bottom has a vgs of drain voltage; the nmos' own output resistance is low in this kit (a self-cascode left P at 150 ns)
xnp zp za vsf VSS sg13_lv_nmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; sinks i2 from P
xnpc P ha zp VSS sg13_lv_nmos w=16u l=2u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u ; cascode on the stacked diode
* out of N: the NMOS copy of i1 minus the copy of i2
xpn yn g2 VDD VDD sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; copy of i2 into N
xpnc N g2 yn VDD sg13_lv_pmos w=32u l=2u ng=1 ad=10.88p as=10.88p pd=64.68u ps=64.68u ; self-cascode
xpb yb g1 VDD VDD sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; copy of i1 for N's sink
xpbc hb g1 yb VDD sg13_lv_pmos w=32u l=2u ng=1 ad=10.88p as=10.88p pd=64.68u ps=64.68u ; self-cascode
xnb zb zb vsf VSS sg13_lv_nmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; NMOS diode bottom
xnbc hb hb zb VSS sg13_lv_nmos w=16u l=2u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u ; stacked diode
xnn zn zb vsf VSS sg13_lv_nmos w=8u l=16u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; sinks i1 from N
xnnc N hb zn VSS sg13_lv_nmos w=16u l=2u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u ; cascode on the stacked diode

xft vsf PDB vft VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; the output unit's switched foot: off in power-down, min l has the highest vth and least leak (the long-l tails and sinks at vgs 0 leaked 20 and 15 nA each at ff, 85 c); about 3 mV drop at 3.4 uA, common to every ratio
xft2 vft PDB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; stacked under it, so the open foot leaks less; about 3 mV more drop
* power-down: bias pins and every mirror gate to its off rail, Cs clamped to VR (ACQ is low in power-down, so
* the Rz short holds sa on its Cs too); short l on the pull-downs leaks least when open
xds IBS PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; IBS to VSS: both sense tails off
xdo IBO PD vsf VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; IBO to the foot's node: the unit's tails off (to VSS, IBO's diode leaked 3.9 nA from the foot's node at ff, 85 c)
* no pull-ups on the sense diodes da and db: with the tail off they carry nothing, and the two open devices'
* leaks (225 pA each at ff, 85 c, a quarter of the pair's current) shifted the mirrors by 4 mV of offset
xdhq hq PD VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; the acquisition mirror off, as xdcm
xdcm cmg PD VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; the common-mode sinks off, thick oxide: its leak stays far below the sinks' current when open (a thin-oxide pull-down's 21 pA at ff, 85 c was a 2.4 mV offset)
xd1 g1 PDB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; i1 copies off: P and N undriven
xd2 g2 PDB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; i2 copies off
xdha ha PD vsf VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; P's sink off, its gate to the foot's node: with the sinks' gates at VSS, P leaked 5.3 nA at ff, 85 c through the sink, the foot's node and the diodes backwards
xdhb hb PD vsf VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; N's sink off, as xdha
xdza za PD vsf VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; the sinks' bottoms off, to the foot's node too: only the stacked foot then joins the unit to VSS
xdzb zb PD vsf VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; as xdza
xcn sc PD VR VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; side A's Cs clamp to VR; open at |vgs| about vdd/2 below its vth, so no leak into the 0.2 nA integrator
xcp sc PDB VR VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; the clamp's pmos half
xcnb sb PD VR VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; side B's Cs clamp, the same, so the two sides leak alike
xcpb sb PDB VR VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; its pmos half
.ends yucca_servo
