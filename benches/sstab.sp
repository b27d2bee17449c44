yucca-phase sstab: the DC servo's loop gain, opened at its sense input, settled and in acquisition, every ALPHA code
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

* the servo's loop, opened on its sense of P (PSS) and read as -v(P)/v(PSS): sense OTA, its integrator, output unit,
* equal and opposite currents into P and out of N, the element's impedance at P with zac's port network (P to the
* common mode through 1 Mohm || 10 pF, N through 100 Ohm), back to P. Every other loop is closed: the element's
* sense lines PS, VHI and VHR on P and VH. A deck of its own, one copy: as two more copies in stab's deck the
* five copies' joint operating point took stab at tt from 5.2 to 12.9 minutes (schematic)
xref4 iref4 bench_iref
rsrc4 p4 cm 1meg
csrc4 p4 cm 10p
rn4 n4 cm 100
lbrk4 p4 pss4 1e12
cinj4 inj4 pss4 1
vinj4 inj4 0 dc 0 ac 1
* ACQ from the pins' kit buffer, high while acq = 1
xsrv p4 p4 pss4 n4 vr4 vh4 vh4 vh4 vbp4 vlp4 iref4 pd pdb boost acq sel3 sel5 sel7 vdd 0 yucca_core

* the element's nodes start from the design's own state, near vdd/2, as in stab
.nodeset v(vr4)={vdd/2} v(vh4)={vdd/2} v(vbp4)={vdd/2} v(vlp4)={vdd/2} v(p4)={vdd/2}

* and its inner nodes from the design's own state, settled or in acquisition as acq says, as zac's
.include ../build/nodeset/xsrv.inc

.control
set wr_singlescale
set wr_vecnames
* reltol at ngspice's 1e-3 for the operating point alone, as in stab (an AC sweep is linear)
option reltol=1e-3
foreach digit 3 5 7
  foreach mode 0 1
    alterparam alpha=0.$digit
    alterparam acq=$mode
    reset
    * from 0.1 Hz, below the settled loop's crossing (about 100 Hz), to 1 GHz as stab
    ac dec 10 0.1 1g
    let t = -v(p4)/v(pss4)
    wrdata loop_servo_acq{$mode}_a0{$digit}.txt t
    * the loop's real part at its lowest frequency (0.1 Hz): positive and above 1 where the servo's feedback holds
    * P; negative where the loop has turned positive (its margin then can't be read)
    let servo_dc_gain = real(t[0])
    print servo_dc_gain
  end
end
.endc
.end
