# Crossings

Made by `make crossings` on 2026-12-23, commit db17c18: `signoff sim benches/crossings.toml zac blocks stab thd --corner ss_hot,ff_lowv_hot,ff_cold,ss_cold_rc_bcs,ff_hot_rc_wcs,tt_rc_bcs,tt_rc_wcs --samples 0`, schematic unless the table says otherwise. signoff sim exited 1 (1: a row missed somewhere). Generated file: rerun the command to renew it.

## Figures

```
zac ss_hot: vh_mv=0.30021, vbp_mv=1.1256, vlp_mv=-1.2717, vp_mv=0.56994, phase_err_deg=3.8684, zmag_kohm=50.018, phase_10k_deg=-47.685, phase_31k6_deg=-44.228, phase_100k_deg=-48.487, float_err_pct=0.46409
zac ff_lowv_hot: vh_mv=0.41832, vbp_mv=-14.798, vlp_mv=18.925, vp_mv=-10.1, phase_err_deg=2.6503, zmag_kohm=51.481, phase_10k_deg=-47.496, phase_31k6_deg=-42.518, phase_100k_deg=-47.76, float_err_pct=0.50306
zac ff_cold: vh_mv=-0.048468, vbp_mv=-1.7697, vlp_mv=1.9984, vp_mv=-1.3686, phase_err_deg=3.4226, zmag_kohm=47.078, phase_10k_deg=-48.266, phase_31k6_deg=-43.856, phase_100k_deg=-48.416, float_err_pct=0.48258
zac ss_cold_rc_bcs: vh_mv=0.34111, vbp_mv=2.8052, vlp_mv=-3.2122, vp_mv=1.8409, phase_err_deg=3.6633, zmag_kohm=46.174, phase_10k_deg=-48.331, phase_31k6_deg=-44.348, phase_100k_deg=-48.54, float_err_pct=0.48153
zac ff_hot_rc_wcs: vh_mv=0.37151, vbp_mv=-17.384, vlp_mv=22.013, vp_mv=-11.91, phase_err_deg=2.6493, zmag_kohm=48.732, phase_10k_deg=-46.603, phase_31k6_deg=-42.732, phase_100k_deg=-47.066, float_err_pct=0.43117
zac tt_rc_bcs: vh_mv=0.12989, vbp_mv=-0.060017, vlp_mv=0.040145, vp_mv=-0.20872, phase_err_deg=3.7202, zmag_kohm=49.86, phase_10k_deg=-48.495, phase_31k6_deg=-43.829, phase_100k_deg=-48.924, float_err_pct=0.50996
zac tt_rc_wcs: vh_mv=0.12989, vbp_mv=-0.060017, vlp_mv=0.040145, vp_mv=-0.20872, phase_err_deg=4.0284, zmag_kohm=46.288, phase_10k_deg=-48.206, phase_31k6_deg=-43.888, phase_100k_deg=-49.013, float_err_pct=0.44764
zac ss_hot alpha=0.3: vh_mv=0.31777, vbp_mv=0.64751, vlp_mv=-1.2117, vp_mv=0.27495, phase_err_deg=2.3514, zmag_kohm=52.453, phase_10k_deg=-29.17, phase_31k6_deg=-26.254, phase_100k_deg=-28.663, float_err_pct=0.614
zac ss_hot alpha=0.7: vh_mv=0.26893, vbp_mv=1.756, vlp_mv=-1.0317, vp_mv=1.0944, phase_err_deg=2.0755, zmag_kohm=46.656, phase_10k_deg=-65.066, phase_31k6_deg=-60.988, phase_100k_deg=-60.948, float_err_pct=0.42114
zac ff_lowv_hot alpha=0.3: vh_mv=0.12883, vbp_mv=-6.5491, vlp_mv=11.094, vp_mv=-5.1927, phase_err_deg=2.3149, zmag_kohm=52.019, phase_10k_deg=-29.315, phase_31k6_deg=-24.979, phase_100k_deg=-27.848, float_err_pct=0.64898
zac ff_lowv_hot alpha=0.7: vh_mv=0.96378, vbp_mv=-26.035, vlp_mv=20.279, vp_mv=-19.356, phase_err_deg=2.9741, zmag_kohm=51.115, phase_10k_deg=-63.627, phase_31k6_deg=-60.319, phase_100k_deg=-66.187, float_err_pct=0.56085
zac ff_cold alpha=0.3: vh_mv=-0.073397, vbp_mv=-0.90586, vlp_mv=1.1868, vp_mv=-0.84057, phase_err_deg=2.818, zmag_kohm=45.684, phase_10k_deg=-29.641, phase_31k6_deg=-26.118, phase_100k_deg=-29.049, float_err_pct=0.58482
zac ff_cold alpha=0.7: vh_mv=-0.00018278, vbp_mv=-2.9489, vlp_mv=2.1444, vp_mv=-2.3928, phase_err_deg=3.3763, zmag_kohm=48.951, phase_10k_deg=-65.569, phase_31k6_deg=-61.969, phase_100k_deg=-66.688, float_err_pct=0.44352
zac ss_cold_rc_bcs alpha=0.3: vh_mv=0.37781, vbp_mv=1.4875, vlp_mv=-2.4288, vp_mv=1.0283, phase_err_deg=2.9086, zmag_kohm=44.526, phase_10k_deg=-29.559, phase_31k6_deg=-26.448, phase_100k_deg=-29.299, float_err_pct=0.57447
zac ss_cold_rc_bcs alpha=0.7: vh_mv=0.26793, vbp_mv=4.7218, vlp_mv=-3.1742, vp_mv=3.4625, phase_err_deg=2.8897, zmag_kohm=47.72, phase_10k_deg=-65.741, phase_31k6_deg=-61.442, phase_100k_deg=-61.483, float_err_pct=0.40323
zac ff_hot_rc_wcs alpha=0.3: vh_mv=0.030687, vbp_mv=-7.9841, vlp_mv=13.379, vp_mv=-6.3224, phase_err_deg=2.1289, zmag_kohm=51.214, phase_10k_deg=-28.553, phase_31k6_deg=-25.061, phase_100k_deg=-26.968, float_err_pct=0.58979
zac ff_hot_rc_wcs alpha=0.7: vh_mv=0.98623, vbp_mv=-29.422, vlp_mv=22.779, vp_mv=-22.004, phase_err_deg=3.1487, zmag_kohm=46.515, phase_10k_deg=-62.835, phase_31k6_deg=-60.587, phase_100k_deg=-66.157, float_err_pct=0.44733
zac tt_rc_bcs alpha=0.3: vh_mv=0.12832, vbp_mv=-0.0092344, vlp_mv=-0.1896, vp_mv=-0.17894, phase_err_deg=2.8599, zmag_kohm=49.209, phase_10k_deg=-29.834, phase_31k6_deg=-26.064, phase_100k_deg=-29.362, float_err_pct=0.62819
zac tt_rc_bcs alpha=0.7: vh_mv=0.13171, vbp_mv=-0.069844, vlp_mv=0.19457, vp_mv=-0.24266, phase_err_deg=3.921, zmag_kohm=50.765, phase_10k_deg=-65.803, phase_31k6_deg=-62.015, phase_100k_deg=-67.173, float_err_pct=0.46633
zac tt_rc_wcs alpha=0.3: vh_mv=0.12832, vbp_mv=-0.0092344, vlp_mv=-0.1896, vp_mv=-0.17894, phase_err_deg=2.63, zmag_kohm=47.243, phase_10k_deg=-29.63, phase_31k6_deg=-26.072, phase_100k_deg=-29.3, float_err_pct=0.576
zac tt_rc_wcs alpha=0.7: vh_mv=0.13171, vbp_mv=-0.069844, vlp_mv=0.19457, vp_mv=-0.24266, phase_err_deg=4.2675, zmag_kohm=45.27, phase_10k_deg=-65.525, phase_31k6_deg=-62.098, phase_100k_deg=-67.357, float_err_pct=0.40056
thd ss_hot: thd_dbc=-43.938
thd ff_lowv_hot: thd_dbc=-46.961
thd ff_cold: thd_dbc=-43.342
thd ss_cold_rc_bcs: thd_dbc=-40.365
thd ff_hot_rc_wcs: thd_dbc=-46.325
thd tt_rc_bcs: thd_dbc=-44.208
thd tt_rc_wcs: thd_dbc=-45.255
stab ss_hot: the post of bench stab exited with 1: error: stab: the open loop is not stable: its phase leads the minimum-phase value by 43 degrees at 44.7 Hz; see build/crossings/spec/stab/ss_hot/post.log
stab ff_lowv_hot: the post of bench stab exited with 1: error: stab: the open loop is not stable: its phase leads the minimum-phase value by 51 degrees at 282 Hz; see build/crossings/spec/stab/ff_lowv_hot/post.log
stab ff_cold: the post of bench stab exited with 1: error: stab: the loop's sign is wrong at the lowest frequency: its phase is -68 degrees off the minimum-phase value; see build/crossings/spec/stab/ff_cold/post.log
stab ss_cold_rc_bcs: the post of bench stab exited with 1: error: stab: the loop's sign is wrong at the lowest frequency: its phase is -35 degrees off the minimum-phase value; see build/crossings/spec/stab/ss_cold_rc_bcs/post.log
stab ff_hot_rc_wcs: the post of bench stab exited with 1: error: stab: the open loop is not stable: its phase leads the minimum-phase value by 31 degrees at 224 Hz; see build/crossings/spec/stab/ff_hot_rc_wcs/post.log
stab tt_rc_bcs: the post of bench stab exited with 1: error: stab: the loop's sign is wrong at the lowest frequency: its phase is -35 degrees off the minimum-phase value; see build/crossings/spec/stab/tt_rc_bcs/post.log
stab tt_rc_wcs: pm_diffint_a03=79.685, pm_diffint_a05=77.138, pm_diffint_a07=71.678, pm_diffres_a03=-289.04, pm_diffres_a05=-288.55, pm_diffres_a07=-286.73, pm_port_a03=78.697, pm_port_a05=61.276, pm_port_a07=31.726, pm_port_deg=31.726, pm_diff_deg=-289.04
blocks ss_hot: port_g_us=0.037784, gm_port_us=17.408, gm_int_us=0.88202, gm_ratio=0.050668
blocks ff_lowv_hot: port_g_us=0.035665, gm_port_us=17.558, gm_int_us=0.88531, gm_ratio=0.050423
blocks ff_cold: port_g_us=0.031869, gm_port_us=21.946, gm_int_us=1.1097, gm_ratio=0.050563
blocks ss_cold_rc_bcs: port_g_us=0.038985, gm_port_us=22.979, gm_int_us=1.1662, gm_ratio=0.05075
blocks ff_hot_rc_wcs: port_g_us=0.031737, gm_port_us=16.908, gm_int_us=0.85201, gm_ratio=0.05039
blocks tt_rc_bcs: port_g_us=0.034432, gm_port_us=20.055, gm_int_us=1.0127, gm_ratio=0.050496
blocks tt_rc_wcs: port_g_us=0.034432, gm_port_us=20.055, gm_int_us=1.0127, gm_ratio=0.050496
```

## Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest \|phase(Z) + 45\| from 10 kHz to 100 kHz (transistors) | at most 5 | 4.0284 | deg | tt_rc_wcs | 2.6493 | 4.0284 | met on the schematic |
| \|Z\| at 31.6 kHz, 50 kOhm within 30%, untrimmed (transistors) | at least 35, at most 65 | 46.174 | kOhm | ss_cold_rc_bcs | 46.174 | 51.481 | met on the schematic |
| alpha 0.3 and 0.7 set by bias ratios alone: largest \|phase(Z) + 90 alpha\| from 10 kHz to 100 kHz (transistors) | at most 6 | 4.2675 | deg | tt_rc_wcs alpha=0.7 | 2.0755 | 4.2675 | met on the schematic (stretch) |
| THD of the port voltage at 1 uA peak and 31.6 kHz (transistors) | at most -34 | -40.365 | dBc | ss_cold_rc_bcs | -46.961 | -40.365 | met on the schematic |
| least phase margin over every loop of the differentiator (transistors) | at least 45 |  | deg |  |  |  | not measured |
| phase margin of the port's current-input loop, with the bench source (transistors) | at least 45 |  | deg |  |  |  | not measured |
| largest \|i(out of N) - i(into P)\| / \|i(into P)\| from 10 kHz to 100 kHz: the element floats (transistors) | at most 1 | 0.50996 | % | tt_rc_bcs | 0.43117 | 0.50996 | met on the schematic |
| net conductance across the port stage, R - C and leakage, with F's input at N (transistors) | at least 0, at most 0.2 | 0.031737 | uS | ff_hot_rc_wcs | 0.031737 | 0.038985 | met on the schematic (stretch) |
| gm of one port OTA (R, F or C), 20 uS within 15% (transistors) | at least 17, at most 23 | 16.908 | uS | ff_hot_rc_wcs | 16.908 | 22.979 | missed on the schematic (stretch) |
| gm of the band-pass integrator over gm of the port OTA F, 0.05 by design, within 2% (transistors) | at least 0.049, at most 0.051 | 0.05075 |  | ss_cold_rc_bcs | 0.05039 | 0.05075 | met on the schematic (stretch) |
