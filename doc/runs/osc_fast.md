# osc at fast

Printed by benches/osc.py under `signoff run signoff/sporl.toml` in .ci/run on a clean clone of commit 00f4d39 on 2026-12-21, on the schematic with estimated wire loads.
Written by benches/record_run.py from the run's command.log.

```
f_min_ghz = 2.10868
f_max_ghz = 5.53734
overlap_min_pct = 65.3425
kvco_b0_mhz_v = 1149.66
kvco_lin_b0_pct = 3.02257
kvco_b1_mhz_v = 1223.18
kvco_lin_b1_pct = 3.06338
kvco_b2_mhz_v = 1307.96
kvco_lin_b2_pct = 3.11994
kvco_b3_mhz_v = 1404.72
kvco_lin_b3_pct = 3.1679
kvco_b4_mhz_v = 1540.61
kvco_lin_b4_pct = 3.20477
kvco_b5_mhz_v = 1675.09
kvco_lin_b5_pct = 3.18631
kvco_b6_mhz_v = 1834.57
kvco_lin_b6_pct = 3.02386
kvco_b7_mhz_v = 2007.15
kvco_lin_b7_pct = 2.66991
vd_lock_max = 0.133033
kvco_at_lock_min_mhz_v = 1114.91
power_mw = 7.83716
ring_vdd25_b0_ppm_v = 3258.97
ring_vdd12_b0_ppm_v = 0
ring_vdd25_b1_ppm_v = 3042.9
ring_vdd12_b1_ppm_v = -1.25204
ring_vdd25_b2_ppm_v = 2830.3
ring_vdd12_b2_ppm_v = -1.26878
ring_vdd25_b3_ppm_v = 2617.45
ring_vdd12_b3_ppm_v = -1.89511
ring_vdd25_b4_ppm_v = 2378.9
ring_vdd12_b4_ppm_v = -1.78439
ring_vdd25_b5_ppm_v = 2170.23
ring_vdd12_b5_ppm_v = -0.856949
ring_vdd25_b6_ppm_v = 1965.45
ring_vdd12_b6_ppm_v = -0.942746
ring_vdd25_b7_ppm_v = 1762.72
ring_vdd12_b7_ppm_v = -1.84718
ring_vdd25_ppm_v_max = 3258.97
ring_vdd12_ppm_v_max = 1.89511
ring_vcm_mhz_v_max = -8.39482
```
