# loop at fast

Printed by benches/loop.py under `signoff run signoff/sporl.toml` in .ci/run on a clean clone of commit 00f4d39 on 2026-12-21, on the schematic with estimated wire loads.
Written by benches/record_run.py from the run's command.log.

```
band0_ghz = 2.5471
band1_ghz = 2.7275
band2_ghz = 2.9316
band3_ghz = 3.1701
band4_ghz = 3.4852
band5_ghz = 3.8220
band6_ghz = 4.2191
band7_ghz = 4.7220
band = 3
kvco_mhz_v = 1397.4
trim = 3
preset_vd = 0.0
lock_vd_fit_v = 0.0214
settle_locked = 1
static_phase_ps = 1.791
settled_offset_ps = -1.791
settle_drift_ps = 0.170
first_offset_ps = 1073.3
lock_time_us = 0.7689
vd_settled_v = 0.0220
vcm_settled_v = 1.4941
restart_latency_ns = 10.384
power_mw = 26.021
seed_gmin_retry = 0
icp_ua = 14.10
check_count_ok = 1
check_fb_period_ns = 10.0035
check_period_ok = 1
check_first_offset_ps = -121.0
check_c1_step_mv = -0.9691
check_c1_predicted_mv = -0.9793
check_charge_gain = 2.5882
check_charge_width_ps = 9.22
check_c1_ratio = 0.990
check_c1_ratio_two_figure = 1.334
check_correction_ok = 1
check_ring_fit_error_pct = 0.092
logic_release_ns = 522.149
logic_locked = 1
logic_lock_time_us = 0.8099
logic_lol = 0
cal_err = 0
valid = 1
locked = 1
model_band = 3
model_trim = 3
model_kvco_mhz_v = 1404.5
model_icp_ua = 35.43
step_ps = 1075.1
model_start_vd_v = -0.0214
step_error_cycle = 89
step_error_icp_only_pct = 5.95
step_error_pct = 4.10
settle_sim_us = 1.8
settle_cpu_s = 1884.8
check_cpu_s = 1448.9
logic_alone_cpu_s = 0.2
choose_cpu_s = 1.0
model_committed = 1
model_fit_cpu_s = 0.0
bench_cpu_s = 3334.9
bench_wall_s = 2184
```
