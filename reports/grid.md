# Grid report: uniform and non-uniform grids over the DICE latch

Written by `riglet grid` (riglet/gridreport.py) at commit 80b8e4f from the rule table through riglet.route (tracks, grid); no number here is typed by hand.

Region: the outline of `riglet_dicelat_1` from its committed LEF, 7.820 x 5.440 um. Track spacing wire-to-cut: a wire keeps its layer's space from a landing on the next track; wires and landings centred on their tracks. Lowest layer (poly) laid at its pitch; li1 and met1 placed track by track over the layer below (see riglet/route/tracks.py).

## Tracks per layer

| mode | grid | x: poly | x: li1 | x: met1 | x lines | y: poly | y: li1 | y: met1 | y lines | tracks | poly tracks moved |
|---|---|---|---|---|---|---|---|---|---|---|---|
| kit | nonuniform | 18 | 19 | 19 | 36 | 13 | 17 | 17 | 28 | 103 | 17 |
| kit | uniform | 19 | 19 | 19 | 19 | 13 | 13 | 13 | 13 | 96 | 0 |
| relaxed | nonuniform | 17 | 17 | 17 | 33 | 13 | 17 | 17 | 28 | 98 | 16 |
| relaxed | uniform | 18 | 18 | 18 | 18 | 13 | 13 | 13 | 13 | 93 | 0 |

Layer pitch by the track-spacing condition (um): kit: poly 0.420, li1 0.340, met1 0.325; relaxed: poly 0.450, li1 0.340, met1 0.325. The uniform grid puts every layer on the coarsest of these.

## Contacted gate pitch and the latch's 13 gate columns

Gate, diffusion contact, gate: the two gate wires (poly) with an li1 track between them whose licon1 clears both by licon.11. Width = the narrowest run contact, gate, ..., gate, contact for 13 gates (the columns of the latch's stick that hold a device, `riglet.cells.dicelat.STICK`) + twice the stick builder's edge distance to the first contact column (`riglet.cells.stick.x0_of`), in 0.46 um sites.

| mode | grid | contacted gate pitch (um) | 13 gates: contact to contact (um) | edge (um) | width (um) | sites |
|---|---|---|---|---|---|---|
| kit | nonuniform | 0.430 | 5.590 | 0.280 | 6.150 | 14 |
| kit | uniform | 0.840 | 10.920 | 0.280 | 11.480 | 25 |
| relaxed | nonuniform | 0.480 | 6.240 | 0.485 | 7.210 | 16 |
| relaxed | uniform | 0.900 | 11.700 | 0.485 | 12.670 | 28 |

The spine's router (retired; it put the first DICE latch together) put gates on every other li1 column: contacted gate pitch 2 x (li1 width + space) = 0.680 um (riglet.pcell.mos.pitch, kit). The kit's sky130_fd_sc_hd cells use 0.46 um (their site).

## Row gap and poly-contact levels

Two row geometries (`riglet.cells.template.row_geom`), each from the cell's widest n and p devices. `well` (the shipped cells): the n diffusion's top as high as hd's n implant and the n-well space allow, one poly-contact level above it, the p diffusion's bottom just above that level. `rails` (issue 17, the kit's way): the diffusions grow from the rails (`template.diff_anchors`), n up from the VGND side and p down from the VPWR side, each device at its own width, and the gap holds the levels that fit (`template.pad_levels`): the lowest licon.14 above the n diffusion, the highest licon.9 + psdm.5a below the p diffusion, two where they are at least the level step apart (a pad's licon.8a along the gate on both cuts plus poly.2, so that pads of neighbouring gate columns on different levels, or an n and a p gate of different nets in one column, keep poly.2). y in the bottom row (um); the top row of a double-height cell is its mirror about 2.72 um.

| mode | cell | rows | widest n / p (um) | n diffusion | p diffusion | gap | level step | levels |
|---|---|---|---|---|---|---|---|---|
| kit | riglet_dicelat_1 | well | 0.650 / 0.650 | 0.240-0.890 | 1.485-2.135 | 0.595 | 0.540 | 1.165 |
| kit | riglet_dicelat_1 | rails | 0.650 / 0.650 | 0.235-0.885 | 1.835-2.485 | 0.950 | 0.540 | 1.160 |
| kit | riglet_maj3_1 | well | 0.420 / 0.640 | 0.470-0.890 | 1.485-2.125 | 0.595 | 0.540 | 1.165 |
| kit | riglet_maj3_1 | rails | 0.420 / 0.640 | 0.235-0.655 | 1.845-2.485 | 1.190 | 0.540 | 0.930, 1.525 |
| relaxed | riglet_dicelat_1 | well | 0.650 / 0.650 | 0.270-0.920 | 1.550-2.200 | 0.630 | 0.570 | 1.215 |
| relaxed | riglet_dicelat_1 | rails | 0.650 / 0.650 | 0.270-0.920 | 1.800-2.450 | 0.880 | 0.570 | 1.215 |
| relaxed | riglet_maj3_1 | well | 0.420 / 0.640 | 0.465-0.885 | 1.515-2.155 | 0.630 | 0.570 | 1.180 |
| relaxed | riglet_maj3_1 | rails | 0.420 / 0.640 | 0.270-0.690 | 1.810-2.450 | 1.120 | 0.570 | 0.985 |

## The seed paper's Tech2 example (tests/cases/tech2.yaml)

Over 300 design units, cut-to-cut spacing (the paper's track width + track spacing): uniform 20 lines, 60 tracks (paper: 20 and 60); non-uniform 63 tracks on 25 lines, capacities 13 x 3, 12 x 2 (paper: 67 = 17 x 3 + 8 x 2). The case file says which values riglet chose where the paper's text gives none, and why.
