# Routed block: riglet cells among sky130_fd_sc_hd

Written by `riglet block` (riglet/block.py, report_text) from the run it measured at commit 893b5c8; numbers are not typed by hand.

Verdict: **PASS**. ORFS sky130hd, flow 66 s on NUM_CORES=8, whole run 90 s.

| riglet cell | placed | orientations | how |
|---|---|---|---|
| riglet_dicelat_1 | 12 | MX 4, MY 3, R0 5 | RTL instance |
| riglet_maj3_1 | 4 | MX 1, MY 1, R0 2 | RTL instance |
| riglet_tapdh | 4 | MX 1, MY 1, R0 1, R180 1 | inserted by block/riglet_phys.tcl (FIXED) |
| riglet_decapdh | 4 | MX 1, MY 1, R0 1, R180 1 | inserted by block/riglet_phys.tcl (FIXED) |

| check on the merged GDS | result |
|---|---|
| Magic drc(full) errors | 0 |
| KLayout sky130A_mr (feol beol offgrid) errors | 0 |
| netgen LVS (Magic extraction vs power-aware netlist) | unique match |
| OpenSTA worst setup slack (tt, SPEF) | 1.136 ns |
| OpenSTA worst hold slack | 0.620 ns |

Views used:

- lef: `lib/riglet_dicelat_1/riglet_dicelat_1.lef`, `lib/riglet_maj3_1/riglet_maj3_1.lef`, `lib/riglet_tapdh/riglet_tapdh.lef`, `lib/riglet_decapdh/riglet_decapdh.lef`
- lib: `lib/riglet_dicelat_1/riglet_dicelat_1__tt_025C_1v80.lib`, `lib/riglet_maj3_1/riglet_maj3_1__tt_025C_1v80.lib`, `lib/riglet_tapdh/riglet_tapdh__tt_025C_1v80.lib`, `lib/riglet_decapdh/riglet_decapdh__tt_025C_1v80.lib`
- gds: `build/riglet_dicelat_1/riglet_dicelat_1.gds`, `build/riglet_maj3_1/riglet_maj3_1.gds`, `build/riglet_tapdh/riglet_tapdh.gds`, `build/riglet_decapdh/riglet_decapdh.gds`
- cdl: `lib/riglet_dicelat_1/riglet_dicelat_1.cdl`, `lib/riglet_maj3_1/riglet_maj3_1.cdl`, `lib/riglet_tapdh/riglet_tapdh.cdl`, `lib/riglet_decapdh/riglet_decapdh.cdl`

A cell without devices (the tap) is flattened by netgen, so LVS cannot see it; its placement is checked from the final ODB and its instances and shapes in the merged GDS.
