# Crossings

Each block's shortest bench at the crossings of the specification's ranges, on transistors
(schematics with estimated wire loads). Made by `make crossings` (tools/crossings.py) on
2026-12-24; the run exited with status 0. The corners are in
signoff/crossings/crossings.toml. This file is generated: edit the generator, not the file.

## Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| agnd_pm | at least 45 | 70.742 | deg | ff_passives_wcs | 70.742 | 72.894 | met on the schematic |
| dvcc1_pm | at least 45 | 64.349 | deg | ff_hot_3v0 | 64.349 | 68.663 | met on the schematic |
| dvcc2_pm | at least 45 | 64.782 | deg | ff_hot_3v0 | 64.782 | 68.752 | met on the schematic |
| vcbuf_pm | at least 45 | 47.319 | deg | ss_passives_bcs | 47.319 | 54.164 | met on the schematic |
| bias_startup | at most 20 | 7.4406 | us | ss_passives_bcs | 4.9316 | 7.4406 | met on the schematic |
| eres_hd2 | at most -50 | -70.444 | dBc | ss_cold_3v0 | -87.262 | -70.444 | met on the schematic |

## Every printed figure

```
agnd ss_cold_3v0: crossing_mhz=6.8255, pm_deg=72.894
agnd ff_hot_3v0: crossing_mhz=4.8684, pm_deg=72.401
agnd ss_passives_bcs: crossing_mhz=7.9908, pm_deg=71.817
agnd ff_passives_wcs: crossing_mhz=4.0343, pm_deg=70.742
xloop ss_cold_3v0: pm1_deg=68.663, phase1_deg=4.0089, pm2_deg=68.752, phase2_deg=3.9392
xloop ff_hot_3v0: pm1_deg=64.349, phase1_deg=-2.5241, pm2_deg=64.782, phase2_deg=-2.6122
xloop ss_passives_bcs: pm1_deg=67.147, phase1_deg=3.2005, pm2_deg=67.303, phase2_deg=3.162
xloop ff_passives_wcs: pm1_deg=67.829, phase1_deg=3.6122, pm2_deg=68.295, phase2_deg=3.3779
vcbuf ss_cold_3v0: pm_deg=49.974, zout_ohm=13.887, zout_deg=104.13, offset_mv=0.7089, idd_ua=38.936
vcbuf ff_hot_3v0: pm_deg=48.868, zout_ohm=29.021, zout_deg=108, offset_mv=1.004, idd_ua=38.794
vcbuf ss_passives_bcs: pm_deg=47.319, zout_ohm=11.483, zout_deg=100.63, offset_mv=0.67132, idd_ua=44.294
vcbuf ff_passives_wcs: pm_deg=54.164, zout_ohm=54.766, zout_deg=115.86, offset_mv=1.2454, idd_ua=29.874
startup ss_cold_3v0: iref_ua=11.278, itrack_ua=8.4213, err_fast_pct=3.0442e-11, errt_fast_pct=-5.1539e-09, err_mid_pct=-5.9719e-11, errt_mid_pct=-5.0963e-09, err_slow_pct=-5.7141e-10, errt_slow_pct=-4.7117e-09, t_us=7.232
startup ff_hot_3v0: iref_ua=10.943, itrack_ua=15.62, err_fast_pct=-2.8822e-08, errt_fast_pct=5.8822e-10, err_mid_pct=-2.8786e-08, errt_mid_pct=1.8501e-10, err_slow_pct=-2.7992e-08, errt_slow_pct=-3.3892e-10, t_us=6.4453
startup ss_passives_bcs: iref_ua=12.835, itrack_ua=10.056, err_fast_pct=3.1355e-10, errt_fast_pct=-3.1623e-09, err_mid_pct=3.6322e-10, errt_mid_pct=-2.406e-09, err_slow_pct=-2.1738e-10, errt_slow_pct=-3.7812e-09, t_us=7.4406
startup ff_passives_wcs: iref_ua=8.3515, itrack_ua=11.431, err_fast_pct=-1.0619e-09, errt_fast_pct=9.8694e-10, err_mid_pct=-1.2937e-09, errt_mid_pct=7.6139e-11, err_slow_pct=-8.4599e-12, errt_slow_pct=-9.5497e-10, t_us=4.9316
eres ss_cold_3v0: iq_na=983.56, r_ohm=10167, hd2_dbc=-70.444
eres ff_hot_3v0: iq_na=1357.1, r_ohm=7368.8, hd2_dbc=-87.262
eres ss_passives_bcs: iq_na=983.56, r_ohm=10167, hd2_dbc=-70.444
eres ff_passives_wcs: iq_na=1357.1, r_ohm=7368.8, hd2_dbc=-87.262
bias ss_cold_3v0: ibias_ua=11.278, itrack_ua=8.4213, asym_hi_mv=2.215, asym_lo_mv=0.59561, vov_lo_mv=189.76, vov_hi_mv=489.22, vhp_mv=1238.7, vlp_mv=938.4, vln_mv=-937.81, vhn_mv=-1236.5, vt_mv=748.34, inb_ua=10.945, ipb_ua=11.165, ivdd_ua=114.3
bias ff_hot_3v0: ibias_ua=10.943, itrack_ua=15.62, asym_hi_mv=-0.066694, asym_lo_mv=-0.057983, vov_lo_mv=331.99, vov_hi_mv=847.1, vhp_mv=1299.4, vlp_mv=784.28, vln_mv=-784.34, vhn_mv=-1299.5, vt_mv=452.32, inb_ua=10.802, ipb_ua=10.845, ivdd_ua=168.67
bias ss_passives_bcs: ibias_ua=12.835, itrack_ua=10.056, asym_hi_mv=2.8747, asym_lo_mv=0.73401, vov_lo_mv=208.92, vov_hi_mv=532.41, vhp_mv=1282.2, vlp_mv=957.63, vln_mv=-956.89, vhn_mv=-1279.3, vt_mv=748.34, inb_ua=12.483, ipb_ua=12.711, ivdd_ua=133.37
bias ff_passives_wcs: ibias_ua=8.3515, itrack_ua=11.431, asym_hi_mv=-2.338, asym_lo_mv=-0.5995, vov_lo_mv=281.1, vov_hi_mv=741.51, vhp_mv=1192.7, vlp_mv=733.12, vln_mv=-733.72, vhn_mv=-1195, vt_mv=452.32, inb_ua=8.22, ipb_ua=8.257, ivdd_ua=127.85
isplit ss_cold_3v0: icopy_ua=39.278, vin_mv=1005.5, swing_mv_pp=4.839, zin_ohm=239.62, hd2_o2_dbc=-53.383, thd_o2_dbc=-53.135, ph_o2_deg=-2.8892, ph_o4_deg=-2.8873, gain_o2=1.0029, gerr_o4_o2_pct=0.04799
isplit ff_hot_3v0: icopy_ua=39.33, vin_mv=845.44, swing_mv_pp=7.6865, zin_ohm=380.48, hd2_o2_dbc=-50.386, thd_o2_dbc=-50.133, ph_o2_deg=-3.9098, ph_o4_deg=-3.9105, gain_o2=1.0046, gerr_o4_o2_pct=0.07669
isplit ss_passives_bcs: icopy_ua=44.688, vin_mv=1026.5, swing_mv_pp=3.98, zin_ohm=197.59, hd2_o2_dbc=-55.406, thd_o2_dbc=-55.203, ph_o2_deg=-2.7044, ph_o4_deg=-2.7022, gain_o2=1.0023, gerr_o4_o2_pct=0.044167
isplit ff_passives_wcs: icopy_ua=30.05, vin_mv=793.66, swing_mv_pp=11.371, zin_ohm=557.52, hd2_o2_dbc=-45.922, thd_o2_dbc=-45.557, ph_o2_deg=-4.4777, ph_o4_deg=-4.4795, gain_o2=1.0069, gerr_o4_o2_pct=0.092978
modvcc ss_cold_3v0: ivdd=-0.00029034, iun=1.0971e-05, fu=1.111e+08..1.5622e+08, phu=-115.56..-102.38, pm_deg=64.435, phase_deg=9.6997, alpha=1, beta=0.99491, rx_ohm=10.461, ivdd_ua=290.34, iu_ua=10.971, hr_mv=60.622, gerr2_dc_pct=1.1102e-12, gerr3_dc_pct=1.9096e-12, gerr2_4m_pct=1.7764e-12, gerr3_4m_pct=1.0658e-12, notch_copy_db=278.5, zoff_ua=0.014074, xoff_mv=0.97368
modvcc ff_hot_3v0: ivdd=-0.00028247, iun=1.0819e-05, fu=7.7669e+07..9.6427e+07, phu=-113.14..-105.57, pm_deg=66.86, phase_deg=-2.1686, alpha=1.0006, beta=0.99417, rx_ohm=13.961, ivdd_ua=282.47, iu_ua=10.819, hr_mv=52.436, gerr2_dc_pct=0, gerr3_dc_pct=-2.2204e-13, gerr2_4m_pct=0, gerr3_4m_pct=-2.1094e-13, notch_copy_db=290.14, zoff_ua=0.030518, xoff_mv=0.71945
modvcc ss_passives_bcs: ivdd=-0.00033051, iun=1.2509e-05, fu=1.2671e+08..1.7249e+08, phu=-117.88..-104.78, pm_deg=62.12, phase_deg=9.1992, alpha=0.99998, beta=0.99446, rx_ohm=10.729, ivdd_ua=330.51, iu_ua=12.509, hr_mv=24.989, gerr2_dc_pct=-7.7716e-14, gerr3_dc_pct=1.5099e-12, gerr2_4m_pct=7.3275e-13, gerr3_4m_pct=7.3275e-13, notch_copy_db=281.59, zoff_ua=0.01536, xoff_mv=1.0944
modvcc ff_passives_wcs: ivdd=-0.00021565, iun=8.2827e-06, fu=5.7365e+07..7.4007e+07, phu=-107.97..-101.28, pm_deg=72.035, phase_deg=-3.3075, alpha=1.001, beta=0.99447, rx_ohm=15.362, ivdd_ua=215.65, iu_ua=8.2827, hr_mv=26.635, gerr2_dc_pct=0, gerr3_dc_pct=-5.5511e-14, gerr2_4m_pct=0, gerr3_4m_pct=-4.4409e-14, notch_copy_db=296.81, zoff_ua=0.044955, xoff_mv=2.0541
row agnd_pm, met on the schematic: 70.7417 deg (at least 45) at ff_passives_wcs; 4 values from 70.742 to 72.894
row dvcc1_pm, met on the schematic: 64.3485 deg (at least 45) at ff_hot_3v0; 4 values from 64.349 to 68.663
row dvcc2_pm, met on the schematic: 64.7825 deg (at least 45) at ff_hot_3v0; 4 values from 64.782 to 68.752
row vcbuf_pm, met on the schematic: 47.3187 deg (at least 45) at ss_passives_bcs; 4 values from 47.319 to 54.164
row bias_startup, met on the schematic: 7.440584 us (at most 20) at ss_passives_bcs; 4 values from 4.9316 to 7.4406
row eres_hd2, met on the schematic: -70.4436 dBc (at most -50) at ss_cold_3v0; 4 values from -87.262 to -70.444
Not a sign-off. Schematic of bias, isplit, eres, modvcc, vcbufp and 5 more; runs in build/crossings/spec
```
