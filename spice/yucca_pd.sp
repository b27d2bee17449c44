.subckt yucca_pd PD PDB BOOST IBR IBC IBF IBH IBIN IBL IBB IBI1 IBI2 IBBETA IBGAM VH VBP VLP VR VDD VSS

* line pull-downs: every ota tail off in power-down
xlr IBR PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; holds against pmos leakage only, short l leaks least when open
xlc IBC PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as ibr
xlf IBF PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as ibr
xlh IBH PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as ibr
xlin IBIN PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as ibr
xll IBL PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as ibr
xlb IBB PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as ibr
* small lines: two in series, the open stack leaks far less into 8.5 na to 0.16 ua
xli1a IBI1 PD si1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; stacked pull-down
xli1b si1 PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; stacked pull-down
xli2a IBI2 PD si2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; stacked pull-down
xli2b si2 PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; stacked pull-down
xltb IBBETA PD stb VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; stacked pull-down
xltc stb PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; stacked pull-down
xlga IBGAM PD sga VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; stacked pull-down
xlgb sga PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; stacked pull-down

* hold = pd or boost: the states stay at vr until the bias lines have settled, so a wake starts from vr
xhnp1 hs BOOST VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; nor(pd, boost), series pmos: long l, off in power-down
xhnp2 holdb PD hs VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; nor series device
xhnn1 holdb BOOST VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; nor parallel device
xhnn2 holdb PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; nor parallel device
xhip hold holdb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; inverter, on in power-down
xhin hold holdb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; inverter, min size: off in power-down

* differentiator nodes held at vr: transmission gates, near mid-rail both devices open with |vgs| about vdd/2
xhn VH hold VR VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; holds against the summing node's otas while their lines come up, 2 ff on vh
xhp VH holdb VR VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as xhn, keeps the hold at the slow corner
xbn VBP hold VR VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; 0.2 fc of release charge is 0.04 mv on 5 pf
xbp VBP holdb VR VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; as xbn
xln VLP hold VR VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; as xbn
xlp VLP holdb VR VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; as xbn
.ends
