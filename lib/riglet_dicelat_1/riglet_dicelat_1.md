# riglet_dicelat_1

riglet_dicelat_1: DICE latch, active-high enable (D, GATE -> Q).

- Size: 10.12 x 5.44 um (55.05 um^2), double height on site riglet_unitdh (0.46 x 5.44 um); VGND on both outer rails, VPWR on the middle rail.
- Devices: 26 (sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8_hvt), from the CDL.
- Pins: D, GATE, VGND, VNB, VPB, VPWR, Q.

## Hardening

Storage nodes of each redundant pair are in different rows; separation is the smallest edge distance between their drain diffusions, measured on the layout (riglet.signoff.storage, `riglet signoff` step storage_pairs):

- X1 (row 0) / X3 (row 1): 2.415 um
- X2 (row 0) / X4 (row 1): 1.794 um

Single-node upset: `riglet signoff` step upset_single_node strikes each storage node of the RC-extracted netlist at tt and ss.

## Timing (Liberty, this folder)

| corner | arc | slew (ns) | load (pF) | delay rise / fall (ps) | transition rise / fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | GATE->Q | 0.01 | 0.0005 | 199.3 / 226.2 | 45.9 / 32.2 |
| tt_025C_1v80 | GATE->Q | 0.1225 | 0.003422 | 275.9 / 296.2 | 69.1 / 41.5 |
| tt_025C_1v80 | GATE->Q | 0.6507 | 0.02341 | 655.6 / 604.2 | 229.2 / 86.9 |
| tt_025C_1v80 | D->Q | 0.01 | 0.0005 | 273.6 / 396.5 | 48.3 / 32.0 |
| tt_025C_1v80 | D->Q | 0.1225 | 0.003422 | 348.7 / 464.0 | 71.2 / 41.4 |
| tt_025C_1v80 | D->Q | 0.6507 | 0.02341 | 734.0 / 734.1 | 229.7 / 87.7 |
| tt_025C_1v80 | pin capacitance | | | D 6.03 fF, GATE 9.92 fF | |
| ss_100C_1v60 | GATE->Q | 0.01 | 0.0005 | 310.6 / 353.6 | 67.8 / 45.5 |
| ss_100C_1v60 | GATE->Q | 0.1225 | 0.003422 | 400.5 / 430.0 | 100.1 / 58.2 |
| ss_100C_1v60 | GATE->Q | 0.6507 | 0.02341 | 865.2 / 803.2 | 322.7 / 126.5 |
| ss_100C_1v60 | D->Q | 0.01 | 0.0005 | 436.8 / 625.2 | 71.4 / 45.2 |
| ss_100C_1v60 | D->Q | 0.1225 | 0.003422 | 528.7 / 700.8 | 103.9 / 58.1 |
| ss_100C_1v60 | D->Q | 0.6507 | 0.02341 | 981.3 / 1026.5 | 323.4 / 126.5 |
| ss_100C_1v60 | pin capacitance | | | D 5.92 fF, GATE 9.78 fF | |

Setup and hold of D to GATE falling: tables in the Liberty files.

## Contacts

Single-cut contacts of each kind, measured on the layout (riglet.signoff.contacts, `riglet signoff` step contacts): licon1/diff 0/35, licon1/poly 22/22, mcon 45/47.

Where a kind of contact has a single cut, the generator records why:

- licon1/poly: riglet_dicelat_1: poly contacts have one licon each: the gap between the n and p diffusions (595 nm) holds one cut
- mcon: riglet_dicelat_1: router mcons are single: two cuts need 530 nm, more than the 340 nm li1 column pitch and the 230 nm met1 track

Regenerate: `riglet views riglet_dicelat_1 --lib`.
