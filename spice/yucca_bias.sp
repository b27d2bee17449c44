.subckt yucca_bias IREF SEL3 SEL5 SEL7 BOOST PD IBR IBC IBF IBH IBIN IBL IBB IBI1 IBI2 IBBETA IBGAM IBS IBO VDD VSS

* control: pdb = not pd; pdbs = a slow copy for the line cuts; boost is not used, the lines settle unaided in about 5 us
xi0p pdb PD VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; longer l: this device is open in power-down
xi0n pdb PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; minimum logic
xs0p pdbs PD VDD VDD sg13_lv_pmos w=0.15u l=16u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; weak: the line cuts close over about 1 us, so the charge left on the array drains reaches the lines slowly
xs0n pdbs PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; opens the cuts at once on power-down

* nmos reference: iref less the share in xrt into a stacked diode, 200 units of 40 na at 27 c; every line is trimmed together by the unit counts of the two tier diodes
xnra IREF IREF xr VSS sg13_lv_nmos w=200u l=4u ng=200 ad=38p as=38.3p pd=276u ps=278.6u ; cascode-level diode, same unit as every nmos cascode so drains match
xnrm xr xr VSS VSS sg13_lv_nmos w=200u l=4u ng=200 ad=38p as=38.3p pd=276u ps=278.6u ; mirror diode, 1u/4u unit: long for drain insensitivity, weak inversion keeps iref near 0.45 v
xrt IREF VSS VSS rppd w=0.5u l=400u ; about 206 kohm: takes 2.0 ua of iref at tt, 1.2 ua at ff, 85 c and 2.4 ua at ss, -10 c, as the stack voltage falls with temperature. the lines run 12 % above tt at ff, 85 c and 6 % below at ss, -10 c, so gm = i/(n ut) and w0 = gm/c hold where a fixed current let them fall 16 % from 27 to 85 c
xnpd0 IREF PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; power-down: iref node to vss
xnpd1 xr PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; power-down: mirror gate to vss

* nmos feeds, each cut from its pmos diode by a series pmos in power-down
xnf1m n1 xr VSS VSS sg13_lv_nmos w=100u l=4u ng=100 ad=19p as=19.3p pd=138u ps=140.6u ; 4 ua into the tier-1 diode at 27 c (100 units of 40 na): the current that charges the tier-1 gate line on wake
xnf1c f1 IREF n1 VSS sg13_lv_nmos w=100u l=4u ng=100 ad=19p as=19.3p pd=138u ps=140.6u ; its cascode
xsw1 vp1 PD f1 VDD sg13_lv_pmos w=4u l=0.5u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u ; series cut, 4 ua with a few mv drop
xnf2m n2 xr VSS VSS sg13_lv_nmos w=5u l=4u ng=5 ad=0.95p as=1.25p pd=6.9u ps=9.5u ; 0.2 ua into the tier-2 diode, 5 units: the current that charges the tier-2 gate line on wake
xnf2c f2 IREF n2 VSS sg13_lv_nmos w=5u l=4u ng=5 ad=0.95p as=1.25p pd=6.9u ps=9.5u ; its cascode
xsw2 vp2 PD f2 VDD sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; series cut

* pmos gate lines to vdd in power-down
xpu1 vp1 pdb VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; power-down pull-up
xpu2 vp2 pdb VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; power-down pull-up

* tier 1: unit 4 ua / 506 = 7.905 na, self-cascoded: mirror 0.5u/4u under a 64x wider cascode 4u/0.5u, both gates on vp1
xp1dm a1 vp1 VDD VDD sg13_lv_pmos w=253u l=4u ng=506 ad=48.07p as=48.22p pd=445.28u ps=446.88u ; diode, 506 units = 4 ua: unit 7.905 na, so that 140 units give 20 us at the unit ota's 18.3 us/ua
xp1dc vp1 vp1 a1 VDD sg13_lv_pmos w=2024u l=0.5u ng=506 ad=384.56p as=385.76p pd=2216.28u ps=2224.88u ; diode cascode

* tier 2: unit 0.2 ua / 145 = 1.379 na, self-cascoded: mirror 0.15u/6u under a 40x wider cascode 0.5u/0.5u, both gates on vp2
xp2dm a2 vp2 VDD VDD sg13_lv_pmos w=21.75u l=6u ng=145 ad=4.137p as=4.137p pd=76.94u ps=76.94u ; diode, 145 units = 0.2 ua; 5x the unit current of the first cut, whose 0.276 na units sat at 109 mv of vsg at ff, 85 c and ran the lines 6-9 % high
xp2dc vp2 vp2 a2 VDD sg13_lv_pmos w=72.5u l=0.5u ng=145 ad=13.79p as=13.79p pd=127.76u ps=127.76u ; diode cascode

* tier-1 lines
xrm ar vp1 VDD VDD sg13_lv_pmos w=7u l=4u ng=14 ad=1.33p as=1.48p pd=12.32u ps=13.92u ; ibr 14 units = 0.111 ua (gm 2 us, f's tenth): r and c cancel at any equal value, and their mismatch leaves a net conductance that scales with them; interleaved with ibc
xrc lr vp1 ar VDD sg13_lv_pmos w=56u l=0.5u ng=14 ad=10.64p as=11.84p pd=61.32u ps=70.72u ; cascode
xcm ac vp1 VDD VDD sg13_lv_pmos w=7u l=4u ng=14 ad=1.33p as=1.48p pd=12.32u ps=13.92u ; ibc 0.111 ua, matched pair with ibr
xcc lc vp1 ac VDD sg13_lv_pmos w=56u l=0.5u ng=14 ad=10.64p as=11.84p pd=61.32u ps=70.72u ; cascode
xfm af vp1 VDD VDD sg13_lv_pmos w=70u l=4u ng=140 ad=13.3p as=13.45p pd=123.2u ps=124.8u ; ibf 1.107 ua
xfc lf vp1 af VDD sg13_lv_pmos w=560u l=0.5u ng=140 ad=106.4p as=107.6p pd=613.2u ps=621.8u ; cascode
xhm ah vp1 VDD VDD sg13_lv_pmos w=35u l=4u ng=70 ad=6.65p as=6.8p pd=61.6u ps=63.2u ; ibh 70 units = 0.553 ua: gh 10 us sets the VH node's resistance
xhc lh vp1 ah VDD sg13_lv_pmos w=280u l=0.5u ng=70 ad=53.2p as=54.4p pd=306.6u ps=315.2u ; cascode
xi1m ai1 vp1 VDD VDD sg13_lv_pmos w=3.5u l=4u ng=7 ad=0.74p as=0.74p pd=6.96u ps=6.96u ; ibi1 7 units = 55.3 na: g1 = w0 c = 1 us
xi1c li1 vp1 ai1 VDD sg13_lv_pmos w=28u l=0.5u ng=7 ad=5.92p as=5.92p pd=34.96u ps=34.96u ; cascode
xi2m ai2 vp1 VDD VDD sg13_lv_pmos w=3.5u l=4u ng=7 ad=0.74p as=0.74p pd=6.96u ps=6.96u ; ibi2 7 units = 55.3 na: g2 = w0 c = 1 us
xi2c li2 vp1 ai2 VDD sg13_lv_pmos w=28u l=0.5u ng=7 ad=5.92p as=5.92p pd=34.96u ps=34.96u ; cascode
xinm ain vp1 VDD VDD sg13_lv_pmos w=88u l=4u ng=176 ad=16.72p as=16.87p pd=154.88u ps=156.48u ; ibin base 176 units: 1.391 ua in 0.3 (g_in = K gh)
xinc lin vp1 ain VDD sg13_lv_pmos w=704u l=0.5u ng=176 ad=133.76p as=134.96p pd=770.88u ps=779.48u ; cascode
xin5m ain5 vp1 VDD VDD sg13_lv_pmos w=87u l=4u ng=174 ad=16.53p as=16.68p pd=153.12u ps=154.72u ; ibin +174 in 0.5 and 0.7: 350 units, 2.767 ua in 0.5
xin5c din5 vp1 ain5 VDD sg13_lv_pmos w=696u l=0.5u ng=174 ad=132.24p as=133.44p pd=762.12u ps=770.72u ; cascode, drain switched to the line
xin7m ain7 vp1 VDD VDD sg13_lv_pmos w=237u l=4u ng=474 ad=45.03p as=45.18p pd=417.12u ps=418.72u ; ibin +474 in 0.7: 824 units, 6.514 ua
xin7c din7 vp1 ain7 VDD sg13_lv_pmos w=1896u l=0.5u ng=474 ad=360.24p as=361.44p pd=2076.12u ps=2084.72u ; cascode, drain switched to the line
xlm al vp1 VDD VDD sg13_lv_pmos w=88u l=4u ng=176 ad=16.72p as=16.87p pd=154.88u ps=156.48u ; ibl as ibin
xlc ll vp1 al VDD sg13_lv_pmos w=704u l=0.5u ng=176 ad=133.76p as=134.96p pd=770.88u ps=779.48u ; cascode
xl5m al5 vp1 VDD VDD sg13_lv_pmos w=87u l=4u ng=174 ad=16.53p as=16.68p pd=153.12u ps=154.72u ; ibl +174
xl5c dl5 vp1 al5 VDD sg13_lv_pmos w=696u l=0.5u ng=174 ad=132.24p as=133.44p pd=762.12u ps=770.72u ; cascode, drain switched to the line
xl7m al7 vp1 VDD VDD sg13_lv_pmos w=237u l=4u ng=474 ad=45.03p as=45.18p pd=417.12u ps=418.72u ; ibl +474
xl7c dl7 vp1 al7 VDD sg13_lv_pmos w=1896u l=0.5u ng=474 ad=360.24p as=361.44p pd=2076.12u ps=2084.72u ; cascode, drain switched to the line
xbm ab vp1 VDD VDD sg13_lv_pmos w=230u l=4u ng=460 ad=43.7p as=43.85p pd=404.8u ps=406.4u ; ibb base 460 units: 3.636 ua in 0.3 (g_b = c1 gh)
xbc lb vp1 ab VDD sg13_lv_pmos w=1840u l=0.5u ng=460 ad=349.6p as=350.8p pd=2014.8u ps=2023.4u ; cascode
xb5m ab5 vp1 VDD VDD sg13_lv_pmos w=120u l=4u ng=240 ad=22.8p as=22.95p pd=211.2u ps=212.8u ; ibb +240 in 0.5 and 0.7: 700 units, 5.534 ua in 0.5
xb5c db5 vp1 ab5 VDD sg13_lv_pmos w=960u l=0.5u ng=240 ad=182.4p as=183.6p pd=1051.2u ps=1059.8u ; cascode, drain switched to the line
xb7m ab7 vp1 VDD VDD sg13_lv_pmos w=280u l=4u ng=560 ad=53.2p as=53.35p pd=492.8u ps=494.4u ; ibb +560 in 0.7: 1260 units, 9.960 ua
xb7c db7 vp1 ab7 VDD sg13_lv_pmos w=2240u l=0.5u ng=560 ad=425.6p as=426.8p pd=2452.8u ps=2461.4u ; cascode, drain switched to the line
xom ao vp1 VDD VDD sg13_lv_pmos w=19u l=4u ng=38 ad=3.61p as=4.02p pd=33.44u ps=37.78u ; ibo 38 units = 0.300 ua: the dc servo's output unit (two tails of 2x)
xoc lo vp1 ao VDD sg13_lv_pmos w=152u l=0.5u ng=38 ad=28.88p as=32.14p pd=166.44u ps=191.95u ; cascode

* tier-2 lines
xgm ag vp2 VDD VDD sg13_lv_pmos w=8.4u l=6u ng=56 ad=1.596p as=1.605p pd=29.68u ps=29.86u ; ibgam base 56 units: 77.2 na in 0.7
xgc lg vp2 ag VDD sg13_lv_pmos w=28u l=0.5u ng=56 ad=5.32p as=5.35p pd=49.28u ps=49.6u ; cascode
xg35m ag35 vp2 VDD VDD sg13_lv_pmos w=1.05u l=6u ng=7 ad=0.204p as=0.204p pd=3.8u ps=3.8u ; ibgam +7 in 0.3 and 0.5: 63 units, 86.9 na in 0.3
xg35c dg35 vp2 ag35 VDD sg13_lv_pmos w=3.5u l=0.5u ng=7 ad=0.68p as=0.68p pd=6.32u ps=6.32u ; cascode, drain switched to the line
xg5m ag5 vp2 VDD VDD sg13_lv_pmos w=0.15u l=6u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; ibgam +1 in 0.5: 64 units, 88.3 na
xg5c dg5 vp2 ag5 VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; cascode, drain switched to the line
xt7m at7 vp2 VDD VDD sg13_lv_pmos w=0.45u l=6u ng=3 ad=0.102p as=0.102p pd=1.96u ps=1.96u ; ibbeta in 0.7: 3 units and two fifth units, 3.4 units = 4.69 na
xt7c dt7 vp2 at7 VDD sg13_lv_pmos w=1.5u l=0.5u ng=3 ad=0.34p as=0.34p pd=3.36u ps=3.36u ; cascode, drain switched to the line
xt7fm at7f vp2 VDD VDD sg13_lv_pmos w=0.3u l=30u ng=2 ad=0.051p as=0.102p pd=0.98u ps=1.96u ; two fifth units: five times the unit's length
xt7fc dt7 vp2 at7f VDD sg13_lv_pmos w=0.3u l=0.75u ng=2 ad=0.051p as=0.102p pd=0.98u ps=1.96u ; their cascode at the unit cascode's density
xt35m at35 vp2 VDD VDD sg13_lv_pmos w=1.2u l=6u ng=8 ad=0.238p as=0.238p pd=4.44u ps=4.44u ; ibbeta 8 units in 0.3 and 0.5: 11.0 na in 0.5
xt35c dt35 vp2 at35 VDD sg13_lv_pmos w=4u l=0.5u ng=8 ad=0.76p as=0.76p pd=7.36u ps=7.36u ; cascode, drain switched to the line
xt3m at3 vp2 VDD VDD sg13_lv_pmos w=1.2u l=6u ng=8 ad=0.238p as=0.238p pd=4.44u ps=4.44u ; ibbeta +8 in 0.3: 16 units, 22.1 na
xt3c dt3 vp2 at3 VDD sg13_lv_pmos w=4u l=0.5u ng=8 ad=0.76p as=0.76p pd=7.36u ps=7.36u ; cascode, drain switched to the line
xsvm as vp2 VDD VDD sg13_lv_pmos w=2.25u l=6u ng=15 ad=0.437p as=0.437p pd=8.14u ps=8.14u ; ibs 15 units = 20.7 na: the dc servo's sense amplifier (its settled tail about 1/23, its acquisition tail 2x)
xsvc ls vp2 as VDD sg13_lv_pmos w=7.5u l=0.5u ng=15 ad=1.457p as=1.457p pd=13.54u ps=13.54u ; cascode

* mode switches in the group drains: an open group's drain floats to vdd, so the open switch sees vgs = -vline and leaks nothing
xw57a din5 SEL5 lin VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; ibin +174 in 0.5: wide enough to pass 0.45 v at the slow corner
xw57b din5 SEL7 lin VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; ibin +174 in 0.7
xw7a din7 SEL7 lin VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; ibin +474 in 0.7
xw57c dl5 SEL5 ll VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; ibl +174 in 0.5
xw57d dl5 SEL7 ll VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; ibl +174 in 0.7
xw7b dl7 SEL7 ll VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; ibl +474 in 0.7
xw57e db5 SEL5 lb VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; ibb +240 in 0.5
xw57f db5 SEL7 lb VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; ibb +240 in 0.7
xw7c db7 SEL7 lb VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; ibb +560 in 0.7, 4.4 ua
xw35a dg35 SEL3 lg VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; ibgam +7 in 0.3
xw35b dg35 SEL5 lg VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; ibgam +7 in 0.5
xw5a dg5 SEL5 lg VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; ibgam +1 in 0.5
xw7t dt7 SEL7 lt VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; ibbeta 3.4 units in 0.7
xw35c dt35 SEL3 lt VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; ibbeta 8 units in 0.3
xw35d dt35 SEL5 lt VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; ibbeta 8 units in 0.5
xw3a dt3 SEL3 lt VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; ibbeta +8 in 0.3

* power-down cut in every line: in power-down the arrays float up to vdd behind it and leak nothing
xqlra lr pdbs qlr VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; sized for a few mv at the slow corner with the line at 0.45 v
xqlrb qlr pdbs IBR VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; stacked: the open pair leaks little at 85 c
xqlca lc pdbs qlc VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; sized for a few mv at the slow corner with the line at 0.45 v
xqlcb qlc pdbs IBC VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; stacked: the open pair leaks little at 85 c
xqlfa lf pdbs qlf VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; sized for a few mv at the slow corner with the line at 0.45 v
xqlfb qlf pdbs IBF VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; stacked: the open pair leaks little at 85 c
xqlha lh pdbs qlh VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; sized for a few mv at the slow corner with the line at 0.45 v
xqlhb qlh pdbs IBH VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; stacked: the open pair leaks little at 85 c
xqlina lin pdbs qlin VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; sized for a few mv at the slow corner with the line at 0.45 v
xqlinb qlin pdbs IBIN VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; stacked: the open pair leaks little at 85 c
xqlla ll pdbs qll VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; sized for a few mv at the slow corner with the line at 0.45 v
xqllb qll pdbs IBL VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; stacked: the open pair leaks little at 85 c
xqlba lb pdbs qlb VSS sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; sized for a few mv at the slow corner with the line at 0.45 v
xqlbb qlb pdbs IBB VSS sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; stacked: the open pair leaks little at 85 c
xqli1a li1 pdbs qli1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; small line
xqli1b qli1 pdbs IBI1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; stacked: the open pair leaks little at 85 c
xqli2a li2 pdbs qli2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; small line
xqli2b qli2 pdbs IBI2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; stacked: the open pair leaks little at 85 c
xqlta lt pdbs qlt VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; small line
xqltb qlt pdbs IBBETA VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; stacked: the open pair leaks little at 85 c
xqlga lg pdbs qlg VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; small line
xqlgb qlg pdbs IBGAM VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; stacked: the open pair leaks little at 85 c
xqloa lo pdbs qlo VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; the servo's output line, 0.3 ua
xqlob qlo pdbs IBO VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; stacked: the open pair leaks little at 85 c
xqlsa ls pdbs qls VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; small line
xqlsb qls pdbs IBS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; stacked: the open pair leaks little at 85 c

* estimated wire loads
cw1 vp1 VDD 300f ; tier-1 gate line across the mirror array
cw2 vp2 VDD 100f ; tier-2 gate line
cwr IREF VSS 50f ; reference line
.ends
