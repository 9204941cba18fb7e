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
| tt_025C_1v80 | GATE->Q | 0.01 | 0.0005 | 208.5 / 233.5 | 46.4 / 30.9 |
| tt_025C_1v80 | GATE->Q | 0.1225 | 0.003422 | 284.9 / 305.0 | 69.4 / 40.0 |
| tt_025C_1v80 | GATE->Q | 0.6507 | 0.02341 | 668.7 / 622.4 | 224.6 / 83.1 |
| tt_025C_1v80 | D->Q | 0.01 | 0.0005 | 266.0 / 418.9 | 48.4 / 30.7 |
| tt_025C_1v80 | D->Q | 0.1225 | 0.003422 | 342.3 / 485.5 | 71.0 / 39.8 |
| tt_025C_1v80 | D->Q | 0.6507 | 0.02341 | 723.7 / 763.8 | 224.9 / 83.5 |
| tt_025C_1v80 | pin capacitance | | | D 4.41 fF, GATE 7.94 fF | |
| ss_100C_1v60 | GATE->Q | 0.01 | 0.0005 | 321.9 / 357.5 | 66.2 / 43.1 |
| ss_100C_1v60 | GATE->Q | 0.1225 | 0.003422 | 411.8 / 434.5 | 98.4 / 55.6 |
| ss_100C_1v60 | GATE->Q | 0.6507 | 0.02341 | 873.6 / 809.2 | 316.3 / 121.0 |
| ss_100C_1v60 | D->Q | 0.01 | 0.0005 | 423.5 / 650.0 | 69.3 / 42.8 |
| ss_100C_1v60 | D->Q | 0.1225 | 0.003422 | 516.8 / 725.1 | 101.5 / 55.4 |
| ss_100C_1v60 | D->Q | 0.6507 | 0.02341 | 966.1 / 1057.1 | 316.7 / 120.9 |
| ss_100C_1v60 | pin capacitance | | | D 4.30 fF, GATE 7.80 fF | |

Setup and hold of D to GATE falling: tables in the Liberty files.

## Contacts

Single-cut contacts of each kind, measured on the layout (riglet.signoff.contacts, `riglet signoff` step contacts): licon1/diff 14/39, licon1/poly 17/18, mcon 45/47.

Where a kind of contact has a single cut, the generator records why:

- licon1/diff nsdm: riglet_dicelat_1: the n diffusion contacts of signal nets have one licon: their li1 keeps li.3 from the VGND li1 rail and from the li1 of the row-gap contact row, which leaves 495 nm for cuts; two need 510 nm
- licon1/poly: riglet_dicelat_1: the router's poly contacts have one licon each (doubling: issue 9)
- mcon: riglet_dicelat_1: the router's mcons are single (doubling: issue 9)

Regenerate: `riglet views riglet_dicelat_1 --lib`.
