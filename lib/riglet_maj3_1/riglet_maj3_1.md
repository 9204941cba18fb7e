# riglet_maj3_1

riglet_maj3_1: 3-input majority voter, X = maj(A, B, C), single height.

- Size: 3.68 x 2.72 um (10.01 um^2), single height on the kit's site unithd (0.46 x 2.72 um); VGND on the bottom rail, VPWR on the top rail.
- Devices: 12 (sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8_hvt), from the CDL.
- Pins: A, B, C, VGND, VNB, VPB, VPWR, X.

## Timing (Liberty, this folder)

| corner | arc | slew (ns) | load (pF) | delay rise / fall (ps) | transition rise / fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | A->X | 0.01 | 0.0005 | 114.8 / 225.9 | 33.2 / 36.6 |
| tt_025C_1v80 | A->X | 0.1225 | 0.003422 | 175.4 / 287.7 | 58.6 / 51.6 |
| tt_025C_1v80 | A->X | 0.6507 | 0.02341 | 403.1 / 591.8 | 232.4 / 127.9 |
| tt_025C_1v80 | B->X | 0.01 | 0.0005 | 123.0 / 223.1 | 31.4 / 36.6 |
| tt_025C_1v80 | B->X | 0.1225 | 0.003422 | 183.0 / 290.5 | 56.5 / 51.6 |
| tt_025C_1v80 | B->X | 0.6507 | 0.02341 | 419.4 / 566.2 | 229.0 / 128.1 |
| tt_025C_1v80 | C->X | 0.01 | 0.0005 | 111.6 / 172.3 | 31.4 / 36.1 |
| tt_025C_1v80 | C->X | 0.1225 | 0.003422 | 176.9 / 239.5 | 56.5 / 54.7 |
| tt_025C_1v80 | C->X | 0.6507 | 0.02341 | 424.0 / 549.0 | 229.4 / 143.0 |
| tt_025C_1v80 | pin capacitance | | | A 3.89 fF, B 3.20 fF, C 1.75 fF | |
| tt_025C_1v80 | leakage (mean of the input states) | | | 4.65 pW | |
| ss_100C_1v60 | A->X | 0.01 | 0.0005 | 193.4 / 352.2 | 52.0 / 55.0 |
| ss_100C_1v60 | A->X | 0.1225 | 0.003422 | 278.9 / 429.4 | 88.1 / 78.4 |
| ss_100C_1v60 | A->X | 0.6507 | 0.02341 | 637.5 / 790.0 | 326.8 / 197.3 |
| ss_100C_1v60 | B->X | 0.01 | 0.0005 | 208.6 / 350.0 | 48.7 / 55.0 |
| ss_100C_1v60 | B->X | 0.1225 | 0.003422 | 291.8 / 434.6 | 84.3 / 78.5 |
| ss_100C_1v60 | B->X | 0.6507 | 0.02341 | 654.1 / 777.7 | 322.9 / 197.3 |
| ss_100C_1v60 | C->X | 0.01 | 0.0005 | 188.7 / 276.3 | 48.7 / 58.0 |
| ss_100C_1v60 | C->X | 0.1225 | 0.003422 | 272.2 / 361.1 | 84.3 / 87.7 |
| ss_100C_1v60 | C->X | 0.6507 | 0.02341 | 652.8 / 742.8 | 323.2 / 215.8 |
| ss_100C_1v60 | pin capacitance | | | A 3.80 fF, B 3.11 fF, C 1.71 fF | |
| ss_100C_1v60 | leakage (mean of the input states) | | | 5.59 pW | |

## Contacts

Single-cut contacts of each kind, measured on the layout (riglet.signoff.contacts, `riglet signoff` step contacts): licon1/diff 7/14, licon1/poly 4/4, mcon 8/10.

Where a kind of contact has a single cut, the generator records why:

- licon1/diff nsdm: riglet_maj3_1: the n diffusion contacts of signal nets have one licon: their li1 keeps li.3 from the VGND li1 rail and from the li1 of the row-gap contact row, which leaves 320 nm for cuts; two need 510 nm
- licon1/poly: riglet_maj3_1: the router's poly contacts have one licon each (doubling: issue 9)
- mcon: riglet_maj3_1: the router's mcons are single (doubling: issue 9)

Regenerate: `riglet views riglet_maj3_1 --lib`.
