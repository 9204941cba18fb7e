# Spine report: riglet's cells beside the kit's

Written by `riglet report` at commit 893b5c8-dirty from measured files (see riglet/report.py); numbers are not typed by hand. Cells: riglet_dicelat_1 beside sky130_fd_sc_hd__dlxtp_1, riglet_maj3_1 beside sky130_fd_sc_hd__maj3_1.

Delays at input slew 0.1224745 ns (20-80 %) and load 3.42 fF (SPEC S10); the kit's figures are interpolated in its own table at the same point (riglet.signoff.liberty.kit_reference). riglet: ngspice on the Magic RC extraction, libs.tech/combined models; kit: its published Liberty and LEF.

## riglet_dicelat_1 beside sky130_fd_sc_hd__dlxtp_1

| | riglet_dicelat_1 | sky130_fd_sc_hd__dlxtp_1 | ratio | source |
|---|---|---|---|---|
| width x height (um) | 7.82 x 5.44 | 5.52 x 2.72 | | LEF SIZE |
| area (um^2) | 42.54 | 15.01 | 2.83x | LEF SIZE |
| devices | 26 | 18 | | CDL |
| tt GATE->Q cell_rise (ps) | 277.4 | 334.1 | 0.83x | Liberty tt_025C_1v80 |
| tt GATE->Q cell_fall (ps) | 296.7 | 296.8 | 1.00x | Liberty tt_025C_1v80 |
| tt GATE->Q rise_transition (ps) | 66.0 | 47.8 | 1.38x | Liberty tt_025C_1v80 |
| tt GATE->Q fall_transition (ps) | 38.9 | 30.1 | 1.29x | Liberty tt_025C_1v80 |
| tt D->Q cell_rise (ps) | 332.2 | 348.3 | 0.95x | Liberty tt_025C_1v80 |
| tt D->Q cell_fall (ps) | 470.7 | 260.8 | 1.80x | Liberty tt_025C_1v80 |
| tt D->Q rise_transition (ps) | 68.4 | 47.6 | 1.44x | Liberty tt_025C_1v80 |
| tt D->Q fall_transition (ps) | 38.8 | 29.8 | 1.30x | Liberty tt_025C_1v80 |
| tt D capacitance (fF) | 4.34 | 1.77 | 2.45x | Liberty |
| tt GATE capacitance (fF) | 8.29 | 1.75 | 4.73x | Liberty |
| tt leakage (pW) | not in riglet's Liberty | 7.93 | | Liberty |
| ss GATE->Q cell_rise (ps) | 399.8 | 666.3 | 0.60x | Liberty ss_100C_1v60 |
| ss GATE->Q cell_fall (ps) | 420.4 | 561.6 | 0.75x | Liberty ss_100C_1v60 |
| ss GATE->Q rise_transition (ps) | 94.1 | 80.3 | 1.17x | Liberty ss_100C_1v60 |
| ss GATE->Q fall_transition (ps) | 54.0 | 54.8 | 0.99x | Liberty ss_100C_1v60 |
| ss D->Q cell_rise (ps) | 501.7 | 695.2 | 0.72x | Liberty ss_100C_1v60 |
| ss D->Q cell_fall (ps) | 703.7 | 473.6 | 1.49x | Liberty ss_100C_1v60 |
| ss D->Q rise_transition (ps) | 98.0 | 80.2 | 1.22x | Liberty ss_100C_1v60 |
| ss D->Q fall_transition (ps) | 53.9 | 54.4 | 0.99x | Liberty ss_100C_1v60 |
| ss D capacitance (fF) | 4.24 | 1.66 | 2.55x | Liberty |
| ss GATE capacitance (fF) | 8.15 | 1.64 | 4.98x | Liberty |
| ss leakage (pW) | not in riglet's Liberty | 12663.04 | | Liberty |

## riglet_maj3_1 beside sky130_fd_sc_hd__maj3_1

| | riglet_maj3_1 | sky130_fd_sc_hd__maj3_1 | ratio | source |
|---|---|---|---|---|
| width x height (um) | 3.68 x 2.72 | 3.68 x 2.72 | | LEF SIZE |
| area (um^2) | 10.01 | 10.01 | 1.00x | LEF SIZE |
| devices | 12 | 14 | | CDL |
| tt A->X cell_rise (ps) | 175.5 | 173.8 | 1.01x | Liberty tt_025C_1v80 |
| tt A->X cell_fall (ps) | 287.8 | 374.2 | 0.77x | Liberty tt_025C_1v80 |
| tt A->X rise_transition (ps) | 58.7 | 56.2 | 1.04x | Liberty tt_025C_1v80 |
| tt A->X fall_transition (ps) | 51.6 | 66.4 | 0.78x | Liberty tt_025C_1v80 |
| tt B->X cell_rise (ps) | 183.1 | 172.4 | 1.06x | Liberty tt_025C_1v80 |
| tt B->X cell_fall (ps) | 290.6 | 352.9 | 0.82x | Liberty tt_025C_1v80 |
| tt B->X rise_transition (ps) | 56.6 | 57.4 | 0.99x | Liberty tt_025C_1v80 |
| tt B->X fall_transition (ps) | 51.6 | 70.4 | 0.73x | Liberty tt_025C_1v80 |
| tt C->X cell_rise (ps) | 176.9 | 183.7 | 0.96x | Liberty tt_025C_1v80 |
| tt C->X cell_fall (ps) | 239.6 | 374.3 | 0.64x | Liberty tt_025C_1v80 |
| tt C->X rise_transition (ps) | 56.6 | 56.2 | 1.01x | Liberty tt_025C_1v80 |
| tt C->X fall_transition (ps) | 54.8 | 66.3 | 0.83x | Liberty tt_025C_1v80 |
| tt A capacitance (fF) | 3.89 | 2.75 | 1.42x | Liberty |
| tt B capacitance (fF) | 3.20 | 2.54 | 1.26x | Liberty |
| tt C capacitance (fF) | 1.75 | 3.05 | 0.57x | Liberty |
| tt leakage, mean of the input states (pW) | 4.65 | 2.09 | 2.23x | Liberty |
| ss A->X cell_rise (ps) | 279.1 | 316.2 | 0.88x | Liberty ss_100C_1v60 |
| ss A->X cell_fall (ps) | 429.5 | 772.4 | 0.56x | Liberty ss_100C_1v60 |
| ss A->X rise_transition (ps) | 88.2 | 97.4 | 0.91x | Liberty ss_100C_1v60 |
| ss A->X fall_transition (ps) | 78.5 | 146.7 | 0.54x | Liberty ss_100C_1v60 |
| ss B->X cell_rise (ps) | 291.9 | 301.6 | 0.97x | Liberty ss_100C_1v60 |
| ss B->X cell_fall (ps) | 434.7 | 761.3 | 0.57x | Liberty ss_100C_1v60 |
| ss B->X rise_transition (ps) | 84.4 | 105.7 | 0.80x | Liberty ss_100C_1v60 |
| ss B->X fall_transition (ps) | 78.5 | 143.1 | 0.55x | Liberty ss_100C_1v60 |
| ss C->X cell_rise (ps) | 272.3 | 326.2 | 0.83x | Liberty ss_100C_1v60 |
| ss C->X cell_fall (ps) | 361.1 | 788.2 | 0.46x | Liberty ss_100C_1v60 |
| ss C->X rise_transition (ps) | 84.4 | 97.5 | 0.87x | Liberty ss_100C_1v60 |
| ss C->X fall_transition (ps) | 87.8 | 130.1 | 0.67x | Liberty ss_100C_1v60 |
| ss A capacitance (fF) | 3.80 | 2.63 | 1.44x | Liberty |
| ss B capacitance (fF) | 3.11 | 2.45 | 1.27x | Liberty |
| ss C capacitance (fF) | 1.71 | 2.96 | 0.58x | Liberty |
| ss leakage, mean of the input states (pW) | 5.59 | 3673.97 | 0.00x | Liberty |

## Pin access (S10)

A signal pin's access points are the mcon positions on the hd met1 horizontal tracks (y = 170 + 340 k nm), at any x on the 5 nm grid, inside the pin's li1, at mcon space from every mcon and with a met1 landing at met1 space from every met1 shape and rail, points closer than one met1 pitch (340 nm) counted once (riglet/signoff/access.py). Target: at least 3 per signal pin (SPEC S10; a row of GAPS.md, not a sign-off step).

| cell | pin | access points | >= 3 |
|---|---|---|---|
| riglet_dicelat_1 | D | 0 | no |
| riglet_dicelat_1 | GATE | 0 | no |
| riglet_dicelat_1 | Q | 5 | yes |
| riglet_maj3_1 | A | 0 | no |
| riglet_maj3_1 | B | 0 | no |
| riglet_maj3_1 | C | 0 | no |
| riglet_maj3_1 | X | 0 | no |
| sky130_fd_sc_hd__dlxtp_1 | D | 1 | no |
| sky130_fd_sc_hd__dlxtp_1 | GATE | 2 | no |
| sky130_fd_sc_hd__dlxtp_1 | Q | 6 | yes |
| sky130_fd_sc_hd__maj3_1 | A | 5 | yes |
| sky130_fd_sc_hd__maj3_1 | B | 2 | no |
| sky130_fd_sc_hd__maj3_1 | C | 2 | no |
| sky130_fd_sc_hd__maj3_1 | X | 6 | yes |

Commands (the same figures, with the points in nm):

- riglet_dicelat_1 (built from source): `riglet build riglet_dicelat_1 && python -m riglet.signoff.access build/riglet_dicelat_1/riglet_dicelat_1.gds riglet_dicelat_1 --minimum 3`
- riglet_maj3_1 (built from source): `riglet build riglet_maj3_1 && python -m riglet.signoff.access build/riglet_maj3_1/riglet_maj3_1.gds riglet_maj3_1 --minimum 3`
- sky130_fd_sc_hd__dlxtp_1 (the kit's GDS, read only): `python -m riglet.signoff.access $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds sky130_fd_sc_hd__dlxtp_1 --minimum 3`
- sky130_fd_sc_hd__maj3_1 (the kit's GDS, read only): `python -m riglet.signoff.access $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds sky130_fd_sc_hd__maj3_1 --minimum 3`

## CI time per step

Measured by `riglet signoff` (build/signoff_times.tsv).

| cell | step | seconds |
|---|---|---|
| riglet_tapdh | build_from_source | 1.1 |
| riglet_tapdh | drc_magic_ctx | 0.7 |
| riglet_tapdh | drc_klayout_ctx | 2.8 |
| riglet_tapdh | drc_magic_array | 0.7 |
| riglet_tapdh | drc_klayout_array | 2.9 |
| riglet_tapdh | ties | 0.3 |
| riglet_tapdh | abut_kit_kit | 7.0 |
| riglet_tapdh | abut_kit_relaxed | 7.5 |
| riglet_tapdh | contacts | 0.0 |
| riglet_tapdh | kit_xor | 0.3 |
| riglet_tapdh | views_regenerated | 6.3 |
| riglet_tapdh | lef_compare | 0.0 |
| riglet_tapdh | liberty_tt | 0.0 |
| riglet_tapdh | liberty_ss | 0.0 |
| riglet_tapdh | opensta | 0.0 |
| riglet_dicelat_1 | build_from_source | 42.2 |
| riglet_dicelat_1 | drc_magic_ctx | 0.8 |
| riglet_dicelat_1 | drc_klayout_ctx | 3.3 |
| riglet_dicelat_1 | drc_magic_array | 1.0 |
| riglet_dicelat_1 | drc_klayout_array | 4.1 |
| riglet_dicelat_1 | lvs | 0.5 |
| riglet_dicelat_1 | abut_kit_kit | 19.2 |
| riglet_dicelat_1 | abut_kit_relaxed | 21.8 |
| riglet_dicelat_1 | storage_pairs | 0.0 |
| riglet_dicelat_1 | contacts | 0.0 |
| riglet_dicelat_1 | kit_xor | 0.5 |
| riglet_dicelat_1 | views_regenerated | 70.4 |
| riglet_dicelat_1 | lef_compare | 0.0 |
| riglet_dicelat_1 | function_tt_ss | 8.5 |
| riglet_dicelat_1 | upset_single_node | 9.6 |
| riglet_dicelat_1 | liberty_tt | 0.0 |
| riglet_dicelat_1 | liberty_ss | 0.0 |
| riglet_dicelat_1 | resim_arc | 5.5 |
| riglet_dicelat_1 | verilog_specify | 0.0 |
| riglet_dicelat_1 | opensta | 0.1 |
| riglet_maj3_1 | build_from_source | 1.5 |
| riglet_maj3_1 | drc_magic_ctx | 0.8 |
| riglet_maj3_1 | drc_klayout_ctx | 3.0 |
| riglet_maj3_1 | drc_magic_array | 0.8 |
| riglet_maj3_1 | drc_klayout_array | 3.4 |
| riglet_maj3_1 | lvs | 0.3 |
| riglet_maj3_1 | abut_kit_kit | 5.8 |
| riglet_maj3_1 | abut_kit_relaxed | 6.2 |
| riglet_maj3_1 | contacts | 0.0 |
| riglet_maj3_1 | kit_xor | 0.2 |
| riglet_maj3_1 | views_regenerated | 15.6 |
| riglet_maj3_1 | lef_compare | 0.0 |
| riglet_maj3_1 | function_tt_ss | 6.2 |
| riglet_maj3_1 | liberty_tt | 0.0 |
| riglet_maj3_1 | liberty_ss | 0.0 |
| riglet_maj3_1 | resim_arc | 4.3 |
| riglet_maj3_1 | verilog_specify | 0.0 |
| riglet_maj3_1 | opensta | 0.0 |
| riglet_decapdh | build_from_source | 0.9 |
| riglet_decapdh | drc_magic_ctx | 0.8 |
| riglet_decapdh | drc_klayout_ctx | 3.0 |
| riglet_decapdh | drc_magic_array | 0.8 |
| riglet_decapdh | drc_klayout_array | 3.1 |
| riglet_decapdh | lvs | 0.3 |
| riglet_decapdh | abut_kit_kit | 10.5 |
| riglet_decapdh | abut_kit_relaxed | 10.2 |
| riglet_decapdh | contacts | 0.0 |
| riglet_decapdh | kit_xor | 0.1 |
| riglet_decapdh | views_regenerated | 14.8 |
| riglet_decapdh | lef_compare | 0.0 |
| riglet_decapdh | liberty_tt | 0.0 |
| riglet_decapdh | liberty_ss | 0.0 |
| riglet_decapdh | opensta | 0.0 |
| riglet_decapdh | decap_cap | 0.0 |

## CI time per stage

Measured by `make test` (build/ci_times.tsv), on 8 cores.

| stage | seconds |
|---|---|
| riglet signoff | 355 |
| riglet block | 90 |
| pytest tests | 1441 |
