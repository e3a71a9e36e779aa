# Crossings

Each block's shortest bench at the crossings of the specification's ranges, on transistors
(schematics with estimated wire loads). Made by `make crossings` (tools/crossings.py) on
2026-12-24; the run exited with status 0. The corners are in
signoff/crossings/crossings.toml. This file is generated: edit the generator, not the file.

## Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| agnd_pm | at least 45 | 71.087 | deg | ff_passives_wcs | 71.087 | 73.718 | met on the schematic |
| dvcc1_pm | at least 45 | 62.198 | deg | ss_passives_bcs | 62.198 | 68.103 | met on the schematic |
| dvcc2_pm | at least 45 | 60.882 | deg | ss_passives_bcs | 60.882 | 67.762 | met on the schematic |
| vcbuf_pm | at least 45 | 53.103 | deg | ff_hot_3v0 | 53.103 | 56.934 | met on the schematic |
| bias_startup | at most 20 | 7.4381 | us | ss_passives_bcs | 4.932 | 7.4381 | met on the schematic |
| eres_hd2 | at most -50 | -70.444 | dBc | ss_cold_3v0 | -87.262 | -70.444 | met on the schematic |

## Every printed figure

```
agnd ss_cold_3v0: crossing_mhz=6.8734, pm_deg=73.718
agnd ff_hot_3v0: crossing_mhz=5.0994, pm_deg=72.524
agnd ss_passives_bcs: crossing_mhz=8.0414, pm_deg=72.802
agnd ff_passives_wcs: crossing_mhz=4.0948, pm_deg=71.087
xloop ss_cold_3v0: pm1_deg=62.541, phase1_deg=-1.5081, pm2_deg=60.994, phase2_deg=-1.4977
xloop ff_hot_3v0: pm1_deg=66.017, phase1_deg=-3.0717, pm2_deg=65.773, phase2_deg=-3.0979
xloop ss_passives_bcs: pm1_deg=62.198, phase1_deg=-1.4705, pm2_deg=60.882, phase2_deg=-1.4408
xloop ff_passives_wcs: pm1_deg=68.103, phase1_deg=-3.7478, pm2_deg=67.762, phase2_deg=-3.8358
vcbuf ss_cold_3v0: pm_deg=54.429, zout_ohm=17.797, zout_deg=104.62, offset_mv=2.593, idd_ua=39.464
vcbuf ff_hot_3v0: pm_deg=53.103, zout_ohm=30.53, zout_deg=106.71, offset_mv=3.4264, idd_ua=38.739
vcbuf ss_passives_bcs: pm_deg=53.122, zout_ohm=14.893, zout_deg=101.05, offset_mv=2.5391, idd_ua=44.916
vcbuf ff_passives_wcs: pm_deg=56.934, zout_ohm=56.332, zout_deg=113.57, offset_mv=3.8748, idd_ua=29.841
startup ss_cold_3v0: iref_ua=11.278, itrack_ua=8.4213, err_fast_pct=-1.429e-07, errt_fast_pct=-7.7671e-09, err_mid_pct=-1.4293e-07, errt_mid_pct=-9.1735e-09, err_slow_pct=-1.4332e-07, errt_slow_pct=-6.9836e-09, t_us=7.2407
startup ff_hot_3v0: iref_ua=10.943, itrack_ua=15.62, err_fast_pct=-2.8741e-08, errt_fast_pct=-3.2339e-10, err_mid_pct=-2.8576e-08, errt_mid_pct=-4.6175e-10, err_slow_pct=-2.7845e-08, errt_slow_pct=-1.0629e-09, t_us=6.4431
startup ss_passives_bcs: iref_ua=12.835, itrack_ua=10.056, err_fast_pct=-1.8763e-06, errt_fast_pct=-5.8593e-06, err_mid_pct=-1.8762e-06, errt_mid_pct=-5.8588e-06, err_slow_pct=-1.8768e-06, errt_slow_pct=-5.8593e-06, t_us=7.4381
startup ff_passives_wcs: iref_ua=8.3526, itrack_ua=11.431, err_fast_pct=-0.014063, errt_fast_pct=-0.0010428, err_mid_pct=-0.014063, errt_mid_pct=-0.0010428, err_slow_pct=-0.014063, errt_slow_pct=-0.0010428, t_us=4.932
eres ss_cold_3v0: iq_na=983.56, r_ohm=10167, hd2_dbc=-70.444
eres ff_hot_3v0: iq_na=1357.1, r_ohm=7368.8, hd2_dbc=-87.262
eres ss_passives_bcs: iq_na=983.56, r_ohm=10167, hd2_dbc=-70.444
eres ff_passives_wcs: iq_na=1357.1, r_ohm=7368.8, hd2_dbc=-87.262
bias ss_cold_3v0: ibias_ua=11.278, itrack_ua=8.4213, asym_hi_mv=3.7614, asym_lo_mv=-0.23492, vov_lo_mv=188.83, vov_hi_mv=487.62, vhp_mv=1237.8, vlp_mv=937.06, vln_mv=-937.29, vhn_mv=-1234.1, vt_mv=748.34, inb_ua=10.945, ipb_ua=11.165, ivdd_ua=111.91
bias ff_hot_3v0: ibias_ua=10.943, itrack_ua=15.62, asym_hi_mv=-0.59948, asym_lo_mv=1.5364, vov_lo_mv=333.17, vov_hi_mv=845.61, vhp_mv=1297.6, vlp_mv=786.26, vln_mv=-784.72, vhn_mv=-1298.2, vt_mv=452.32, inb_ua=10.802, ipb_ua=10.845, ivdd_ua=164.15
bias ss_passives_bcs: ibias_ua=12.835, itrack_ua=10.056, asym_hi_mv=4.8863, asym_lo_mv=0.11188, vov_lo_mv=208.32, vov_hi_mv=530.46, vhp_mv=1281.2, vlp_mv=956.71, vln_mv=-956.6, vhn_mv=-1276.4, vt_mv=748.34, inb_ua=12.483, ipb_ua=12.711, ivdd_ua=130.5
bias ff_passives_wcs: ibias_ua=8.3515, itrack_ua=11.431, asym_hi_mv=-4.6694, asym_lo_mv=0.039733, vov_lo_mv=281.43, vov_hi_mv=742.95, vhp_mv=1192.9, vlp_mv=733.77, vln_mv=-733.73, vhn_mv=-1197.6, vt_mv=452.32, inb_ua=8.22, ipb_ua=8.257, ivdd_ua=124.68
isplit ss_cold_3v0: icopy_ua=39.278, vin_mv=1005.5, swing_mv_pp=4.839, zin_ohm=239.62, hd2_o2_dbc=-53.385, thd_o2_dbc=-53.137, ph_o2_deg=-2.8892, ph_o4_deg=-2.8873, gain_o2=1.0029, gerr_o4_o2_pct=0.04799
isplit ff_hot_3v0: icopy_ua=39.33, vin_mv=845.44, swing_mv_pp=7.6865, zin_ohm=380.48, hd2_o2_dbc=-50.386, thd_o2_dbc=-50.133, ph_o2_deg=-3.9098, ph_o4_deg=-3.9105, gain_o2=1.0046, gerr_o4_o2_pct=0.07669
isplit ss_passives_bcs: icopy_ua=44.688, vin_mv=1026.5, swing_mv_pp=3.98, zin_ohm=197.59, hd2_o2_dbc=-55.406, thd_o2_dbc=-55.204, ph_o2_deg=-2.7044, ph_o4_deg=-2.7022, gain_o2=1.0023, gerr_o4_o2_pct=0.044168
isplit ff_passives_wcs: icopy_ua=30.05, vin_mv=793.66, swing_mv_pp=11.371, zin_ohm=557.52, hd2_o2_dbc=-45.922, thd_o2_dbc=-45.557, ph_o2_deg=-4.4777, ph_o4_deg=-4.4795, gain_o2=1.0069, gerr_o4_o2_pct=0.092978
modvcc ss_cold_3v0: ivdd=-0.00029035, iun=1.0971e-05, fu=1.3601e+08..2.0208e+08, phu=-125..-99.746, pm_deg=55.004, phase_deg=2.3905, alpha=1, beta=0.99491, rx_ohm=10.462, ivdd_ua=290.35, iu_ua=10.971, hr_mv=60.604, gerr2_dc_pct=-3.2273e-10, gerr3_dc_pct=1.9671e-10, gerr2_4m_pct=-3.2188e-10, gerr3_4m_pct=1.968e-10, notch_copy_db=234.12, zoff_ua=0.01482, xoff_mv=0.9737
modvcc ff_hot_3v0: ivdd=-0.00028249, iun=1.0819e-05, fu=9.2605e+07..1.2465e+08, phu=-111.45..-99.676, pm_deg=68.548, phase_deg=-2.8247, alpha=1.0008, beta=0.99417, rx_ohm=13.963, ivdd_ua=282.49, iu_ua=10.819, hr_mv=34.294, gerr2_dc_pct=3.0198e-12, gerr3_dc_pct=3.9257e-11, gerr2_4m_pct=3.1974e-12, gerr3_4m_pct=3.9457e-11, notch_copy_db=248.07, zoff_ua=0.032643, xoff_mv=0.71943
modvcc ss_passives_bcs: ivdd=-0.00033052, iun=1.2509e-05, fu=1.5536e+08..2.226e+08, phu=-127.13..-102.37, pm_deg=52.869, phase_deg=2.4437, alpha=1, beta=0.99446, rx_ohm=10.731, ivdd_ua=330.52, iu_ua=12.509, hr_mv=24.968, gerr2_dc_pct=7.3155e-10, gerr3_dc_pct=1.1058e-11, gerr2_4m_pct=7.3279e-10, gerr3_4m_pct=1.1191e-11, notch_copy_db=259.02, zoff_ua=0.016183, xoff_mv=1.0944
modvcc ff_passives_wcs: ivdd=-0.00021566, iun=8.2827e-06, fu=6.7897e+07..9.6341e+07, phu=-105.7..-95.339, pm_deg=74.296, phase_deg=-3.8455, alpha=1.0014, beta=0.99447, rx_ohm=15.363, ivdd_ua=215.66, iu_ua=8.2827, hr_mv=4.5319, gerr2_dc_pct=0, gerr3_dc_pct=1.7053e-11, gerr2_4m_pct=-2.2204e-14, gerr3_4m_pct=1.7097e-11, notch_copy_db=255.32, zoff_ua=0.04573, xoff_mv=2.0541
row agnd_pm, met on the schematic: 71.0867 deg (at least 45) at ff_passives_wcs; 4 values from 71.087 to 73.718
row dvcc1_pm, met on the schematic: 62.1978 deg (at least 45) at ss_passives_bcs; 4 values from 62.198 to 68.103
row dvcc2_pm, met on the schematic: 60.8823 deg (at least 45) at ss_passives_bcs; 4 values from 60.882 to 67.762
row vcbuf_pm, met on the schematic: 53.1034 deg (at least 45) at ff_hot_3v0; 4 values from 53.103 to 56.934
row bias_startup, met on the schematic: 7.438121 us (at most 20) at ss_passives_bcs; 4 values from 4.932 to 7.4381
row eres_hd2, met on the schematic: -70.4436 dBc (at most -50) at ss_cold_3v0; 4 values from -87.262 to -70.444
Not a sign-off. Schematic of bias, isplit, eres, modvcc, vcbufp and 5 more; runs in build/crossings/spec
```
