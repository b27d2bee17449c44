# Crossings

Made by `make crossings` on 2026-12-24, commit e68b980: `signoff sim benches/crossings.toml zac float blocks stab thd --corner ss_hot,ff_lowv_hot,ff_cold,ss_cold_rc_bcs,ff_hot_rc_wcs,tt_rc_bcs,tt_rc_wcs --samples 0`, schematic unless the table says otherwise. signoff sim exited 1 (1: a row missed somewhere). Generated file: rerun the command to renew it.

## Figures

```
zac ss_hot: vh_mv=0.11851, vbp_mv=-0.47666, vlp_mv=0.82658, vp_mv=-0.48043, vr_mv=29.13, phase_err_deg=3.4835, zmag_kohm=49.447, phase_10k_deg=-47.904, phase_31k6_deg=-44.084, phase_100k_deg=-48.165, float_err_pct=0.48163
zac ff_lowv_hot: vh_mv=0.31464, vbp_mv=-14.579, vlp_mv=18.314, vp_mv=-10.34, vr_mv=13.899, phase_err_deg=3.5093, zmag_kohm=50.528, phase_10k_deg=-48.509, phase_31k6_deg=-43.763, phase_100k_deg=-48.432, float_err_pct=0.51994
zac ff_cold: vh_mv=-0.016982, vbp_mv=-1.5313, vlp_mv=1.6412, vp_mv=-1.2311, vr_mv=6.105, phase_err_deg=3.5615, zmag_kohm=47.477, phase_10k_deg=-48.457, phase_31k6_deg=-43.858, phase_100k_deg=-48.021, float_err_pct=0.50163
zac ss_cold_rc_bcs: vh_mv=0.11049, vbp_mv=0.76339, vlp_mv=-0.57107, vp_mv=0.51852, vr_mv=36.385, phase_err_deg=3.5919, zmag_kohm=50.047, phase_10k_deg=-48.571, phase_31k6_deg=-43.88, phase_100k_deg=-48.464, float_err_pct=0.52634
zac ff_hot_rc_wcs: vh_mv=0.29524, vbp_mv=-16.126, vlp_mv=20.043, vp_mv=-11.468, vr_mv=-0.9952, phase_err_deg=3.2645, zmag_kohm=47.123, phase_10k_deg=-47.999, phase_31k6_deg=-43.806, phase_100k_deg=-48.113, float_err_pct=0.45071
zac tt_rc_bcs: vh_mv=0.049121, vbp_mv=-0.81693, vlp_mv=0.99293, vp_mv=-0.71931, vr_mv=23.791, phase_err_deg=3.6167, zmag_kohm=50.716, phase_10k_deg=-48.617, phase_31k6_deg=-43.784, phase_100k_deg=-48.422, float_err_pct=0.52911
zac tt_rc_wcs: vh_mv=0.049769, vbp_mv=-0.77452, vlp_mv=0.96697, vp_mv=-0.68242, vr_mv=20.353, phase_err_deg=3.4828, zmag_kohm=45.793, phase_10k_deg=-48.363, phase_31k6_deg=-43.8, phase_100k_deg=-48.462, float_err_pct=0.46098
zac ss_hot alpha=0.3: vh_mv=0.11019, vbp_mv=-0.2355, vlp_mv=0.46775, vp_mv=-0.33235, vr_mv=29.13, phase_err_deg=2.3995, zmag_kohm=51.525, phase_10k_deg=-29.399, phase_31k6_deg=-26.22, phase_100k_deg=-28.654, float_err_pct=0.62573
zac ss_hot alpha=0.7: vh_mv=0.13408, vbp_mv=-0.76166, vlp_mv=0.90712, vp_mv=-0.75807, vr_mv=29.13, phase_err_deg=2.2408, zmag_kohm=46.473, phase_10k_deg=-65.241, phase_31k6_deg=-60.92, phase_100k_deg=-61.053, float_err_pct=0.38068
zac ff_lowv_hot alpha=0.3: vh_mv=0.045377, vbp_mv=-6.3773, vlp_mv=10.686, vp_mv=-5.2304, vr_mv=13.9, phase_err_deg=2.8999, zmag_kohm=50.562, phase_10k_deg=-29.9, phase_31k6_deg=-26.005, phase_100k_deg=-28.995, float_err_pct=0.64964
zac ff_lowv_hot alpha=0.7: vh_mv=0.85912, vbp_mv=-26.799, vlp_mv=20.23, vp_mv=-20.702, vr_mv=13.898, phase_err_deg=3.1746, zmag_kohm=50.701, phase_10k_deg=-65.17, phase_31k6_deg=-61.7, phase_100k_deg=-66.361, float_err_pct=0.4141
zac ff_cold alpha=0.3: vh_mv=-0.038794, vbp_mv=-0.77318, vlp_mv=0.88751, vp_mv=-0.76453, vr_mv=6.1051, phase_err_deg=2.9159, zmag_kohm=46.314, phase_10k_deg=-29.778, phase_31k6_deg=-26.129, phase_100k_deg=-28.848, float_err_pct=0.6007
zac ff_cold alpha=0.7: vh_mv=0.024451, vbp_mv=-2.5418, vlp_mv=1.7829, vp_mv=-2.1192, vr_mv=6.1049, phase_err_deg=2.8065, zmag_kohm=49.019, phase_10k_deg=-65.6, phase_31k6_deg=-61.876, phase_100k_deg=-66.051, float_err_pct=0.42221
zac ss_cold_rc_bcs alpha=0.3: vh_mv=0.12198, vbp_mv=0.39619, vlp_mv=-0.36816, vp_mv=0.28766, vr_mv=36.385, phase_err_deg=2.9203, zmag_kohm=49.323, phase_10k_deg=-29.878, phase_31k6_deg=-26.122, phase_100k_deg=-29.151, float_err_pct=0.63628
zac ss_cold_rc_bcs alpha=0.7: vh_mv=0.087337, vbp_mv=1.3146, vlp_mv=-0.47794, vp_mv=0.98317, vr_mv=36.385, phase_err_deg=3.0352, zmag_kohm=50.369, phase_10k_deg=-66.035, phase_31k6_deg=-61.637, phase_100k_deg=-63.828, float_err_pct=0.4354
zac ff_hot_rc_wcs alpha=0.3: vh_mv=-0.00050531, vbp_mv=-7.2355, vlp_mv=11.936, vp_mv=-5.9444, vr_mv=-0.99454, phase_err_deg=2.5126, zmag_kohm=48.919, phase_10k_deg=-29.513, phase_31k6_deg=-26.035, phase_100k_deg=-28.581, float_err_pct=0.5908
zac ff_hot_rc_wcs alpha=0.7: vh_mv=0.87253, vbp_mv=-28.741, vlp_mv=21.507, vp_mv=-22.285, vr_mv=-0.99648, phase_err_deg=3.4984, zmag_kohm=45.55, phase_10k_deg=-64.628, phase_31k6_deg=-61.809, phase_100k_deg=-66.513, float_err_pct=0.34691
zac tt_rc_bcs alpha=0.3: vh_mv=0.036389, vbp_mv=-0.41762, vlp_mv=0.53789, vp_mv=-0.47284, vr_mv=23.791, phase_err_deg=2.9362, zmag_kohm=50.354, phase_10k_deg=-29.935, phase_31k6_deg=-26.045, phase_100k_deg=-29.065, float_err_pct=0.64676
zac tt_rc_bcs alpha=0.7: vh_mv=0.071881, vbp_mv=-1.2927, vlp_mv=1.1017, vp_mv=-1.1602, vr_mv=23.791, phase_err_deg=3.3017, zmag_kohm=51.302, phase_10k_deg=-65.839, phase_31k6_deg=-61.859, phase_100k_deg=-66.489, float_err_pct=0.44038
zac tt_rc_wcs alpha=0.3: vh_mv=0.038241, vbp_mv=-0.39524, vlp_mv=0.5299, vp_mv=-0.44864, vr_mv=20.353, phase_err_deg=2.7471, zmag_kohm=46.613, phase_10k_deg=-29.747, phase_31k6_deg=-26.027, phase_100k_deg=-29.049, float_err_pct=0.58223
zac tt_rc_wcs alpha=0.7: vh_mv=0.070477, vbp_mv=-1.2281, vlp_mv=1.0845, vp_mv=-1.1026, vr_mv=20.353, phase_err_deg=3.4768, zmag_kohm=44.963, phase_10k_deg=-65.598, phase_31k6_deg=-61.881, phase_100k_deg=-66.543, float_err_pct=0.37505
thd ss_hot: thd_dbc=-44.746
thd ff_lowv_hot: thd_dbc=-47.938
thd ff_cold: thd_dbc=-43.208
thd ss_cold_rc_bcs: thd_dbc=-42.2
thd ff_hot_rc_wcs: thd_dbc=-47.329
thd tt_rc_bcs: thd_dbc=-44.072
thd tt_rc_wcs: thd_dbc=-45.339
stab ss_hot: pm_diffint_a03=80.292, pm_diffint_a05=77.944, pm_diffint_a07=75.66, pm_diffres_a03=71.575, pm_diffres_a05=72.132, pm_diffres_a07=73.048, pm_port_a03=80.367, pm_port_a05=63.986, pm_port_a07=48.278, pm_port_deg=48.278, pm_diff_deg=71.575
stab ff_lowv_hot: pm_diffint_a03=78.64, pm_diffint_a05=75.587, pm_diffint_a07=68.838, pm_diffres_a03=70.362, pm_diffres_a05=70.47, pm_diffres_a07=71.192, pm_port_a03=81.048, pm_port_a05=62.488, pm_port_a07=32.418, pm_port_deg=32.418, pm_diff_deg=68.838
stab ff_cold: pm_diffint_a03=79.479, pm_diffint_a05=76.909, pm_diffint_a07=70.993, pm_diffres_a03=71.841, pm_diffres_a05=71.954, pm_diffres_a07=72.103, pm_port_a03=82.237, pm_port_a05=65.138, pm_port_a07=34.336, pm_port_deg=34.336, pm_diff_deg=70.993
stab ss_cold_rc_bcs: pm_diffint_a03=79.128, pm_diffint_a05=76.401, pm_diffint_a07=72.833, pm_diffres_a03=71.514, pm_diffres_a05=71.751, pm_diffres_a07=72.15, pm_port_a03=81.808, pm_port_a05=64.325, pm_port_a07=43.94, pm_port_deg=43.94, pm_diff_deg=71.514
stab ff_hot_rc_wcs: pm_diffint_a03=80.227, pm_diffint_a05=77.869, pm_diffint_a07=72.143, pm_diffres_a03=70.974, pm_diffres_a05=71.045, pm_diffres_a07=71.431, pm_port_a03=80.343, pm_port_a05=63.507, pm_port_a07=33.38, pm_port_deg=33.38, pm_diff_deg=70.974
stab tt_rc_bcs: pm_diffint_a03=79.272, pm_diffint_a05=76.623, pm_diffint_a07=70.377, pm_diffres_a03=71.903, pm_diffres_a05=71.959, pm_diffres_a07=72.385, pm_port_a03=82.091, pm_port_a05=64.688, pm_port_a07=34.758, pm_port_deg=34.758, pm_diff_deg=70.377
stab tt_rc_wcs: pm_diffint_a03=80.425, pm_diffint_a05=78.183, pm_diffint_a07=72.879, pm_diffres_a03=71.768, pm_diffres_a05=71.952, pm_diffres_a07=72.477, pm_port_a03=80.437, pm_port_a05=64.227, pm_port_a07=35.635, pm_port_deg=35.635, pm_diff_deg=71.768
float ss_hot: fwd_phase_err_deg=3.4835, rev_phase_err_deg=3.5545, bal_phase_err_deg=3.4351, fwd_zmag_kohm=49.447, rev_zmag_kohm=49.431, bal_zmag_kohm=49.466, rev_zmag_dev_pct=0.031913, bal_zmag_dev_pct=0.038991
float ff_lowv_hot: fwd_phase_err_deg=3.5094, rev_phase_err_deg=3.4768, bal_phase_err_deg=3.4904, fwd_zmag_kohm=50.528, rev_zmag_kohm=50.315, bal_zmag_kohm=50.627, rev_zmag_dev_pct=0.42111, bal_zmag_dev_pct=0.19704
float ff_cold: fwd_phase_err_deg=3.5615, rev_phase_err_deg=3.5321, bal_phase_err_deg=3.5348, fwd_zmag_kohm=47.477, rev_zmag_kohm=47.516, bal_zmag_kohm=47.597, rev_zmag_dev_pct=0.081429, bal_zmag_dev_pct=0.25343
float ss_cold_rc_bcs: fwd_phase_err_deg=3.5919, rev_phase_err_deg=3.5991, bal_phase_err_deg=3.5837, fwd_zmag_kohm=50.047, rev_zmag_kohm=50.038, bal_zmag_kohm=50.022, rev_zmag_dev_pct=0.019302, bal_zmag_dev_pct=0.049653
float ff_hot_rc_wcs: fwd_phase_err_deg=3.2645, rev_phase_err_deg=3.3912, bal_phase_err_deg=3.2621, fwd_zmag_kohm=47.123, rev_zmag_kohm=46.982, bal_zmag_kohm=47.27, rev_zmag_dev_pct=0.29864, bal_zmag_dev_pct=0.31197
float tt_rc_bcs: fwd_phase_err_deg=3.6167, rev_phase_err_deg=3.6028, bal_phase_err_deg=3.6015, fwd_zmag_kohm=50.716, rev_zmag_kohm=50.732, bal_zmag_kohm=50.788, rev_zmag_dev_pct=0.032574, bal_zmag_dev_pct=0.14282
float tt_rc_wcs: fwd_phase_err_deg=3.4827, rev_phase_err_deg=3.5548, bal_phase_err_deg=3.4345, fwd_zmag_kohm=45.793, rev_zmag_kohm=45.804, bal_zmag_kohm=45.849, rev_zmag_dev_pct=0.02437, bal_zmag_dev_pct=0.12109
blocks ss_hot: port_g_us=0.016741, gm_port_us=17.932, gm_int_us=0.9117, gm_ratio=0.050842
blocks ff_lowv_hot: port_g_us=0.020166, gm_port_us=19.241, gm_int_us=0.9669, gm_ratio=0.050251
blocks ff_cold: port_g_us=0.012864, gm_port_us=21.637, gm_int_us=1.0944, gm_ratio=0.050578
blocks ss_cold_rc_bcs: port_g_us=0.014248, gm_port_us=20.121, gm_int_us=1.0195, gm_ratio=0.050669
blocks ff_hot_rc_wcs: port_g_us=0.018141, gm_port_us=18.978, gm_int_us=0.95277, gm_ratio=0.050204
blocks tt_rc_bcs: port_g_us=0.013973, gm_port_us=19.502, gm_int_us=0.98633, gm_ratio=0.050575
blocks tt_rc_wcs: port_g_us=0.014612, gm_port_us=20.463, gm_int_us=1.0353, gm_ratio=0.050595
```

## Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest \|phase(Z) + 45\| from 10 kHz to 100 kHz (transistors) | at most 5 | 3.6167 | deg | tt_rc_bcs | 3.2645 | 3.6167 | met on the schematic |
| \|Z\| at 31.6 kHz, 50 kOhm within 30%, untrimmed (transistors) | at least 35, at most 65 | 45.793 | kOhm | tt_rc_wcs | 45.793 | 50.716 | met on the schematic |
| alpha 0.3 and 0.7 set by bias ratios alone: largest \|phase(Z) + 90 alpha\| from 10 kHz to 100 kHz (transistors) | at most 6 | 3.4984 | deg | ff_hot_rc_wcs alpha=0.7 | 2.2408 | 3.4984 | met on the schematic (stretch) |
| THD of the port voltage at 1 uA peak and 31.6 kHz (transistors) | at most -34 | -42.2 | dBc | ss_cold_rc_bcs | -47.938 | -42.2 | met on the schematic |
| least phase margin over every loop of the differentiator (transistors) | at least 45 | 68.838 | deg | ff_lowv_hot | 68.838 | 71.768 | met on the schematic |
| phase margin of the port's current-input loop, with the bench source (transistors) | at least 45 | 32.418 | deg | ff_lowv_hot | 32.418 | 48.278 | missed on the schematic |
| largest \|i(out of N) - i(into P)\| / \|i(into P)\| from 10 kHz to 100 kHz: the element floats (transistors) | at most 1 | 0.52911 | % | tt_rc_bcs | 0.45071 | 0.52911 | met on the schematic |
| the source into N and P returned to the common mode through 100 Ohm: largest \|phase(Z) + 45\| from 10 kHz to 100 kHz, the phase row's limit (transistors) | at most 5 | 3.6028 | deg | tt_rc_bcs | 3.3912 | 3.6028 | met on the schematic |
| the same reversed drive: \|Z\| at 31.6 kHz against the forward drive's, in the same run (transistors) | at most 5 | 0.42111 | % | ff_lowv_hot | 0.019302 | 0.42111 | met on the schematic |
| the source across P and N, each terminal to the common mode through 2 MOhm, so both move: largest \|phase(Z) + 45\| from 10 kHz to 100 kHz (transistors) | at most 5 | 3.6015 | deg | tt_rc_bcs | 3.2621 | 3.6015 | met on the schematic |
| the same balanced drive: \|Z\| at 31.6 kHz against the forward drive's, in the same run (transistors) | at most 5 | 0.31197 | % | ff_hot_rc_wcs | 0.038991 | 0.31197 | met on the schematic |
| net conductance across the port stage, R - C and leakage, with F's input at N (transistors) | at least 0, at most 0.2 | 0.012864 | uS | ff_cold | 0.012864 | 0.020166 | met on the schematic (stretch) |
| gm of one port OTA (R, F or C), 20 uS within 15% (transistors) | at least 17, at most 23 | 17.932 | uS | ss_hot | 17.932 | 21.637 | met on the schematic (stretch) |
| gm of the band-pass integrator over gm of the port OTA F, 0.05 by design, within 2% (transistors) | at least 0.049, at most 0.051 | 0.050842 |  | ss_hot | 0.050204 | 0.050842 | met on the schematic (stretch) |
