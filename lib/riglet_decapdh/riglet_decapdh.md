# riglet_decapdh

riglet_decapdh: double-height decoupling capacitor (gate-oxide capacitors in both rows).

- Size: 5.52 x 5.44 um (30.03 um^2), double height on site riglet_unitdh (0.46 x 5.44 um); VGND on both outer rails, VPWR on the middle rail.
- Devices: 3 (sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8_hvt), from the CDL.
- Pins: VGND, VNB, VPB, VPWR.

## Capacitance (VPWR to VGND)

Measured by ngspice on the Magic RC extraction, one session per corner: C = (charge from VPWR over a 0.02 V ramp centred on VDD, less leakage) / 0.02 V; Magic RC extraction; ngspice, combined sky130 models. The kit's `sky130_fd_sc_hd__decap_4` is measured the same way on the Magic RC extraction of its own GDS cell; area from LEF SIZE. Command: `python -m riglet.signoff.decap riglet_decapdh` (prints both); `riglet signoff` step decap_cap holds it within 1 % of this folder's `riglet_decapdh.decap.json`.

| corner | riglet_decapdh (fF) | fF/um^2 (30.03 um^2) | sky130_fd_sc_hd__decap_4 (fF) | fF/um^2 (5.00 um^2) | ratio per um^2 | leakage (nW) |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 109.43 | 3.644 | 14.19 | 2.834 | 1.29x | 0.000000 |
| ss_100C_1v60 | 107.35 | 3.575 | 13.97 | 2.791 | 1.28x | 0.000000 |

Minimum (decap_cap fails below it): decap_4's fF/um^2 at the same corner x 30.03 um^2.

## Liberty (physical cell, no signal pins)

Area, pg_pins VPWR/VGND/VPB/VNB and cell_leakage_power (DC current out of VPWR at VDD times VDD, ngspice on the extraction): tt_025C_1v80 0.000000 nW, ss_100C_1v60 0.000000 nW. Zero here means below the bench's 1e-6 nW: every device's source and drain sit at its body's potential, the combined models carry no gate-tunnelling current (igcmod = 0) and the extraction has no well diode.

## Contacts

Single-cut contacts of each kind, measured on the layout (riglet.signoff.contacts, `riglet signoff` step contacts): licon1/diff 0/6, licon1/poly 0/4, mcon 0/3.

Where a kind of contact has a single cut, the generator records why:

- none: every contact has two or more cuts

Regenerate: `riglet views riglet_decapdh --lib`.
