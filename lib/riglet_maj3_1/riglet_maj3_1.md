# riglet_maj3_1

riglet_maj3_1: 3-input majority voter, X = maj(A, B, C), single height.

- Size: 3.68 x 2.72 um (10.01 um^2), single height on the kit's site unithd (0.46 x 2.72 um); VGND on the bottom rail, VPWR on the top rail.
- Devices: 12 (sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8_hvt), from the CDL.
- Pins: A, B, C, VGND, VNB, VPB, VPWR, X.

## Timing (Liberty, this folder)

| corner | arc | slew (ns) | load (pF) | delay rise / fall (ps) | transition rise / fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | A->X | 0.01 | 0.0005 | 117.8 / 229.5 | 36.2 / 38.6 |
| tt_025C_1v80 | A->X | 0.1225 | 0.003422 | 177.5 / 289.9 | 61.3 / 52.9 |
| tt_025C_1v80 | A->X | 0.6507 | 0.02341 | 404.5 / 592.5 | 235.2 / 128.8 |
| tt_025C_1v80 | B->X | 0.01 | 0.0005 | 125.7 / 226.7 | 34.3 / 38.6 |
| tt_025C_1v80 | B->X | 0.1225 | 0.003422 | 185.0 / 292.6 | 59.2 / 52.9 |
| tt_025C_1v80 | B->X | 0.6507 | 0.02341 | 420.8 / 566.9 | 231.8 / 128.9 |
| tt_025C_1v80 | C->X | 0.01 | 0.0005 | 113.6 / 173.6 | 34.3 / 38.3 |
| tt_025C_1v80 | C->X | 0.1225 | 0.003422 | 177.8 / 239.5 | 59.1 / 56.3 |
| tt_025C_1v80 | C->X | 0.6507 | 0.02341 | 423.2 / 546.8 | 232.2 / 144.0 |
| tt_025C_1v80 | pin capacitance | | | A 3.89 fF, B 3.21 fF, C 1.74 fF | |
| tt_025C_1v80 | leakage (mean of the input states) | | | 4.65 pW | |
| ss_100C_1v60 | A->X | 0.01 | 0.0005 | 198.0 / 357.0 | 56.3 / 57.9 |
| ss_100C_1v60 | A->X | 0.1225 | 0.003422 | 282.0 / 432.0 | 91.8 / 80.5 |
| ss_100C_1v60 | A->X | 0.6507 | 0.02341 | 639.5 / 790.4 | 330.7 / 198.8 |
| ss_100C_1v60 | B->X | 0.01 | 0.0005 | 212.7 / 354.7 | 52.8 / 57.9 |
| ss_100C_1v60 | B->X | 0.1225 | 0.003422 | 294.6 / 437.2 | 88.0 / 80.5 |
| ss_100C_1v60 | B->X | 0.6507 | 0.02341 | 656.1 / 778.1 | 326.9 / 198.8 |
| ss_100C_1v60 | C->X | 0.01 | 0.0005 | 191.4 / 278.2 | 52.8 / 61.6 |
| ss_100C_1v60 | C->X | 0.1225 | 0.003422 | 273.4 / 361.0 | 88.0 / 90.1 |
| ss_100C_1v60 | C->X | 0.6507 | 0.02341 | 652.1 / 740.0 | 327.2 / 217.1 |
| ss_100C_1v60 | pin capacitance | | | A 3.81 fF, B 3.12 fF, C 1.70 fF | |
| ss_100C_1v60 | leakage (mean of the input states) | | | 5.59 pW | |

## Contacts

Single-cut contacts of each kind, measured on the layout (riglet.signoff.contacts, `riglet signoff` step contacts): licon1/diff 7/14, licon1/poly 4/4, mcon 9/11.

Where a kind of contact has a single cut, the generator records why:

- licon1/diff nsdm: riglet_maj3_1: the n diffusion contacts of signal nets have one licon: their li1 keeps li.3 from the VGND li1 rail and from the li1 of the row-gap contact row, which leaves 320 nm for cuts; two need 510 nm
- licon1/poly: riglet_maj3_1: the router's poly contacts have one licon each (doubling: issue 9)
- mcon: riglet_maj3_1: the router's mcons are single (doubling: issue 9)

Regenerate: `riglet views riglet_maj3_1 --lib`.
