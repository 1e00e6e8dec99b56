# loop at tt

Printed by benches/loop.py under `signoff run signoff/sporl.toml` in .ci/run on a clean clone of commit 00f4d39 on 2026-12-21, on the schematic with estimated wire loads.
Written by benches/record_run.py from the run's command.log.

```
band0_ghz = 2.0901
band1_ghz = 2.2399
band2_ghz = 2.4107
band3_ghz = 2.6101
band4_ghz = 2.8751
band5_ghz = 3.1576
band6_ghz = 3.4973
band7_ghz = 3.9110
band = 5
kvco_mhz_v = 1046.4
trim = 10
preset_vd = 0.0
lock_vd_fit_v = 0.0404
settle_locked = 1
static_phase_ps = 4.667
settled_offset_ps = -4.667
settle_drift_ps = 1.959
first_offset_ps = 1099.4
lock_time_us = 0.7389
vd_settled_v = 0.0412
vcm_settled_v = 1.4962
restart_latency_ns = 10.789
power_mw = 23.668
seed_gmin_retry = 0
icp_ua = 16.45
check_count_ok = 1
check_fb_period_ns = 10.0063
check_period_ok = 1
check_first_offset_ps = -137.0
check_c1_step_mv = -1.0082
check_c1_predicted_mv = -0.9748
check_charge_gain = 2.0230
check_charge_width_ps = 39.52
check_c1_ratio = 1.034
check_c1_ratio_two_figure = 1.132
check_correction_ok = 1
check_ring_fit_error_pct = 0.056
logic_release_ns = 522.178
logic_locked = 1
logic_lock_time_us = 0.9399
logic_lol = 0
cal_err = 0
valid = 1
locked = 1
model_band = 5
model_trim = 10
model_kvco_mhz_v = 1053.5
model_icp_ua = 32.33
step_ps = 1104.0
model_start_vd_v = -0.0404
step_error_cycle = 56
step_error_icp_only_pct = 3.93
step_error_pct = 3.93
settle_sim_us = 1.8
settle_cpu_s = 1706.3
check_cpu_s = 984.1
logic_alone_cpu_s = 0.2
choose_cpu_s = 0.8
model_committed = 1
model_fit_cpu_s = 0.0
bench_cpu_s = 2691.4
bench_wall_s = 2127
```
