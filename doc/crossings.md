# Crossings

Each block's shortest bench was run once at the crossings of the supply, temperature and process ranges that the signed-off corners leave out: slow and cold, fast and hot at both supplies, and each MOS process against the opposite passives. These runs are outside CI. Figures are on the netlists that the configurations name (extracted leaves where a layout exists), without mismatch.

Written by `make crossings` (tools/crossings.py) on 2026-12-23 from commit 60bd492.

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
| ss_cold | i1=-0.0034795, i2=-0.0034795, i3=-0.0034795, vgb=0.59645, vgbs=0.59629, vx=0.92602, va=0.4447, mirror_err_pct=0.58614, cell_ma=3.4795, vgbs_mv=-0.1612, iref_room_mv=153.98, iref_node_v=0.92602, cas_vds_mv=481.32, gm=0.048912, gm_id=14.057, cas_margin_mv=339.05, f_cross=1.0878e+07, phase=-76.38, phase_margin_deg=103.62 | bias_loop met on the schematic (103.6197 deg (at least 45)); mirror met on the schematic (0.5861429 % (at most 5)); mirror_fast_hot met on the schematic (0.4188286 % (at most 5)); vgbs_tracking met on the schematic (-0.1612 mV (at least -5, at most 5)) |
| ff_hot_low | i1=-0.003521, i2=-0.003521, i3=-0.003521, vgb=0.40829, vgbs=0.40911, vx=0.87737, va=0.58889, mirror_err_pct=0.60054, cell_ma=3.521, vgbs_mv=0.8225, iref_room_mv=202.63, iref_node_v=0.87737, cas_vds_mv=288.48, gm=0.040872, gm_id=11.608, cas_margin_mv=116.18, f_cross=8.5103e+06, phase=-64.693, phase_margin_deg=115.31 | bias_loop met on the schematic (115.3065 deg (at least 45)); mirror met on the schematic (0.6005429 % (at most 5)); mirror_fast_hot met on the schematic (0.8351429 % (at most 5)); vgbs_tracking met on the schematic (0.8225 mV (at least -5, at most 5)) |
| ff_hot_high | i1=-0.0035292, i2=-0.0035292, i3=-0.0035292, vgb=0.39599, vgbs=0.3971, vx=1.0848, va=0.80858, mirror_err_pct=0.83514, cell_ma=3.5292, vgbs_mv=1.1056, iref_room_mv=235.18, iref_node_v=1.0848, cas_vds_mv=276.25, gm=0.041141, gm_id=11.657, cas_margin_mv=104.68, f_cross=1.0275e+07, phase=-75.522, phase_margin_deg=104.48 | bias_loop met on the schematic (104.4778 deg (at least 45)); mirror met on the schematic (0.8351429 % (at most 5)); mirror_fast_hot met on the schematic (0.8351429 % (at most 5)); vgbs_tracking met on the schematic (1.1056 mV (at least -5, at most 5)) |
| ss_bcs_cold | i1=-0.0034795, i2=-0.0034795, i3=-0.0034795, vgb=0.59645, vgbs=0.59644, vx=0.92602, va=0.4447, mirror_err_pct=0.58614, cell_ma=3.4795, vgbs_mv=-0.0161, iref_room_mv=153.98, iref_node_v=0.92602, cas_vds_mv=481.32, gm=0.048912, gm_id=14.057, cas_margin_mv=339.05, f_cross=1.2889e+07, phase=-76.06, phase_margin_deg=103.94 | bias_loop met on the schematic (103.9399 deg (at least 45)); mirror met on the schematic (0.5861429 % (at most 5)); mirror_fast_hot met on the schematic (0.4188286 % (at most 5)); vgbs_tracking met on the schematic (-0.0161 mV (at least -5, at most 5)) |
| ss_bcs_hot | i1=-0.0035024, i2=-0.0035024, i3=-0.0035024, vgb=0.52769, vgbs=0.52813, vx=0.89672, va=0.49732, mirror_err_pct=0.069143, cell_ma=3.5024, vgbs_mv=0.4388, iref_room_mv=183.28, iref_node_v=0.89672, cas_vds_mv=399.41, gm=0.041564, gm_id=11.867, cas_margin_mv=230.88, f_cross=9.035e+06, phase=-66.358, phase_margin_deg=113.64 | bias_loop met on the schematic (113.6421 deg (at least 45)); mirror met on the schematic (0.06914286 % (at most 5)); mirror_fast_hot met on the schematic (0.4188286 % (at most 5)); vgbs_tracking met on the schematic (0.4388 mV (at least -5, at most 5)) |
| ff_wcs_cold | i1=-0.0035055, i2=-0.0035055, i3=-0.0035055, vgb=0.47627, vgbs=0.47681, vx=1.1238, va=0.75448, mirror_err_pct=0.15634, cell_ma=3.5055, vgbs_mv=0.5351, iref_room_mv=196.18, iref_node_v=1.1238, cas_vds_mv=369.34, gm=0.04731, gm_id=13.496, cas_margin_mv=221.15, f_cross=1.4615e+07, phase=-84.81, phase_margin_deg=95.19 | bias_loop met on the schematic (95.19022 deg (at least 45)); mirror met on the schematic (0.1563429 % (at most 5)); mirror_fast_hot met on the schematic (0.8351429 % (at most 5)); vgbs_tracking met on the schematic (0.5351 mV (at least -5, at most 5)) |
| ff_wcs_hot | i1=-0.0035292, i2=-0.0035292, i3=-0.0035292, vgb=0.39599, vgbs=0.39698, vx=1.0848, va=0.80858, mirror_err_pct=0.83514, cell_ma=3.5292, vgbs_mv=0.9903, iref_room_mv=235.18, iref_node_v=1.0848, cas_vds_mv=276.25, gm=0.041141, gm_id=11.657, cas_margin_mv=104.68, f_cross=8.5382e+06, phase=-72.819, phase_margin_deg=107.18 | bias_loop met on the schematic (107.1812 deg (at least 45)); mirror met on the schematic (0.8351429 % (at most 5)); mirror_fast_hot met on the schematic (0.8351429 % (at most 5)); vgbs_tracking met on the schematic (0.9903 mV (at least -5, at most 5)) |

Command: `signoff sim crossings/zandla_crossings.toml bias --corner CROSSING --samples 0`

## trim: DACs, multiplexer and comparator

| crossing | figures | rows |
|---|---|---|
| ss_cold | vlog0=0.62041, vlod0=0.37951, ag=0.67755..1.001, ad=0.4671..0.9596, ap=0.60828..1.0453, an=0.60828..1.0453, qp=8.3436e-09..1.08, qn=8.3443e-09..1.08, rp=-8.1144e-08..1.08, rn=1.1421e-07..1.08, ig=0.00030066, id=0.00045763, dac_settle_lsb=0.043028, mux_settle_uv=37.459, cmp_errors=0, string_ua=457.63 | trim_inputs_settled met on the schematic (37.4594 uV (at most 100)); trim_dac_settled met on the schematic (0.0430279 LSB (at most 0.25)); trim_decisions met on the schematic (0 (at most 0)) |
| ff_hot_low | vlog0=0.44209, vlod0=0.37436, ag=0.52133..0.97034, ad=0.46257..0.95872, ap=0.42011..1.0453, an=0.42011..1.0453, qp=1.2007e-05..1.08, qn=1.2e-05..1.08, rp=1.1016e-05..1.0929, rn=1.1228e-05..1.0933, ig=0.00048843, id=0.00053976, dac_settle_lsb=0.049562, mux_settle_uv=21, cmp_errors=0, string_ua=539.76 | trim_inputs_settled met on the schematic (21 uV (at most 100)); trim_dac_settled met on the schematic (0.0495616 LSB (at most 0.25)); trim_decisions met on the schematic (0 (at most 0)) |
| ff_hot_high | vlog0=0.44246, vlod0=0.45755, ag=0.55132..1.1691, ad=0.56537..1.1718, ap=0.40781..1.2853, an=0.40781..1.2853, qp=1.1105e-05..1.32, qn=1.1402e-05..1.32, rp=7.104e-06..1.3416, rn=1.0855e-05..1.32, ig=0.00067198, id=0.00065973, dac_settle_lsb=0.060671, mux_settle_uv=21.022, cmp_errors=0, string_ua=671.98 | trim_inputs_settled met on the schematic (21.0219 uV (at most 100)); trim_dac_settled met on the schematic (0.0606711 LSB (at most 0.25)); trim_decisions met on the schematic (0 (at most 0)) |
| ss_bcs_cold | vlog0=0.6194, vlod0=0.36207, ag=0.6766..1.0008, ad=0.45182..0.95661, ap=0.60828..1.0453, an=0.60828..1.0453, qp=8.3438e-09..1.08, qn=8.3443e-09..1.08, rp=-8.0393e-08..1.08, rn=1.1298e-07..1.08, ig=0.00034181, id=0.00053219, dac_settle_lsb=0.052683, mux_settle_uv=37.459, cmp_errors=0, string_ua=532.19 | trim_inputs_settled met on the schematic (37.4594 uV (at most 100)); trim_dac_settled met on the schematic (0.0526825 LSB (at most 0.25)); trim_decisions met on the schematic (0 (at most 0)) |
| ss_bcs_hot | vlog0=0.55526, vlod0=0.37436, ag=0.62052..0.98979, ad=0.46257..0.95872, ap=0.53953..1.0453, an=0.53953..1.0453, qp=2.3251e-07..1.08, qn=2.3228e-07..1.08, rp=2.761e-07..1.08, rn=4.1583e-07..1.08, ig=0.00040173, id=0.00053973, dac_settle_lsb=0.039799, mux_settle_uv=40, cmp_errors=0, string_ua=539.73 | trim_inputs_settled met on the schematic (40 uV (at most 100)); trim_dac_settled met on the schematic (0.0397985 LSB (at most 0.25)); trim_decisions met on the schematic (0 (at most 0)) |
| ff_wcs_cold | vlog0=0.51885, vlod0=0.46385, ag=0.61794..1.1823, ad=0.57089..1.1728, ap=0.48808..1.2853, an=0.48808..1.2853, qp=2.4803e-07..1.32, qn=2.4803e-07..1.32, rp=-2.9536e-06..1.32, rn=-2.278e-06..1.32, ig=0.00052424, id=0.00055939, dac_settle_lsb=0.084217, mux_settle_uv=11, cmp_errors=0, string_ua=559.38 | trim_inputs_settled met on the schematic (11 uV (at most 100)); trim_dac_settled met on the schematic (0.0842168 LSB (at most 0.25)); trim_decisions met on the schematic (0 (at most 0)) |
| ff_wcs_hot | vlog0=0.44444, vlod0=0.47734, ag=0.55306..1.1695, ad=0.58271..1.1752, ap=0.40781..1.2853, an=0.40781..1.2853, qp=1.1803e-05..1.32, qn=1.1799e-05..1.32, rp=7.0516e-06..1.3418, rn=1.0853e-05..1.32, ig=0.0005873, id=0.00056448, dac_settle_lsb=0.060456, mux_settle_uv=21.022, cmp_errors=0, string_ua=587.3 | trim_inputs_settled met on the schematic (21.0219 uV (at most 100)); trim_dac_settled met on the schematic (0.0604561 LSB (at most 0.25)); trim_decisions met on the schematic (0 (at most 0)) |

Command: `signoff sim crossings/zandla_crossings.toml trim --corner CROSSING --samples 0`

## search: trim searches and terminations, whole IP

| crossing | figures | rows |
|---|---|---|
| ss_cold | code_g=46, crossing_g=46.498, code_d=11, crossing_d=11.099, term_g_err_pct=0.3303, track_g_err_pct=-1.5485, term_d_err_pct=-0.24816, track_d_err_pct=-0.03904, cpu_s=32.76 | term_gate_search met on the schematic (0.3303 % (at least -4, at most 4)); term_drain_search met on the schematic (-0.24816 % (at least -4, at most 4)) |
| ff_hot_low | code_g=9, crossing_g=9.1928, code_d=35, crossing_d=35.724, term_g_err_pct=-1.424, track_g_err_pct=-1.6946, term_d_err_pct=-0.57984, track_d_err_pct=0.05328, cpu_s=19.187 | term_gate_search met on the schematic (-1.42402 % (at least -4, at most 4)); term_drain_search met on the schematic (-0.57984 % (at least -4, at most 4)) |
| ff_hot_high | code_g=5, crossing_g=5.7543, code_d=40, crossing_d=40.871, term_g_err_pct=-0.32664, track_g_err_pct=-1.6924, term_d_err_pct=-0.88494, track_d_err_pct=0.0588, cpu_s=24.466 | term_gate_search met on the schematic (-0.32664 % (at least -4, at most 4)); term_drain_search met on the schematic (-0.88494 % (at least -4, at most 4)) |
| ss_bcs_cold | code_g=39, crossing_g=39.942, code_d=22, crossing_d=22.494, term_g_err_pct=-0.48362, track_g_err_pct=-1.602, term_d_err_pct=-0.39494, track_d_err_pct=0.12162, cpu_s=29.058 | term_gate_search met on the schematic (-0.48362 % (at least -4, at most 4)); term_drain_search met on the schematic (-0.39494 % (at least -4, at most 4)) |
| ss_bcs_hot | code_g=23, crossing_g=23.777, code_d=26, crossing_d=26.574, term_g_err_pct=-0.819, track_g_err_pct=-1.6939, term_d_err_pct=-0.45216, track_d_err_pct=0.03768, cpu_s=29.394 | term_gate_search met on the schematic (-0.819 % (at least -4, at most 4)); term_drain_search met on the schematic (-0.45216 % (at least -4, at most 4)) |
| ff_wcs_cold | code_g=17, crossing_g=17.595, code_d=28, crossing_d=28.007, term_g_err_pct=2.3515, track_g_err_pct=-1.5318, term_d_err_pct=-0.02684, track_d_err_pct=-0.0076, cpu_s=38.096 | term_gate_search met on the schematic (2.35146 % (at least -4, at most 4)); term_drain_search met on the schematic (-0.02684 % (at least -4, at most 4)) |
| ff_wcs_hot | code_g=10, crossing_g=10.505, code_d=29, crossing_d=29.6, term_g_err_pct=0.69328, track_g_err_pct=-1.6993, term_d_err_pct=-1.1798, track_d_err_pct=-0.00028, cpu_s=24.86 | term_gate_search met on the schematic (0.69328 % (at least -4, at most 4)); term_drain_search met on the schematic (-1.1798 % (at least -4, at most 4)) |

Command: `signoff sim crossings/zandla_crossings.toml search --corner CROSSING --samples 0`

## cell_gm: gain cell

| crossing | figures | rows |
|---|---|---|
| ss_cold | id_ma=3.4967, gm_2g_ms=48.779 | cell_gm met (48.77855 mS (at least 38)) |
| ff_hot_low | id_ma=3.5032, gm_2g_ms=40.446 | cell_gm met (40.4459 mS (at least 38)) |
| ff_hot_high | id_ma=3.5036, gm_2g_ms=40.652 | cell_gm met (40.65226 mS (at least 38)) |
| ss_bcs_cold | id_ma=3.4967, gm_2g_ms=48.779 | cell_gm met (48.77855 mS (at least 38)) |
| ss_bcs_hot | id_ma=3.4991, gm_2g_ms=41.231 | cell_gm met (41.23145 mS (at least 38)) |
| ff_wcs_cold | id_ma=3.5008, gm_2g_ms=46.977 | cell_gm met (46.9771 mS (at least 38)) |
| ff_wcs_hot | id_ma=3.5036, gm_2g_ms=40.652 | cell_gm met (40.65226 mS (at least 38)) |

Command: `signoff sim crossings/zandla_core_crossings.toml cell_gm --corner CROSSING --samples 0`

## term_span: terminations at both DAC ends

| crossing | figures | rows |
|---|---|---|
| ss_cold | g_gate_code0_ms=15.863, g_gate_code63_ms=52.653, g_drain_code0_ms=25.787, g_drain_code63_ms=15.863 | gate_span_low met (15.86305 mS (at most 19.4)); gate_span_high met (52.65283 mS (at least 22)); drain_span_low met (15.86301 mS (at most 19.4)); drain_span_high met (25.78734 mS (at least 22)) |
| ff_hot_low | g_gate_code0_ms=19.071, g_gate_code63_ms=65.437, g_drain_code0_ms=32.016, g_drain_code63_ms=18.947 | gate_span_low met (19.0708 mS (at most 19.4)); gate_span_high met (65.43687 mS (at least 22)); drain_span_low met (18.94669 mS (at most 19.4)); drain_span_high met (32.01605 mS (at least 22)) |
| ff_hot_high | g_gate_code0_ms=19.134, g_gate_code63_ms=110.28, g_drain_code0_ms=36.855, g_drain_code63_ms=18.947 | gate_span_low met (19.13435 mS (at most 19.4)); gate_span_high met (110.2825 mS (at least 22)); drain_span_low met (18.94678 mS (at most 19.4)); drain_span_high met (36.85464 mS (at least 22)) |
| ss_bcs_cold | g_gate_code0_ms=19.23, g_gate_code63_ms=56.02, g_drain_code0_ms=29.155, g_drain_code63_ms=19.23 | gate_span_low met (19.23044 mS (at most 19.4)); gate_span_high met (56.02022 mS (at least 22)); drain_span_low met (19.23039 mS (at most 19.4)); drain_span_high met (29.15473 mS (at least 22)) |
| ss_bcs_hot | g_gate_code0_ms=18.954, g_gate_code63_ms=49.856, g_drain_code0_ms=27.955, g_drain_code63_ms=18.945 | gate_span_low met (18.95449 mS (at most 19.4)); gate_span_high met (49.85616 mS (at least 22)); drain_span_low met (18.94508 mS (at most 19.4)); drain_span_high met (27.95516 mS (at least 22)) |
| ff_wcs_cold | g_gate_code0_ms=15.864, g_gate_code63_ms=172.95, g_drain_code0_ms=37.488, g_drain_code63_ms=15.863 | gate_span_low met (15.86449 mS (at most 19.4)); gate_span_high met (172.9493 mS (at least 22)); drain_span_low met (15.863 mS (at most 19.4)); drain_span_high met (37.48802 mS (at least 22)) |
| ff_wcs_hot | g_gate_code0_ms=15.801, g_gate_code63_ms=106.95, g_drain_code0_ms=33.521, g_drain_code63_ms=15.613 | gate_span_low met (15.80096 mS (at most 19.4)); gate_span_high met (106.9491 mS (at least 22)); drain_span_low met (15.61339 mS (at most 19.4)); drain_span_high met (33.52126 mS (at least 22)) |

Command: `signoff sim crossings/zandla_core_crossings.toml term_span --corner CROSSING --samples 0`

## Misses

None.
