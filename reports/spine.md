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
| riglet_tapdh | build_from_source | 1.3 |
| riglet_tapdh | drc_magic_ctx | 1.1 |
| riglet_tapdh | drc_klayout_ctx | 3.8 |
| riglet_tapdh | drc_magic_array | 1.0 |
| riglet_tapdh | drc_klayout_array | 3.1 |
| riglet_tapdh | ties | 0.4 |
| riglet_tapdh | contacts | 0.0 |
| riglet_tapdh | kit_xor | 0.4 |
| riglet_tapdh | views_regenerated | 1.7 |
| riglet_tapdh | lef_compare | 0.0 |
| riglet_dicelat_1 | build_from_source | 28.9 |
| riglet_dicelat_1 | drc_magic_ctx | 1.1 |
| riglet_dicelat_1 | drc_klayout_ctx | 3.9 |
| riglet_dicelat_1 | drc_magic_array | 1.0 |
| riglet_dicelat_1 | drc_klayout_array | 3.2 |
| riglet_dicelat_1 | lvs | 0.4 |
| riglet_dicelat_1 | storage_pairs | 0.0 |
| riglet_dicelat_1 | contacts | 0.0 |
| riglet_dicelat_1 | kit_xor | 0.5 |
| riglet_dicelat_1 | views_regenerated | 93.5 |
| riglet_dicelat_1 | lef_compare | 0.0 |
| riglet_dicelat_1 | function_tt_ss | 13.0 |
| riglet_dicelat_1 | upset_single_node | 18.3 |
| riglet_dicelat_1 | liberty_tt | 0.0 |
| riglet_dicelat_1 | liberty_ss | 0.0 |
| riglet_dicelat_1 | resim_arc | 10.1 |
| riglet_dicelat_1 | verilog_specify | 0.0 |
| riglet_dicelat_1 | opensta | 0.1 |

## CI time per stage

Measured by `make test` (build/ci_times.tsv), on 8 cores.

| stage | seconds |
|---|---|
| riglet signoff | 188 |
| riglet block | 93 |
| pytest tests | 350 |
