# Router report: riglet.route over the stick cells, its test cases and inverter chains

Command: `riglet router`

Written by riglet/routereport.py: every number below is measured by that command when it runs (riglet.cells.stick.place_and_route, kit rule mode, seed 1); none is typed by hand. Build times are wall-clock seconds of one place_and_route (time.perf_counter) on this machine (CPython 3.11.7, 8 core(s) available, one used), reported only, never used as a limit. Whole run: 1922.6 s; source: commit 006a5a7, no uncommitted changes under riglet/route, riglet/cells, riglet/pcell, riglet/tech.

Cases: the riglet cells with a stick diagram (`riglet_dicelat_1`, `riglet_maj3_1`), the router's test cases (`dicelatr` (tests/cases/dicelatr_case.py), `dicedfrtp` (tests/cases/dicedfrtp_case.py); not library cells, their function is not simulated; non-uniform grid only) and the inverter chains of tests/cases/inv_chain.py (`chain(n)`: n inverters, 2n transistors). Transistors: devices in the cell's table (a device of several fingers counts once). Routing: at most 400 modification passes a round and 3 rounds (riglet.cells.stick.place_and_route's defaults).

## 1. Uniform against non-uniform grid (layer assignment: annealing)

Tracks per layer in x (vertical tracks, `grid.x.count(L)`) and y (horizontal, `grid.y.count(L)`); vias: the routed vias (`result.routed.vias`) per cut; width in 0.46 um sites.

| cell | transistors | grid | x: poly | x: li1 | x: met1 | y: poly | y: li1 | y: met1 | vias licon1 | vias mcon | width (sites) | build (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| riglet_dicelat_1 | 26 | uniform | 33 | 33 | 33 | 12 | 12 | 12 | 25 | 32 | 31 | 5.60 |
| riglet_dicelat_1 | 26 | nonuniform | 17 | 18 | 18 | 12 | 14 | 16 | 19 | 45 | 17 | 30.85 |
| riglet_maj3_1 | 12 | uniform | does not route: ValueError: riglet_maj3_1: no grid line near the contact of VGND at x=280 nm | | | | | | | | | 0.02 |
| riglet_maj3_1 | 12 | nonuniform | 8 | 7 | 7 | 5 | 8 | 8 | 4 | 9 | 8 | 0.49 |
| dicelatr | 32 | nonuniform | 21 | 22 | 22 | 12 | 14 | 16 | 24 | 56 | 21 | 26.32 |
| dicedfrtp | 58 | nonuniform | 44 | 44 | 44 | 12 | 14 | 16 | 42 | 91 | 42 | 475.85 |
| inv_chain(1) | 2 | uniform | 4 | 4 | 4 | 12 | 12 | 12 | 1 | 1 | 4 | 0.02 |
| inv_chain(1) | 2 | nonuniform | 2 | 3 | 3 | 12 | 14 | 16 | 1 | 1 | 3 | 0.08 |
| inv_chain(2) | 4 | uniform | 5 | 5 | 5 | 12 | 12 | 12 | 2 | 2 | 5 | 0.03 |
| inv_chain(2) | 4 | nonuniform | 3 | 4 | 4 | 12 | 14 | 16 | 2 | 2 | 4 | 0.11 |
| inv_chain(8) | 16 | uniform | 23 | 24 | 23 | 12 | 12 | 12 | 8 | 8 | 22 | 0.28 |
| inv_chain(8) | 16 | nonuniform | 12 | 12 | 12 | 12 | 14 | 16 | 8 | 8 | 12 | 0.68 |
| inv_chain(16) | 32 | uniform | 47 | 48 | 48 | 12 | 12 | 12 | 16 | 16 | 44 | 1.20 |
| inv_chain(16) | 32 | nonuniform | 23 | 24 | 24 | 12 | 14 | 16 | 16 | 16 | 23 | 3.10 |
| inv_chain(24) | 48 | uniform | 72 | 72 | 72 | 12 | 12 | 12 | 24 | 24 | 66 | 2.11 |
| inv_chain(24) | 48 | nonuniform | 35 | 36 | 36 | 12 | 14 | 16 | 24 | 24 | 34 | 4.65 |
| inv_chain(32) | 64 | uniform | 96 | 96 | 96 | 12 | 12 | 12 | 32 | 32 | 88 | 3.96 |
| inv_chain(32) | 64 | nonuniform | 48 | 49 | 49 | 12 | 14 | 16 | 32 | 32 | 46 | 7.77 |
| inv_chain(56) | 112 | uniform | 167 | 167 | 167 | 12 | 12 | 12 | 56 | 56 | 153 | 16.71 |
| inv_chain(56) | 112 | nonuniform | 83 | 84 | 84 | 12 | 14 | 16 | 56 | 56 | 79 | 27.26 |

## 2. Annealing against tabu search (non-uniform grid)

The layer assignment's final cost (`result.assignment.cost`: total, overlaps, vias, stacked vias, grid-vias), its iterations, and the routing modification's rounds and passes (`result.rounds`, `result.modify.passes`, all rounds). The cost's vias are those of the first assignment, before routing modification; table 1 counts the vias routed in the end.

| cell | transistors | method | cost total | overlaps | vias | stacked | grid-vias | iterations | rounds | modification passes | build (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| riglet_dicelat_1 | 26 | anneal | 23071.06 | 22 | 61 | 8 | 0 | 48720 | 1 | 86 | 30.85 |
| riglet_dicelat_1 | 26 | tabu | 23114.56 | 22 | 61 | 9 | 0 | 2000 | 1 | 47 | 24.11 |
| riglet_maj3_1 | 12 | anneal | 227.39 | 0 | 19 | 0 | 0 | 16200 | 1 | 6 | 0.49 |
| riglet_maj3_1 | 12 | tabu | 227.39 | 0 | 19 | 0 | 0 | 2000 | 1 | 6 | 0.54 |
| dicelatr | 32 | anneal | 25318.84 | 24 | 80 | 9 | 0 | 73920 | 1 | 53 | 26.32 |
| dicelatr | 32 | tabu | 25381.23 | 24 | 83 | 9 | 0 | 2000 | 1 | 53 | 24.71 |
| dicedfrtp | 58 | anneal | 111201.98 | 108 | 187 | 24 | 0 | 146080 | 1 | 314 | 475.85 |
| dicedfrtp | 58 | tabu | does not route: RoutingFailed: 4 spacing error(s) left after 3 round(s) of routing modification, e.g. nets CKN and S4 on li1 at grid point (71, 23) | | | | | | | | 1225.06 |
| inv_chain(1) | 2 | anneal | 33.37 | 0 | 3 | 0 | 0 | 1860 | 1 | 1 | 0.08 |
| inv_chain(1) | 2 | tabu | 33.37 | 0 | 3 | 0 | 0 | 2000 | 1 | 1 | 0.09 |
| inv_chain(2) | 4 | anneal | 78.03 | 0 | 7 | 0 | 0 | 6720 | 1 | 1 | 0.11 |
| inv_chain(2) | 4 | tabu | 78.03 | 0 | 7 | 0 | 0 | 2000 | 1 | 1 | 0.11 |
| inv_chain(8) | 16 | anneal | 368.10 | 0 | 31 | 0 | 0 | 40800 | 1 | 1 | 0.68 |
| inv_chain(8) | 16 | tabu | 368.10 | 0 | 31 | 0 | 0 | 2000 | 1 | 1 | 0.94 |
| inv_chain(16) | 32 | anneal | 754.86 | 0 | 63 | 0 | 0 | 84480 | 1 | 1 | 3.10 |
| inv_chain(16) | 32 | tabu | 754.86 | 0 | 63 | 0 | 0 | 2000 | 1 | 1 | 2.14 |
| inv_chain(24) | 48 | anneal | 1141.62 | 0 | 95 | 0 | 0 | 113760 | 1 | 1 | 4.65 |
| inv_chain(24) | 48 | tabu | 1141.62 | 0 | 95 | 0 | 0 | 2000 | 1 | 1 | 4.02 |
| inv_chain(32) | 64 | anneal | 1528.38 | 0 | 127 | 0 | 0 | 168960 | 1 | 1 | 7.77 |
| inv_chain(32) | 64 | tabu | 1528.38 | 0 | 127 | 0 | 0 | 2000 | 1 | 1 | 7.53 |
| inv_chain(56) | 112 | anneal | 2688.66 | 0 | 223 | 0 | 0 | 292320 | 1 | 1 | 27.26 |
| inv_chain(56) | 112 | tabu | 2688.66 | 0 | 223 | 0 | 0 | 2000 | 1 | 1 | 26.22 |

Both methods routed 10 of 11 cases; the two final costs are equal (every term) in 8 of those 10.

## 3. Build time against transistor count (non-uniform, annealing)

The inverter chains and the router's test cases. Seconds per stage of riglet.route (`result.seconds`: initial routing; layer assignment, every round; routing modification, every round); build: the whole place_and_route (grid, pins, routing, emission and its check). Reported, never a limit.

| case | transistors | build (s) | initial (s) | assignment (s) | modification (s) | rounds | passes | s per pass | s per transistor |
|---|---|---|---|---|---|---|---|---|---|
| dicelatr | 32 | 26.32 | 0.31 | 0.18 | 25.09 | 1 | 53 | 0.473 | 0.823 |
| dicedfrtp | 58 | 475.85 | 1.38 | 0.46 | 471.39 | 1 | 314 | 1.501 | 8.204 |
| inv_chain(1) | 2 | 0.08 | 0.00 | 0.00 | 0.01 | 1 | 1 | 0.009 | 0.039 |
| inv_chain(2) | 4 | 0.11 | 0.01 | 0.01 | 0.01 | 1 | 1 | 0.014 | 0.027 |
| inv_chain(8) | 16 | 0.68 | 0.07 | 0.08 | 0.28 | 1 | 1 | 0.276 | 0.043 |
| inv_chain(16) | 32 | 3.10 | 0.24 | 0.25 | 1.24 | 1 | 1 | 1.244 | 0.097 |
| inv_chain(24) | 48 | 4.65 | 0.22 | 0.21 | 1.77 | 1 | 1 | 1.773 | 0.097 |
| inv_chain(32) | 64 | 7.77 | 0.56 | 0.30 | 3.02 | 1 | 1 | 3.017 | 0.121 |
| inv_chain(56) | 112 | 27.26 | 0.83 | 0.63 | 8.67 | 1 | 1 | 8.666 | 0.243 |

## 4. `riglet_dicelat_1` (non-uniform grid) beside `sky130_fd_sc_hd__dlxtp_1`

| | riglet_dicelat_1 (non-uniform, anneal) | sky130_fd_sc_hd__dlxtp_1 (kit LEF) | ratio |
|---|---|---|---|
| width (um) | 7.82 (17 sites) | 5.52 | 1.42 |
| height (um) | 5.44 | 2.72 | 2.00 |
| area (um^2) | 42.54 | 15.01 | 2.83 |
| signal met1 wires | 18 | 2 | |
| signal mcons | 45 | 4 | |

Signal met1 wires: the connected pieces of the cell's met1 that touch no rail (a met1 rail is 0.48 um wide on every multiple of 2.72 um in y); signal mcons: the mcons whose centre lies outside those rails. Both read from the GDS by `riglet.routereport.signal_metal`, the kit cell's from the kit's GDS.
