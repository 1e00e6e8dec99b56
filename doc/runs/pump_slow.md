# pump at slow

Printed by benches/pump.py under `signoff run signoff/sporl.toml` in .ci/run on a clean clone of commit 00f4d39 on 2026-12-21, on the schematic with estimated wire loads.
Written by benches/record_run.py from the run's command.log.

```
band = 7
kvco_mhz_v = 762.9
vd_lock_v = -0.0459
trim = 17
ring_line_load_ff = 385
icp_ref_ua = 18.079
static_phase_ps = 1.944
static_offset_ps = 1.944
dmp_vcp_mv = 0.1780
dmn_vcn_mv = 0.2440
icp_slope_ua = 55.27
charge_at_zero_fc = -0.0869
ripple_v1_uv = 21.274
spur_dbc = -81.81
icp_code0_ua = 9.2858
icp_code1_ua = 9.7487
icp_code2_ua = 10.2115
icp_code3_ua = 10.6742
icp_code4_ua = 11.1369
icp_code5_ua = 11.5995
icp_code6_ua = 12.0620
icp_code7_ua = 12.5245
icp_code8_ua = 12.9221
icp_code9_ua = 13.5663
icp_code10_ua = 14.2103
icp_code11_ua = 14.8543
icp_code12_ua = 15.4981
icp_code13_ua = 16.1419
icp_code14_ua = 16.7856
icp_code15_ua = 17.4291
icp_code16_ua = 18.3389
icp_code17_ua = 19.2531
icp_code18_ua = 20.1671
icp_code19_ua = 21.0810
icp_code20_ua = 21.9947
icp_code21_ua = 22.9083
icp_code22_ua = 23.8218
icp_code23_ua = 24.7350
icp_code24_ua = 25.5156
icp_code25_ua = 26.7875
icp_code26_ua = 28.0592
icp_code27_ua = 29.3307
icp_code28_ua = 30.6019
icp_code29_ua = 31.8729
icp_code30_ua = 33.1437
icp_code31_ua = 34.4143
cpu_s = 117.7
```
