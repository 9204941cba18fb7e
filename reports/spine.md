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

## Pin access (S10)

A signal pin's access points are the mcon positions on the hd met1 horizontal tracks (y = 170 + 340 k nm), at any x on the 5 nm grid, inside the pin's li1, at mcon space from every mcon and with a met1 landing at met1 space from every met1 shape and rail, points closer than one met1 pitch (340 nm) counted once (riglet/signoff/access.py). Target: at least 3 per signal pin (SPEC S10; a row of GAPS.md, not a sign-off step).

| cell | pin | access points | >= 3 |
|---|---|---|---|
| riglet_dicelat_1 | D | 0 | no |
| riglet_dicelat_1 | GATE | 0 | no |
| riglet_dicelat_1 | Q | 2 | no |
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
| riglet_tapdh | drc_magic_ctx | 0.7 |
| riglet_tapdh | drc_klayout_ctx | 3.0 |
| riglet_tapdh | drc_magic_array | 0.8 |
| riglet_tapdh | drc_klayout_array | 2.9 |
| riglet_tapdh | ties | 0.3 |
| riglet_tapdh | abut_kit_kit | 6.6 |
| riglet_tapdh | abut_kit_relaxed | 8.6 |
| riglet_tapdh | contacts | 0.0 |
| riglet_tapdh | kit_xor | 0.2 |
| riglet_tapdh | views_regenerated | 6.0 |
| riglet_tapdh | lef_compare | 0.0 |
| riglet_tapdh | liberty_tt | 0.0 |
| riglet_tapdh | liberty_ss | 0.0 |
| riglet_tapdh | opensta | 0.0 |
| riglet_dicelat_1 | build_from_source | 23.5 |
| riglet_dicelat_1 | drc_magic_ctx | 0.8 |
| riglet_dicelat_1 | drc_klayout_ctx | 3.0 |
| riglet_dicelat_1 | drc_magic_array | 0.9 |
| riglet_dicelat_1 | drc_klayout_array | 2.9 |
| riglet_dicelat_1 | lvs | 0.4 |
| riglet_dicelat_1 | abut_kit_kit | 20.4 |
| riglet_dicelat_1 | abut_kit_relaxed | 36.8 |
| riglet_dicelat_1 | storage_pairs | 0.0 |
| riglet_dicelat_1 | contacts | 0.0 |
| riglet_dicelat_1 | kit_xor | 0.3 |
| riglet_dicelat_1 | views_regenerated | 69.2 |
| riglet_dicelat_1 | lef_compare | 0.0 |
| riglet_dicelat_1 | function_tt_ss | 8.3 |
| riglet_dicelat_1 | upset_single_node | 10.7 |
| riglet_dicelat_1 | liberty_tt | 0.0 |
| riglet_dicelat_1 | liberty_ss | 0.0 |
| riglet_dicelat_1 | resim_arc | 5.9 |
| riglet_dicelat_1 | verilog_specify | 0.0 |
| riglet_dicelat_1 | opensta | 0.0 |
| riglet_decapdh | build_from_source | 0.9 |
| riglet_decapdh | drc_magic_ctx | 0.8 |
| riglet_decapdh | drc_klayout_ctx | 2.9 |
| riglet_decapdh | drc_magic_array | 0.8 |
| riglet_decapdh | drc_klayout_array | 2.8 |
| riglet_decapdh | lvs | 0.3 |
| riglet_decapdh | abut_kit_kit | 10.2 |
| riglet_decapdh | abut_kit_relaxed | 11.4 |
| riglet_decapdh | contacts | 0.0 |
| riglet_decapdh | kit_xor | 0.1 |
| riglet_decapdh | views_regenerated | 12.3 |
| riglet_decapdh | lef_compare | 0.0 |
| riglet_decapdh | liberty_tt | 0.0 |
| riglet_decapdh | liberty_ss | 0.0 |
| riglet_decapdh | opensta | 0.0 |
| riglet_decapdh | decap_cap | 0.0 |

## CI time per stage

Measured by `make test` (build/ci_times.tsv), on 8 cores.

| stage | seconds |
|---|---|
| riglet signoff | 257 |
| riglet block | 71 |
| pytest tests | 567 |
