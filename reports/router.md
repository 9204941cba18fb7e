# Router report: riglet.route over the stick cells and inverter chains

Command: `riglet router`

Written by riglet/routereport.py: every number below is measured by that command when it runs (riglet.cells.stick.place_and_route, kit rule mode, seed 1); none is typed by hand. Build times are wall-clock seconds of one place_and_route (time.perf_counter) on this machine (CPython 3.11.7, 8 core(s) available, one used), reported only, never used as a limit. Whole run: 262.3 s; source: commit 893b5c8, no uncommitted changes under riglet/route, riglet/cells, riglet/pcell, riglet/tech.

Cases: the riglet cells with a stick diagram (`riglet_dicelat_1`, `riglet_maj3_1`) and the inverter chains of tests/cases/inv_chain.py (`chain(n)`: n inverters, 2n transistors). Transistors: devices in the cell's table (a device of several fingers counts once).

## 1. Uniform against non-uniform grid (layer assignment: annealing)

Tracks per layer in x (vertical tracks, `grid.x.count(L)`) and y (horizontal, `grid.y.count(L)`); vias: the routed vias (`result.routed.vias`) per cut; width in 0.46 um sites.

| cell | transistors | grid | x: poly | x: li1 | x: met1 | y: poly | y: li1 | y: met1 | vias licon1 | vias mcon | width (sites) | build (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| riglet_dicelat_1 | 26 | uniform | 33 | 33 | 33 | 12 | 12 | 12 | 21 | 23 | 31 | 7.86 |
| riglet_dicelat_1 | 26 | nonuniform | 17 | 18 | 18 | 12 | 14 | 14 | 20 | 34 | 17 | 40.19 |
| riglet_maj3_1 | 12 | uniform | does not route: ValueError: riglet_maj3_1: no grid line near the contact of VGND at x=280 nm | | | | | | | | | 0.02 |
| riglet_maj3_1 | 12 | nonuniform | 8 | 7 | 7 | 5 | 8 | 8 | 4 | 8 | 8 | 0.63 |
| inv_chain(1) | 2 | uniform | 4 | 4 | 4 | 12 | 12 | 12 | 1 | 1 | 4 | 0.01 |
| inv_chain(1) | 2 | nonuniform | 2 | 3 | 3 | 12 | 14 | 14 | 1 | 1 | 3 | 0.07 |
| inv_chain(2) | 4 | uniform | 5 | 5 | 5 | 12 | 12 | 12 | 2 | 2 | 5 | 0.03 |
| inv_chain(2) | 4 | nonuniform | 3 | 4 | 4 | 12 | 14 | 14 | 2 | 2 | 4 | 0.16 |
| inv_chain(8) | 16 | uniform | 23 | 24 | 23 | 12 | 12 | 12 | 8 | 8 | 22 | 0.23 |
| inv_chain(8) | 16 | nonuniform | 12 | 12 | 12 | 12 | 14 | 14 | 8 | 8 | 12 | 1.07 |
| inv_chain(16) | 32 | uniform | 47 | 48 | 48 | 12 | 12 | 12 | 16 | 16 | 44 | 0.72 |
| inv_chain(16) | 32 | nonuniform | 23 | 24 | 24 | 12 | 14 | 14 | 16 | 16 | 23 | 3.45 |
| inv_chain(24) | 48 | uniform | 72 | 72 | 72 | 12 | 12 | 12 | 24 | 24 | 66 | 2.11 |
| inv_chain(24) | 48 | nonuniform | 35 | 36 | 36 | 12 | 14 | 14 | 24 | 24 | 34 | 7.52 |
| inv_chain(32) | 64 | uniform | 96 | 96 | 96 | 12 | 12 | 12 | 32 | 32 | 88 | 4.13 |
| inv_chain(32) | 64 | nonuniform | 48 | 49 | 49 | 12 | 14 | 14 | 32 | 32 | 46 | 14.48 |
| inv_chain(56) | 112 | uniform | 167 | 167 | 167 | 12 | 12 | 12 | 56 | 56 | 153 | 19.26 |
| inv_chain(56) | 112 | nonuniform | 83 | 84 | 84 | 12 | 14 | 14 | 56 | 56 | 79 | 45.90 |

## 2. Annealing against tabu search (non-uniform grid)

The layer assignment's final cost (`result.assignment.cost`: total, overlaps, vias, stacked vias, grid-vias), its iterations, and the routing modification's passes (`result.modify.passes`). The cost's vias are those of the assignment, before routing modification; table 1 counts the vias routed in the end.

| cell | transistors | method | cost total | overlaps | vias | stacked | grid-vias | iterations | modification passes | build (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| riglet_dicelat_1 | 26 | anneal | 13792.94 | 13 | 46 | 5 | 0 | 51040 | 240 | 40.19 |
| riglet_dicelat_1 | 26 | tabu | 13826.24 | 13 | 48 | 5 | 0 | 2000 | 240 | 37.68 |
| riglet_maj3_1 | 12 | anneal | 227.39 | 0 | 19 | 0 | 0 | 16200 | 28 | 0.63 |
| riglet_maj3_1 | 12 | tabu | 227.39 | 0 | 19 | 0 | 0 | 2000 | 28 | 0.61 |
| inv_chain(1) | 2 | anneal | 13.07 | 0 | 1 | 0 | 0 | 320 | 1 | 0.07 |
| inv_chain(1) | 2 | tabu | 13.07 | 0 | 1 | 0 | 0 | 2000 | 1 | 0.07 |
| inv_chain(2) | 4 | anneal | 57.99 | 0 | 5 | 0 | 0 | 6320 | 7 | 0.16 |
| inv_chain(2) | 4 | tabu | 57.99 | 0 | 5 | 0 | 0 | 2000 | 7 | 0.14 |
| inv_chain(8) | 16 | anneal | 288.27 | 0 | 23 | 0 | 0 | 27200 | 7 | 1.07 |
| inv_chain(8) | 16 | tabu | 288.27 | 0 | 23 | 0 | 0 | 2000 | 7 | 1.11 |
| inv_chain(16) | 32 | anneal | 595.31 | 0 | 47 | 0 | 0 | 53120 | 7 | 3.45 |
| inv_chain(16) | 32 | tabu | 595.31 | 0 | 47 | 0 | 0 | 2000 | 7 | 3.58 |
| inv_chain(24) | 48 | anneal | 902.35 | 0 | 71 | 0 | 0 | 84480 | 7 | 7.52 |
| inv_chain(24) | 48 | tabu | 902.35 | 0 | 71 | 0 | 0 | 2000 | 7 | 7.35 |
| inv_chain(32) | 64 | anneal | 1209.39 | 0 | 95 | 0 | 0 | 107520 | 7 | 14.48 |
| inv_chain(32) | 64 | tabu | 1209.39 | 0 | 95 | 0 | 0 | 2000 | 7 | 14.59 |
| inv_chain(56) | 112 | anneal | 2130.51 | 0 | 167 | 0 | 0 | 197120 | 7 | 45.90 |
| inv_chain(56) | 112 | tabu | 2130.51 | 0 | 167 | 0 | 0 | 2000 | 7 | 49.27 |

Both methods routed 9 of 9 cases; the two final costs are equal (every term) in 8 of those 9.

## 3. Build time against transistor count (inverter chains, non-uniform, annealing)

| inverters | transistors | build (s) | s per transistor |
|---|---|---|---|
| 1 | 2 | 0.07 | 0.033 |
| 2 | 4 | 0.16 | 0.041 |
| 8 | 16 | 1.07 | 0.067 |
| 16 | 32 | 3.45 | 0.108 |
| 24 | 48 | 7.52 | 0.157 |
| 32 | 64 | 14.48 | 0.226 |
| 56 | 112 | 45.90 | 0.410 |

## 4. `riglet_dicelat_1` (non-uniform grid) beside `sky130_fd_sc_hd__dlxtp_1`

| | riglet_dicelat_1 (non-uniform, anneal) | sky130_fd_sc_hd__dlxtp_1 (kit LEF) | ratio |
|---|---|---|---|
| width (um) | 7.82 (17 sites) | 5.52 | 1.42 |
| height (um) | 5.44 | 2.72 | 2.00 |
| area (um^2) | 42.54 | 15.01 | 2.83 |
| signal met1 wires | 13 | 2 | |
| signal mcons | 34 | 4 | |

Signal met1 wires: the connected pieces of the cell's met1 that touch no rail (a met1 rail is 0.48 um wide on every multiple of 2.72 um in y); signal mcons: the mcons whose centre lies outside those rails. Both read from the GDS by `riglet.routereport.signal_metal`, the kit cell's from the kit's GDS.
