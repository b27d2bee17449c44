.subckt yucca_vr VR N PD PDB VDD VSS

* bias string: the followers' gate levels one vgs either side of x, about vdd/2
xsh st PD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; cut in power-down
xru1 st r1 VSS rhigh w=0.5u l=50u ; unit, about 140 kohm: 8 units above x, 5 below, 0.32 ua at tt; the split offsets the pmos diode's larger vsg, so x sits near vdd/2
xru2 r1 r2 VSS rhigh w=0.5u l=50u
xru3 r2 r3 VSS rhigh w=0.5u l=50u
xru4 r3 r4 VSS rhigh w=0.5u l=50u
xru5 r4 r5 VSS rhigh w=0.5u l=50u
xru6 r5 r6 VSS rhigh w=0.5u l=50u
xru7 r6 r7 VSS rhigh w=0.5u l=50u
xru8 r7 gn VSS rhigh w=0.5u l=50u
xnd gn gn x VSS sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; diode: weak inversion at 0.35 ua
xpd gp gp x VDD sg13_lv_pmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u ; diode
xrd5 gp q4 VSS rhigh w=0.5u l=50u
xrd4 q4 q3 VSS rhigh w=0.5u l=50u
xrd3 q3 q2 VSS rhigh w=0.5u l=50u
xrd2 q2 q1 VSS rhigh w=0.5u l=50u
xrd1 q1 sb VSS rhigh w=0.5u l=50u
xsf sb PDB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; cut in power-down

* class-ab output: twice the diodes' width, so about 0.7 ua flows and vr sees 1/(gmn + gmp), about 25 kohm.
* Its sources sit at vr as the diodes' at x, so the body effect cancels; either side turns hard on while vr is
* away from x, which charges the held states fast on wake
xno VDD gn VR VSS sg13_lv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u ; source follower up
xpo VSS gp VR VDD sg13_lv_pmos w=16u l=1u ng=4 ad=3.04p as=4.24p pd=19.04u ps=25.64u ; source follower down

* power-down: both followers off and the string held; vr, and the states that the clamps tie to it, follow N
* through a transmission gate, the level that they held before there was a vr, so a wake starts from N. Pulled
* to vss or to vdd instead, the units' inputs leave their inner nodes undriven, and idd's operating point failed
* through gmin and source stepping and the transient fallback (tt, schematic)
xgnd gn PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xgpu gp PDB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xxnd x PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xvrn VR PD N VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; holds about 12 pf, open in operation
xvrp VR PDB N VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* decoupling: about 20 pf, so vr stays quiet where the port loop crosses (3 mhz at alpha 0.7), past the followers'
* bandwidth; with 2.4 pf the F units' and the summing units' inputs moved vr there and the port loop lost 12 deg
xcvr VR VSS cap_cmim w=115u l=115u
.ends yucca_vr
