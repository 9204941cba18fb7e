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
| tt_025C_1v80 | GATE->Q | 0.01 | 0.0005 | 200.8 / 224.8 | 42.9 / 29.6 |
| tt_025C_1v80 | GATE->Q | 0.1225 | 0.003422 | 277.4 / 296.7 | 66.0 / 38.9 |
| tt_025C_1v80 | GATE->Q | 0.6507 | 0.02341 | 659.0 / 615.0 | 222.2 / 81.9 |
| tt_025C_1v80 | D->Q | 0.01 | 0.0005 | 255.9 / 403.8 | 45.9 / 29.5 |
| tt_025C_1v80 | D->Q | 0.1225 | 0.003422 | 332.2 / 470.7 | 68.4 / 38.8 |
| tt_025C_1v80 | D->Q | 0.6507 | 0.02341 | 711.6 / 749.4 | 222.5 / 82.4 |
| tt_025C_1v80 | pin capacitance | | | D 4.34 fF, GATE 8.29 fF | |
| ss_100C_1v60 | GATE->Q | 0.01 | 0.0005 | 309.9 / 343.2 | 62.0 / 41.5 |
| ss_100C_1v60 | GATE->Q | 0.1225 | 0.003422 | 399.8 / 420.4 | 94.1 / 54.0 |
| ss_100C_1v60 | GATE->Q | 0.6507 | 0.02341 | 859.6 / 794.6 | 313.1 / 119.5 |
| ss_100C_1v60 | D->Q | 0.01 | 0.0005 | 408.4 / 628.3 | 66.0 / 41.3 |
| ss_100C_1v60 | D->Q | 0.1225 | 0.003422 | 501.7 / 703.7 | 98.0 / 53.9 |
| ss_100C_1v60 | D->Q | 0.6507 | 0.02341 | 949.6 / 1035.4 | 313.6 / 119.4 |
| ss_100C_1v60 | pin capacitance | | | D 4.24 fF, GATE 8.15 fF | |

Setup and hold of D to GATE falling: tables in the Liberty files.

## Contacts

Single-cut contacts of each kind, measured on the layout (riglet.signoff.contacts, `riglet signoff` step contacts): licon1/diff 14/39, licon1/poly 20/20, mcon 34/36.

Where a kind of contact has a single cut, the generator records why:

- licon1/diff nsdm: riglet_dicelat_1: the n diffusion contacts of signal nets have one licon: their li1 keeps li.3 from the VGND li1 rail and from the li1 of the row-gap contact row, which leaves 495 nm for cuts; two need 510 nm
- licon1/poly: riglet_dicelat_1: the router's poly contacts have one licon each (doubling: issue 9)
- mcon: riglet_dicelat_1: the router's mcons are single (doubling: issue 9)

Regenerate: `riglet views riglet_dicelat_1 --lib`.
