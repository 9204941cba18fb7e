# Router report: riglet.route over the stick cells and inverter chains

Command: `riglet router`

Written by riglet/routereport.py: every number below is measured by that command when it runs (riglet.cells.stick.place_and_route, kit rule mode, seed 1); none is typed by hand. Build times are wall-clock seconds of one place_and_route (time.perf_counter) on this machine (CPython 3.11.7, 4 core(s) available, one used), reported only, never used as a limit. Whole run: 362.3 s; source: commit def28b9, no uncommitted changes under riglet/route, riglet/cells, riglet/pcell, riglet/tech.

Cases: the riglet cells with a stick diagram (`riglet_dicelat_1`) and the inverter chains of tests/cases/inv_chain.py (`chain(n)`: n inverters, 2n transistors). Transistors: devices in the cell's table (a device of several fingers counts once).

## 1. Uniform against non-uniform grid (layer assignment: annealing)

Tracks per layer in x (vertical tracks, `grid.x.count(L)`) and y (horizontal, `grid.y.count(L)`); vias: the routed vias (`result.routed.vias`) per cut; width in 0.46 um sites.

| cell | transistors | grid | x: poly | x: li1 | x: met1 | y: poly | y: li1 | y: met1 | vias licon1 | vias mcon | width (sites) | build (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| riglet_dicelat_1 | 26 | uniform | 38 | 38 | 38 | 12 | 12 | 12 | 22 | 26 | 35 | 15.84 |
| riglet_dicelat_1 | 26 | nonuniform | 19 | 20 | 20 | 12 | 14 | 14 | 20 | 32 | 19 | 57.70 |
| inv_chain(1) | 2 | uniform | 4 | 4 | 4 | 12 | 12 | 12 | 1 | 1 | 4 | 0.02 |
| inv_chain(1) | 2 | nonuniform | 2 | 3 | 3 | 12 | 14 | 14 | 1 | 1 | 3 | 0.10 |
| inv_chain(2) | 4 | uniform | 5 | 5 | 5 | 12 | 12 | 12 | 2 | 2 | 5 | 0.04 |
| inv_chain(2) | 4 | nonuniform | 3 | 4 | 4 | 12 | 14 | 14 | 2 | 2 | 4 | 0.25 |
| inv_chain(8) | 16 | uniform | 23 | 24 | 23 | 12 | 12 | 12 | 8 | 8 | 22 | 0.37 |
| inv_chain(8) | 16 | nonuniform | 12 | 12 | 12 | 12 | 14 | 14 | 8 | 8 | 12 | 2.44 |
| inv_chain(16) | 32 | uniform | 47 | 48 | 48 | 12 | 12 | 12 | 16 | 16 | 44 | 0.84 |
| inv_chain(16) | 32 | nonuniform | 23 | 24 | 24 | 12 | 14 | 14 | 16 | 16 | 23 | 7.06 |
| inv_chain(24) | 48 | uniform | 72 | 72 | 72 | 12 | 12 | 12 | 24 | 24 | 66 | 2.26 |
| inv_chain(24) | 48 | nonuniform | 35 | 36 | 36 | 12 | 14 | 14 | 24 | 24 | 34 | 12.36 |
| inv_chain(32) | 64 | uniform | 96 | 96 | 96 | 12 | 12 | 12 | 32 | 32 | 88 | 4.69 |
| inv_chain(32) | 64 | nonuniform | 48 | 49 | 49 | 12 | 14 | 14 | 32 | 32 | 46 | 21.24 |
| inv_chain(56) | 112 | uniform | 167 | 167 | 167 | 12 | 12 | 12 | 56 | 56 | 153 | 17.61 |
| inv_chain(56) | 112 | nonuniform | 83 | 84 | 84 | 12 | 14 | 14 | 56 | 56 | 79 | 72.15 |

## 2. Annealing against tabu search (non-uniform grid)

The layer assignment's final cost (`result.assignment.cost`: total, overlaps, vias, stacked vias, grid-vias), its iterations, and the routing modification's passes (`result.modify.passes`). The cost's vias are those of the assignment, before routing modification; table 1 counts the vias routed in the end.

| cell | transistors | method | cost total | overlaps | vias | stacked | grid-vias | iterations | modification passes | build (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| riglet_dicelat_1 | 26 | anneal | 19840.70 | 19 | 47 | 5 | 0 | 52800 | 128 | 57.70 |
| riglet_dicelat_1 | 26 | tabu | 19897.30 | 19 | 50 | 5 | 0 | 2000 | 128 | 48.97 |
| inv_chain(1) | 2 | anneal | 13.07 | 0 | 1 | 0 | 0 | 320 | 1 | 0.10 |
| inv_chain(1) | 2 | tabu | 13.07 | 0 | 1 | 0 | 0 | 2000 | 1 | 0.11 |
| inv_chain(2) | 4 | anneal | 57.99 | 0 | 5 | 0 | 0 | 6320 | 7 | 0.25 |
| inv_chain(2) | 4 | tabu | 57.99 | 0 | 5 | 0 | 0 | 2000 | 7 | 0.27 |
| inv_chain(8) | 16 | anneal | 288.27 | 0 | 23 | 0 | 0 | 27200 | 7 | 2.44 |
| inv_chain(8) | 16 | tabu | 288.27 | 0 | 23 | 0 | 0 | 2000 | 7 | 2.24 |
| inv_chain(16) | 32 | anneal | 595.31 | 0 | 47 | 0 | 0 | 53120 | 7 | 7.06 |
| inv_chain(16) | 32 | tabu | 595.31 | 0 | 47 | 0 | 0 | 2000 | 7 | 6.12 |
| inv_chain(24) | 48 | anneal | 902.35 | 0 | 71 | 0 | 0 | 84480 | 7 | 12.36 |
| inv_chain(24) | 48 | tabu | 902.35 | 0 | 71 | 0 | 0 | 2000 | 7 | 11.99 |
| inv_chain(32) | 64 | anneal | 1209.39 | 0 | 95 | 0 | 0 | 107520 | 7 | 21.24 |
| inv_chain(32) | 64 | tabu | 1209.39 | 0 | 95 | 0 | 0 | 2000 | 7 | 20.07 |
| inv_chain(56) | 112 | anneal | 2130.51 | 0 | 167 | 0 | 0 | 197120 | 7 | 72.15 |
| inv_chain(56) | 112 | tabu | 2130.51 | 0 | 167 | 0 | 0 | 2000 | 7 | 57.51 |

Both methods routed 8 of 8 cases; the two final costs are equal (every term) in 7 of those 8.

## 3. Build time against transistor count (inverter chains, non-uniform, annealing)

| inverters | transistors | build (s) | s per transistor |
|---|---|---|---|
| 1 | 2 | 0.10 | 0.048 |
| 2 | 4 | 0.25 | 0.063 |
| 8 | 16 | 2.44 | 0.152 |
| 16 | 32 | 7.06 | 0.221 |
| 24 | 48 | 12.36 | 0.257 |
| 32 | 64 | 21.24 | 0.332 |
| 56 | 112 | 72.15 | 0.644 |

## 4. `riglet_dicelat_1` (non-uniform grid) beside `sky130_fd_sc_hd__dlxtp_1`

| | riglet_dicelat_1 (non-uniform, anneal) | sky130_fd_sc_hd__dlxtp_1 (kit LEF) | ratio |
|---|---|---|---|
| width (um) | 8.74 (19 sites) | 5.52 | 1.58 |
| height (um) | 5.44 | 2.72 | 2.00 |
| area (um^2) | 47.55 | 15.01 | 3.17 |
