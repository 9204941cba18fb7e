# riglet_dicelat_1

riglet_dicelat_1: DICE latch, active-high enable (D, GATE -> Q).

- Size: 7.82 x 5.44 um (42.54 um^2), double height on site riglet_unitdh (0.46 x 5.44 um); VGND on both outer rails, VPWR on the middle rail.
- Devices: 26 (sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8_hvt), from the CDL.
- Pins: D, GATE, VGND, VNB, VPB, VPWR, Q.

## Hardening

Storage nodes of each redundant pair are in different rows; separation is the smallest edge distance between their drain diffusions, measured on the layout (riglet.signoff.storage, `riglet signoff` step storage_pairs):

- X1 (row 0) / X3 (row 1): 1.272 um
- X2 (row 0) / X4 (row 1): 2.415 um

Single-node upset: `riglet signoff` step upset_single_node strikes each storage node of the RC-extracted netlist at tt and ss.

## Timing (Liberty, this folder)

| corner | arc | slew (ns) | load (pF) | delay rise / fall (ps) | transition rise / fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | GATE->Q | 0.01 | 0.0005 | 208.1 / 235.0 | 46.5 / 30.9 |
| tt_025C_1v80 | GATE->Q | 0.1225 | 0.003422 | 284.6 / 306.1 | 69.5 / 40.0 |
| tt_025C_1v80 | GATE->Q | 0.6507 | 0.02341 | 668.4 / 623.3 | 224.6 / 83.1 |
| tt_025C_1v80 | D->Q | 0.01 | 0.0005 | 266.0 / 419.7 | 48.4 / 30.7 |
| tt_025C_1v80 | D->Q | 0.1225 | 0.003422 | 342.4 / 486.3 | 71.1 / 39.9 |
| tt_025C_1v80 | D->Q | 0.6507 | 0.02341 | 723.6 / 764.4 | 224.9 / 83.5 |
| tt_025C_1v80 | pin capacitance | | | D 4.41 fF, GATE 7.94 fF | |
| ss_100C_1v60 | GATE->Q | 0.01 | 0.0005 | 321.5 / 359.8 | 66.2 / 43.1 |
| ss_100C_1v60 | GATE->Q | 0.1225 | 0.003422 | 411.4 / 436.5 | 98.4 / 55.6 |
| ss_100C_1v60 | GATE->Q | 0.6507 | 0.02341 | 873.4 / 810.7 | 316.3 / 121.0 |
| ss_100C_1v60 | D->Q | 0.01 | 0.0005 | 423.6 / 651.3 | 69.4 / 42.9 |
| ss_100C_1v60 | D->Q | 0.1225 | 0.003422 | 516.9 / 726.4 | 101.6 / 55.4 |
| ss_100C_1v60 | D->Q | 0.6507 | 0.02341 | 966.3 / 1058.3 | 316.8 / 120.9 |
| ss_100C_1v60 | pin capacitance | | | D 4.30 fF, GATE 7.80 fF | |

Setup and hold of D to GATE falling: tables in the Liberty files.

## Contacts

Single-cut contacts of each kind, measured on the layout (riglet.signoff.contacts, `riglet signoff` step contacts): licon1/diff 14/39, licon1/poly 17/18, mcon 45/47.

Where a kind of contact has a single cut, the generator records why:

- licon1/diff nsdm: riglet_dicelat_1: the n diffusion contacts of signal nets have one licon: their li1 keeps li.3 from the VGND li1 rail and from the li1 of the row-gap contact row, which leaves 495 nm for cuts; two need 510 nm
- licon1/poly: riglet_dicelat_1: the router's poly contacts have one licon each (doubling: issue 9)
- mcon: riglet_dicelat_1: the router's mcons are single (doubling: issue 9)

Regenerate: `riglet views riglet_dicelat_1 --lib`.
