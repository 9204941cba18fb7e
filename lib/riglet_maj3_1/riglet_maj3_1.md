# riglet_maj3_1

riglet_maj3_1: 3-input majority voter, X = maj(A, B, C), single height.

- Size: 3.68 x 2.72 um (10.01 um^2), single height on the kit's site unithd (0.46 x 2.72 um); VGND on the bottom rail, VPWR on the top rail.
- Devices: 12 (sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8_hvt), from the CDL.
- Pins: A, B, C, VGND, VNB, VPB, VPWR, X.

## Timing (Liberty, this folder)

| corner | arc | slew (ns) | load (pF) | delay rise / fall (ps) | transition rise / fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | A->X | 0.01 | 0.0005 | 115.0 / 226.0 | 33.3 / 36.7 |
| tt_025C_1v80 | A->X | 0.1225 | 0.003422 | 175.5 / 287.8 | 58.7 / 51.6 |
| tt_025C_1v80 | A->X | 0.6507 | 0.02341 | 403.2 / 591.8 | 232.4 / 127.9 |
| tt_025C_1v80 | B->X | 0.01 | 0.0005 | 123.1 / 223.2 | 31.5 / 36.7 |
| tt_025C_1v80 | B->X | 0.1225 | 0.003422 | 183.1 / 290.6 | 56.6 / 51.6 |
| tt_025C_1v80 | B->X | 0.6507 | 0.02341 | 419.5 / 566.3 | 229.0 / 128.0 |
| tt_025C_1v80 | C->X | 0.01 | 0.0005 | 111.7 / 172.4 | 31.5 / 36.2 |
| tt_025C_1v80 | C->X | 0.1225 | 0.003422 | 176.9 / 239.6 | 56.6 / 54.8 |
| tt_025C_1v80 | C->X | 0.6507 | 0.02341 | 424.1 / 549.0 | 229.4 / 143.0 |
| tt_025C_1v80 | pin capacitance | | | A 3.89 fF, B 3.20 fF, C 1.75 fF | |
| tt_025C_1v80 | leakage (mean of the input states) | | | 4.65 pW | |
| ss_100C_1v60 | A->X | 0.01 | 0.0005 | 193.6 / 352.4 | 52.1 / 55.1 |
| ss_100C_1v60 | A->X | 0.1225 | 0.003422 | 279.1 / 429.5 | 88.2 / 78.5 |
| ss_100C_1v60 | A->X | 0.6507 | 0.02341 | 637.6 / 790.0 | 326.9 / 197.3 |
| ss_100C_1v60 | B->X | 0.01 | 0.0005 | 208.7 / 350.1 | 48.8 / 55.1 |
| ss_100C_1v60 | B->X | 0.1225 | 0.003422 | 291.9 / 434.7 | 84.4 / 78.5 |
| ss_100C_1v60 | B->X | 0.6507 | 0.02341 | 654.2 / 777.7 | 323.0 / 197.3 |
| ss_100C_1v60 | C->X | 0.01 | 0.0005 | 188.8 / 276.4 | 48.8 / 58.1 |
| ss_100C_1v60 | C->X | 0.1225 | 0.003422 | 272.3 / 361.1 | 84.4 / 87.8 |
| ss_100C_1v60 | C->X | 0.6507 | 0.02341 | 652.9 / 742.8 | 323.3 / 215.8 |
| ss_100C_1v60 | pin capacitance | | | A 3.80 fF, B 3.11 fF, C 1.71 fF | |
| ss_100C_1v60 | leakage (mean of the input states) | | | 5.59 pW | |

## Contacts

Single-cut contacts of each kind, measured on the layout (riglet.signoff.contacts, `riglet signoff` step contacts): licon1/diff 7/14, licon1/poly 4/4, mcon 8/10.

Where a kind of contact has a single cut, the generator records why:

- licon1/diff nsdm: riglet_maj3_1: the n diffusion contacts of signal nets have one licon: their li1 keeps li.3 from the VGND li1 rail and from the li1 of the row-gap contact row, which leaves 320 nm for cuts; two need 510 nm
- licon1/poly: riglet_maj3_1: the router's poly contacts have one licon each (doubling: issue 9)
- mcon: riglet_maj3_1: the router's mcons are single (doubling: issue 9)

Regenerate: `riglet views riglet_maj3_1 --lib`.
