* yucca_lsw: logic supply switch, power-good and the always-on isolation of the sequencer's outputs

* always-on gates: thick-oxide devices, which leak about 15 pA/um at ff, 1.32 V, 85 C against 2 to 4 nA/um
* for the thin-oxide ones; l = 0.45 um is their least length
.subckt yucca_lsw_inv A Y VDD VSS wn=0.5u wp=1u
xn Y A VSS VSS sg13_hv_nmos w={wn} l=0.45u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
xp Y A VDD VDD sg13_hv_pmos w={wp} l=0.45u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
.ends yucca_lsw_inv

* A is the release input (vlog_ok): while it is low, Y sits at VDD with no path to VSS, whatever B does
.subckt yucca_lsw_nand2 A B Y VDD VSS wn=1u wp=1u
xna Y  A s1  VSS sg13_hv_nmos w={wn} l=0.45u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
xnb s1 B VSS VSS sg13_hv_nmos w={wn} l=0.45u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
xpa Y  A VDD VDD sg13_hv_pmos w={wp} l=0.45u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
xpb Y  B VDD VDD sg13_hv_pmos w={wp} l=0.45u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
.ends yucca_lsw_nand2

* Y = A and B, B being the sequencer's output on VLOG
.subckt yucca_lsw_and2 A B Y VDD VSS
xnand A B yb VDD VSS yucca_lsw_nand2 wn=1u wp=1u
xinv  yb Y VDD VSS yucca_lsw_inv wn=0.5u wp=1.5u
.ends yucca_lsw_and2

.subckt yucca_lsw EN RST_N CLR_N PDBI BOOSTI ACQI SEL3I SEL5I SEL7I READYI PD PDB BOOST ACQ SEL3 SEL5 SEL7 READY VLOG VDD VSS

* header and rail pull-down
xenb  EN enb VDD VSS yucca_lsw_inv wn=1u wp=2u
xhead VLOG enb VDD VDD sg13_hv_pmos w=40u l=0.45u ng=8 ad=4.08p as=4.08p pd=25.6u ps=25.6u ; rail up in 5 to 8 ns with its decoupling, 0.9 ma inrush at fast
* decoupling of the rail: thin-oxide gate capacitance, on only while the rail is up. Without it vlog dipped
* from 1.32 V to 1.01 V at a clock edge of the counting sequencer at fast
xdec1 VSS VLOG VSS VSS sg13_lv_nmos w=10u l=8u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xdec2 VSS VLOG VSS VSS sg13_lv_nmos w=10u l=8u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xdec3 VSS VLOG VSS VSS sg13_lv_nmos w=10u l=8u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xdec4 VSS VLOG VSS VSS sg13_lv_nmos w=10u l=8u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xpull VLOG enb VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; vlog to 0 within 0.2 us in power-down, little crowbar at the enable

* power-good: vlog above the detector's threshold and EN high, rising slowly, falling at once
xdet  vlow VLOG VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; weak pull-down sets the threshold high
xdetp vlow VLOG VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xokp1 ok1 vlow VDD VDD sg13_hv_pmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; slow rise, tens of ns
xokp2 okr enb ok1 VDD sg13_hv_pmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xokn1 okr vlow VSS VSS sg13_hv_nmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; a dip of vlog at a clock edge must not clear
xokn2 okr enb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xokc  VSS okr VSS VSS sg13_hv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; gate capacitance for the delay
xokb  okr okb VDD VSS yucca_lsw_inv wn=0.5u wp=1u
xok   okb vok VDD VSS yucca_lsw_inv wn=1u wp=3u

* the sequencer's clear, EN and RST_N and vlog_ok, formed here on VDD
xclr  vok RST_N CLR_N VDD VSS yucca_lsw_and2

* isolation: power-down levels until vlog_ok
xpd   vok PDBI PD VDD VSS yucca_lsw_nand2 wn=2u wp=4u ; pd loads every ota's header and pull-downs
xpdb  PD PDB VDD VSS yucca_lsw_inv wn=1u wp=4u
xbst  vok BOOSTI BOOST VDD VSS yucca_lsw_and2
xacq  vok ACQI ACQ VDD VSS yucca_lsw_and2 ; the dc servo's acquisition, low in power-down
xsel3 vok SEL3I SEL3 VDD VSS yucca_lsw_and2
xsel5 vok SEL5I SEL5 VDD VSS yucca_lsw_and2
xsel7 vok SEL7I SEL7 VDD VSS yucca_lsw_and2
xrdy  vok READYI READY VDD VSS yucca_lsw_and2

* estimated wire loads
cwpd    PD    VSS 10f
cwpdb   PDB   VSS 5f
cwboost BOOST VSS 5f
cwacq   ACQ   VSS 5f
cwsel3  SEL3  VSS 5f
cwsel5  SEL5  VSS 5f
cwsel7  SEL7  VSS 5f
cwready READY VSS 10f
cwvok   vok   VSS 10f
cwvlog  VLOG  VSS 20f
.ends yucca_lsw
