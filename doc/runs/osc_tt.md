# osc at tt

Printed by benches/osc.py under `signoff run signoff/sporl.toml` in .ci/run on a clean clone of commit 00f4d39 on 2026-12-21, on the schematic with estimated wire loads.
Written by benches/record_run.py from the run's command.log.

```
f_min_ghz = 1.80935
f_max_ghz = 4.41845
overlap_min_pct = 55.1595
kvco_b0_mhz_v = 725.936
kvco_lin_b0_pct = 2.1332
kvco_b1_mhz_v = 772.311
kvco_lin_b1_pct = 2.15331
kvco_b2_mhz_v = 825.955
kvco_lin_b2_pct = 2.19276
kvco_b3_mhz_v = 886.621
kvco_lin_b3_pct = 2.22152
kvco_b4_mhz_v = 971.74
kvco_lin_b4_pct = 2.25267
kvco_b5_mhz_v = 1054.93
kvco_lin_b5_pct = 2.21232
kvco_b6_mhz_v = 1153.29
kvco_lin_b6_pct = 2.09673
kvco_b7_mhz_v = 1259.21
kvco_lin_b7_pct = 1.82121
vd_lock_max = 0.0828085
kvco_at_lock_min_mhz_v = 807.844
power_mw = 8.56749
ring_vdd25_b0_ppm_v = 2389.01
ring_vdd12_b0_ppm_v = 0
ring_vdd25_b1_ppm_v = 2228.65
ring_vdd12_b1_ppm_v = -1.38197
ring_vdd25_b2_ppm_v = 2070.51
ring_vdd12_b2_ppm_v = -1.39795
ring_vdd25_b3_ppm_v = 1912.63
ring_vdd12_b3_ppm_v = -2.54891
ring_vdd25_b4_ppm_v = 1735.23
ring_vdd12_b4_ppm_v = -0.673433
ring_vdd25_b5_ppm_v = 1580.76
ring_vdd12_b5_ppm_v = -1.82415
ring_vdd25_b6_ppm_v = 1428.98
ring_vdd12_b6_ppm_v = -1.65711
ring_vdd25_b7_ppm_v = 1279.4
ring_vdd12_b7_ppm_v = 0.246102
ring_vdd25_ppm_v_max = 2389.01
ring_vdd12_ppm_v_max = 2.54891
ring_vcm_mhz_v_max = -6.19829
```
