# Spine report: riglet_dicelat_1 beside sky130_fd_sc_hd__dlxtp_1

Written by `riglet report` from measured files (see riglet/report.py); numbers are not typed by hand.

| | riglet_dicelat_1 | sky130_fd_sc_hd__dlxtp_1 | source |
|---|---|---|---|
| width x height (um) | 10.12 x 5.44 | 5.52 x 2.72 | LEF SIZE |
| area (um^2) | 55.05 | 15.01 | LEF SIZE |
| devices | 26 | 18 | CDL |
| tt GATE->Q cell_rise (ps) | 275.9 | 334.1 | Liberty tt_025C_1v80 |
| tt GATE->Q cell_fall (ps) | 296.2 | 296.8 | Liberty tt_025C_1v80 |
| tt GATE->Q rise_transition (ps) | 69.1 | 47.8 | Liberty tt_025C_1v80 |
| tt GATE->Q fall_transition (ps) | 41.5 | 30.1 | Liberty tt_025C_1v80 |
| tt D->Q cell_rise (ps) | 348.7 | 348.3 | Liberty tt_025C_1v80 |
| tt D->Q cell_fall (ps) | 464.0 | 260.8 | Liberty tt_025C_1v80 |
| tt D->Q rise_transition (ps) | 71.2 | 47.6 | Liberty tt_025C_1v80 |
| tt D->Q fall_transition (ps) | 41.4 | 29.8 | Liberty tt_025C_1v80 |
| tt D capacitance (fF) | 6.03 | 1.77 | Liberty |
| tt GATE capacitance (fF) | 9.92 | 1.75 | Liberty |
| ss GATE->Q cell_rise (ps) | 400.5 | 666.3 | Liberty ss_100C_1v60 |
| ss GATE->Q cell_fall (ps) | 430.0 | 561.6 | Liberty ss_100C_1v60 |
| ss GATE->Q rise_transition (ps) | 100.1 | 80.3 | Liberty ss_100C_1v60 |
| ss GATE->Q fall_transition (ps) | 58.2 | 54.8 | Liberty ss_100C_1v60 |
| ss D->Q cell_rise (ps) | 528.7 | 695.2 | Liberty ss_100C_1v60 |
| ss D->Q cell_fall (ps) | 700.8 | 473.6 | Liberty ss_100C_1v60 |
| ss D->Q rise_transition (ps) | 103.9 | 80.2 | Liberty ss_100C_1v60 |
| ss D->Q fall_transition (ps) | 58.1 | 54.4 | Liberty ss_100C_1v60 |
| ss D capacitance (fF) | 5.92 | 1.66 | Liberty |
| ss GATE capacitance (fF) | 9.78 | 1.64 | Liberty |

Delays at input slew 0.1224745 ns (20-80 %) and load 3.42 fF; the kit's figures are interpolated in its own table at the same point (riglet.signoff.liberty.kit_reference). riglet: ngspice on the Magic RC extraction, libs.tech/combined models; kit: its published Liberty.

## CI time per step

Measured by `riglet signoff` (build/signoff_times.tsv).

| cell | step | seconds |
|---|---|---|
| riglet_tapdh | build_from_source | 0.9 |
| riglet_tapdh | drc_magic_ctx | 0.9 |
| riglet_tapdh | drc_klayout_ctx | 3.2 |
| riglet_tapdh | drc_magic_array | 0.9 |
| riglet_tapdh | drc_klayout_array | 3.2 |
| riglet_tapdh | ties | 0.4 |
| riglet_tapdh | abut_kit_kit | 7.1 |
| riglet_tapdh | abut_kit_relaxed | 7.1 |
| riglet_tapdh | contacts | 0.0 |
| riglet_tapdh | kit_xor | 0.2 |
| riglet_tapdh | views_regenerated | 5.2 |
| riglet_tapdh | lef_compare | 0.0 |
| riglet_tapdh | liberty_tt | 0.0 |
| riglet_tapdh | liberty_ss | 0.0 |
| riglet_tapdh | opensta | 0.0 |
| riglet_dicelat_1 | build_from_source | 29.1 |
| riglet_dicelat_1 | drc_magic_ctx | 0.9 |
| riglet_dicelat_1 | drc_klayout_ctx | 3.0 |
| riglet_dicelat_1 | drc_magic_array | 0.9 |
| riglet_dicelat_1 | drc_klayout_array | 2.9 |
| riglet_dicelat_1 | lvs | 0.3 |
| riglet_dicelat_1 | abut_kit_kit | 17.9 |
| riglet_dicelat_1 | abut_kit_relaxed | 35.2 |
| riglet_dicelat_1 | storage_pairs | 0.0 |
| riglet_dicelat_1 | contacts | 0.0 |
| riglet_dicelat_1 | kit_xor | 0.3 |
| riglet_dicelat_1 | views_regenerated | 64.1 |
| riglet_dicelat_1 | lef_compare | 0.0 |
| riglet_dicelat_1 | function_tt_ss | 7.2 |
| riglet_dicelat_1 | upset_single_node | 8.4 |
| riglet_dicelat_1 | liberty_tt | 0.0 |
| riglet_dicelat_1 | liberty_ss | 0.0 |
| riglet_dicelat_1 | resim_arc | 4.2 |
| riglet_dicelat_1 | verilog_specify | 0.0 |
| riglet_dicelat_1 | opensta | 0.0 |
| riglet_decapdh | build_from_source | 0.7 |
| riglet_decapdh | drc_magic_ctx | 0.6 |
| riglet_decapdh | drc_klayout_ctx | 2.3 |
| riglet_decapdh | drc_magic_array | 0.6 |
| riglet_decapdh | drc_klayout_array | 2.1 |
| riglet_decapdh | lvs | 0.3 |
| riglet_decapdh | abut_kit_kit | 8.5 |
| riglet_decapdh | abut_kit_relaxed | 9.8 |
| riglet_decapdh | contacts | 0.0 |
| riglet_decapdh | kit_xor | 0.1 |
| riglet_decapdh | views_regenerated | 9.2 |
| riglet_decapdh | lef_compare | 0.0 |
| riglet_decapdh | liberty_tt | 0.0 |
| riglet_decapdh | liberty_ss | 0.0 |
| riglet_decapdh | opensta | 0.0 |
| riglet_decapdh | decap_cap | 0.0 |

## CI time per stage

Measured by `make test` (build/ci_times.tsv), on 8 cores.

| stage | seconds |
|---|---|
| riglet signoff | 239 |
| riglet block | 66 |
| pytest tests | 409 |
