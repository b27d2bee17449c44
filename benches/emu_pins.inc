* supply, common mode and the emulator's control pins for the AC and THD decks, which set vdd and alpha

vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}

* control pins held by kit buffers: on, ACQ from acq (0 by default: the settled on-state, acquisition over; sstab
* sets 1 for the acquisition), SEL from alpha
.param acq=0
vpdin pdin 0 0
vpdbin pdbin 0 {vdd}
vboostin boostin 0 0
vacqin acqin 0 {vdd*acq}
vsel3in sel3in 0 {vdd*(alpha<0.4)}
vsel5in sel5in 0 {vdd*(alpha>=0.4)*(alpha<=0.6)}
vsel7in sel7in 0 {vdd*(alpha>0.6)}
xbpd pd pdin vdd 0 sg13g2_buf_1
xbpdb pdb pdbin vdd 0 sg13g2_buf_1
xbboost boost boostin vdd 0 sg13g2_buf_1
xbacq acq acqin vdd 0 sg13g2_buf_1
xbsel3 sel3 sel3in vdd 0 sg13g2_buf_1
xbsel5 sel5 sel5in vdd 0 sg13g2_buf_1
xbsel7 sel7 sel7in vdd 0 sg13g2_buf_1

* the bench reference, 10 uA through 10 Mohm || 1 pF: one for each emulator in a deck
.subckt bench_iref IREF
iref 0 IREF dc 10u
rref IREF 0 10meg
cref IREF 0 1p
.ends bench_iref
