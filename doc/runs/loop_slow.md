# loop at slow

Printed by benches/loop.py under `signoff run signoff/sporl.toml` in .ci/run on a clean clone of commit 00f4d39 on 2026-12-21, on the schematic with estimated wire loads.
Written by benches/record_run.py from the run's command.log.

```
band0_ghz = 1.7313
band1_ghz = 1.8552
band2_ghz = 1.9972
band3_ghz = 2.1621
band4_ghz = 2.3840
band5_ghz = 2.6165
band6_ghz = 2.8947
band7_ghz = 3.2311
band = 7
kvco_mhz_v = 759.3
trim = 17
preset_vd = 0.0
lock_vd_fit_v = -0.0410
settle_locked = 1
static_phase_ps = 1.490
settled_offset_ps = 1.490
settle_drift_ps = -0.430
first_offset_ps = -839.8
lock_time_us = 0.7789
vd_settled_v = -0.0399
vcm_settled_v = 1.5070
restart_latency_ns = 10.612
power_mw = 21.752
seed_gmin_retry = 0
icp_ua = 21.06
check_count_ok = 1
check_fb_period_ns = 10.0123
check_period_ok = 1
check_first_offset_ps = -151.2
check_c1_step_mv = -1.1898
check_c1_predicted_mv = -1.1892
check_charge_gain = 2.4679
check_charge_width_ps = 60.20
check_c1_ratio = 1.001
check_c1_ratio_two_figure = 0.951
check_correction_ok = 1
check_ring_fit_error_pct = -0.002
logic_release_ns = 522.216
logic_locked = 1
logic_lock_time_us = 0.8799
logic_lol = 0
cal_err = 0
valid = 1
locked = 1
model_band = 7
model_trim = 17
model_kvco_mhz_v = 757.5
model_icp_ua = 47.25
step_ps = -841.3
model_start_vd_v = 0.0410
step_error_cycle = 27
step_error_icp_only_pct = 16.67
step_error_pct = 5.05
settle_sim_us = 1.8
settle_cpu_s = 1573.2
check_cpu_s = 1040.3
logic_alone_cpu_s = 0.1
choose_cpu_s = 3.9
model_committed = 1
model_fit_cpu_s = 0.0
bench_cpu_s = 2617.5
bench_wall_s = 1983
```
