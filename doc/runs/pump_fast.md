# pump at fast

Printed by benches/pump.py under `signoff run signoff/sporl.toml` in .ci/run on a clean clone of commit 00f4d39 on 2026-12-21, on the schematic with estimated wire loads.
Written by benches/record_run.py from the run's command.log.

```
band = 3
kvco_mhz_v = 1403.9
vd_lock_v = 0.0091
trim = 3
ring_line_load_ff = 385
icp_ref_ua = 22.508
static_phase_ps = 0.198
static_offset_ps = -0.198
dmp_vcp_mv = 0.0239
dmn_vcn_mv = 0.0039
icp_slope_ua = 41.42
charge_at_zero_fc = 0.0064
ripple_v1_uv = 1.745
spur_dbc = -98.24
icp_code0_ua = 11.9039
icp_code1_ua = 12.4975
icp_code2_ua = 13.0910
icp_code3_ua = 13.6844
icp_code4_ua = 14.2777
icp_code5_ua = 14.8709
icp_code6_ua = 15.4641
icp_code7_ua = 16.0571
icp_code8_ua = 16.4993
icp_code9_ua = 17.3220
icp_code10_ua = 18.1446
icp_code11_ua = 18.9670
icp_code12_ua = 19.7894
icp_code13_ua = 20.6116
icp_code14_ua = 21.4336
icp_code15_ua = 22.2556
icp_code16_ua = 23.3300
icp_code17_ua = 24.4933
icp_code18_ua = 25.6564
icp_code19_ua = 26.8194
icp_code20_ua = 27.9821
icp_code21_ua = 29.1446
icp_code22_ua = 30.3070
icp_code23_ua = 31.4691
icp_code24_ua = 32.3655
icp_code25_ua = 33.9792
icp_code26_ua = 35.5928
icp_code27_ua = 37.2060
icp_code28_ua = 38.8189
icp_code29_ua = 40.4316
icp_code30_ua = 42.0440
icp_code31_ua = 43.6562
cpu_s = 119.7
```
