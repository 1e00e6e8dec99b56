# model at slow

Printed by benches/model.py under `signoff run signoff/sporl.toml` in .ci/run on a clean clone of commit 00f4d39 on 2026-12-21, on the schematic with estimated wire loads.
Written by benches/record_run.py from the run's command.log.

```
bw_min_mhz = 4.15795
bw_max_mhz = 4.24092
pm_min_deg = 59.2034
bw_m6_mhz = 4.24092
pm_m6_deg = 59.2034
trim_m6 = 16
band_m6 = 4
pump_gain_m6 = 2.49123
vd_lock_m6_v = 0.0266609
kvco_m6_mhz_v = 599.785
bw_m7_mhz = 4.20513
pm_m7_deg = 59.2782
trim_m7 = 16
band_m7 = 6
pump_gain_m7 = 2.49123
vd_lock_m7_v = -0.13565
kvco_m7_mhz_v = 694.46
bw_m8_mhz = 4.15795
pm_m8_deg = 59.3757
trim_m8 = 17
band_m8 = 7
pump_gain_m8 = 2.46786
vd_lock_m8_v = -0.0410314
kvco_m8_mhz_v = 757.451
bw_min_icp_only_mhz = 1.61799
bw_max_icp_only_mhz = 1.63024
pm_min_icp_only_deg = 59.2335
ring_rms_ps = 3.60974
bgr_rms_ps = 2.854
pump_filter_rms_ps = 0.592512
reference_rms_ps = 0.164224
jitter_rms_ps = 4.64643
jitter_no_ref_rms_ps = 4.64352
ring_free_1mhz_dbc_hz = -85.3523
supply_jitter_pp_ps = 15.4073
supply_worst_mhz = 1
supply_worst_m = 7
supply_worst_gain = 0.83
supply_ring_from_vdd25_ps = 14.0529
supply_control_pair_from_vdd25_ps = 0.345249
supply_feedback_path_from_vdd25_ps = 0.124507
supply_ring_from_vdd12_ps = 0
supply_control_pair_from_vdd12_ps = 8.0775e-05
supply_feedback_path_from_vdd12_ps = 0.884525
pump_gain_ratio = 2.46786
pump_gain_min = 2.46786
pump_gain_max = 2.49123
pump_stage_pfd = 1.11681
pump_stage_shifter = 1.42631
pump_stage_switches = 1.54642
pump_excess_ps = 60.198
pump_offset_ps = 2.0999
filter_r_kohm = 7.2847
filter_c1_pf = 51.8957
filter_c2_pf = 2.51474
wake_ns = 166.676
preset_settle_ns = 334.302
preset_step_ns = 682.134
fit_cpu_s = 911.901
relock_us = 1.7
coldstart_us = 8.22
```
