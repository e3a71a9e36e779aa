# Crossings

The trim and each block's shortest bench at the crossings of the specification's ranges, on
transistors (the drawn cells extracted, capacitance only; the rest schematics with estimated
wire loads). Made by `make crossings` (tools/crossings.py) on
2026-12-25; the run exited with status 0. The crossings are in
signoff/crossings/crossings.toml. This file is generated: edit the generator, not the file.

## The trim at each crossing

f0 and Q of the bandpass and the notch depth after the project's trim (simtester trim bench);
the notch also one f code below and above the trimmed one, q code held ('-': that code is
outside the dac).

| Crossing | f0_mhz | q | notch_db | notch_fm1_db | notch_fp1_db | f_code | q_code |
|---|---|---|---|---|---|---|---|
| ss_3v0_cold | 4.016 | 1.982 | 34.58 | 36.73 | 32.87 | 23 | 22 |
| ss_3v0_hot | 3.974 | 2.001 | 32.1 | 33.6 | 30.82 | 26 | 25 |
| ss_3v6_cold | 4.041 | 2.009 | 41.41 | 47.04 | 38.02 | 22 | 22 |
| ss_3v6_hot | 4.013 | 1.981 | 35.97 | 38.41 | 34.07 | 25 | 24 |
| ff_3v0_cold | 4.036 | 2.026 | 38.78 | 36.33 | 42.18 | 6 | 7 |
| ff_3v0_hot | 4.043 | 1.983 | 40.47 | 44.61 | 37.69 | 9 | 8 |
| ff_3v6_cold | 4.048 | 2.014 | 34.79 | 33.18 | 36.74 | 5 | 6 |
| ff_3v6_hot | 4.05 | 2.019 | 44.13 | 51.98 | 40.1 | 8 | 8 |
| ss_passives_bcs | 4.039 | 1.986 | 41.69 | 38.55 | 46.63 | 7 | 7 |
| ff_passives_wcs | 4.033 | 1.993 | 32.91 | 34.64 | 31.48 | 24 | 23 |

## Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| agnd_pm | at least 45 | 70.177 | deg | ff_3v0_cold | 70.177 | 76.522 | met on the schematic |
| dvcc1_pm | at least 45 | 59.632 | deg | ff_3v6_hot | 59.632 | 63.925 | met on the schematic |
| dvcc2_pm | at least 45 | 60.645 | deg | ff_3v6_hot | 60.645 | 64.707 | met on the schematic |
| vcbuf_pm | at least 45 | 45.684 | deg | ff_3v6_cold | 45.684 | 53.617 | met on the schematic |
| bias_startup | at most 20 | 5.3639 | us | ss_3v0_cold | 4.0562 | 5.3639 | met on the schematic |
| eres_hd2 | at most -50 | -70.331 | dBc | ss_3v0_cold | -108.8 | -70.331 | met |
| notch | at least 30 | 32.101 | dB | ss_3v0_hot | 32.101 | 44.132 | met on the schematic |
| f0_trim | at least 3.92, at most 4.08 | 4.0498 | MHz | ff_3v6_hot | 3.9739 | 4.0498 | met on the schematic |
| q_trim | at least 1.8, at most 2.2 | 2.0257 |  | ff_3v0_cold | 1.9807 | 2.0257 | met on the schematic |

## Every printed figure

```
agnd ss_3v0_cold: crossing_mhz=4.9726, pm_deg=72.035
agnd ss_3v0_hot: crossing_mhz=4.1677, pm_deg=76.522
agnd ss_3v6_cold: crossing_mhz=5.1266, pm_deg=72.262
agnd ss_3v6_hot: crossing_mhz=4.9437, pm_deg=72.964
agnd ff_3v0_cold: crossing_mhz=7.2032, pm_deg=70.177
agnd ff_3v0_hot: crossing_mhz=6.2475, pm_deg=74.061
agnd ff_3v6_cold: crossing_mhz=7.4051, pm_deg=70.42
agnd ff_3v6_hot: crossing_mhz=7.1403, pm_deg=71.088
agnd ss_passives_bcs: crossing_mhz=7.0804, pm_deg=70.435
agnd ff_passives_wcs: crossing_mhz=5.0156, pm_deg=72.954
xloop ss_3v0_cold: pm1_deg=63.835, phase1_deg=-3.5091, pm2_deg=64.183, phase2_deg=-3.9116
xloop ss_3v0_hot: pm1_deg=62.357, phase1_deg=-3.5154, pm2_deg=62.691, phase2_deg=-3.965
xloop ss_3v6_cold: pm1_deg=63.925, phase1_deg=-3.4283, pm2_deg=64.707, phase2_deg=-3.8104
xloop ss_3v6_hot: pm1_deg=61.847, phase1_deg=-3.4154, pm2_deg=62.246, phase2_deg=-3.8265
xloop ff_3v0_cold: pm1_deg=60.38, phase1_deg=-2.7849, pm2_deg=63.712, phase2_deg=-3.0183
xloop ff_3v0_hot: pm1_deg=60.034, phase1_deg=-2.8439, pm2_deg=60.647, phase2_deg=-3.1456
xloop ff_3v6_cold: pm1_deg=61.827, phase1_deg=-2.737, pm2_deg=63.623, phase2_deg=-2.9524
xloop ff_3v6_hot: pm1_deg=59.632, phase1_deg=-2.7966, pm2_deg=60.645, phase2_deg=-3.0631
xloop ss_passives_bcs: pm1_deg=61.604, phase1_deg=-2.7421, pm2_deg=62.204, phase2_deg=-2.9822
xloop ff_passives_wcs: pm1_deg=62.327, phase1_deg=-3.5379, pm2_deg=63.173, phase2_deg=-3.95
vcbuf ss_3v0_cold: pm_deg=52.202, zout_ohm=24.012, zout_deg=111.61, offset_mv=0.80935, idd_ua=26.019
vcbuf ss_3v0_hot: pm_deg=53.366, zout_ohm=28.197, zout_deg=110.65, offset_mv=0.84186, idd_ua=43.014
vcbuf ss_3v6_cold: pm_deg=52.705, zout_ohm=23.933, zout_deg=110.9, offset_mv=0.92683, idd_ua=27.594
vcbuf ss_3v6_hot: pm_deg=53.617, zout_ohm=28.93, zout_deg=110.3, offset_mv=0.95925, idd_ua=44.801
vcbuf ff_3v0_cold: pm_deg=46.202, zout_ohm=14.902, zout_deg=103.12, offset_mv=0.8394, idd_ua=34.507
vcbuf ff_3v0_hot: pm_deg=48.857, zout_ohm=17.664, zout_deg=102.68, offset_mv=0.90549, idd_ua=56.936
vcbuf ff_3v6_cold: pm_deg=45.684, zout_ohm=15.173, zout_deg=102.19, offset_mv=0.96945, idd_ua=36.618
vcbuf ff_3v6_hot: pm_deg=48.547, zout_ohm=19.519, zout_deg=101.83, offset_mv=1.0401, idd_ua=59.153
vcbuf ss_passives_bcs: pm_deg=46.654, zout_ohm=14.525, zout_deg=103.48, offset_mv=0.73084, idd_ua=35.949
vcbuf ff_passives_wcs: pm_deg=52.575, zout_ohm=33.518, zout_deg=109.16, offset_mv=1.1056, idd_ua=42.867
startup ss_3v0_cold: iref_ua=7.4957, itrack_ua=7.1894, err_fast_pct=-5.0898e-09, errt_fast_pct=-6.5114e-09, err_mid_pct=-7.4072e-09, errt_mid_pct=-7.5411e-09, err_slow_pct=-6.093e-09, errt_slow_pct=-7.3016e-09, t_us=5.3639
startup ss_3v0_hot: iref_ua=12.207, itrack_ua=11.869, err_fast_pct=1.7482e-09, errt_fast_pct=1.1456e-09, err_mid_pct=1.2342e-09, errt_mid_pct=1.1481e-09, err_slow_pct=2.4833e-10, errt_slow_pct=4.4844e-10, t_us=4.9086
startup ss_3v6_cold: iref_ua=7.8837, itrack_ua=7.4242, err_fast_pct=-7.3623e-09, errt_fast_pct=-7.3721e-09, err_mid_pct=-5.3492e-09, errt_mid_pct=-6.6496e-09, err_slow_pct=-4.1872e-09, errt_slow_pct=-4.2745e-09, t_us=5.2921
startup ss_3v6_hot: iref_ua=12.616, itrack_ua=12.121, err_fast_pct=-3.0177e-05, errt_fast_pct=-1.4026e-05, err_mid_pct=-3.0177e-05, errt_mid_pct=-1.4026e-05, err_slow_pct=-3.0177e-05, errt_slow_pct=-1.4026e-05, t_us=4.3061
startup ff_3v0_cold: iref_ua=9.9141, itrack_ua=9.4702, err_fast_pct=-2.9537e-09, errt_fast_pct=-3.2064e-09, err_mid_pct=-2.8263e-09, errt_mid_pct=-2.9515e-09, err_slow_pct=-1.0381e-09, errt_slow_pct=-1.018e-09, t_us=5.1543
startup ff_3v0_hot: iref_ua=16.098, itrack_ua=15.62, err_fast_pct=-1.0754e-10, errt_fast_pct=2.6088e-10, err_mid_pct=-3.6048e-10, errt_mid_pct=-2.3567e-10, err_slow_pct=-2.6774e-10, errt_slow_pct=-1.6487e-10, t_us=4.9099
startup ff_3v6_cold: iref_ua=10.409, itrack_ua=9.7699, err_fast_pct=-3.8416e-09, errt_fast_pct=-3.9226e-09, err_mid_pct=-2.3738e-09, errt_mid_pct=-2.7002e-09, err_slow_pct=-2.0937e-09, errt_slow_pct=-2.716e-09, t_us=5.1245
startup ff_3v6_hot: iref_ua=16.617, itrack_ua=15.941, err_fast_pct=-5.254e-07, errt_fast_pct=-3.3856e-07, err_mid_pct=-5.2556e-07, errt_mid_pct=-3.3853e-07, err_slow_pct=-5.2807e-07, errt_slow_pct=-3.4055e-07, t_us=4.3651
startup ss_passives_bcs: iref_ua=10.407, itrack_ua=10.056, err_fast_pct=-2.4358e-09, errt_fast_pct=-2.844e-09, err_mid_pct=-1.9667e-09, errt_mid_pct=-2.1671e-09, err_slow_pct=-3.2056e-09, errt_slow_pct=-3.9112e-09, t_us=5.3143
startup ff_passives_wcs: iref_ua=12.017, itrack_ua=11.431, err_fast_pct=-0.0010001, errt_fast_pct=-0.0010428, err_mid_pct=-0.0010001, errt_mid_pct=-0.0010428, err_slow_pct=-0.0010001, errt_slow_pct=-0.0010428, t_us=4.0562
eres ss_3v0_cold: iq_na=1005.3, r_ohm=9946.8, hd2_dbc=-70.331
eres ss_3v0_hot: iq_na=1006.8, r_ohm=9932.4, hd2_dbc=-108.8
eres ss_3v6_cold: iq_na=1005.3, r_ohm=9946.8, hd2_dbc=-70.331
eres ss_3v6_hot: iq_na=1006.8, r_ohm=9932.4, hd2_dbc=-108.8
eres ff_3v0_cold: iq_na=1641.3, r_ohm=6092.8, hd2_dbc=-84.059
eres ff_3v0_hot: iq_na=1379.6, r_ohm=7248.6, hd2_dbc=-87.408
eres ff_3v6_cold: iq_na=1641.3, r_ohm=6092.8, hd2_dbc=-84.059
eres ff_3v6_hot: iq_na=1379.6, r_ohm=7248.6, hd2_dbc=-87.408
eres ss_passives_bcs: iq_na=1005.3, r_ohm=9946.8, hd2_dbc=-70.331
eres ff_passives_wcs: iq_na=1379.6, r_ohm=7248.6, hd2_dbc=-87.408
trim ss_3v0_cold: f0_mhz=4.0156, q=1.9818, notch_db=34.583, notch_mhz=3.9891, gap_pct=0.63923, f_code=23, q_code=22, pass=1, notch_fm1_db=36.731, notch_fp1_db=32.867
trim ss_3v0_hot: f0_mhz=3.9739, q=2.0007, notch_db=32.101, notch_mhz=3.9456, gap_pct=0.68346, f_code=26, q_code=25, pass=1, notch_fm1_db=33.599, notch_fp1_db=30.819
trim ss_3v6_cold: f0_mhz=4.0411, q=2.0091, notch_db=41.41, notch_mhz=4.0204, gap_pct=0.4956, f_code=22, q_code=22, pass=1, notch_fm1_db=47.037, notch_fp1_db=38.022
trim ss_3v6_hot: f0_mhz=4.0132, q=1.9807, notch_db=35.968, notch_mhz=3.988, gap_pct=0.60607, f_code=25, q_code=24, pass=1, notch_fm1_db=38.408, notch_fp1_db=34.071
trim ff_3v0_cold: f0_mhz=4.0363, q=2.0257, notch_db=38.781, notch_mhz=4.0212, gap_pct=0.37423, f_code=6, q_code=7, pass=1, notch_fm1_db=36.329, notch_fp1_db=42.184
trim ff_3v0_hot: f0_mhz=4.0427, q=1.9834, notch_db=40.465, notch_mhz=4.0185, gap_pct=0.60607, f_code=9, q_code=8, pass=1, notch_fm1_db=44.613, notch_fp1_db=37.688
trim ff_3v6_cold: f0_mhz=4.0477, q=2.0139, notch_db=34.786, notch_mhz=4.0357, gap_pct=0.29707, f_code=5, q_code=6, pass=1, notch_fm1_db=33.184, notch_fp1_db=36.743
trim ff_3v6_hot: f0_mhz=4.0498, q=2.0187, notch_db=44.132, notch_mhz=4.0292, gap_pct=0.51768, f_code=8, q_code=8, pass=1, notch_fm1_db=51.976, notch_fp1_db=40.101
trim ss_passives_bcs: f0_mhz=4.0386, q=1.986, notch_db=41.691, notch_mhz=4.0214, gap_pct=0.42938, f_code=7, q_code=7, pass=1, notch_fm1_db=38.552, notch_fp1_db=46.63
trim ff_passives_wcs: f0_mhz=4.0331, q=1.9934, notch_db=32.913, notch_mhz=4.0058, gap_pct=0.66134, f_code=24, q_code=23, pass=1, notch_fm1_db=34.642, notch_fp1_db=31.475
bias ss_3v0_cold: iunit_ua=7.4626, ibias_ua=7.4957, itrack_ua=7.1894, asym_hi_mv=1.9177, asym_lo_mv=0.54273, vov_lo_mv=173.82, vov_hi_mv=453.59, vhp_mv=1202.9, vlp_mv=922.44, vln_mv=-921.89, vhn_mv=-1201, vt_mv=748.34, inb_ua=7.2197, ipb_ua=7.4106, ivdd_ua=81.296
bias ss_3v0_hot: iunit_ua=12.155, ibias_ua=12.207, itrack_ua=11.869, asym_hi_mv=0.2201, asym_lo_mv=0.07651, vov_lo_mv=305.08, vov_hi_mv=778.18, vhp_mv=1323.2, vlp_mv=850.03, vln_mv=-849.95, vhn_mv=-1323, vt_mv=544.91, inb_ua=12.042, ipb_ua=12.107, ivdd_ua=130.72
bias ss_3v6_cold: iunit_ua=7.8356, ibias_ua=7.8837, itrack_ua=7.4242, asym_hi_mv=0.015565, asym_lo_mv=0.040819, vov_lo_mv=177.87, vov_hi_mv=467.23, vhp_mv=1215.6, vlp_mv=926.23, vln_mv=-926.19, vhn_mv=-1215.6, vt_mv=748.34, inb_ua=7.6009, ipb_ua=7.7826, ivdd_ua=85.749
bias ss_3v6_hot: iunit_ua=12.543, ibias_ua=12.616, itrack_ua=12.121, asym_hi_mv=-1.4128, asym_lo_mv=-0.34693, vov_lo_mv=311.12, vov_hi_mv=802.12, vhp_mv=1346.3, vlp_mv=855.86, vln_mv=-856.21, vhn_mv=-1347.7, vt_mv=544.91, inb_ua=12.45, ipb_ua=12.495, ivdd_ua=136.14
bias ff_3v0_cold: iunit_ua=9.864, ibias_ua=9.9141, itrack_ua=9.4702, asym_hi_mv=0.92228, asym_lo_mv=0.23844, vov_lo_mv=188.23, vov_hi_mv=491.95, vhp_mv=1140.4, vlp_mv=836.31, vln_mv=-836.07, vhn_mv=-1139.4, vt_mv=647.96, inb_ua=9.6168, ipb_ua=9.8064, ivdd_ua=107.39
bias ff_3v0_hot: iunit_ua=16.02, ibias_ua=16.098, itrack_ua=15.62, asym_hi_mv=-0.37739, asym_lo_mv=-0.15942, vov_lo_mv=332.04, vov_hi_mv=847.26, vhp_mv=1299.4, vlp_mv=784.28, vln_mv=-784.44, vhn_mv=-1299.8, vt_mv=452.32, inb_ua=15.944, ipb_ua=15.973, ivdd_ua=172.67
bias ff_3v6_cold: iunit_ua=10.339, ibias_ua=10.409, itrack_ua=9.77, asym_hi_mv=-0.92182, asym_lo_mv=-0.24505, vov_lo_mv=192.44, vov_hi_mv=506.21, vhp_mv=1153.7, vlp_mv=840.27, vln_mv=-840.51, vhn_mv=-1154.6, vt_mv=647.96, inb_ua=10.105, ipb_ua=10.281, ivdd_ua=113.01
bias ff_3v6_hot: iunit_ua=16.513, ibias_ua=16.617, itrack_ua=15.941, asym_hi_mv=-2.3828, asym_lo_mv=-0.64563, vov_lo_mv=337.88, vov_hi_mv=869.68, vhp_mv=1320.8, vlp_mv=789.88, vln_mv=-790.53, vhn_mv=-1323.2, vt_mv=452.32, inb_ua=16.463, ipb_ua=16.467, ivdd_ua=179.17
bias ss_passives_bcs: iunit_ua=10.366, ibias_ua=10.407, itrack_ua=10.056, asym_hi_mv=2.9924, asym_lo_mv=0.76961, vov_lo_mv=208.9, vov_hi_mv=532.35, vhp_mv=1282.2, vlp_mv=957.63, vln_mv=-956.86, vhn_mv=-1279.2, vt_mv=748.34, inb_ua=10.085, ipb_ua=10.3, ivdd_ua=112.61
bias ff_passives_wcs: iunit_ua=11.933, ibias_ua=12.016, itrack_ua=11.431, asym_hi_mv=-2.6277, asym_lo_mv=-0.68703, vov_lo_mv=281.14, vov_hi_mv=741.66, vhp_mv=1192.7, vlp_mv=733.12, vln_mv=-733.81, vhn_mv=-1195.3, vt_mv=452.32, inb_ua=11.872, ipb_ua=11.895, ivdd_ua=129.75
isplit ss_3v0_cold: icopy_ua=26.176, vin_mv=945.91, swing_mv_pp=13.327, zin_ohm=650.8, hd2_o2_dbc=-45.858, thd_o2_dbc=-45.446, ph_o2_deg=-3.8071, ph_o4_deg=-3.8189, gain_o2=1.0062, gerr_o4_o2_pct=0.070428, pm_deg=68.247, fu_mhz=11.183, pm_0p5_deg=77.656, fu_0p5_mhz=63.941, zin_10p_ohm=738.85, gain_o2_10p=1.1424, ph_o2_10p_deg=-9.8969, step_os_pct=22.179
isplit ss_3v0_hot: icopy_ua=43.904, vin_mv=976.38, swing_mv_pp=12.973, zin_ohm=643.43, hd2_o2_dbc=-51.17, thd_o2_dbc=-50.962, ph_o2_deg=-4.0041, ph_o4_deg=-4.0192, gain_o2=1.0059, gerr_o4_o2_pct=0.083715, pm_deg=69.369, fu_mhz=11.243, pm_0p5_deg=80.489, fu_0p5_mhz=61.948, zin_10p_ohm=728.04, gain_o2_10p=1.1382, ph_o2_10p_deg=-10.131, step_os_pct=23.174
isplit ss_3v6_cold: icopy_ua=27.518, vin_mv=952.93, swing_mv_pp=12.377, zin_ohm=605.88, hd2_o2_dbc=-46.427, thd_o2_dbc=-46.095, ph_o2_deg=-3.6682, ph_o4_deg=-3.6784, gain_o2=1.006, gerr_o4_o2_pct=0.07626, pm_deg=68.049, fu_mhz=11.901, pm_0p5_deg=75.649, fu_0p5_mhz=67.579, zin_10p_ohm=682.27, gain_o2_10p=1.1328, ph_o2_10p_deg=-9.2401, step_os_pct=22.348
isplit ss_3v6_hot: icopy_ua=45.376, vin_mv=984.11, swing_mv_pp=12.252, zin_ohm=607.95, hd2_o2_dbc=-51.289, thd_o2_dbc=-51.125, ph_o2_deg=-3.8927, ph_o4_deg=-3.9073, gain_o2=1.0059, gerr_o4_o2_pct=0.08242, pm_deg=69.218, fu_mhz=11.815, pm_0p5_deg=78.795, fu_0p5_mhz=64.885, zin_10p_ohm=683.59, gain_o2_10p=1.131, ph_o2_10p_deg=-9.6031, step_os_pct=23.259
isplit ff_3v0_cold: icopy_ua=34.516, vin_mv=880.37, swing_mv_pp=8.5841, zin_ohm=423.54, hd2_o2_dbc=-49.916, thd_o2_dbc=-49.692, ph_o2_deg=-3.1968, ph_o4_deg=-3.2006, gain_o2=1.0046, gerr_o4_o2_pct=0.058052, pm_deg=61.729, fu_mhz=14.098, pm_0p5_deg=75.405, fu_0p5_mhz=78.629, zin_10p_ohm=464.75, gain_o2_10p=1.1024, ph_o2_10p_deg=-6.116, step_os_pct=26.553
isplit ff_3v0_hot: icopy_ua=57.832, vin_mv=930.55, swing_mv_pp=8.5516, zin_ohm=425.7, hd2_o2_dbc=-54.699, thd_o2_dbc=-54.578, ph_o2_deg=-3.3995, ph_o4_deg=-3.4145, gain_o2=1.0045, gerr_o4_o2_pct=0.089175, pm_deg=63.062, fu_mhz=14.004, pm_0p5_deg=78.869, fu_0p5_mhz=74.735, zin_10p_ohm=466.89, gain_o2_10p=1.1017, ph_o2_10p_deg=-6.4286, step_os_pct=27.058
isplit ff_3v6_cold: icopy_ua=36.235, vin_mv=887.51, swing_mv_pp=7.9827, zin_ohm=394.37, hd2_o2_dbc=-50.481, thd_o2_dbc=-50.298, ph_o2_deg=-3.0877, ph_o4_deg=-3.0907, gain_o2=1.0045, gerr_o4_o2_pct=0.062797, pm_deg=61.777, fu_mhz=14.914, pm_0p5_deg=73.456, fu_0p5_mhz=83.067, zin_10p_ohm=430.01, gain_o2_10p=1.0953, ph_o2_10p_deg=-5.7612, step_os_pct=26.636
isplit ff_3v6_hot: icopy_ua=59.704, vin_mv=938.45, swing_mv_pp=8.0829, zin_ohm=402.41, hd2_o2_dbc=-54.772, thd_o2_dbc=-54.674, ph_o2_deg=-3.312, ph_o4_deg=-3.3279, gain_o2=1.0047, gerr_o4_o2_pct=0.079894, pm_deg=63.117, fu_mhz=14.645, pm_0p5_deg=77.252, fu_0p5_mhz=78.174, zin_10p_ohm=439.17, gain_o2_10p=1.0964, ph_o2_10p_deg=-6.1357, step_os_pct=27.077
isplit ss_passives_bcs: icopy_ua=36.253, vin_mv=993, swing_mv_pp=8.8575, zin_ohm=437.72, hd2_o2_dbc=-50.993, thd_o2_dbc=-50.748, ph_o2_deg=-3.1292, ph_o4_deg=-3.1336, gain_o2=1.0047, gerr_o4_o2_pct=0.056535, pm_deg=62.7, fu_mhz=13.708, pm_0p5_deg=77.362, fu_0p5_mhz=77.273, zin_10p_ohm=481.62, gain_o2_10p=1.1054, ph_o2_10p_deg=-6.2037, step_os_pct=26.168
isplit ff_passives_wcs: icopy_ua=43.18, vin_mv=864.99, swing_mv_pp=11.896, zin_ohm=589.72, hd2_o2_dbc=-50.121, thd_o2_dbc=-49.963, ph_o2_deg=-3.978, ph_o4_deg=-3.9961, gain_o2=1.0059, gerr_o4_o2_pct=0.083372, pm_deg=68.137, fu_mhz=12.163, pm_0p5_deg=77.156, fu_0p5_mhz=65.789, zin_10p_ohm=661.33, gain_o2_10p=1.128, ph_o2_10p_deg=-9.4418, step_os_pct=23.608
modvcc ss_3v0_cold: ivdd=-0.00019387, iun=7.2431e-06, fu=9.1894e+07..1.4761e+08, phu=-122.03..-99.084, pm_deg=57.971, phase_deg=-4.3377, alpha=1.0002, beta=0.99535, rx_ohm=11.457, ivdd_ua=193.87, iu_ua=7.2431, gerr2_4m_pct=-0.0016102, gerr3_4m_pct=-0.00072352, notch_copy_db=52.763, zoff_ua=0.012973, xoff_mv=0.69568
modvcc ss_3v0_hot: ivdd=-0.00031594, iun=1.2059e-05, fu=9.8823e+07..1.2933e+08, phu=-114.6..-101.77, pm_deg=65.4, phase_deg=-4.0178, alpha=0.99994, beta=0.99255, rx_ohm=18.855, ivdd_ua=315.94, iu_ua=12.059, gerr2_4m_pct=-0.0022074, gerr3_4m_pct=-0.00085569, notch_copy_db=52.429, zoff_ua=0.018002, xoff_mv=0.57358
modvcc ss_3v6_cold: ivdd=-0.00020393, iun=7.6967e-06, fu=9.7658e+07..1.5488e+08, phu=-122.69..-99.45, pm_deg=57.306, phase_deg=-4.1562, alpha=1.0004, beta=0.99571, rx_ohm=10.624, ivdd_ua=203.93, iu_ua=7.6967, gerr2_4m_pct=-0.0016573, gerr3_4m_pct=-0.00073577, notch_copy_db=52.881, zoff_ua=0.025099, xoff_mv=0.23691
modvcc ss_3v6_hot: ivdd=-0.00032653, iun=1.2505e-05, fu=1.0646e+08..1.3821e+08, phu=-116.4..-103.01, pm_deg=63.599, phase_deg=-3.8263, alpha=1.0001, beta=0.99493, rx_ohm=12.765, ivdd_ua=326.53, iu_ua=12.505, gerr2_4m_pct=-0.0022412, gerr3_4m_pct=-0.00087296, notch_copy_db=52.502, zoff_ua=0.025683, xoff_mv=0.68262
modvcc ff_3v0_cold: ivdd=-0.00025715, iun=9.6441e-06, fu=1.1376e+08..1.7142e+08, phu=-117.85..-100.07, pm_deg=62.151, phase_deg=-3.5345, alpha=1.0003, beta=0.99507, rx_ohm=9.2603, ivdd_ua=257.15, iu_ua=9.6441, gerr2_4m_pct=-0.00096463, gerr3_4m_pct=-0.00045617, notch_copy_db=54.611, zoff_ua=0.019579, xoff_mv=0.019547
modvcc ff_3v0_hot: ivdd=-0.00041756, iun=1.5968e-05, fu=1.278e+08..1.6096e+08, phu=-116.02..-104.36, pm_deg=63.983, phase_deg=-3.2623, alpha=0.99942, beta=0.99276, rx_ohm=14.498, ivdd_ua=417.56, iu_ua=15.968, gerr2_4m_pct=-0.001405, gerr3_4m_pct=-0.00096024, notch_copy_db=54.044, zoff_ua=0.048859, xoff_mv=0.35422
modvcc ff_3v6_cold: ivdd=-0.00027008, iun=1.0218e-05, fu=1.2028e+08..1.7953e+08, phu=-118.57..-100.47, pm_deg=61.429, phase_deg=-3.3976, alpha=1.0004, beta=0.99532, rx_ohm=8.8868, ivdd_ua=270.08, iu_ua=10.218, gerr2_4m_pct=-0.00099737, gerr3_4m_pct=-0.00047082, notch_copy_db=54.724, zoff_ua=0.037674, xoff_mv=0.97765
modvcc ff_3v6_hot: ivdd=-0.00043105, iun=1.6525e-05, fu=1.3676e+08..1.7117e+08, phu=-117.8..-105.64, pm_deg=62.201, phase_deg=-3.1549, alpha=0.99941, beta=0.99464, rx_ohm=10.806, ivdd_ua=431.05, iu_ua=16.525, gerr2_4m_pct=-0.0014608, gerr3_4m_pct=-0.0010545, notch_copy_db=54.066, zoff_ua=0.062937, xoff_mv=1.6606
modvcc ss_passives_bcs: ivdd=-0.00026949, iun=1.0111e-05, fu=1.2896e+08..1.8893e+08, phu=-127.36..-104.31, pm_deg=52.642, phase_deg=-3.0492, alpha=1.0001, beta=0.99505, rx_ohm=10.434, ivdd_ua=269.49, iu_ua=10.111, gerr2_4m_pct=-0.00065401, gerr3_4m_pct=-0.0005416, notch_copy_db=54.492, zoff_ua=0.015418, xoff_mv=0.91415
modvcc ff_passives_wcs: ivdd=-0.00031153, iun=1.1934e-05, fu=9.7271e+07..1.2853e+08, phu=-110.85..-99.546, pm_deg=69.15, phase_deg=-4.3617, alpha=0.99992, beta=0.99466, rx_ohm=12.525, ivdd_ua=311.53, iu_ua=11.934, gerr2_4m_pct=-0.0025476, gerr3_4m_pct=-0.0010184, notch_copy_db=52.471, zoff_ua=0.039102, xoff_mv=1.8362
row agnd_pm, met on the schematic: 70.1768 deg (at least 45) at ff_3v0_cold; 10 values from 70.177 to 76.522
row dvcc1_pm, met on the schematic: 59.6321 deg (at least 45) at ff_3v6_hot; 10 values from 59.632 to 63.925
row dvcc2_pm, met on the schematic: 60.6451 deg (at least 45) at ff_3v6_hot; 10 values from 60.645 to 64.707
row vcbuf_pm, met on the schematic: 45.6842 deg (at least 45) at ff_3v6_cold; 10 values from 45.684 to 53.617
row bias_startup, met on the schematic: 5.36387 us (at most 20) at ss_3v0_cold; 10 values from 4.0562 to 5.3639
row eres_hd2, met: -70.3312 dBc (at most -50) at ss_3v0_cold; 10 values from -108.8 to -70.331
row notch, met on the schematic: 32.101 dB (at least 30) at ss_3v0_hot; 10 values from 32.101 to 44.132
row f0_trim, met on the schematic: 4.04984 MHz (at least 3.92, at most 4.08) at ff_3v6_hot; 10 values from 3.9739 to 4.0498
row q_trim, met on the schematic: 2.02574 (at least 1.8, at most 2.2) at ff_3v0_cold; 10 values from 1.9807 to 2.0257
Not a sign-off. Schematic of bias, vcbufp, vcbufn, agnd_buf, dac and 2 more; runs in build/crossings/spec
```
