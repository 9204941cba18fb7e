# Open figures

The one list of figures not yet met. CI prints it; no release is cut while it holds a row.
Each target of SPEC S10 not yet met is a row. Measured at tt_025C_1v80, input slew 0.1225 ns,
load 3.42 fF; riglet's figures from its Liberty (ngspice on the Magic RC extraction), the kit's
from its own Liberty and LEF at the same point (`riglet report` writes them to reports/spine.md).

| figure | target | measured | command |
|---|---|---|---|
| DICE latch x1 area vs `sky130_fd_sc_hd__dlxtp_1` | <= 1.5x | 55.05 / 15.01 um^2 = 3.67x (spine router, 22 sites); the seed paper's router does not route its 13-column stick on the non-uniform grid yet (12 spacing errors left); on the uniform grid it routes at 25 sites (issue 7) | `riglet report` (LEF SIZE); `riglet router` |
| DICE latch x1 D->Q fall vs dlxtp_1 | <= 1.1x | 464.0 / 260.8 ps = 1.78x | `riglet report` (Liberty tt) |
| DICE latch x1 setup (D fall / D rise, GATE falling) vs dlxtp_1 | <= 1.5x | 397.1 / 34.0 ps = 11.7x; 339.8 / 194.0 ps = 1.75x | `riglet views riglet_dicelat_1` (Liberty tt, setup_falling [1,1]) |
| DICE latch x1 energy per output transition vs dlxtp_1 | <= 1.3x | not measured (no internal_power in riglet's Liberty yet) | - |
| DICE DFF with reset x1 vs `__dfrtp_1`: area, CLK->Q, energy | <= 1.6x, <= 1.1x, <= 1.4x | cell not built | - |
| voter x1 vs `__maj3_1`: area, delay, energy | <= 1.0x each | cell not built | - |
| TMR flip-flop vs `__dfrtp_1`: area, delay, energy | <= 3.5x, <= 1.3x, <= 3.5x | cell not built | - |
| soft errors: every DICE cell holds after 100 fC on any single node (storage or not) of the RC netlist at tt, ss, ff, sf, fs; unhardened twin flips | holds everywhere | storage nodes only, 50 fC, tt and ss; GN (enable inverter output) flips the latch at 62-231 fC (issue 8); no twin | `riglet signoff` step upset_single_node |
| pins: every signal pin on li1 with >= 3 legal access points on the hd tracks | >= 3 | riglet_dicelat_1 D and GATE: 1 each (issue 7) | - |
| contacts: every cut doubled where a second cut fits | all doubled or blocked by a named rule | riglet_dicelat_1: licon1/poly 22/22 single, mcon 45/47 single, each kind with one recorded reason, not proven per cut (issue 9) | `riglet signoff` step contacts |
