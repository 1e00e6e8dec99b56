# pump at tt

Printed by benches/pump.py under `signoff run signoff/sporl.toml` in .ci/run on a clean clone of commit 00f4d39 on 2026-12-21, on the schematic with estimated wire loads.
Written by benches/record_run.py from the run's command.log.

```
band = 5
kvco_mhz_v = 1050.5
vd_lock_v = 0.0310
trim = 10
ring_line_load_ff = 385
icp_ref_ua = 20.145
static_phase_ps = 2.078
static_offset_ps = -2.078
dmp_vcp_mv = 0.0100
dmn_vcn_mv = -0.0205
icp_slope_ua = 28.64
charge_at_zero_fc = 0.0569
ripple_v1_uv = 21.093
spur_dbc = -79.11
icp_code0_ua = 10.4765
icp_code1_ua = 10.9988
icp_code2_ua = 11.5211
icp_code3_ua = 12.0433
icp_code4_ua = 12.5654
icp_code5_ua = 13.0874
icp_code6_ua = 13.6094
icp_code7_ua = 14.1313
icp_code8_ua = 14.5551
icp_code9_ua = 15.2808
icp_code10_ua = 16.0064
icp_code11_ua = 16.7319
icp_code12_ua = 17.4572
icp_code13_ua = 18.1824
icp_code14_ua = 18.9076
icp_code15_ua = 19.6326
icp_code16_ua = 20.6248
icp_code17_ua = 21.6531
icp_code18_ua = 22.6813
icp_code19_ua = 23.7092
icp_code20_ua = 24.7370
icp_code21_ua = 25.7646
icp_code22_ua = 26.7920
icp_code23_ua = 27.8193
icp_code24_ua = 28.6607
icp_code25_ua = 30.0896
icp_code26_ua = 31.5182
icp_code27_ua = 32.9466
icp_code28_ua = 34.3748
icp_code29_ua = 35.8026
icp_code30_ua = 37.2303
icp_code31_ua = 38.6577
cpu_s = 115.5
```
