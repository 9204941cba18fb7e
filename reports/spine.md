# Spine report: riglet's cells beside the kit's

Written by `riglet report` at commit c8c107b from measured files (see riglet/report.py); numbers are not typed by hand. Cells: riglet_dicelat_1 beside sky130_fd_sc_hd__dlxtp_1, riglet_maj3_1 beside sky130_fd_sc_hd__maj3_1.

Delays at input slew 0.1224745 ns (20-80 %) and load 3.42 fF (SPEC S10); the kit's figures are interpolated in its own table at the same point (riglet.signoff.liberty.kit_reference). riglet: ngspice on the Magic RC extraction, libs.tech/combined models; kit: its published Liberty and LEF.

## riglet_dicelat_1 beside sky130_fd_sc_hd__dlxtp_1

| | riglet_dicelat_1 | sky130_fd_sc_hd__dlxtp_1 | ratio | source |
|---|---|---|---|---|
| width x height (um) | 7.82 x 5.44 | 5.52 x 2.72 | | LEF SIZE |
| area (um^2) | 42.54 | 15.01 | 2.83x | LEF SIZE |
| devices | 26 | 18 | | CDL |
| tt GATE->Q cell_rise (ps) | 284.9 | 334.1 | 0.85x | Liberty tt_025C_1v80 |
| tt GATE->Q cell_fall (ps) | 305.0 | 296.8 | 1.03x | Liberty tt_025C_1v80 |
| tt GATE->Q rise_transition (ps) | 69.4 | 47.8 | 1.45x | Liberty tt_025C_1v80 |
| tt GATE->Q fall_transition (ps) | 40.0 | 30.1 | 1.33x | Liberty tt_025C_1v80 |
| tt D->Q cell_rise (ps) | 342.3 | 348.3 | 0.98x | Liberty tt_025C_1v80 |
| tt D->Q cell_fall (ps) | 485.5 | 260.8 | 1.86x | Liberty tt_025C_1v80 |
| tt D->Q rise_transition (ps) | 71.0 | 47.6 | 1.49x | Liberty tt_025C_1v80 |
| tt D->Q fall_transition (ps) | 39.8 | 29.8 | 1.34x | Liberty tt_025C_1v80 |
| tt D capacitance (fF) | 4.41 | 1.77 | 2.48x | Liberty |
| tt GATE capacitance (fF) | 7.94 | 1.75 | 4.54x | Liberty |
| tt leakage (pW) | not in riglet's Liberty | 7.93 | | Liberty |
| ss GATE->Q cell_rise (ps) | 411.8 | 666.3 | 0.62x | Liberty ss_100C_1v60 |
| ss GATE->Q cell_fall (ps) | 434.5 | 561.6 | 0.77x | Liberty ss_100C_1v60 |
| ss GATE->Q rise_transition (ps) | 98.4 | 80.3 | 1.22x | Liberty ss_100C_1v60 |
| ss GATE->Q fall_transition (ps) | 55.6 | 54.8 | 1.01x | Liberty ss_100C_1v60 |
| ss D->Q cell_rise (ps) | 516.8 | 695.2 | 0.74x | Liberty ss_100C_1v60 |
| ss D->Q cell_fall (ps) | 725.1 | 473.6 | 1.53x | Liberty ss_100C_1v60 |
| ss D->Q rise_transition (ps) | 101.5 | 80.2 | 1.27x | Liberty ss_100C_1v60 |
| ss D->Q fall_transition (ps) | 55.4 | 54.4 | 1.02x | Liberty ss_100C_1v60 |
| ss D capacitance (fF) | 4.30 | 1.66 | 2.59x | Liberty |
| ss GATE capacitance (fF) | 7.80 | 1.64 | 4.77x | Liberty |
| ss leakage (pW) | not in riglet's Liberty | 12663.04 | | Liberty |

## riglet_maj3_1 beside sky130_fd_sc_hd__maj3_1

| | riglet_maj3_1 | sky130_fd_sc_hd__maj3_1 | ratio | source |
|---|---|---|---|---|
| width x height (um) | 3.68 x 2.72 | 3.68 x 2.72 | | LEF SIZE |
| area (um^2) | 10.01 | 10.01 | 1.00x | LEF SIZE |
| devices | 12 | 14 | | CDL |
| tt A->X cell_rise (ps) | 177.5 | 173.8 | 1.02x | Liberty tt_025C_1v80 |
| tt A->X cell_fall (ps) | 289.9 | 374.2 | 0.77x | Liberty tt_025C_1v80 |
| tt A->X rise_transition (ps) | 61.3 | 56.2 | 1.09x | Liberty tt_025C_1v80 |
| tt A->X fall_transition (ps) | 52.9 | 66.4 | 0.80x | Liberty tt_025C_1v80 |
| tt B->X cell_rise (ps) | 185.0 | 172.4 | 1.07x | Liberty tt_025C_1v80 |
| tt B->X cell_fall (ps) | 292.6 | 352.9 | 0.83x | Liberty tt_025C_1v80 |
| tt B->X rise_transition (ps) | 59.2 | 57.4 | 1.03x | Liberty tt_025C_1v80 |
| tt B->X fall_transition (ps) | 52.9 | 70.4 | 0.75x | Liberty tt_025C_1v80 |
| tt C->X cell_rise (ps) | 177.8 | 183.7 | 0.97x | Liberty tt_025C_1v80 |
| tt C->X cell_fall (ps) | 239.5 | 374.3 | 0.64x | Liberty tt_025C_1v80 |
| tt C->X rise_transition (ps) | 59.1 | 56.2 | 1.05x | Liberty tt_025C_1v80 |
| tt C->X fall_transition (ps) | 56.3 | 66.3 | 0.85x | Liberty tt_025C_1v80 |
| tt A capacitance (fF) | 3.89 | 2.75 | 1.42x | Liberty |
| tt B capacitance (fF) | 3.21 | 2.54 | 1.26x | Liberty |
| tt C capacitance (fF) | 1.74 | 3.05 | 0.57x | Liberty |
| tt leakage, mean of the input states (pW) | 4.65 | 2.09 | 2.23x | Liberty |
| ss A->X cell_rise (ps) | 282.0 | 316.2 | 0.89x | Liberty ss_100C_1v60 |
| ss A->X cell_fall (ps) | 432.0 | 772.4 | 0.56x | Liberty ss_100C_1v60 |
| ss A->X rise_transition (ps) | 91.8 | 97.4 | 0.94x | Liberty ss_100C_1v60 |
| ss A->X fall_transition (ps) | 80.5 | 146.7 | 0.55x | Liberty ss_100C_1v60 |
| ss B->X cell_rise (ps) | 294.6 | 301.6 | 0.98x | Liberty ss_100C_1v60 |
| ss B->X cell_fall (ps) | 437.2 | 761.3 | 0.57x | Liberty ss_100C_1v60 |
| ss B->X rise_transition (ps) | 88.0 | 105.7 | 0.83x | Liberty ss_100C_1v60 |
| ss B->X fall_transition (ps) | 80.5 | 143.1 | 0.56x | Liberty ss_100C_1v60 |
| ss C->X cell_rise (ps) | 273.4 | 326.2 | 0.84x | Liberty ss_100C_1v60 |
| ss C->X cell_fall (ps) | 361.0 | 788.2 | 0.46x | Liberty ss_100C_1v60 |
| ss C->X rise_transition (ps) | 88.0 | 97.5 | 0.90x | Liberty ss_100C_1v60 |
| ss C->X fall_transition (ps) | 90.1 | 130.1 | 0.69x | Liberty ss_100C_1v60 |
| ss A capacitance (fF) | 3.81 | 2.63 | 1.45x | Liberty |
| ss B capacitance (fF) | 3.12 | 2.45 | 1.28x | Liberty |
| ss C capacitance (fF) | 1.70 | 2.96 | 0.57x | Liberty |
| ss leakage, mean of the input states (pW) | 5.59 | 3673.97 | 0.00x | Liberty |

## Pin access (S10)

A signal pin's access points are the mcon positions on the hd met1 horizontal tracks (y = 170 + 340 k nm), at any x on the 5 nm grid, inside the pin's li1, at mcon space from every mcon and with a met1 landing at met1 space from every met1 shape and rail, points closer than one met1 pitch (340 nm) counted once (riglet/signoff/access.py). Target: at least 3 per signal pin (SPEC S10; a row of GAPS.md, not a sign-off step).

| cell | pin | access points | >= 3 |
|---|---|---|---|
| riglet_dicelat_1 | D | 0 | no |
| riglet_dicelat_1 | GATE | 0 | no |
| riglet_dicelat_1 | Q | 0 | no |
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
| riglet_maj3_1 | build_from_source | 1.4 |
| riglet_maj3_1 | drc_magic_ctx | 0.7 |
| riglet_maj3_1 | drc_klayout_ctx | 2.9 |
| riglet_maj3_1 | drc_magic_array | 0.9 |
| riglet_maj3_1 | drc_klayout_array | 3.1 |
| riglet_maj3_1 | lvs | 0.3 |
| riglet_maj3_1 | abut_kit_kit | 6.0 |
| riglet_maj3_1 | abut_kit_relaxed | 7.6 |
| riglet_maj3_1 | contacts | 0.0 |
| riglet_maj3_1 | kit_xor | 0.5 |
| riglet_maj3_1 | views_regenerated | 17.3 |
| riglet_maj3_1 | lef_compare | 0.0 |
| riglet_maj3_1 | function_tt_ss | 5.6 |
| riglet_maj3_1 | liberty_tt | 0.0 |
| riglet_maj3_1 | liberty_ss | 0.0 |
| riglet_maj3_1 | resim_arc | 4.3 |
| riglet_maj3_1 | verilog_specify | 0.0 |
| riglet_maj3_1 | opensta | 0.0 |
