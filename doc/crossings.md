# Crossings

Each block's shortest bench was run once at the crossings of the supply, temperature and process ranges that the signed-off corners leave out: slow and cold, fast and hot at both supplies, and each MOS process against the opposite passives. These runs are outside CI. Figures are on the netlists that the configurations name (extracted leaves where a layout exists), without mismatch.

Written by `make crossings` (tools/crossings.py) on 2026-12-24 from commit c463a59 with uncommitted changes.

| crossing | corner |
|---|---|
| ss_cold | ss, 1.08 V, -40 C, passives wcs |
| ff_hot_low | ff, 1.08 V, 85 C, passives bcs |
| ff_hot_high | ff, 1.32 V, 85 C, passives bcs |
| ss_bcs_cold | ss, 1.08 V, -40 C, passives bcs |
| ss_bcs_hot | ss, 1.08 V, 85 C, passives bcs |
| ff_wcs_cold | ff, 1.32 V, -40 C, passives wcs |
| ff_wcs_hot | ff, 1.32 V, 85 C, passives wcs |

## bias: bias mirror and follower loop

| crossing | figures | rows |
|---|---|---|
| ss_cold | i1=-0.00346, i2=-0.00346, i3=-0.00346, vgb=0.61853, vgbs=0.61712, vx=0.92203, va=0.42515, mirror_err_pct=1.1428, cell_ma=3.46, vgbs_mv=-1.4066, iref_room_mv=157.97, iref_node_v=0.92203, cas_vds_mv=496.88, gm=0.045033, gm_id=13.015, cas_margin_mv=343.21, f_cross=9.2247e+06, phase=-68.484, phase_margin_deg=111.52 | bias_loop met on the schematic (111.5165 deg (at least 45)); mirror met on the schematic (1.142771 % (at most 5)); mirror_fast_hot met on the schematic (0.456 % (at most 5)); vgbs_tracking met on the schematic (-1.4066 mV (at least -5, at most 5)) |
| ff_hot_low | i1=-0.0035067, i2=-0.0035067, i3=-0.0035067, vgb=0.43329, vgbs=0.43381, vx=0.87627, va=0.568, mirror_err_pct=0.19246, cell_ma=3.5067, vgbs_mv=0.5193, iref_room_mv=203.73, iref_node_v=0.87627, cas_vds_mv=308.26, gm=0.037962, gm_id=10.826, cas_margin_mv=123.52, f_cross=7.7845e+06, phase=-57.71, phase_margin_deg=122.29 | bias_loop met on the schematic (122.2899 deg (at least 45)); mirror met on the schematic (0.1924571 % (at most 5)); mirror_fast_hot met on the schematic (0.5255714 % (at most 5)); vgbs_tracking met on the schematic (0.5193 mV (at least -5, at most 5)) |
| ff_hot_high | i1=-0.0035184, i2=-0.0035184, i3=-0.0035184, vgb=0.42082, vgbs=0.42178, vx=1.0828, va=0.7872, mirror_err_pct=0.52557, cell_ma=3.5184, vgbs_mv=0.9682, iref_room_mv=237.23, iref_node_v=1.0828, cas_vds_mv=295.56, gm=0.03806, gm_id=10.817, cas_margin_mv=110.68, f_cross=1.0446e+07, phase=-68.902, phase_margin_deg=111.1 | bias_loop met on the schematic (111.0983 deg (at least 45)); mirror met on the schematic (0.5255714 % (at most 5)); mirror_fast_hot met on the schematic (0.5255714 % (at most 5)); vgbs_tracking met on the schematic (0.9682 mV (at least -5, at most 5)) |
| ss_bcs_cold | i1=-0.00346, i2=-0.00346, i3=-0.00346, vgb=0.61853, vgbs=0.61793, vx=0.92203, va=0.42515, mirror_err_pct=1.1428, cell_ma=3.46, vgbs_mv=-0.6044, iref_room_mv=157.97, iref_node_v=0.92203, cas_vds_mv=496.88, gm=0.045033, gm_id=13.015, cas_margin_mv=343.21, f_cross=1.0829e+07, phase=-66.872, phase_margin_deg=113.13 | bias_loop met on the schematic (113.128 deg (at least 45)); mirror met on the schematic (1.142771 % (at most 5)); mirror_fast_hot met on the schematic (0.456 % (at most 5)); vgbs_tracking met on the schematic (-0.6044 mV (at least -5, at most 5)) |
| ss_bcs_hot | i1=-0.003484, i2=-0.003484, i3=-0.003484, vgb=0.55285, vgbs=0.55277, vx=0.89621, va=0.47608, mirror_err_pct=0.456, cell_ma=3.484, vgbs_mv=-0.0788, iref_room_mv=183.79, iref_node_v=0.89621, cas_vds_mv=420.13, gm=0.038476, gm_id=11.044, cas_margin_mv=239.03, f_cross=7.7424e+06, phase=-58.389, phase_margin_deg=121.61 | bias_loop met on the schematic (121.6108 deg (at least 45)); mirror met on the schematic (0.456 % (at most 5)); mirror_fast_hot met on the schematic (0.456 % (at most 5)); vgbs_tracking met on the schematic (-0.0788 mV (at least -5, at most 5)) |
| ff_wcs_cold | i1=-0.0034947, i2=-0.0034947, i3=-0.0034947, vgb=0.49846, vgbs=0.49879, vx=1.1174, va=0.73426, mirror_err_pct=0.15066, cell_ma=3.4947, vgbs_mv=0.3278, iref_room_mv=202.56, iref_node_v=1.1174, cas_vds_mv=383.18, gm=0.04395, gm_id=12.576, cas_margin_mv=224.14, f_cross=1.3108e+07, phase=-74.405, phase_margin_deg=105.59 | bias_loop met on the schematic (105.5945 deg (at least 45)); mirror met on the schematic (0.1506571 % (at most 5)); mirror_fast_hot met on the schematic (0.5255714 % (at most 5)); vgbs_tracking met on the schematic (0.3278 mV (at least -5, at most 5)) |
| ff_wcs_hot | i1=-0.0035184, i2=-0.0035184, i3=-0.0035184, vgb=0.42082, vgbs=0.42164, vx=1.0828, va=0.7872, mirror_err_pct=0.52557, cell_ma=3.5184, vgbs_mv=0.8274, iref_room_mv=237.23, iref_node_v=1.0828, cas_vds_mv=295.56, gm=0.03806, gm_id=10.817, cas_margin_mv=110.68, f_cross=8.579e+06, phase=-66.865, phase_margin_deg=113.13 | bias_loop met on the schematic (113.135 deg (at least 45)); mirror met on the schematic (0.5255714 % (at most 5)); mirror_fast_hot met on the schematic (0.5255714 % (at most 5)); vgbs_tracking met on the schematic (0.8274 mV (at least -5, at most 5)) |

Command: `signoff sim crossings/zandla_crossings.toml bias --corner CROSSING --samples 0`

## trim: DACs, multiplexer and comparator

| crossing | figures | rows |
|---|---|---|
| ss_cold | vlog0=0.6402, vlod0=0.37951, ag=0.69518..1.0044, ad=0.4671..0.9596, ap=0.63036..1.0453, an=0.63036..1.0453, qp=8.3438e-09..1.08, qn=8.3443e-09..1.08, rp=-7.1354e-08..1.08, rn=1.1531e-07..1.08, ig=0.00028761, id=0.00045763, dac_settle_lsb=0.034044, mux_settle_uv=42.671, cmp_errors=0, string_ua=457.63 | trim_inputs_settled met on the schematic (42.671 uV (at most 100)); trim_dac_settled met on the schematic (0.0340444 LSB (at most 0.25)); trim_decisions met on the schematic (0 (at most 0)) |
| ff_hot_low | vlog0=0.46557, vlod0=0.37436, ag=0.54203..0.97438, ad=0.46257..0.95872, ap=0.44511..1.0453, an=0.44511..1.0453, qp=1.2015e-05..1.08, qn=1.2008e-05..1.08, rp=1.1018e-05..1.0992, rn=1.1668e-05..1.0971, ig=0.00047043, id=0.00053976, dac_settle_lsb=0.035575, mux_settle_uv=21, cmp_errors=0, string_ua=539.76 | trim_inputs_settled met on the schematic (21 uV (at most 100)); trim_dac_settled met on the schematic (0.035575 LSB (at most 0.25)); trim_decisions met on the schematic (0 (at most 0)) |
| ff_hot_high | vlog0=0.46593, vlod0=0.45755, ag=0.57205..1.1732, ad=0.56537..1.1718, ap=0.43263..1.2853, an=0.43263..1.2853, qp=1.1792e-05..1.32, qn=1.1786e-05..1.32, rp=7.0899e-06..1.3209, rn=-4.641e-06..1.32, ig=0.00065399, id=0.00065973, dac_settle_lsb=0.047676, mux_settle_uv=20.015, cmp_errors=0, string_ua=659.73 | trim_inputs_settled met on the schematic (20.0149 uV (at most 100)); trim_dac_settled met on the schematic (0.0476757 LSB (at most 0.25)); trim_decisions met on the schematic (0 (at most 0)) |
| ss_bcs_cold | vlog0=0.63987, vlod0=0.36207, ag=0.69474..1.0043, ad=0.45182..0.95661, ap=0.63036..1.0453, an=0.63036..1.0453, qp=8.3438e-09..1.08, qn=8.3443e-09..1.08, rp=-7.1343e-08..1.08, rn=1.1425e-07..1.08, ig=0.00032658, id=0.00053219, dac_settle_lsb=0.020999, mux_settle_uv=42.671, cmp_errors=0, string_ua=532.19 | trim_inputs_settled met on the schematic (42.671 uV (at most 100)); trim_dac_settled met on the schematic (0.0209991 LSB (at most 0.25)); trim_decisions met on the schematic (0 (at most 0)) |
| ss_bcs_hot | vlog0=0.57868, vlod0=0.37436, ag=0.64118..0.99382, ad=0.46257..0.95872, ap=0.56468..1.0453, an=0.56468..1.0453, qp=2.3251e-07..1.08, qn=2.3244e-07..1.08, rp=2.7718e-07..1.08, rn=4.9586e-07..1.08, ig=0.00038378, id=0.00053973, dac_settle_lsb=0.021489, mux_settle_uv=40.749, cmp_errors=0, string_ua=539.73 | trim_inputs_settled met on the schematic (40.7495 uV (at most 100)); trim_dac_settled met on the schematic (0.021489 LSB (at most 0.25)); trim_decisions met on the schematic (0 (at most 0)) |
| ff_wcs_cold | vlog0=0.53974, vlod0=0.46385, ag=0.63649..1.1859, ad=0.57089..1.1728, ap=0.51027..1.2853, an=0.51027..1.2853, qp=2.4803e-07..1.32, qn=2.4804e-07..1.32, rp=-2.952e-06..1.32, rn=-1.2619e-06..1.32, ig=0.00051054, id=0.00055939, dac_settle_lsb=0.064125, mux_settle_uv=11, cmp_errors=0, string_ua=559.38 | trim_inputs_settled met on the schematic (11 uV (at most 100)); trim_dac_settled met on the schematic (0.064125 LSB (at most 0.25)); trim_decisions met on the schematic (0 (at most 0)) |
| ff_wcs_hot | vlog0=0.46784, vlod0=0.47734, ag=0.57374..1.1735, ad=0.58271..1.1752, ap=0.43263..1.2853, an=0.43263..1.2853, qp=1.1826e-05..1.32, qn=1.1822e-05..1.32, rp=7.0808e-06..1.3209, rn=-5.0605e-06..1.32, ig=0.00057159, id=0.00056448, dac_settle_lsb=0.046266, mux_settle_uv=20.015, cmp_errors=0, string_ua=571.59 | trim_inputs_settled met on the schematic (20.0149 uV (at most 100)); trim_dac_settled met on the schematic (0.0462662 LSB (at most 0.25)); trim_decisions met on the schematic (0 (at most 0)) |

Command: `signoff sim crossings/zandla_crossings.toml trim --corner CROSSING --samples 0`

## search: trim searches and terminations, whole IP

| crossing | figures | rows |
|---|---|---|
| ss_cold | code_g=48, crossing_g=48.93, code_d=11, crossing_d=11.1, term_g_err_pct=1.8055, track_g_err_pct=-1.5275, term_d_err_pct=-0.26066, track_d_err_pct=-0.05098, cpu_s=68.037 | term_gate_search met on the schematic (1.80548 % (at least -4, at most 4)); term_drain_search met on the schematic (-0.26066 % (at least -4, at most 4)) |
| ff_hot_low | code_g=9, crossing_g=9.702, code_d=35, crossing_d=35.724, term_g_err_pct=-0.76132, track_g_err_pct=-1.6759, term_d_err_pct=-0.58302, track_d_err_pct=0.05028, cpu_s=42.428 | term_gate_search met on the schematic (-0.76132 % (at least -4, at most 4)); term_drain_search met on the schematic (-0.58302 % (at least -4, at most 4)) |
| ff_hot_high | code_g=6, crossing_g=6.0137, code_d=40, crossing_d=40.871, term_g_err_pct=-1.6489, track_g_err_pct=-1.6749, term_d_err_pct=-0.88732, track_d_err_pct=0.0566, cpu_s=32.574 | term_gate_search met on the schematic (-1.64894 % (at least -4, at most 4)); term_drain_search met on the schematic (-0.88732 % (at least -4, at most 4)) |
| ss_bcs_cold | code_g=42, crossing_g=42.035, code_d=22, crossing_d=22.494, term_g_err_pct=-1.5328, track_g_err_pct=-1.5761, term_d_err_pct=-0.40108, track_d_err_pct=0.11598, cpu_s=42.134 | term_gate_search met on the schematic (-1.53284 % (at least -4, at most 4)); term_drain_search met on the schematic (-0.40108 % (at least -4, at most 4)) |
| ss_bcs_hot | code_g=25, crossing_g=25.11, code_d=26, crossing_d=26.574, term_g_err_pct=-1.5511, track_g_err_pct=-1.6742, term_d_err_pct=-0.45668, track_d_err_pct=0.03358, cpu_s=49.769 | term_gate_search met on the schematic (-1.55114 % (at least -4, at most 4)); term_drain_search met on the schematic (-0.45668 % (at least -4, at most 4)) |
| ff_wcs_cold | code_g=18, crossing_g=18.173, code_d=28, crossing_d=28.007, term_g_err_pct=-0.39318, track_g_err_pct=-1.5151, term_d_err_pct=-0.03322, track_d_err_pct=-0.0138, cpu_s=53.234 | term_gate_search met on the schematic (-0.39318 % (at least -4, at most 4)); term_drain_search met on the schematic (-0.03322 % (at least -4, at most 4)) |
| ff_wcs_hot | code_g=10, crossing_g=10.901, code_d=29, crossing_d=29.6, term_g_err_pct=2.4403, track_g_err_pct=-1.6824, term_d_err_pct=-1.1842, track_d_err_pct=-0.00458, cpu_s=52.98 | term_gate_search met on the schematic (2.44028 % (at least -4, at most 4)); term_drain_search met on the schematic (-1.18422 % (at least -4, at most 4)) |

Command: `signoff sim crossings/zandla_crossings.toml search --corner CROSSING --samples 0`

## cell_gm: gain cell

| crossing | figures | rows |
|---|---|---|
| ss_cold | id_ma=3.4958, gm_2g_ms=45.163, id_low_ma=3.4958, rin_2g_ohm=6.1011, rin_5g_ohm=5.9799, cin_2g_ff=404.95 | cell_gm met (45.16267 mS (at least 38)); cell_input_resistance met (5.979885 ohm (at least 2.33, at most 9.5)) |
| ff_hot_low | id_ma=3.5023, gm_2g_ms=37.768, id_low_ma=3.5022, rin_2g_ohm=6.5919, rin_5g_ohm=6.4499, cin_2g_ff=379.91 | cell_gm missed (37.76811 mS (at least 38)); cell_input_resistance met (6.449907 ohm (at least 2.33, at most 9.5)) |
| ff_hot_high | id_ma=3.5027, gm_2g_ms=37.784, id_low_ma=3.5027, rin_2g_ohm=6.2769, rin_5g_ohm=6.1124, cin_2g_ff=369.29 | cell_gm missed (37.78434 mS (at least 38)); cell_input_resistance met (6.112366 ohm (at least 2.33, at most 9.5)) |
| ss_bcs_cold | id_ma=3.4958, gm_2g_ms=45.163, id_low_ma=3.4958, rin_2g_ohm=6.1011, rin_5g_ohm=5.9799, cin_2g_ff=404.95 | cell_gm met (45.16267 mS (at least 38)); cell_input_resistance met (5.979885 ohm (at least 2.33, at most 9.5)) |
| ss_bcs_hot | id_ma=3.4982, gm_2g_ms=38.406, id_low_ma=3.4982, rin_2g_ohm=6.758, rin_5g_ohm=6.6121, cin_2g_ff=374.45 | cell_gm met (38.40629 mS (at least 38)); cell_input_resistance met (6.612051 ohm (at least 2.33, at most 9.5)) |
| ff_wcs_cold | id_ma=3.5, gm_2g_ms=43.822, id_low_ma=3.5, rin_2g_ohm=5.927, rin_5g_ohm=5.8141, cin_2g_ff=403.13 | cell_gm met (43.82165 mS (at least 38)); cell_input_resistance met (5.814134 ohm (at least 2.33, at most 9.5)) |
| ff_wcs_hot | id_ma=3.5027, gm_2g_ms=37.784, id_low_ma=3.5027, rin_2g_ohm=6.2769, rin_5g_ohm=6.1124, cin_2g_ff=369.29 | cell_gm missed (37.78434 mS (at least 38)); cell_input_resistance met (6.112366 ohm (at least 2.33, at most 9.5)) |

Command: `signoff sim crossings/zandla_core_crossings.toml cell_gm --corner CROSSING --samples 0`

## term_span: terminations at both DAC ends

| crossing | figures | rows |
|---|---|---|
| ss_cold | g_gate_code0_ms=15.863, g_gate_code63_ms=52.653, g_drain_code0_ms=25.787, g_drain_code63_ms=15.863 | gate_span_low met (15.86305 mS (at most 19.4)); gate_span_high met (52.65282 mS (at least 22)); drain_span_low met (15.86301 mS (at most 19.4)); drain_span_high met (25.78734 mS (at least 22)) |
| ff_hot_low | g_gate_code0_ms=19.071, g_gate_code63_ms=65.437, g_drain_code0_ms=32.016, g_drain_code63_ms=18.947 | gate_span_low met (19.0708 mS (at most 19.4)); gate_span_high met (65.43686 mS (at least 22)); drain_span_low met (18.94669 mS (at most 19.4)); drain_span_high met (32.01605 mS (at least 22)) |
| ff_hot_high | g_gate_code0_ms=19.134, g_gate_code63_ms=110.28, g_drain_code0_ms=36.855, g_drain_code63_ms=18.947 | gate_span_low met (19.13435 mS (at most 19.4)); gate_span_high met (110.2825 mS (at least 22)); drain_span_low met (18.94678 mS (at most 19.4)); drain_span_high met (36.85464 mS (at least 22)) |
| ss_bcs_cold | g_gate_code0_ms=19.23, g_gate_code63_ms=56.02, g_drain_code0_ms=29.155, g_drain_code63_ms=19.23 | gate_span_low met (19.23044 mS (at most 19.4)); gate_span_high met (56.02022 mS (at least 22)); drain_span_low met (19.23039 mS (at most 19.4)); drain_span_high met (29.15473 mS (at least 22)) |
| ss_bcs_hot | g_gate_code0_ms=18.954, g_gate_code63_ms=49.856, g_drain_code0_ms=27.955, g_drain_code63_ms=18.945 | gate_span_low met (18.95449 mS (at most 19.4)); gate_span_high met (49.85616 mS (at least 22)); drain_span_low met (18.94508 mS (at most 19.4)); drain_span_high met (27.95516 mS (at least 22)) |
| ff_wcs_cold | g_gate_code0_ms=15.864, g_gate_code63_ms=172.95, g_drain_code0_ms=37.488, g_drain_code63_ms=15.863 | gate_span_low met (15.86449 mS (at most 19.4)); gate_span_high met (172.9493 mS (at least 22)); drain_span_low met (15.863 mS (at most 19.4)); drain_span_high met (37.48802 mS (at least 22)) |
| ff_wcs_hot | g_gate_code0_ms=15.801, g_gate_code63_ms=106.95, g_drain_code0_ms=33.521, g_drain_code63_ms=15.613 | gate_span_low met (15.80096 mS (at most 19.4)); gate_span_high met (106.9491 mS (at least 22)); drain_span_low met (15.61339 mS (at most 19.4)); drain_span_high met (33.52126 mS (at least 22)) |

Command: `signoff sim crossings/zandla_core_crossings.toml term_span --corner CROSSING --samples 0`

## Misses

- cell_gm at ff_hot_low: cell_gm missed, 37.76811 mS (at least 38)
- cell_gm at ff_hot_high: cell_gm missed, 37.78434 mS (at least 38)
- cell_gm at ff_wcs_hot: cell_gm missed, 37.78434 mS (at least 38)
