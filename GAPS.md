# Open figures

The one list of figures not yet met. CI prints it; no release is cut while it holds a row.
Each target of SPEC S10 not yet met is a row. Measured at tt_025C_1v80, input slew 0.1225 ns,
load 3.42 fF; riglet's figures from its Liberty (ngspice on the Magic RC extraction), the kit's
from its own Liberty and LEF at the same point (`riglet report` writes them to reports/spine.md).

| figure | target | measured | command |
|---|---|---|---|
| DICE latch x1 area vs `sky130_fd_sc_hd__dlxtp_1` | <= 1.5x | 47.55 / 15.01 um^2 = 3.17x (the seed paper's router, non-uniform grid: 18 gate columns, 19 sites; relaxed mode 21 sites). No stick of 13 or 14 columns that keeps the grid's rules has routed: two such sticks of 14 columns leave 22 and 23 spacing errors after 200 passes (issue 7) | `riglet report` (LEF SIZE); `riglet router` |
| DICE latch x1 D->Q fall vs dlxtp_1 | <= 1.1x | 476.6 / 260.8 ps = 1.83x | `riglet report` (Liberty tt) |
| DICE latch x1 setup (D fall / D rise, GATE falling) vs dlxtp_1 | <= 1.5x | 420.2 / 34.0 ps = 12.4x; 333.0 / 194.0 ps = 1.72x | `riglet signoff riglet_dicelat_1` step opensta (Liberty tt, setup_falling [1,1]) |
| DICE latch x1 energy per output transition vs dlxtp_1 | <= 1.3x | not measured (no internal_power in riglet's Liberty yet) | - |
| DICE DFF with reset x1 vs `__dfrtp_1`: area, CLK->Q, energy | <= 1.6x, <= 1.1x, <= 1.4x | cell not built | - |
| voter x1 (`riglet_maj3_1`) vs `__maj3_1`: delay (each arc, each edge) | <= 1.0x | B->X cell_rise 181.5 / 172.4 ps = 1.05x (tt) misses; every other arc and edge at tt and ss is 0.46-0.99x (A->X rise 0.99x, C->X rise 0.97x; falls 0.63-0.83x at tt). Area 3.68 x 2.72 um = 10.01 um^2, 1.00x (met); one width per polarity in a cell (n 0.42 / p 0.64 um) until issue 17 | `riglet report` (Liberty tt/ss at slew 0.1225 ns, load 3.42 fF) |
| voter x1 (`riglet_maj3_1`) vs `__maj3_1`: energy per output transition | <= 1.0x | not measured (no internal_power in riglet's Liberty yet, issue 22) | - |
| TMR flip-flop vs `__dfrtp_1`: area, delay, energy | <= 3.5x, <= 1.3x, <= 3.5x | cell not built | - |
| soft errors: every DICE cell holds after 100 fC on any single node (storage or not) of the RC netlist at tt, ss, ff, sf, fs; unhardened twin flips | holds everywhere | storage nodes only, 50 fC, tt and ss; GN (enable inverter output) flips the latch at 62-231 fC (issue 8); no twin | `riglet signoff` step upset_single_node |
| pins: every signal pin on li1 with >= 3 legal access points on the hd tracks | >= 3 | riglet_dicelat_1 D 0, GATE 1, Q 5 (mcon positions on the hd met1 horizontal tracks inside the pin's li1, met1 landing clear of every met1 shape; the kit's dlxtp_1 measured the same way: D 1, GATE 2, Q 6) (issue 7) | `riglet report` (section Pin access); `python -m riglet.signoff.access build/riglet_dicelat_1/riglet_dicelat_1.gds riglet_dicelat_1` |
| contacts: every cut doubled where a second cut fits | all doubled or blocked by a named rule | riglet_dicelat_1: licon1/poly 20/20 single, mcon 32/34 single, licon1/diff 14/39 single (n contacts of signal nets), each kind with one recorded reason, not proven per cut (issue 9) | `riglet signoff` step contacts |
