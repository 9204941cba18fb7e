# riglet_dicelat_1

riglet_dicelat_1: DICE latch, active-high enable (D, GATE -> Q).

- Size: 8.74 x 5.44 um (47.55 um^2), double height on site riglet_unitdh (0.46 x 5.44 um); VGND on both outer rails, VPWR on the middle rail.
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
| tt_025C_1v80 | GATE->Q | 0.01 | 0.0005 | 199.6 / 224.6 | 43.6 / 29.8 |
| tt_025C_1v80 | GATE->Q | 0.1225 | 0.003422 | 275.8 / 297.8 | 66.5 / 39.0 |
| tt_025C_1v80 | GATE->Q | 0.6507 | 0.02341 | 656.6 / 617.6 | 222.2 / 82.0 |
| tt_025C_1v80 | D->Q | 0.01 | 0.0005 | 257.7 / 409.7 | 46.0 / 29.6 |
| tt_025C_1v80 | D->Q | 0.1225 | 0.003422 | 333.9 / 476.6 | 68.5 / 38.9 |
| tt_025C_1v80 | D->Q | 0.6507 | 0.02341 | 713.6 / 755.8 | 222.5 / 82.5 |
| tt_025C_1v80 | pin capacitance | | | D 4.34 fF, GATE 8.34 fF | |
| ss_100C_1v60 | GATE->Q | 0.01 | 0.0005 | 309.3 / 344.0 | 62.7 / 41.7 |
| ss_100C_1v60 | GATE->Q | 0.1225 | 0.003422 | 399.1 / 422.4 | 94.7 / 54.2 |
| ss_100C_1v60 | GATE->Q | 0.6507 | 0.02341 | 857.6 / 797.2 | 313.2 / 119.6 |
| ss_100C_1v60 | D->Q | 0.01 | 0.0005 | 411.4 / 637.0 | 66.1 / 41.4 |
| ss_100C_1v60 | D->Q | 0.1225 | 0.003422 | 504.7 / 712.4 | 98.2 / 54.1 |
| ss_100C_1v60 | D->Q | 0.6507 | 0.02341 | 952.6 / 1044.7 | 313.6 / 119.5 |
| ss_100C_1v60 | pin capacitance | | | D 4.24 fF, GATE 8.20 fF | |

Setup and hold of D to GATE falling: tables in the Liberty files.

## Contacts

Single-cut contacts of each kind, measured on the layout (riglet.signoff.contacts, `riglet signoff` step contacts): licon1/diff 14/39, licon1/poly 20/20, mcon 32/34.

Where a kind of contact has a single cut, the generator records why:

- licon1/diff nsdm: riglet_dicelat_1: the n diffusion contacts of signal nets have one licon: their li1 keeps li.3 from the VGND li1 rail and from the li1 of the row-gap contact row, which leaves 495 nm for cuts; two need 510 nm
- licon1/poly: riglet_dicelat_1: the router's poly contacts have one licon each (doubling: issue 9)
- mcon: riglet_dicelat_1: the router's mcons are single (doubling: issue 9)

Regenerate: `riglet views riglet_dicelat_1 --lib`.
