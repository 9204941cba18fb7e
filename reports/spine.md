# Spine report: riglet_dicelat_1 beside sky130_fd_sc_hd__dlxtp_1

Written by `riglet report` from measured files (see riglet/report.py); numbers are not typed by hand.

| | riglet_dicelat_1 | sky130_fd_sc_hd__dlxtp_1 | source |
|---|---|---|---|
| width x height (um) | 8.74 x 5.44 | 5.52 x 2.72 | LEF SIZE |
| area (um^2) | 47.55 | 15.01 | LEF SIZE |
| devices | 26 | 18 | CDL |
| tt GATE->Q cell_rise (ps) | 275.8 | 334.1 | Liberty tt_025C_1v80 |
| tt GATE->Q cell_fall (ps) | 297.8 | 296.8 | Liberty tt_025C_1v80 |
| tt GATE->Q rise_transition (ps) | 66.5 | 47.8 | Liberty tt_025C_1v80 |
| tt GATE->Q fall_transition (ps) | 39.0 | 30.1 | Liberty tt_025C_1v80 |
| tt D->Q cell_rise (ps) | 333.9 | 348.3 | Liberty tt_025C_1v80 |
| tt D->Q cell_fall (ps) | 476.6 | 260.8 | Liberty tt_025C_1v80 |
| tt D->Q rise_transition (ps) | 68.5 | 47.6 | Liberty tt_025C_1v80 |
| tt D->Q fall_transition (ps) | 38.9 | 29.8 | Liberty tt_025C_1v80 |
| tt D capacitance (fF) | 4.34 | 1.77 | Liberty |
| tt GATE capacitance (fF) | 8.34 | 1.75 | Liberty |
| ss GATE->Q cell_rise (ps) | 399.1 | 666.3 | Liberty ss_100C_1v60 |
| ss GATE->Q cell_fall (ps) | 422.4 | 561.6 | Liberty ss_100C_1v60 |
| ss GATE->Q rise_transition (ps) | 94.7 | 80.3 | Liberty ss_100C_1v60 |
| ss GATE->Q fall_transition (ps) | 54.2 | 54.8 | Liberty ss_100C_1v60 |
| ss D->Q cell_rise (ps) | 504.7 | 695.2 | Liberty ss_100C_1v60 |
| ss D->Q cell_fall (ps) | 712.4 | 473.6 | Liberty ss_100C_1v60 |
| ss D->Q rise_transition (ps) | 98.2 | 80.2 | Liberty ss_100C_1v60 |
| ss D->Q fall_transition (ps) | 54.1 | 54.4 | Liberty ss_100C_1v60 |
| ss D capacitance (fF) | 4.24 | 1.66 | Liberty |
| ss GATE capacitance (fF) | 8.20 | 1.64 | Liberty |

Delays at input slew 0.1224745 ns (20-80 %) and load 3.42 fF; the kit's figures are interpolated in its own table at the same point (riglet.signoff.liberty.kit_reference). riglet: ngspice on the Magic RC extraction, libs.tech/combined models; kit: its published Liberty.

## Pin access (S10)

A signal pin's access points are the mcon positions on the hd met1 horizontal tracks (y = 170 + 340 k nm), at any x on the 5 nm grid, inside the pin's li1, at mcon space from every mcon and with a met1 landing at met1 space from every met1 shape and rail, points closer than one met1 pitch (340 nm) counted once (riglet/signoff/access.py). Target: at least 3 per signal pin (SPEC S10; a row of GAPS.md, not a sign-off step).

| cell | pin | access points | >= 3 |
|---|---|---|---|
| riglet_dicelat_1 | D | 0 | no |
| riglet_dicelat_1 | GATE | 1 | no |
| riglet_dicelat_1 | Q | 5 | yes |
| sky130_fd_sc_hd__dlxtp_1 | D | 1 | no |
| sky130_fd_sc_hd__dlxtp_1 | GATE | 2 | no |
| sky130_fd_sc_hd__dlxtp_1 | Q | 6 | yes |

Commands (the same figures, with the points in nm):

- riglet_dicelat_1 (built from source): `riglet build riglet_dicelat_1 && python -m riglet.signoff.access build/riglet_dicelat_1/riglet_dicelat_1.gds riglet_dicelat_1 --minimum 3`
- sky130_fd_sc_hd__dlxtp_1 (the kit's GDS, read only): `python -m riglet.signoff.access $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds sky130_fd_sc_hd__dlxtp_1 --minimum 3`

## CI time per step

Measured by `riglet signoff` (build/signoff_times.tsv).

| cell | step | seconds |
|---|---|---|
| riglet_tapdh | build_from_source | 0.9 |
| riglet_tapdh | drc_magic_ctx | 1.0 |
| riglet_tapdh | drc_klayout_ctx | 2.9 |
| riglet_tapdh | drc_magic_array | 0.9 |
| riglet_tapdh | drc_klayout_array | 3.7 |
| riglet_tapdh | ties | 0.5 |
| riglet_tapdh | abut_kit_kit | 7.2 |
| riglet_tapdh | abut_kit_relaxed | 8.3 |
| riglet_tapdh | contacts | 0.0 |
| riglet_tapdh | kit_xor | 0.3 |
| riglet_tapdh | views_regenerated | 6.3 |
| riglet_tapdh | lef_compare | 0.0 |
| riglet_tapdh | liberty_tt | 0.0 |
| riglet_tapdh | liberty_ss | 0.0 |
| riglet_tapdh | opensta | 0.1 |
| riglet_dicelat_1 | build_from_source | 46.2 |
| riglet_dicelat_1 | drc_magic_ctx | 0.8 |
| riglet_dicelat_1 | drc_klayout_ctx | 3.2 |
| riglet_dicelat_1 | drc_magic_array | 1.3 |
| riglet_dicelat_1 | drc_klayout_array | 4.1 |
| riglet_dicelat_1 | lvs | 0.5 |
| riglet_dicelat_1 | abut_kit_kit | 18.4 |
| riglet_dicelat_1 | abut_kit_relaxed | 69.9 |
| riglet_dicelat_1 | storage_pairs | 0.0 |
| riglet_dicelat_1 | contacts | 0.0 |
| riglet_dicelat_1 | kit_xor | 0.5 |
| riglet_dicelat_1 | views_regenerated | 82.3 |
| riglet_dicelat_1 | lef_compare | 0.0 |
| riglet_dicelat_1 | function_tt_ss | 9.2 |
| riglet_dicelat_1 | upset_single_node | 10.5 |
| riglet_dicelat_1 | liberty_tt | 0.0 |
| riglet_dicelat_1 | liberty_ss | 0.0 |
| riglet_dicelat_1 | resim_arc | 7.2 |
| riglet_dicelat_1 | verilog_specify | 0.0 |
| riglet_dicelat_1 | opensta | 0.0 |
| riglet_decapdh | build_from_source | 1.3 |
| riglet_decapdh | drc_magic_ctx | 0.8 |
| riglet_decapdh | drc_klayout_ctx | 4.1 |
| riglet_decapdh | drc_magic_array | 1.2 |
| riglet_decapdh | drc_klayout_array | 4.8 |
| riglet_decapdh | lvs | 0.3 |
| riglet_decapdh | abut_kit_kit | 12.8 |
| riglet_decapdh | abut_kit_relaxed | 15.3 |
| riglet_decapdh | contacts | 0.0 |
| riglet_decapdh | kit_xor | 0.2 |
| riglet_decapdh | views_regenerated | 13.7 |
| riglet_decapdh | lef_compare | 0.0 |
| riglet_decapdh | liberty_tt | 0.0 |
| riglet_decapdh | liberty_ss | 0.0 |
| riglet_decapdh | opensta | 0.0 |
| riglet_decapdh | decap_cap | 0.0 |

## CI time per stage

Measured by `make test` (build/ci_times.tsv), on 6 cores.

| stage | seconds |
|---|---|
| riglet signoff | 343 |
| riglet block | 84 |
| pytest tests | 962 |
