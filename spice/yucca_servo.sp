* yucca_servo: the DC servo. A low-gm sense OTA integrates -(v(P) - v(N)) onto Cs (to VSS, around VR); an
* output unit senses the integrator's node against VR and pushes equal and opposite currents into P and out of
* N, so v(P) - v(N) is held at the sense OTA's offset below the band.
*   IBS  bias of the sense OTA: 20 nA into the pin (sinks to VSS through a diode). ACQ = 0: its tail is about 1/23
*        of it (0.86 nA, gm_s 13.5 nS at tt); ACQ = 1 adds a 2x copy (40 nA): gm_s x67 to x91 over corners
*   IBO  bias of the output unit: 0.3 uA into the pin (sinks to VSS through a diode); each of the unit's two tails is 2x (0.78 uA)
*   ACQ       acquisition (ACQ = 1): gm_s x67 to x91 and Rz in series with Cs (PI zero); its complement ACQB made here
*   PS        the sense of P, one net with P in the macro (a pin of its own so that a bench can open the loop there)
*   PD PDB    power-down (PD = 1, PDB its complement): Cs clamped to VR, P and N high impedance, every bias off
* Offsets (Pelgrom, sigma of a pair's dVt = 3.9 mV.um/sqrt(WL) lv NMOS, 2.2 lv PMOS, 9.9 hv NMOS): the sense OTA's
* input offset at most 1.13 mV sigma (its devices' lines below), within the 1.5 mV that 5 mV in 30 samples allows
.subckt yucca_servo P PS N VR ACQ IBS IBO PD PDB VDD VSS

* ACQB, the complement of ACQ: ACQ is low in power-down (the supply switch's always-on gate), so ACQB is high
* and this inverter's nmos, open, is its only leak; minimum l has the kit's highest vth
xai ACQB ACQ VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; drives only three gates
xap ACQB ACQ VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; pull-up, twice the nmos for about equal edges

* sense OTA, symmetrical: NMOS pair in deep weak inversion (gm = I/(n UT)), PMOS diodes, copies to the integrator's
* node sx. A five-transistor OTA would not do: at 1 nA the pair's sources sit only about 50 mV below VR, so its
* output device left saturation as sx fell below VR
xs1 da N st VSS sg13_lv_nmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; pair, on N: 32 um2, sigma dVt 0.69 mV; w/l 2 stays in weak inversion at 50 nA a side (acq); about 0.1 pF on each pin
xs2 db PS st VSS sg13_lv_nmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; pair, on P: v(P) up pulls sx down (the loop's sign)
xsma da da VDD VDD sg13_lv_pmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; pmos diode: 32 um2, sigma dVt 0.39 mV against its copy; l 8 um, pmos keeps its output resistance at long l
xsmb db db VDD VDD sg13_lv_pmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; pmos diode, the other side
xsca sx da VDD VDD sg13_lv_pmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; copy of N's side into sx, 0.39 mV
xscb hs db VDD VDD sg13_lv_pmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; copy of P's side to the nmos diode, 0.39 mV
xsnd hs hs VSS VSS sg13_hv_nmos w=2u l=100u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; nmos mirror diode, thick oxide: its vgs (about 0.4 v) keeps it and its copy saturated at 0.4 nA; 200 um2, sigma dVt 0.70 mV against its copy (7 mV.um a device). The thin-oxide mirror failed: lv nmos at 0.4 nA run at vgs 44 to 120 mV, below 4 ut at fast, so diode and copy (drains 50 mV and 0.6 v apart) differed by 19 % even self-cascoded, 6 to 12 mV of offset
xsno sx hs VSS VSS sg13_hv_nmos w=2u l=100u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; nmos copy, sinks P's side from sx; about 1.5 pF on hs with the diode, a pole near 1 kHz settled (above the loop's 50 to 160 hz), 50 kHz in acquisition
* offset referred to the input: sqrt(0.69^2 + 2*0.39^2 + 0.70^2 x (gm/I of the hv mirror over the pair's, below 1)) = at most
* 1.13 mV sigma (every mirror in weak inversion)
* sense tail from IBS
xsb IBS IBS VSS VSS sg13_lv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; IBS diode, w/l 0.2, 20 nA: weak inversion, long l so the small copy tracks
xst st IBS VSS VSS sg13_lv_nmos w=0.4u l=160u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u ; settled tail, w/l 0.0025: 1/80 of the diode by w/l, 1/23 as run (the narrow width runs strong), 0.86 nA, gm_s 13.5 nS at tt; drawn as a serpentine gate
xsa sa ga VSS VSS sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; acquisition tail, 2x the diode: about 40 nA; gm_s rises x67 to x91 over the corners (block bench)
xga ga ACQ IBS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; acq: the acquisition tail's gate to the IBS line
xgb ga ACQB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; settled: its gate to VSS, so the off tail and the two switches above it leak in series (with the gate on the line and the switches alone, gm_s doubled at ff, 85 c)
xsa1 sb ACQ sa VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; acq switch, two in series, min l: the highest vth, least leak (at l 0.5 um they leaked 1.35 nA at ff, 85 c and doubled the settled tail)
xsa2 st ACQ sb VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; acq switch, upper

* integrator: Cs to VSS, Rz in series while ACQ = 1 (PI zero at 2.5 kHz), shorted at ACQ = 0
xcs sc VSS cap_cmim w=141u l=141u ; Cs 30 pF: gm_s*gm_o/(w Cs) at 10 kHz 26 nS at tt (13.5 nS, 3.57 uS), under 44 at every corner; the sense OTA's mirror poles (2 to 6 kHz) bring the read figure to 9 to 13 nS
xrz sx sc VSS rhigh w=0.5u l=65u b=9 ; Rz about 2.1 Mohm, ten 65 um legs: zero at 1/(2 pi Rz Cs), about 2.5 kHz, below acq's integrator crossing
xzn sx ACQB sc VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; Rz short at ACQ = 0: wide, so its ron at slow stays well below 1/(w Cs) (530 kohm at 10 khz)
xzp sx ACQ sc VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; the short's pmos half, keeps it at slow near mid-rail

* output unit: NMOS pair on sx and VR, split tails with rhigh degeneration, so gm_o = 1/(R/2 + 1/gm) a few uS
xo1 g1 sx s1 VSS sg13_lv_nmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; pair, on sx: w/l 8, weak inversion at 0.78 uA; offset inside the loop, not sized for matching
xo2 g2 VR s2 VSS sg13_lv_nmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; pair, on VR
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
* the Rz short holds sx on Cs too); short l on the pull-downs leaks least when open
xds IBS PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; IBS to VSS: both sense tails off
xdo IBO PD vsf VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; IBO to the foot's node: the unit's tails off (to VSS, IBO's diode leaked 3.9 nA from the foot's node at ff, 85 c)
* no pull-ups on the sense diodes da and db: with the tail off they carry nothing, and the two open devices'
* leaks (225 pA each at ff, 85 c, a quarter of the pair's current) shifted the mirrors by 4 mV of offset
xdhs hs PD VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; the sense mirror off, thick oxide: its leak stays far below the 0.4 nA mirror when open (a thin-oxide pull-down's 21 pA at ff, 85 c was a 2.4 mV offset)
xd1 g1 PDB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; i1 copies off: P and N undriven
xd2 g2 PDB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; i2 copies off
xdha ha PD vsf VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; P's sink off, its gate to the foot's node: with the sinks' gates at VSS, P leaked 5.3 nA at ff, 85 c through the sink, the foot's node and the diodes backwards
xdhb hb PD vsf VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; N's sink off, as xdha
xdza za PD vsf VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; the sinks' bottoms off, to the foot's node too: only the stacked foot then joins the unit to VSS
xdzb zb PD vsf VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; as xdza
xcn sc PD VR VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; Cs clamp to VR; open at |vgs| about vdd/2 below its vth, so no leak into the 1 nA integrator
xcp sc PDB VR VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; the clamp's pmos half
.ends yucca_servo
