yucca-phase stab: loop gains of the port and the differentiator, each loop opened on one sense line
.param vdd=1.2 alpha=0.5
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/yucca_ota.sp
.include ../spice/yucca_port.sp
.include ../spice/yucca_bias.sp
.include ../spice/yucca_pd.sp
.include ../spice/yucca_vr.sp
.include ../spice/yucca_servo.sp
.include ../spice/yucca_diff.sp
.include ../spice/yucca_emu.sp

.include emu_pins.inc

* the port loop, opened on P's sense line: every input that senses P is beyond the break, the DC servo's too
xref1 iref1 bench_iref
rsrc1 p1 cm 1meg
csrc1 p1 cm 10p
rn1 n1 cm 100
lbrk1 p1 ps1 1e12
cinj1 inj1 ps1 1
vinj1 inj1 0 dc 0 ac 1
xport p1 ps1 ps1 n1 vr1 vh1 vh1 vh1 vbp1 vlp1 iref1 pd pdb boost acq sel3 sel5 sel7 vdd 0 yucca_core

* the differentiator's integrator loops, opened on VH's sense line to the band-pass integrator;
* P's sense line is held in AC and N sits on the common mode, so that no loop closes through the port.
* xi1 senses VHI against VR, and VR, a follower's output, follows VH by about 1e-7 through the gate leakage
* of the F units' pairs: read from VH alone, that share closes a second loop through the states' 1e7 of DC
* gain, above 1 at ff, 1.32 V, -10 C, alpha 0.7 (a pole in the right half-plane); read against VR, the loop
* is the one that passes xi1's input
xref2 iref2 bench_iref
rsrc2 p2 cm 1meg
csrc2 p2 cm 10p
lhold2 p2 ps2 1e12
chold2 ps2 cm 1
lbrk2 vh2 vhi2 1e12
cinj2 inj2 vhi2 1
vinj2 inj2 0 dc 0 ac 1
xint p2 ps2 ps2 cm vr2 vh2 vhi2 vh2 vbp2 vlp2 iref2 pd pdb boost acq sel3 sel5 sel7 vdd 0 yucca_core

* the summing node's load OTA, opened on its sense line; the states VBP and VLP held in AC, so that no
* integrator loop closes, and the port held as above. VHI stays on VH in AC and loads it as in the macro.
* Holding VHI in place of the states leaves VBP floating: VH's wiring coupling into it then closes a loop
* through VLP that the macro never has, with a notch near 40 Hz, and the margin can't be read.
xref3 iref3 bench_iref
rsrc3 p3 cm 1meg
csrc3 p3 cm 10p
lhold3 p3 ps3 1e12
chold3 ps3 cm 1
lbrk3 vh3 vhr3 1e12
cinj3 inj3 vhr3 1
vinj3 inj3 0 dc 0 ac 1
* VHI joins VH through an inductor (DC) and a capacitor (AC), the DC network of the earlier hold on VHI:
* tied straight, the operating point at fast, alpha 0.5 fell through to source stepping (22 minutes)
lvhi3 vh3 vhi3 1e12
cvhi3 vh3 vhi3 1
choldb3 vbp3 cm 1
choldl3 vlp3 cm 1
xres p3 ps3 ps3 cm vr3 vh3 vhi3 vhr3 vbp3 vlp3 iref3 pd pdb boost acq sel3 sel5 sel7 vdd 0 yucca_core

* every copy's element nodes start from the design's own state, near vdd/2: without this the three copies'
* operating point at alpha 0.3 failed through gmin and source stepping on the extracted core (tt), where each
* copy alone converged by gmin stepping
.nodeset v(vr1)={vdd/2} v(vh1)={vdd/2} v(vbp1)={vdd/2} v(vlp1)={vdd/2} v(p1)={vdd/2}
.nodeset v(vr2)={vdd/2} v(vh2)={vdd/2} v(vbp2)={vdd/2} v(vlp2)={vdd/2} v(p2)={vdd/2}
.nodeset v(vr3)={vdd/2} v(vh3)={vdd/2} v(vbp3)={vdd/2} v(vlp3)={vdd/2} v(p3)={vdd/2}
* and each copy's inner nodes from the design's own settled state at the corner and code, as zac's: by dynamic
* gmin stepping the three copies' operating point at ff, 85 C, alpha 0.5 took 2,156 Newton iterations and 18
* minutes, its pivots' fill-in 4.6 times the matrix; from the state, 13 iterations and 1.5 minutes with the AC sweep
.include ../build/nodeset/xport.inc
.include ../build/nodeset/xint.inc
.include ../build/nodeset/xres.inc

.control
set wr_singlescale
set wr_vecnames
foreach digit 3 5 7
  alterparam alpha=0.$digit
  reset
  * pivots at a tenth of their column's largest: at the default 1e-3 the three copies' 1 F holds and 1e12 H
  * breaks left diffint at ss, 1.14 V, -10 C, alpha 0.3 as noise from 30 kHz up (clean in a deck of its own)
  * reltol at ngspice's 1e-3, for the operating point alone (an AC sweep is linear): at 1e-4, the sign-off's
  * setting for the transients, the three copies' operating point at ff, 85 C, alpha 0.3 failed through dynamic
  * and true gmin stepping and took 13 minutes of source stepping; at 1e-3 gmin stepping converged in 1.6 minutes
  option pivrel=0.1 reltol=1e-3
  * 10 points a decade read every margin within 0.1 deg of 20 (stab at tt, slow and fast). The sweep
  * stays at 1 GHz: cut at 100 MHz, the minimum-phase reference carries the steep slope near a notch
  * above 50 MHz on for decades, and diffres at tt was refused as unstable. It starts at 0.1 Hz, below the
  * states' leak poles (near 15 Hz at ff, -10 C), so that the sign of each loop at DC is read: from 10 Hz, a
  * pole in the right half-plane a decade lower leaves about 11 deg of lead and passes. The breaks' own
  * corners lie near 0.2 mHz
  ac dec 10 0.1 1g
  let t = -v(p1)/v(ps1)
  wrdata loop_port_a0{$digit}.txt t
  * the diff loops read at the sensing OTA's differential input: VR carries a share of the return
  let t = -(v(vh2)-v(vr2))/(v(vhi2)-v(vr2))
  wrdata loop_diffint_a0{$digit}.txt t
  let t = -(v(vh3)-v(vr3))/(v(vhr3)-v(vr3))
  wrdata loop_diffres_a0{$digit}.txt t
end
.endc
.end
