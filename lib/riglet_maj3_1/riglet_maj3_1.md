# riglet_maj3_1

riglet_maj3_1: 3-input majority voter, X = maj(A, B, C), single height.

- Size: 3.68 x 2.72 um (10.01 um^2), single height on the kit's site unithd (0.46 x 2.72 um); VGND on the bottom rail, VPWR on the top rail.
- Devices: 12 (sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8_hvt), from the CDL.
- Pins: A, B, C, VGND, VNB, VPB, VPWR, X.

## Timing (Liberty, this folder)

| corner | arc | slew (ns) | load (pF) | delay rise / fall (ps) | transition rise / fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | A->X | 0.01 | 0.0005 | 110.8 / 229.9 | 33.0 / 38.0 |
| tt_025C_1v80 | A->X | 0.1225 | 0.003422 | 171.5 / 291.5 | 58.1 / 52.8 |
| tt_025C_1v80 | A->X | 0.6507 | 0.02341 | 399.7 / 596.3 | 232.2 / 128.7 |
| tt_025C_1v80 | B->X | 0.01 | 0.0005 | 122.1 / 227.2 | 32.0 / 38.0 |
| tt_025C_1v80 | B->X | 0.1225 | 0.003422 | 181.5 / 294.4 | 57.0 / 52.8 |
| tt_025C_1v80 | B->X | 0.6507 | 0.02341 | 417.4 / 570.7 | 229.5 / 129.0 |
| tt_025C_1v80 | C->X | 0.01 | 0.0005 | 112.6 / 169.8 | 31.9 / 36.7 |
| tt_025C_1v80 | C->X | 0.1225 | 0.003422 | 177.7 / 236.9 | 56.9 / 54.9 |
| tt_025C_1v80 | C->X | 0.6507 | 0.02341 | 425.4 / 544.8 | 229.9 / 142.5 |
| tt_025C_1v80 | pin capacitance | | | A 3.78 fF, B 3.06 fF, C 1.82 fF | |
| tt_025C_1v80 | leakage (mean of the input states) | | | 4.65 pW | |
| ss_100C_1v60 | A->X | 0.01 | 0.0005 | 187.5 / 358.5 | 52.1 / 56.9 |
| ss_100C_1v60 | A->X | 0.1225 | 0.003422 | 272.0 / 435.7 | 87.8 / 80.1 |
| ss_100C_1v60 | A->X | 0.6507 | 0.02341 | 630.4 / 796.4 | 326.8 / 198.8 |
| ss_100C_1v60 | B->X | 0.01 | 0.0005 | 206.4 / 356.4 | 49.6 / 56.9 |
| ss_100C_1v60 | B->X | 0.1225 | 0.003422 | 288.5 / 440.9 | 85.1 / 80.1 |
| ss_100C_1v60 | B->X | 0.6507 | 0.02341 | 650.0 / 784.2 | 323.6 / 198.8 |
| ss_100C_1v60 | C->X | 0.01 | 0.0005 | 190.4 / 274.1 | 49.6 / 59.0 |
| ss_100C_1v60 | C->X | 0.1225 | 0.003422 | 273.8 / 358.8 | 85.0 / 88.2 |
| ss_100C_1v60 | C->X | 0.6507 | 0.02341 | 654.8 / 739.4 | 323.8 / 215.3 |
| ss_100C_1v60 | pin capacitance | | | A 3.69 fF, B 2.97 fF, C 1.78 fF | |
| ss_100C_1v60 | leakage (mean of the input states) | | | 5.64 pW | |

## Contacts

Single-cut contacts of each kind, measured on the layout (riglet.signoff.contacts, `riglet signoff` step contacts): licon1/diff 7/14, licon1/poly 4/4, mcon 9/11.

Where a kind of contact has a single cut, the generator records why:

- licon1/diff nsdm: riglet_maj3_1: the n diffusion contacts of signal nets have one licon: their li1 keeps li.3 from the VGND li1 rail and from the li1 of the row-gap contact row, which leaves 320 nm for cuts; two need 510 nm
- licon1/poly: riglet_maj3_1: the router's poly contacts have one licon each (doubling: issue 9)
- mcon: riglet_maj3_1: the router's mcons are single (doubling: issue 9)

Regenerate: `riglet views riglet_maj3_1 --lib`.
