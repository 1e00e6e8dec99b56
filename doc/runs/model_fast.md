# model at fast

Printed by benches/model.py under `signoff run signoff/sporl.toml` in .ci/run on a clean clone of commit 00f4d39 on 2026-12-21, on the schematic with estimated wire loads.
Written by benches/record_run.py from the run's command.log.

```
bw_min_mhz = 4.65237
bw_max_mhz = 4.71532
pm_min_deg = 58.8648
bw_m6_mhz = 4.71532
pm_m6_deg = 58.8648
trim_m6 = 1
band_m6 = 0
pump_gain_m6 = 2.70334
vd_lock_m6_v = -0.130021
kvco_m6_mhz_v = 1116.93
bw_m7_mhz = 4.67878
pm_m7_deg = 58.8985
trim_m7 = 3
band_m7 = 1
pump_gain_m7 = 2.5882
vd_lock_m7_v = 0.0590518
kvco_m7_mhz_v = 1235.13
bw_m8_mhz = 4.65237
pm_m8_deg = 58.9224
trim_m8 = 3
band_m8 = 3
pump_gain_m8 = 2.5882
vd_lock_m8_v = 0.0213744
kvco_m8_mhz_v = 1404.5
bw_min_icp_only_mhz = 1.78176
bw_max_icp_only_mhz = 1.83649
pm_min_icp_only_deg = 53.6385
ring_rms_ps = 4.12606
bgr_rms_ps = 2.62556
pump_filter_rms_ps = 0.695808
reference_rms_ps = 0.178199
jitter_rms_ps = 4.94625
jitter_no_ref_rms_ps = 4.94304
ring_free_1mhz_dbc_hz = -83.6562
supply_jitter_pp_ps = 14.4454
supply_worst_mhz = 2
supply_worst_m = 6
supply_worst_gain = 0.83
supply_ring_from_vdd25_ps = 13.451
supply_control_pair_from_vdd25_ps = 0.820115
supply_feedback_path_from_vdd25_ps = 0.0882122
supply_ring_from_vdd12_ps = 0
supply_control_pair_from_vdd12_ps = 1.1931e-05
supply_feedback_path_from_vdd12_ps = 0.0859867
pump_gain_ratio = 2.5882
pump_gain_min = 2.5882
pump_gain_max = 2.70334
pump_stage_pfd = 1.20257
pump_stage_shifter = 1.05489
pump_stage_switches = 2.03264
pump_excess_ps = 9.21734
pump_offset_ps = -0.973175
filter_r_kohm = 5.82804
filter_c1_pf = 42.863
filter_c2_pf = 2.21126
wake_ns = 194.285
preset_settle_ns = 29.8607
preset_step_ns = 151.653
fit_cpu_s = 797.219
relock_us = 2.11
coldstart_us = 8.53
```
