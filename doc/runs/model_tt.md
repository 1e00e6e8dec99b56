# model at tt

Printed by benches/model.py under `signoff run signoff/sporl.toml` in .ci/run on a clean clone of commit 00f4d39 on 2026-12-21, on the schematic with estimated wire loads.
Written by benches/record_run.py from the run's command.log.

```
bw_min_mhz = 3.43999
bw_max_mhz = 3.4633
pm_min_deg = 60.4236
bw_m6_mhz = 3.4633
pm_m6_deg = 60.4236
trim_m6 = 9
band_m6 = 2
pump_gain_m6 = 2.04184
vd_lock_m6_v = -0.0129845
kvco_m6_mhz_v = 822.03
bw_m7_mhz = 3.43999
pm_m7_deg = 60.4379
trim_m7 = 9
band_m7 = 4
pump_gain_m7 = 2.04184
vd_lock_m7_v = -0.0782933
kvco_m7_mhz_v = 953.154
bw_m8_mhz = 3.45319
pm_m8_deg = 60.4299
trim_m8 = 10
band_m8 = 5
pump_gain_m8 = 2.02296
vd_lock_m8_v = 0.0403582
kvco_m8_mhz_v = 1053.51
bw_min_icp_only_mhz = 1.70376
bw_max_icp_only_mhz = 1.72284
pm_min_icp_only_deg = 56.8951
ring_rms_ps = 4.18132
bgr_rms_ps = 3.18097
pump_filter_rms_ps = 0.715149
reference_rms_ps = 0.15459
jitter_rms_ps = 5.30787
jitter_no_ref_rms_ps = 5.30562
ring_free_1mhz_dbc_hz = -84.5237
supply_jitter_pp_ps = 14.7763
supply_worst_mhz = 1
supply_worst_m = 7
supply_worst_gain = 0.83
supply_ring_from_vdd25_ps = 12.9848
supply_control_pair_from_vdd25_ps = 0.906226
supply_feedback_path_from_vdd25_ps = 0.106975
supply_ring_from_vdd12_ps = 0
supply_control_pair_from_vdd12_ps = 2.31002e-05
supply_feedback_path_from_vdd12_ps = 0.778254
pump_gain_ratio = 2.02296
pump_gain_min = 2.02296
pump_gain_max = 2.04184
pump_stage_pfd = 1.18183
pump_stage_shifter = 1.16778
pump_stage_switches = 1.46194
pump_excess_ps = 39.5203
pump_offset_ps = -2.87383
filter_r_kohm = 6.51102
filter_c1_pf = 47.545
filter_c2_pf = 2.37
wake_ns = 179.884
preset_settle_ns = 96.4737
preset_step_ns = 350.425
fit_cpu_s = 705.794
relock_us = 1.8006
coldstart_us = 8.2906
```
