yucca-phase wake's settled state: the emulator held at the on-state, the state that the wake's port settles towards
* Not a bench of its own: wake's post runs it (python/yucca/settled.py) after each run of the wake deck, with that
* run's header (the corner's models, options, temperature and supply, and the cells it simulated), so it names no
* model library or supply here. The control pins are held by kit buffers at the levels that the sequencer leaves
* once READY is high (PD low, BOOST low, ACQ low, SEL5 for ALPHA 00), with the wake's reference and port network. The
* settled servo's time constant (1.8 to 3.3 ms) lies far beyond the wake's run, so its last sample is not final.
.param alpha=0.5
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/yucca_emu.sp
.include emu_pins.inc

xref ireff bench_iref
rsrc pf cm 1meg
csrc pf cm 10p
rn nf cm 100
xfin pf nf ireff pd pdb boost acq sel3 sel5 sel7 vdd 0 yucca_emu

* its operating point starts from the design's own settled state at the corner, as zac's
.include ../build/nodeset/xfin.inc

.control
op
let final = v(pf) - v(nf)
set wr_singlescale
set wr_vecnames
wrdata settled.txt final
.endc
.end
