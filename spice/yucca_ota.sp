.subckt yucca_ota INP INM OUT IB PD VDD VSS
* power down
xhd vdi PD VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; switched rail: l=0.5 has the least ron*ioff, 20 mv drop at ib 1u
xivp pdb PD VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; pdb: long l, low leak in power down
xivn pdb PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; pdb: min size
xpd IB PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; ib pin to vss: min l has the highest vth, least leak
xpdm tg PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; diode mid node to vss: min l, least leak
xpu vbp pdb vdi VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; vbp to the rail in power down: cascodes off, output floats
* bias: self-cascoded ib diode and tails, every bottom gate on the ib pin
xbc IB IB tg VSS sg13_lv_nmos w=16u l=1u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u ; two tail cascode units, 2 um fingers as the tails' so their row stays 2 um high, w/l 8 sits 60-90 mv in vgs below the bottom, so the pin stays near 0.55 v at slow
xb tg IB VSS VSS sg13_lv_nmos w=1.2u l=32u ng=2 ad=0.228p as=0.408p pd=1.96u ps=3.76u ; two tail units: bottom gate on the pin, so its vds is the cascodes' vgs gap and not its own vgs
xt1 m1 IB VSS VSS sg13_lv_nmos w=0.6u l=32u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; tail unit ib/2: w/l 0.019 holds vgs near 0.1 v at 5 na, ff, 85 c, and the stack in 0.3 v at 0.3 ua, ss, -10 c; l = 32 um, as the diode sits at 3 ut of vds there and the tails at 6 ut: at l = 16 um the 11 na unit ran 3.5 % strong at ff, 85 c
xt1c s1 IB m1 VSS sg13_lv_nmos w=8u l=1u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u ; tail cascode unit: w/l 8, weak inversion at every line current; 2 um fingers keep the unit's nmos within 20 um of its tap (lu.b)
xt2 m2 IB VSS VSS sg13_lv_nmos w=0.6u l=32u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; tail unit ib/2
xt2c s2 IB m2 VSS sg13_lv_nmos w=8u l=1u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u ; tail cascode unit
xkb kd IB VSS VSS sg13_lv_nmos w=0.15u l=32u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; ib/8 for vbp: a quarter tail unit
xkbs vbp pdb ke VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; opens the vbp sink in power down: min size
xkbs2 ke pdb kd VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; stacked: less leak
xbp vbp vbp vdi VDD sg13_lv_pmos w=0.4u l=10u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u ; vbp: w/l 0.04 at ib/8 sets the pmos mirrors 0.1-0.2 v into saturation
* input pair, split tails, degeneration
x1 g1 INP s1 VSS sg13_lv_nmos w=8u l=0.5u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u ; w/l 16, 4 fingers: weak inversion to ib 0.6u at 17 ff per input
x2 g2 INM s2 VSS sg13_lv_nmos w=8u l=0.5u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u ; w/l 16, 4 fingers
xd1 s1 INP s2 VSS sg13_lv_nmos w=6u l=0.5u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u ; 3 of the 4 input fingers: the input dibl needs 3/4, not 1/2
xd2 s2 INM s1 VSS sg13_lv_nmos w=6u l=0.5u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u ; 3 of the 4 input fingers
* pmos diodes with low voltage cascodes
xp1 y1 g1 vdi VDD sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; pmos unit: w/l 4 at ib/2, small area keeps g1 fast
xp1c g1 vbp y1 VDD sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; pmos cascode unit: w/l 8, weak inversion
xp2 y2 g2 vdi VDD sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; pmos unit
xp2c g2 vbp y2 VDD sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; pmos cascode unit
* output
xpa ya g2 vdi VDD sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 1:1 copy of the other side for the nmos mirror
xpac gc vbp ya VDD sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; pmos cascode unit
xnac gc gc ga VSS sg13_lv_nmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; stacked diode, same w/l as the unit: gc one vgs above ga
xna ga ga VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; nmos unit: w/l 0.15, so the diode holds vgs above 4 ut at 5.5 na, ff, 85 c (at w/l 2 it sat near 1 ut and the copy ran 30 % high)
xpo yo g1 vdi VDD sg13_lv_pmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; b = 2: two pmos units
xpoc OUT vbp yo VDD sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u ; two pmos cascode units
xno xo ga VSS VSS sg13_lv_nmos w=0.6u l=2u ng=2 ad=0.102p as=0.204p pd=1.28u ps=2.56u ; b = 2: two nmos units
xnoc OUT gc xo VSS sg13_lv_nmos w=0.6u l=2u ng=2 ad=0.102p as=0.204p pd=1.28u ps=2.56u ; two nmos cascode units on the stacked diode
.ends yucca_ota
