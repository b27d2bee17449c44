# Crossings

Made by `make crossings` on 2026-12-24, commit 723d51b: `signoff sim benches/crossings.toml zac blocks stab thd --corner ss_hot,ff_lowv_hot,ff_cold,ss_cold_rc_bcs,ff_hot_rc_wcs,tt_rc_bcs,tt_rc_wcs --samples 0`, schematic unless the table says otherwise. signoff sim exited 1 (1: a row missed somewhere). Generated file: rerun the command to renew it.

## Figures

```
zac ss_hot: vh_mv=0.30778, vbp_mv=1.1986, vlp_mv=-1.3497, vp_mv=0.62396, phase_err_deg=4.0552, zmag_kohm=49.293, phase_10k_deg=-47.829, phase_31k6_deg=-44.231, phase_100k_deg=-48.805, float_err_pct=0.396
zac ff_lowv_hot: vh_mv=0.3859, vbp_mv=-13.8, vlp_mv=17.318, vp_mv=-9.7798, phase_err_deg=3.8783, zmag_kohm=50.404, phase_10k_deg=-48.447, phase_31k6_deg=-43.814, phase_100k_deg=-49.054, float_err_pct=0.45481
zac ff_cold: vh_mv=-0.05015, vbp_mv=-1.7715, vlp_mv=1.9926, vp_mv=-1.3747, phase_err_deg=3.5129, zmag_kohm=47.45, phase_10k_deg=-48.406, phase_31k6_deg=-43.89, phase_100k_deg=-48.631, float_err_pct=0.41453
zac ss_cold_rc_bcs: vh_mv=0.30985, vbp_mv=2.5029, vlp_mv=-2.8476, vp_mv=1.6483, phase_err_deg=3.8496, zmag_kohm=49.764, phase_10k_deg=-48.501, phase_31k6_deg=-43.883, phase_100k_deg=-49.06, float_err_pct=0.43126
zac ff_hot_rc_wcs: vh_mv=0.31484, vbp_mv=-15.987, vlp_mv=19.846, vp_mv=-11.386, phase_err_deg=3.8897, zmag_kohm=47.104, phase_10k_deg=-47.97, phase_31k6_deg=-43.916, phase_100k_deg=-48.818, float_err_pct=0.37623
zac tt_rc_bcs: vh_mv=0.12583, vbp_mv=-0.10571, vlp_mv=0.090899, vp_mv=-0.24135, phase_err_deg=3.8854, zmag_kohm=50.569, phase_10k_deg=-48.536, phase_31k6_deg=-43.798, phase_100k_deg=-49.066, float_err_pct=0.43941
zac tt_rc_wcs: vh_mv=0.13297, vbp_mv=-0.027241, vlp_mv=0.0027358, vp_mv=-0.18641, phase_err_deg=4.1075, zmag_kohm=45.683, phase_10k_deg=-48.282, phase_31k6_deg=-43.877, phase_100k_deg=-49.121, float_err_pct=0.38158
zac ss_hot alpha=0.3: vh_mv=0.32622, vbp_mv=0.68562, vlp_mv=-1.2669, vp_mv=0.30545, phase_err_deg=2.4807, zmag_kohm=51.434, phase_10k_deg=-29.333, phase_31k6_deg=-26.273, phase_100k_deg=-28.946, float_err_pct=0.51648
zac ss_hot alpha=0.7: vh_mv=0.27472, vbp_mv=1.8792, vlp_mv=-1.0672, vp_mv=1.1945, phase_err_deg=2.1908, zmag_kohm=46.212, phase_10k_deg=-65.191, phase_31k6_deg=-61.246, phase_100k_deg=-61.868, float_err_pct=0.41891
zac ff_lowv_hot alpha=0.3: vh_mv=0.12336, vbp_mv=-5.9687, vlp_mv=9.9367, vp_mv=-4.9186, phase_err_deg=2.8789, zmag_kohm=50.442, phase_10k_deg=-29.879, phase_31k6_deg=-26.015, phase_100k_deg=-29.31, float_err_pct=0.54701
zac ff_lowv_hot alpha=0.7: vh_mv=0.91944, vbp_mv=-25.506, vlp_mv=19.186, vp_mv=-19.659, phase_err_deg=4.0087, zmag_kohm=50.484, phase_10k_deg=-65.105, phase_31k6_deg=-61.89, phase_100k_deg=-67.245, float_err_pct=0.61452
zac ff_cold alpha=0.3: vh_mv=-0.075548, vbp_mv=-0.90762, vlp_mv=1.1856, vp_mv=-0.84398, phase_err_deg=2.9075, zmag_kohm=46.242, phase_10k_deg=-29.772, phase_31k6_deg=-26.134, phase_100k_deg=-29.154, float_err_pct=0.50689
zac ff_cold alpha=0.7: vh_mv=-0.0021792, vbp_mv=-2.9155, vlp_mv=2.104, vp_mv=-2.3782, phase_err_deg=3.6377, zmag_kohm=49.047, phase_10k_deg=-65.505, phase_31k6_deg=-61.968, phase_100k_deg=-66.946, float_err_pct=0.42612
zac ss_cold_rc_bcs alpha=0.3: vh_mv=0.3467, vbp_mv=1.343, vlp_mv=-2.1611, vp_mv=0.93134, phase_err_deg=2.8777, zmag_kohm=49.106, phase_10k_deg=-29.85, phase_31k6_deg=-26.082, phase_100k_deg=-29.418, float_err_pct=0.53153
zac ss_cold_rc_bcs alpha=0.7: vh_mv=0.23904, vbp_mv=4.1155, vlp_mv=-2.5887, vp_mv=3.0266, phase_err_deg=2.9589, zmag_kohm=49.973, phase_10k_deg=-65.959, phase_31k6_deg=-61.803, phase_100k_deg=-64.694, float_err_pct=0.39123
zac ff_hot_rc_wcs alpha=0.3: vh_mv=0.016146, vbp_mv=-7.1767, vlp_mv=11.809, vp_mv=-5.9108, phase_err_deg=2.5123, zmag_kohm=48.865, phase_10k_deg=-29.512, phase_31k6_deg=-26.091, phase_100k_deg=-28.954, float_err_pct=0.48699
zac ff_hot_rc_wcs alpha=0.7: vh_mv=0.89668, vbp_mv=-28.415, vlp_mv=21.236, vp_mv=-22.059, phase_err_deg=4.3851, zmag_kohm=45.542, phase_10k_deg=-64.556, phase_31k6_deg=-61.97, phase_100k_deg=-67.458, float_err_pct=0.49136
zac tt_rc_bcs alpha=0.3: vh_mv=0.12351, vbp_mv=-0.033317, vlp_mv=-0.1544, vp_mv=-0.19819, phase_err_deg=2.9064, zmag_kohm=50.199, phase_10k_deg=-29.906, phase_31k6_deg=-26.024, phase_100k_deg=-29.361, float_err_pct=0.54643
zac tt_rc_bcs alpha=0.7: vh_mv=0.12905, vbp_mv=-0.14495, vlp_mv=0.24204, vp_mv=-0.30067, phase_err_deg=4.2111, zmag_kohm=51.104, phase_10k_deg=-65.746, phase_31k6_deg=-62.003, phase_100k_deg=-67.453, float_err_pct=0.44521
zac tt_rc_wcs alpha=0.3: vh_mv=0.1319, vbp_mv=0.0081999, vlp_mv=-0.21627, vp_mv=-0.16602, phase_err_deg=2.7118, zmag_kohm=46.486, phase_10k_deg=-29.712, phase_31k6_deg=-26.062, phase_100k_deg=-29.365, float_err_pct=0.48858
zac tt_rc_wcs alpha=0.7: vh_mv=0.13381, vbp_mv=-0.015188, vlp_mv=0.16071, vp_mv=-0.20167, phase_err_deg=4.393, zmag_kohm=44.805, phase_10k_deg=-65.524, phase_31k6_deg=-62.09, phase_100k_deg=-67.507, float_err_pct=0.39353
thd ss_hot: thd_dbc=-43.911
thd ff_lowv_hot: thd_dbc=-47.678
thd ff_cold: thd_dbc=-42.917
thd ss_cold_rc_bcs: thd_dbc=-40.749
thd ff_hot_rc_wcs: thd_dbc=-47.23
thd tt_rc_bcs: thd_dbc=-43.573
thd tt_rc_wcs: thd_dbc=-45.088
stab ss_hot: pm_diffint_a03=79.361, pm_diffint_a05=76.661, pm_diffint_a07=74.178, pm_diffres_a03=70.23, pm_diffres_a05=70.979, pm_diffres_a07=72.633, pm_port_a03=78.426, pm_port_a05=60.527, pm_port_a07=44.368, pm_port_deg=44.368, pm_diff_deg=70.23
stab ff_lowv_hot: pm_diffint_a03=77.636, pm_diffint_a05=74.151, pm_diffint_a07=66.973, pm_diffres_a03=68.779, pm_diffres_a05=69.043, pm_diffres_a07=70.518, pm_port_a03=78.815, pm_port_a05=59.101, pm_port_a07=29.149, pm_port_deg=29.149, pm_diff_deg=66.973
stab ff_cold: the post of bench stab exited with 1: error: stab: the open loop is not stable: its phase leads the minimum-phase value by 81 degrees at 31.6 Hz; see build/crossings/spec/stab/ff_cold/post.log
stab ss_cold_rc_bcs: pm_diffint_a03=78.052, pm_diffint_a05=74.973, pm_diffint_a07=71.126, pm_diffres_a03=70.235, pm_diffres_a05=70.413, pm_diffres_a07=71.592, pm_port_a03=79.575, pm_port_a05=60.394, pm_port_a07=39.695, pm_port_deg=39.695, pm_diff_deg=70.235
stab ff_hot_rc_wcs: pm_diffint_a03=79.351, pm_diffint_a05=76.621, pm_diffint_a07=70.448, pm_diffres_a03=69.181, pm_diffres_a05=69.189, pm_diffres_a07=69.952, pm_port_a03=78.502, pm_port_a05=60.335, pm_port_a07=29.493, pm_port_deg=29.493, pm_diff_deg=69.181
stab tt_rc_bcs: pm_diffint_a03=78.162, pm_diffint_a05=75.034, pm_diffint_a07=68.303, pm_diffres_a03=70.273, pm_diffres_a05=70.406, pm_diffres_a07=71.452, pm_port_a03=79.924, pm_port_a05=60.933, pm_port_a07=30.896, pm_port_deg=30.896, pm_diff_deg=68.303
stab tt_rc_wcs: pm_diffint_a03=79.478, pm_diffint_a05=76.907, pm_diffint_a07=71.22, pm_diffres_a03=70.107, pm_diffres_a05=70.205, pm_diffres_a07=71.261, pm_port_a03=78.524, pm_port_a05=60.671, pm_port_a07=31.206, pm_port_deg=31.206, pm_diff_deg=70.107
blocks ss_hot: port_g_us=0.03906, gm_port_us=17.932, gm_int_us=0.91169, gm_ratio=0.050842
blocks ff_lowv_hot: port_g_us=0.038673, gm_port_us=19.243, gm_int_us=0.96699, gm_ratio=0.050251
blocks ff_cold: port_g_us=0.03145, gm_port_us=21.638, gm_int_us=1.0944, gm_ratio=0.050578
blocks ss_cold_rc_bcs: port_g_us=0.034091, gm_port_us=20.121, gm_int_us=1.0195, gm_ratio=0.050669
blocks ff_hot_rc_wcs: port_g_us=0.035008, gm_port_us=18.982, gm_int_us=0.95296, gm_ratio=0.050205
blocks tt_rc_bcs: port_g_us=0.033564, gm_port_us=19.502, gm_int_us=0.98632, gm_ratio=0.050575
blocks tt_rc_wcs: port_g_us=0.035074, gm_port_us=20.463, gm_int_us=1.0353, gm_ratio=0.050595
```

## Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest \|phase(Z) + 45\| from 10 kHz to 100 kHz (transistors) | at most 5 | 4.1075 | deg | tt_rc_wcs | 3.5129 | 4.1075 | met on the schematic |
| \|Z\| at 31.6 kHz, 50 kOhm within 30%, untrimmed (transistors) | at least 35, at most 65 | 45.683 | kOhm | tt_rc_wcs | 45.683 | 50.569 | met on the schematic |
| alpha 0.3 and 0.7 set by bias ratios alone: largest \|phase(Z) + 90 alpha\| from 10 kHz to 100 kHz (transistors) | at most 6 | 4.393 | deg | tt_rc_wcs alpha=0.7 | 2.1908 | 4.393 | met on the schematic (stretch) |
| THD of the port voltage at 1 uA peak and 31.6 kHz (transistors) | at most -34 | -40.749 | dBc | ss_cold_rc_bcs | -47.678 | -40.749 | met on the schematic |
| least phase margin over every loop of the differentiator (transistors) | at least 45 |  | deg |  |  |  | not measured |
| phase margin of the port's current-input loop, with the bench source (transistors) | at least 45 |  | deg |  |  |  | not measured |
| largest \|i(out of N) - i(into P)\| / \|i(into P)\| from 10 kHz to 100 kHz: the element floats (transistors) | at most 1 | 0.45481 | % | ff_lowv_hot | 0.37623 | 0.45481 | met on the schematic |
| net conductance across the port stage, R - C and leakage, with F's input at N (transistors) | at least 0, at most 0.2 | 0.03145 | uS | ff_cold | 0.03145 | 0.03906 | met on the schematic (stretch) |
| gm of one port OTA (R, F or C), 20 uS within 15% (transistors) | at least 17, at most 23 | 17.932 | uS | ss_hot | 17.932 | 21.638 | met on the schematic (stretch) |
| gm of the band-pass integrator over gm of the port OTA F, 0.05 by design, within 2% (transistors) | at least 0.049, at most 0.051 | 0.050842 |  | ss_hot | 0.050205 | 0.050842 | met on the schematic (stretch) |
