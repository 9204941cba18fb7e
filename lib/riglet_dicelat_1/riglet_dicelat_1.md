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
| tt_025C_1v80 | GATE->Q | 0.01 | 0.0005 | 205.6 / 226.1 | 46.1 / 30.0 |
| tt_025C_1v80 | GATE->Q | 0.1225 | 0.003422 | 281.5 / 297.9 | 68.7 / 39.1 |
| tt_025C_1v80 | GATE->Q | 0.6507 | 0.02341 | 662.8 / 614.5 | 225.1 / 82.3 |
| tt_025C_1v80 | D->Q | 0.01 | 0.0005 | 262.2 / 414.9 | 47.8 / 29.9 |
| tt_025C_1v80 | D->Q | 0.1225 | 0.003422 | 338.1 / 481.0 | 70.2 / 39.0 |
| tt_025C_1v80 | D->Q | 0.6507 | 0.02341 | 718.3 / 761.5 | 225.4 / 82.8 |
| tt_025C_1v80 | pin capacitance | | | D 4.39 fF, GATE 8.04 fF | |
| ss_100C_1v60 | GATE->Q | 0.01 | 0.0005 | 315.7 / 345.0 | 65.8 / 42.1 |
| ss_100C_1v60 | GATE->Q | 0.1225 | 0.003422 | 405.1 / 422.2 | 97.6 / 54.5 |
| ss_100C_1v60 | GATE->Q | 0.6507 | 0.02341 | 864.7 / 796.1 | 316.7 / 120.1 |
| ss_100C_1v60 | D->Q | 0.01 | 0.0005 | 414.8 / 642.6 | 68.7 / 41.8 |
| ss_100C_1v60 | D->Q | 0.1225 | 0.003422 | 507.6 / 717.3 | 100.5 / 54.3 |
| ss_100C_1v60 | D->Q | 0.6507 | 0.02341 | 956.4 / 1050.5 | 317.1 / 120.0 |
| ss_100C_1v60 | pin capacitance | | | D 4.29 fF, GATE 7.90 fF | |

Setup and hold of D to GATE falling: tables in the Liberty files.

## Contacts

Single-cut contacts of each kind, measured on the layout (riglet.signoff.contacts, `riglet signoff` step contacts): licon1/diff 14/39, licon1/poly 16/17, mcon 39/41.

Where a kind of contact has a single cut, the generator records why:

- licon1/diff nsdm: riglet_dicelat_1: the n diffusion contacts of signal nets have one licon: their li1 keeps li.3 from the VGND li1 rail and from the li1 of the row-gap contact row, which leaves 495 nm for cuts; two need 510 nm
- licon1/poly: riglet_dicelat_1: the router's poly contacts have one licon each (doubling: issue 9)
- mcon: riglet_dicelat_1: the router's mcons are single (doubling: issue 9)

Regenerate: `riglet views riglet_dicelat_1 --lib`.
