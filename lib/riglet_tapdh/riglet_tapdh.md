# riglet_tapdh

riglet_tapdh: double-height tap cell.

- Size: 0.92 x 5.44 um (5.00 um^2), double height on site riglet_unitdh (0.46 x 5.44 um); VGND on both outer rails, VPWR on the middle rail.
- Devices: 0 (sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8_hvt), from the CDL.
- Pins: VGND, VNB, VPB, VPWR.

## Liberty (physical cell, no signal pins)

Area, pg_pins VPWR/VGND/VPB/VNB and cell_leakage_power (DC current out of VPWR at VDD times VDD, ngspice on the extraction): tt_025C_1v80 0.000000 nW, ss_100C_1v60 0.000000 nW. Zero here means below the bench's 1e-6 nW: every device's source and drain sit at its body's potential, the combined models carry no gate-tunnelling current (igcmod = 0) and the extraction has no well diode.

## Contacts

Single-cut contacts of each kind, measured on the layout (riglet.signoff.contacts, `riglet signoff` step contacts): licon1/tap 0/3, mcon 1/3.

Where a kind of contact has a single cut, the generator records why:

- mcon: riglet_tapdh: one mcon on the VPWR rail: a 170 nm li1 line holds one cut

Regenerate: `riglet views riglet_tapdh --lib`.
