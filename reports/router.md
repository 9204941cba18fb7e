# Router report: riglet.route over the stick cells and inverter chains

Command: `riglet router`

Written by riglet/routereport.py: every number below is measured by that command when it runs (riglet.cells.stick.place_and_route, kit rule mode, seed 1); none is typed by hand. Build times are wall-clock seconds of one place_and_route (time.perf_counter) on this machine (CPython 3.11.7, 8 core(s) available, one used), reported only, never used as a limit. Whole run: 596.7 s; source: commit 049fc59, no uncommitted changes under riglet/route, riglet/cells, riglet/pcell, riglet/tech.

Cases: the riglet cells with a stick diagram (`riglet_dicelat_1`) and the inverter chains of tests/cases/inv_chain.py (`chain(n)`: n inverters, 2n transistors). Transistors: devices in the cell's table (a device of several fingers counts once).

## 1. Uniform against non-uniform grid (layer assignment: annealing)

Tracks per layer in x (vertical tracks, `grid.x.count(L)`) and y (horizontal, `grid.y.count(L)`); vias: the routed vias (`result.routed.vias`) per cut; width in 0.46 um sites.

| cell | transistors | grid | x: poly | x: li1 | x: met1 | y: poly | y: li1 | y: met1 | vias licon1 | vias mcon | width (sites) | build (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| riglet_dicelat_1 | 26 | uniform | does not route: RoutingFailed: 1 spacing error(s) left after 3 round(s) of routing modification, e.g. nets D and DN on li1 at grid point (9, 8) | | | | | | | | | 18.85 |
| riglet_dicelat_1 | 26 | nonuniform | does not route: RoutingFailed: 22 spacing error(s) left after 3 round(s) of routing modification, e.g. nets D and GATE on li1 at grid point (7, 17) | | | | | | | | | 120.21 |
| inv_chain(1) | 2 | uniform | 4 | 4 | 4 | 11 | 11 | 11 | 1 | 1 | 4 | 0.01 |
| inv_chain(1) | 2 | nonuniform | 2 | 3 | 3 | 12 | 15 | 15 | 1 | 1 | 3 | 0.11 |
| inv_chain(2) | 4 | uniform | 5 | 5 | 5 | 11 | 11 | 11 | 2 | 2 | 5 | 0.03 |
| inv_chain(2) | 4 | nonuniform | 3 | 4 | 4 | 12 | 15 | 15 | 2 | 4 | 4 | 0.27 |
| inv_chain(8) | 16 | uniform | 23 | 24 | 23 | 11 | 11 | 11 | 8 | 7 | 22 | 0.42 |
| inv_chain(8) | 16 | nonuniform | 12 | 12 | 12 | 12 | 15 | 15 | 8 | 9 | 12 | 2.57 |
| inv_chain(16) | 32 | uniform | 47 | 48 | 48 | 11 | 11 | 11 | 16 | 14 | 44 | 1.80 |
| inv_chain(16) | 32 | nonuniform | 23 | 24 | 24 | 12 | 15 | 15 | 16 | 17 | 23 | 7.97 |
| inv_chain(24) | 48 | uniform | 72 | 72 | 72 | 11 | 11 | 11 | 24 | 22 | 66 | 4.52 |
| inv_chain(24) | 48 | nonuniform | 35 | 36 | 36 | 12 | 15 | 15 | 24 | 25 | 34 | 17.84 |
| inv_chain(32) | 64 | uniform | 96 | 96 | 96 | 11 | 11 | 11 | 32 | 31 | 88 | 9.12 |
| inv_chain(32) | 64 | nonuniform | 48 | 49 | 49 | 12 | 15 | 15 | 32 | 35 | 46 | 25.49 |
| inv_chain(56) | 112 | uniform | 167 | 167 | 167 | 11 | 11 | 11 | 56 | 54 | 153 | 29.40 |
| inv_chain(56) | 112 | nonuniform | 83 | 84 | 84 | 12 | 15 | 15 | 56 | 57 | 79 | 87.35 |

## 2. Annealing against tabu search (non-uniform grid)

The layer assignment's final cost (`result.assignment.cost`: total, overlaps, vias, stacked vias, grid-vias), its iterations, and the routing modification's passes (`result.modify.passes`). The cost's vias are those of the assignment, before routing modification; table 1 counts the vias routed in the end.

| cell | transistors | method | cost total | overlaps | vias | stacked | grid-vias | iterations | modification passes | build (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| riglet_dicelat_1 | 26 | anneal | does not route: RoutingFailed: 22 spacing error(s) left after 3 round(s) of routing modification, e.g. nets D and GATE on li1 at grid point (7, 17) | | | | | | | 120.21 |
| riglet_dicelat_1 | 26 | tabu | does not route: RoutingFailed: 22 spacing error(s) left after 3 round(s) of routing modification, e.g. nets D and GATE on li1 at grid point (7, 17) | | | | | | | 129.64 |
| inv_chain(1) | 2 | anneal | 34.28 | 0 | 3 | 0 | 0 | 1120 | 5 | 0.11 |
| inv_chain(1) | 2 | tabu | 34.28 | 0 | 3 | 0 | 0 | 2000 | 5 | 0.10 |
| inv_chain(2) | 4 | anneal | 103.15 | 0 | 7 | 0 | 0 | 13280 | 7 | 0.27 |
| inv_chain(2) | 4 | tabu | 103.15 | 0 | 7 | 0 | 0 | 2000 | 7 | 0.24 |
| inv_chain(8) | 16 | anneal | 760.92 | 0 | 36 | 3 | 0 | 58080 | 8 | 2.57 |
| inv_chain(8) | 16 | tabu | 760.92 | 0 | 36 | 3 | 0 | 2000 | 8 | 2.75 |
| inv_chain(16) | 32 | anneal | 1548.42 | 0 | 74 | 5 | 0 | 114400 | 8 | 7.97 |
| inv_chain(16) | 32 | tabu | 1548.42 | 0 | 74 | 5 | 0 | 2000 | 8 | 7.85 |
| inv_chain(24) | 48 | anneal | 2335.92 | 0 | 112 | 7 | 0 | 170720 | 8 | 17.84 |
| inv_chain(24) | 48 | tabu | 2335.92 | 0 | 112 | 7 | 0 | 2000 | 8 | 16.74 |
| inv_chain(32) | 64 | anneal | 3117.47 | 0 | 151 | 8 | 0 | 223520 | 8 | 25.49 |
| inv_chain(32) | 64 | tabu | 3117.47 | 0 | 151 | 8 | 0 | 2000 | 8 | 25.88 |
| inv_chain(56) | 112 | anneal | 5509.72 | 0 | 260 | 19 | 0 | 410080 | 8 | 87.35 |
| inv_chain(56) | 112 | tabu | 5509.72 | 0 | 260 | 19 | 0 | 2000 | 8 | 87.54 |

Both methods routed 7 of 8 cases; the two final costs are equal (every term) in 7 of those 7.

## 3. Build time against transistor count (inverter chains, non-uniform, annealing)

| inverters | transistors | build (s) | s per transistor |
|---|---|---|---|
| 1 | 2 | 0.11 | 0.053 |
| 2 | 4 | 0.27 | 0.068 |
| 8 | 16 | 2.57 | 0.161 |
| 16 | 32 | 7.97 | 0.249 |
| 24 | 48 | 17.84 | 0.372 |
| 32 | 64 | 25.49 | 0.398 |
| 56 | 112 | 87.35 | 0.780 |

## 4. `riglet_dicelat_1` (non-uniform grid) beside `sky130_fd_sc_hd__dlxtp_1`

`riglet_dicelat_1` does not route on the non-uniform grid: RoutingFailed: 22 spacing error(s) left after 3 round(s) of routing modification, e.g. nets D and GATE on li1 at grid point (7, 17)

`sky130_fd_sc_hd__dlxtp_1` (kit LEF SIZE): 5.52 x 2.72 um, 15.01 um^2.

For reference only (not this router): the shipped `riglet_dicelat_1` (spine maze router, lib/riglet_dicelat_1/riglet_dicelat_1.lef SIZE) is 10.12 x 5.44 um, 55.05 um^2, 3.67 x the kit latch's area.
