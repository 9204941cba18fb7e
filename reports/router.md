# Router report: riglet.route over the stick cells and inverter chains

Command: `riglet router`

Written by riglet/routereport.py: every number below is measured by that command when it runs (riglet.cells.stick.place_and_route, kit rule mode, seed 1); none is typed by hand. Build times are wall-clock seconds of one place_and_route (time.perf_counter) on this machine (CPython 3.11.7, 8 core(s) available, one used), reported only, never used as a limit. Whole run: 918.4 s; source: commit d93edeb, no uncommitted changes under riglet/route, riglet/cells, riglet/pcell, riglet/tech.

Cases: the riglet cells with a stick diagram (`riglet_dicelat_1`) and the inverter chains of tests/cases/inv_chain.py (`chain(n)`: n inverters, 2n transistors). Transistors: devices in the cell's table (a device of several fingers counts once).

## 1. Uniform against non-uniform grid (layer assignment: annealing)

Tracks per layer in x (vertical tracks, `grid.x.count(L)`) and y (horizontal, `grid.y.count(L)`); vias: the routed vias (`result.routed.vias`) per cut; width in 0.46 um sites.

| cell | transistors | grid | x: poly | x: li1 | x: met1 | y: poly | y: li1 | y: met1 | vias licon1 | vias mcon | width (sites) | build (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| riglet_dicelat_1 | 26 | uniform | 27 | 27 | 27 | 11 | 11 | 11 | 20 | 24 | 25 | 26.83 |
| riglet_dicelat_1 | 26 | nonuniform | does not route: RoutingFailed: 12 spacing error(s) left after 1 round(s) of routing modification, e.g. nets D and GATE on li1 at grid point (7, 17) | | | | | | | | | 166.34 |
| inv_chain(1) | 2 | uniform | 4 | 4 | 4 | 11 | 11 | 11 | 1 | 1 | 4 | 0.02 |
| inv_chain(1) | 2 | nonuniform | 2 | 3 | 3 | 12 | 15 | 15 | 1 | 1 | 3 | 0.15 |
| inv_chain(2) | 4 | uniform | 5 | 5 | 5 | 11 | 11 | 11 | 2 | 2 | 5 | 0.03 |
| inv_chain(2) | 4 | nonuniform | 3 | 4 | 4 | 12 | 15 | 15 | 2 | 4 | 4 | 0.52 |
| inv_chain(8) | 16 | uniform | 23 | 24 | 23 | 11 | 11 | 11 | 8 | 7 | 22 | 0.63 |
| inv_chain(8) | 16 | nonuniform | 12 | 12 | 12 | 12 | 15 | 15 | 8 | 9 | 12 | 5.96 |
| inv_chain(16) | 32 | uniform | 47 | 48 | 48 | 11 | 11 | 11 | 16 | 14 | 44 | 3.04 |
| inv_chain(16) | 32 | nonuniform | 23 | 24 | 24 | 12 | 15 | 15 | 16 | 17 | 23 | 18.37 |
| inv_chain(24) | 48 | uniform | 72 | 72 | 72 | 11 | 11 | 11 | 24 | 22 | 66 | 7.19 |
| inv_chain(24) | 48 | nonuniform | 35 | 36 | 36 | 12 | 15 | 15 | 24 | 25 | 34 | 37.15 |
| inv_chain(32) | 64 | uniform | 96 | 96 | 96 | 11 | 11 | 11 | 32 | 26 | 88 | 11.40 |
| inv_chain(32) | 64 | nonuniform | 48 | 49 | 49 | 12 | 15 | 15 | 32 | 35 | 46 | 37.80 |
| inv_chain(56) | 112 | uniform | 167 | 167 | 167 | 11 | 11 | 11 | 56 | 53 | 153 | 40.90 |
| inv_chain(56) | 112 | nonuniform | 83 | 84 | 84 | 12 | 15 | 15 | 56 | 57 | 79 | 154.45 |

## 2. Annealing against tabu search (non-uniform grid)

The layer assignment's final cost (`result.assignment.cost`: total, overlaps, vias, stacked vias, grid-vias), its iterations, and the routing modification's passes (`result.modify.passes`). The cost's vias are those of the assignment, before routing modification; table 1 counts the vias routed in the end.

| cell | transistors | method | cost total | overlaps | vias | stacked | grid-vias | iterations | modification passes | build (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| riglet_dicelat_1 | 26 | anneal | does not route: RoutingFailed: 12 spacing error(s) left after 1 round(s) of routing modification, e.g. nets D and GATE on li1 at grid point (7, 17) | | | | | | | 166.34 |
| riglet_dicelat_1 | 26 | tabu | does not route: RoutingFailed: 12 spacing error(s) left after 1 round(s) of routing modification, e.g. nets D and GATE on li1 at grid point (7, 17) | | | | | | | 166.06 |
| inv_chain(1) | 2 | anneal | 34.28 | 0 | 3 | 0 | 0 | 1120 | 6 | 0.15 |
| inv_chain(1) | 2 | tabu | 34.28 | 0 | 3 | 0 | 0 | 2000 | 6 | 0.15 |
| inv_chain(2) | 4 | anneal | 103.15 | 0 | 7 | 0 | 0 | 13280 | 10 | 0.52 |
| inv_chain(2) | 4 | tabu | 103.15 | 0 | 7 | 0 | 0 | 2000 | 10 | 0.52 |
| inv_chain(8) | 16 | anneal | 760.92 | 0 | 36 | 3 | 0 | 58080 | 13 | 5.96 |
| inv_chain(8) | 16 | tabu | 760.92 | 0 | 36 | 3 | 0 | 2000 | 13 | 5.50 |
| inv_chain(16) | 32 | anneal | 1548.42 | 0 | 74 | 5 | 0 | 114400 | 13 | 18.37 |
| inv_chain(16) | 32 | tabu | 1548.42 | 0 | 74 | 5 | 0 | 2000 | 13 | 18.77 |
| inv_chain(24) | 48 | anneal | 2335.92 | 0 | 112 | 7 | 0 | 170720 | 13 | 37.15 |
| inv_chain(24) | 48 | tabu | 2335.92 | 0 | 112 | 7 | 0 | 2000 | 13 | 27.75 |
| inv_chain(32) | 64 | anneal | 3117.47 | 0 | 151 | 8 | 0 | 223520 | 13 | 37.80 |
| inv_chain(32) | 64 | tabu | 3117.47 | 0 | 151 | 8 | 0 | 2000 | 13 | 38.15 |
| inv_chain(56) | 112 | anneal | 5509.72 | 0 | 260 | 19 | 0 | 410080 | 13 | 154.45 |
| inv_chain(56) | 112 | tabu | 5509.72 | 0 | 260 | 19 | 0 | 2000 | 13 | 150.72 |

Both methods routed 7 of 8 cases; the two final costs are equal (every term) in 7 of those 7.

## 3. Build time against transistor count (inverter chains, non-uniform, annealing)

| inverters | transistors | build (s) | s per transistor |
|---|---|---|---|
| 1 | 2 | 0.15 | 0.076 |
| 2 | 4 | 0.52 | 0.131 |
| 8 | 16 | 5.96 | 0.373 |
| 16 | 32 | 18.37 | 0.574 |
| 24 | 48 | 37.15 | 0.774 |
| 32 | 64 | 37.80 | 0.591 |
| 56 | 112 | 154.45 | 1.379 |

## 4. `riglet_dicelat_1` (non-uniform grid) beside `sky130_fd_sc_hd__dlxtp_1`

`riglet_dicelat_1` does not route on the non-uniform grid: RoutingFailed: 12 spacing error(s) left after 1 round(s) of routing modification, e.g. nets D and GATE on li1 at grid point (7, 17)

`sky130_fd_sc_hd__dlxtp_1` (kit LEF SIZE): 5.52 x 2.72 um, 15.01 um^2.

For reference only (not this router): the shipped `riglet_dicelat_1` (spine maze router, lib/riglet_dicelat_1/riglet_dicelat_1.lef SIZE) is 10.12 x 5.44 um, 55.05 um^2, 3.67 x the kit latch's area.
