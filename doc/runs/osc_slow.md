# osc at slow

Printed by benches/osc.py under `signoff run signoff/sporl.toml` in .ci/run on a clean clone of commit 00f4d39 on 2026-12-21, on the schematic with estimated wire loads.
Written by benches/record_run.py from the run's command.log.

```
f_min_ghz = 1.55484
f_max_ghz = 3.54098
overlap_min_pct = 41.7932
kvco_b0_mhz_v = 451.229
kvco_lin_b0_pct = 1.39325
kvco_b1_mhz_v = 479.984
kvco_lin_b1_pct = 1.4584
kvco_b2_mhz_v = 513.028
kvco_lin_b2_pct = 1.46396
kvco_b3_mhz_v = 550.077
kvco_lin_b3_pct = 1.46411
kvco_b4_mhz_v = 602.107
kvco_lin_b4_pct = 1.45082
kvco_b5_mhz_v = 651.21
kvco_lin_b5_pct = 1.38823
kvco_b6_mhz_v = 708.133
kvco_lin_b6_pct = 1.28399
kvco_b7_mhz_v = 767.009
kvco_lin_b7_pct = 1.05859
vd_lock_max = 0.138548
kvco_at_lock_min_mhz_v = 610.843
power_mw = 9.43561
ring_vdd25_b0_ppm_v = 3182.97
ring_vdd12_b0_ppm_v = 0
ring_vdd25_b1_ppm_v = 2968.93
ring_vdd12_b1_ppm_v = -1.76486
ring_vdd25_b2_ppm_v = 2757.45
ring_vdd12_b2_ppm_v = -1.72132
ring_vdd25_b3_ppm_v = 2547.19
ring_vdd12_b3_ppm_v = -3.36877
ring_vdd25_b4_ppm_v = 2308.64
ring_vdd12_b4_ppm_v = -1.76415
ring_vdd25_b5_ppm_v = 2103.93
ring_vdd12_b5_ppm_v = -2.96561
ring_vdd25_b6_ppm_v = 1902.78
ring_vdd12_b6_ppm_v = -2.36139
ring_vdd25_b7_ppm_v = 1706.35
ring_vdd12_b7_ppm_v = -0.12378
ring_vdd25_ppm_v_max = 3182.97
ring_vdd12_ppm_v_max = 3.36877
ring_vcm_mhz_v_max = -6.7876
```
