# riglet

A Python generator and sign-off flow for soft-error-hardened standard cells on
SKY130 (`sky130A` under `$PDK_ROOT`). Cells are double height (5.44 um, two
rows on riglet's own 0.46 um site `riglet_unitdh`) and abut
`sky130_fd_sc_hd` rows. A cell counts when it is clean in Magic DRC and in the
kit's KLayout deck, matches its schematic in netgen LVS, works after RC
extraction at tt and ss, and routes in a real block.

Cells today: `riglet_dicelat_1` (DICE latch, active-high enable),
`riglet_maj3_1` (3-input majority voter, single height on the kit's site
`unithd`), `riglet_tapdh` (double-height tap) and `riglet_decapdh` (double-height decap,
about 1.3x the capacitance per um^2 of the kit's `decap_4`, measured the same way). The full specification is
`../shared/SPEC.md`; open figures are in [GAPS.md](GAPS.md).

## Set-up on a fresh machine

Install everything and build the library (cells, then their views into `lib/`):

    make

Run the tests (every sign-off step on cells rebuilt from source, the routed
block, the unit and damaged-copy tests; prints GAPS.md):

    make test

`.ci/run` calls `make test`. Both need the tools of this machine (Magic,
netgen, KLayout, ngspice, Icarus, OpenROAD/OpenSTA, ORFS in `$FLOW_HOME`) and
PyPI for the Python packages. Parallel work is sized from the cores this
process may use (`os.sched_getaffinity`).

## Commands

    riglet build CELL|all [--mode kit|relaxed]   layout (GDS, .mag) and CDL into build/<cell>/
          [--grid uniform|nonuniform] [--assign anneal|tabu]
                                                 (a stick cell by the seed paper's router; the
                                                 shipped build is nonuniform/anneal)
    riglet check CELL [--gds PATH] [--array]     DRC (Magic drc(full) + KLayout deck, between taps), LVS, contacts
    riglet views CELL|all [--lib]                CDL, LEF, Liberty (tt, ss), Verilog, datasheet
    riglet signoff [CELL ...]                    every sign-off step, one line each with its figure
    riglet block                                 the routed block (ORFS sky130hd) and its checks
    riglet report                                reports/spine.md from the measured files
    riglet grid                                  reports/grid.md: uniform vs non-uniform grid over the latch
    riglet router                                reports/router.md: the router on the stick cells and inverter chains
    riglet --kit NAME ...                        any kit but sky130A stops with "nokit: NAME"

`riglet check riglet_dicelat_1 --gds PATH` checks any GDS of the cell (DRC
between taps, LVS with the port order, contact redundancy, and the cell among
kit cells, `abut_kit` in the `--mode`, so that a gate end or a diffusion moved
toward an edge that riglet's own taps accept is caught; a copy damaged by
hand is caught the same way) against the CDL and notes of the current
source, built in this run into a folder of its own (never files left in
`build/`); the exit status is non-zero on any error. The tools exit 0 on
failure, so every check reads the tool's result (Magic's box list, the
`.lyrdb` items, netgen's JSON) and sets the exit code.

`riglet signoff` runs a fixed plan of steps per cell (`riglet.flow.plan`): every
step is listed in every run; a step whose tool is missing, crashes, times out
or writes no parsable result is a FAIL naming the tool or what is missing,
and the steps that need its result are FAILs saying which step they wait
for (`tests/test_tools_missing.py` runs `riglet signoff` with each of magic,
klayout, netgen, ngspice, iverilog and sta removed from PATH, and the steps
that run each with a stand-in for it that exits 0 and writes nothing;
`tests/test_block_tools.py` does both for openroad and `riglet block`, which
names a missing flow tool before the flow starts and passes the programs PATH
names to ORFS).

`riglet build` runs an electrical rule check on the device table first
(`riglet/netlist/erc.py`): every gate net driven by a device's drain or
source, an input port or a supply; every output driven; no net with a single
terminal; bodies on VNB/VPB. A violation names the net and stops the build.

## Tree

    riglet/tech/       rules.yaml (kit and relaxed modes, each rule named), layers.yaml,
                       stack.yaml (routing layers and cuts by rule name), loaders
    riglet/pcell/      geometry model (Layout), MOS chain/fingered FET, ties, via stacks, .mag writer
    riglet/route/      the seed paper's router, one module per stage: tracks.py (tracks per
                       layer, uniform and non-uniform), grid.py (grid lines, capacities,
                       track-overlap graph, lookups), mapping.py (track origin, pins with
                       blocking lists, obstacles, equivalent and virtual pins), initial.py,
                       layers.py + assign.py, modify.py (+ space.py), emit.py, route.py
    riglet/cells/      desc.py (the cell description every step reads), template (double and
                       single height), stick builder, one file per cell family
    riglet/netlist/    device tables, Hdl21 source (own venv), plain fallback, CDL
    riglet/signoff/    DRC, LVS, extraction, LEF, Liberty, Verilog, OpenSTA, XOR, storage check;
                       Tcl and SPICE templates beside the Python that runs them
    riglet/flow.py     the CI sign-off sequence; views.py, datasheet.py, report.py
    lib/<cell>/        shipped views: CDL, LEF, Liberty per corner, Verilog, datasheet
    block/             the routed block: ORFS config, RTL, SDC, hooks
    tests/             pytest; tests/cases/ inputs riglet writes itself, tests/fixtures/ taken from elsewhere

Data (rule table, layer map, device tables, stick diagrams) is kept apart from
the code that reads it.

## How a cell is made

A cell is a device table (W/L, in `riglet/netlist/table.py`), a stick and a
description (`DESC` in the cell's module, `riglet/cells/desc.py`): its signal
pins (direction, use, in the CDL's port order), kind (combinational, latch,
flip-flop, physical), site (`riglet_unitdh` double height, `unithd` single
height), Verilog model body, clock, timing arcs (related pin, sense, type)
and the kit cell it is set beside. No sign-off module names a cell
(`tests/test_desc.py` holds that): the Verilog model and its `specify` lines,
the functional check's vectors and expected outputs (the model run in
Icarus), the Liberty `function` (from the model's `assign`), the arcs the
characteriser measures and OpenSTA must report, the LEF's pins and SITE and
the report's comparison with the kit all come from the description. A
combinational cell's functional vectors walk the input cube one input at a
time, visiting every input vector and taking every single-input transition
that changes an output in both directions; its arcs' side inputs are the
first assignment (counting upward in binary over the other inputs in pin
order) that sensitises the arc in the model's truth table, written in the
Liberty's header comment.

1. The device table (`riglet/netlist/table.py`) is the one place for W/L; the
   schematic is written from it by Hdl21 + sky130-hdl21 (in `.hdl21-venv`;
   if that install fails the plain-Python writer is the fallback and the
   netlist header says which wrote it). The CDL for LVS comes from that
   netlist, never from layout.
2. The stick diagram (`riglet/cells/dicelat.py`) orders the gate columns;
   each column names up to four devices (bottom n, bottom p, top p, top n).
   One poly line joins same-net gates of a column, also across the two rows:
   that is how the DICE cross-coupling is wired. Each gate strip gets a
   contact in every row gap it reaches; the two contacts are equivalent pins.
3. The seed paper's router wires the cell on a grid derived from the rule
   table, with every shape's real extent checked against the rules, so what
   it emits is rule-clean as it stands (no compactor); pass counts, never
   time, bound its searches and the seeds are fixed, so runs are
   reproducible. (The spine's simple router, which put the first latch
   together at 22 sites, is retired.)
   The paper's non-uniform grid is built (`riglet/route/tracks.py`,
   `grid.py`, `mapping.py`; `riglet grid` writes `reports/grid.md`): poly is
   laid at its pitch, li1 and met1 track by track over the layer below by the
   previous/next reference-track and track-spacing conditions, and an li1
   track may run between two gates where its diffusion cut keeps licon.11
   from both, so gate, contact, gate is 0.43 um in kit mode (the uniform grid:
   0.84 um; the retired spine router: 0.68 um).
   The paper's routing stages run on it, one module each in `riglet/route/`:
   initial routing on the grid's capacities (`initial.py`), layer assignment
   as graph colouring (`layers.py` builds the graph, `assign.py` colours it by
   simulated annealing or tabu search, weights in `assign.WEIGHTS`), routing
   modification with layers (`modify.py`, on the room model of `space.py`),
   emission and a rule checker (`emit.py`); `route.py` runs them in order and
   `riglet.cells.stick.place_and_route` puts a stick on the grid (gates on
   poly lines, diffusion contacts on the li1 lines between them) and routes
   it. Routing modification, pass by pass: negotiated rip-up and reroute of
   the nets in error, then the paper's local modification (each net still in
   error rerouted inside a window around its errors, widened 3, 6, then 12
   grid lines, meeting no other net, the rest of its route kept); when a
   round's passes are spent, its global modification (a net in error ripped
   up whole, then both nets of a pair, restored where either fails);
   `route.py` iterates rounds of layer assignment, again on the nets in error
   only, and modification (the paper's loop; `place_and_route`: at most 3
   rounds of 400 passes). The room model checks the shapes emission adds
   (bridges in as many rounds as emission takes, least-area extensions) with
   emission's own function (`emit.fill`), so the two agree; both check a net's
   shapes, merged, against the layer's width (`emit.narrow`: poly.1a, li.1,
   m1.1), and the npc drawn around poly contacts, merged into one box where
   two bands come closer than npc.2 (`emit.npc_bands`), against the cell's
   diffusion contacts (licon.4). A double-height
   cell's met1 lines run from the rails (`stick.row_met1`: kit mode six a row,
   0.325 um apart; on the li1 lines' places, as before, four and five were
   usable). An input pin that the block's router must reach (an area port)
   keeps room, where the net's route meets it, for an mcon and its met1
   landing (`modify.RESERVE`: a shape of the net in the room model that is not
   drawn); its LEF pin is the li1 square there. With more met1 in the latch,
   the block's detailed router had found no access point on D, whose pad lay
   under another net's met1 wire. The voter needs three sites more in relaxed
   mode for that room (12 sites; kit mode 8, unchanged). Inverter chains of 16 to 48 transistors route with it and a
   16-transistor chain is DRC- and LVS-clean in both rule modes, with either
   search and on either grid (`tests/test_router.py`). Two routing cases of a
   flip-flop's and a latch-with-reset's size (`tests/cases/dicedfrtp_case.py`,
   58 devices on 43 columns; `tests/cases/dicelatr_case.py`, 32 devices on 21
   columns; not library cells, their function not simulated) route in kit
   mode and are DRC- and LVS-clean (`tests/test_flop_case.py`: the latch with
   reset with either search, the flip-flop with annealing; with tabu search
   the flip-flop leaves 4 spacing errors, a GAPS.md row); `reports/router.md`
   gives rounds, passes and time per stage.
   On this grid a stick must keep three rules, which `place_and_route` checks
   and names when broken: a row gap holds one poly-contact row, so two
   neighbouring gate columns cannot both take a contact in the same gap; two
   same-net gates of a column share a strip across an empty row position only
   where the neighbouring columns leave it empty too (else each gets its own
   strip: poly.4); and two diffusions at one row position need two empty
   columns between them (one leaves their ends 140 nm apart: difftap.3).
   Between the two rows' p diffusions, under the VPWR rail, the grid has a
   poly-contact row and an li1 line beside each row's p diffusion (kit: contact
   rows and li1 lines at 2.455 and 2.985 um; relaxed: a contact row at 2.535
   um only, li1 lines at 2.535 and 2.905 um): a p gate strip reaches one where
   the other row's gate in its column keeps poly.2. met1 on those lines is the
   VPWR rail's. An area port (the li1 pin of a net with no li1 of its own) is
   reached at one point: two pins joined only through two points of it are
   open. A poly contact's npc keeps npc.2 from the cell's left and right
   edges (kit cells draw npc bands up to theirs). The DICE latch is built this
   way: its stick of 16 columns routes in kit mode with either search (17
   sites, 7.82 x 5.44 um), and with two more empty columns (18) in relaxed mode
   (21 sites), DRC- and LVS-clean
   (`tests/test_router.py::test_latch_routes_clean`); no stick of 13 or 14
   columns that keeps the three rules has routed yet (GAPS.md).

   Rows from the rails (issue 17; `template.row_geom(..., anchor="rails")`,
   `place_and_route(..., anchor="rails")`): each diffusion grows from its
   rail as in the kit's rows (kit mode: n from 0.235 um up, p from 2.485 um
   down), each diffusion island at its own width (stick rule 'one width per
   island'), and the gap between the widest n and p holds two poly-contact
   levels where they are 0.54 um (kit; relaxed 0.57) apart, else one. With two,
   the n and p gates of one column in a row may be different nets, each strip
   contacted at its own level (stick rule 'two gate nets per column'); the
   builder refuses a stick that breaks either rule, naming it
   (`tests/test_row_geom.py`, each rule just legal and one 5 nm step past).
   The voter routes on them in both rule modes, DRC- and LVS-clean, at 8 sites
   in kit mode. The shipped cells keep the rows above (`anchor="well"`): the
   router of commit 51878b3 did not route a latch stick of 14 sites or fewer
   on the new rows in both rule modes (GAPS.md gives the measured errors);
   those sticks have not been routed again with issue 18's router.
   `reports/grid.md` lists each stick cell's gap and levels on both rows.
4. The template (`riglet/cells/template.py`) keeps the row interface of
   `sky130_fd_sc_hd` rows, so kit cells can sit beside, above and below a
   riglet cell (S8): the outer VGND rails carry an li1 rail with one mcon per
   site centre; at a left/right edge the n implant ends at or below
   1.015 um and the p implant starts at or above 1.355 um (hd's lines); the
   rest follows from the rule table: n implant half its minimum width
   (0.19 um) past the VGND edges, n-well past the left/right edges by the
   difftap.8 enclosure less the half diffusion space kept from the edge, tie
   implants one implant space from hd's lines, and in relaxed mode (n
   diffusion higher) the n implant stepped down to 1.015 um near each edge.
   The tap's VGND strap keeps one li1 space from its edge, where an hd
   neighbour's VPWR li1 rail ends.
5. Single height (`template.frame(..., rows=1)`, `place_and_route(..., rows=1)`;
   `riglet.cells.routed` takes it from the cell's site, `unithd`): one row,
   the double-height cell's bottom row (same `RowGeom`), VGND at the bottom
   and VPWR at the top edge drawn as hd cells draw it (met1 rail 0.48 um, li1
   rail with one mcon per site centre); n-well and p implant 0.19 um (half
   the implant width) past the top edge, hvtp up to it, as measured on the
   kit's `inv_1` and `maj3_1`. A stick with a device at a top-row position is
   refused naming the column. The grid's y lines run 0..2.72 um (tracks that
   would come within half their space of the top or bottom edge dropped), with
   two met1 lines over the n contacts, and the band above the p diffusion
   holds no poly-contact row (its li1 would come within li.3 of the VPWR li1
   rail in both modes). With one poly-contact row the builder joins strips of
   one gate net: neighbouring columns by a poly bar in the row gap (their
   contact may sit on the contact column between them) and, where a poly bar
   fits over the p gates' end caps (kit mode: 2.465-2.615 um, half of poly.2
   from the edge; not in relaxed mode), two columns with others between; a
   diffusion column whose node only joins two devices in series gets no
   contact and its two gates sit the poly space apart; and the contacted
   gate pitch is spread before a gate where the least-spreading choice of
   contact positions (one per joined group) puts two contacts of different
   nets closer than their pads' poly.2 and their li1's li.3 allow, or a
   contact beside a strip brought that close. `riglet_maj3_1` is built this
   way (stick YN YN A B B A C, chosen among the orders that share diffusion
   by routing them and measuring each input's pin access with
   `riglet.signoff.access` at every y, off the tracks too: the one 8-site
   order in kit mode that leaves every input an mcon position with a legal
   met1 landing; on the order before it the block's detailed router found no
   access point for A): kit 8 sites, 3.68 x 2.72 um = 10.01 um^2 (the kit's
   `maj3_1`: 8 sites); relaxed 12 sites, 5.52 x 2.72 um (`EXTRA_SITES`: 10
   sites sufficed until its input pins kept room for the block router's via,
   issue 18; at 10 and 11 sites 2 spacing errors are left); DRC- and LVS-clean
   with either search
   (`tests/test_router.py::test_voter_routes_clean`).
   Its LEF names `SITE unithd` and carries no SITE definition: the kit's tech
   LEF defines it (OpenROAD here, given a second definition, reports
   ODB-0394 and keeps the tech LEF's).

Contacts are double-cut where the geometry allows; where a kind of contact
cannot be, the generator records why (`single KIND: reason` lines in
`build/<cell>/<cell>.notes`, copied into the datasheet). Today the router's
poly contacts and mcons are single, and so are the n diffusion contacts of
signal nets, whose li1 keeps li.3 from the VGND li1 rail and from the row-gap
contact row (reasons in the datasheet); every other diffusion contact and
every tap contact is doubled.

## Sign-off (each step fails CI on a miss)

- Magic `drc(full)` and the kit's `sky130A_mr.drc` (feol, beol, offgrid): the
  cell between two `riglet_tapdh`, and a 2 x 4 abutment array (alternate
  double-rows mirrored, taps so that every diffusion is within 15 um of a tie);
  a single-height cell between two of the kit's `tapvpwrvgnd_1` (referenced
  from the kit's GDS) and in a 3 x 4 array of rows R0, MX, R0 sharing VPWR and
  VGND, with the kit's taps.
- `abut_kit` (S8), per cell and rule mode (`riglet/signoff/abut.py`): the cell
  in R0, MX, MY and R180, at even and odd sites, beside each of `inv_1`,
  `dfxtp_1`, `tapvpwrvgnd_1`, `decap_4`, `fill_1` (plain and mirrored, left
  and right, in both of its rows), with hd rows above and below sharing its
  VGND rails, in the outermost rows of an array and at row ends: 264
  placements in one layout, Magic `drc(full)` and the KLayout deck, 0 errors
  each. The contexts are read back from the placed geometry; a missing one
  fails the step. Kit cells are referenced from the kit's GDS as neighbours
  only. A single-height cell sits in an hd row (R0 rows for the cell in R0 or
  MY, MX rows for MX or R180) with the same neighbours, hd rows above and
  below sharing its VPWR and VGND rails: 264 placements as well
  (`riglet_maj3_1`: 0 errors in both tools, kit and relaxed).
- netgen LVS of the Magic extraction against the CDL, judged from the JSON,
  and the CDL's `.subckt` port order against the cell's declared order (the
  device table's, which the Verilog module, LEF and Liberty follow): netgen
  pairs pins by name, so two swapped ports pass netgen and fail this. LVS alone
  fails a device's W 10 nm (1.5 %) wider in the layout and passes one 5 nm
  (0.8 %) wider (netgen's sky130 setup tolerates 1 %), fails a device's L one
  grid step longer, and fails two ports swapped in the `.subckt` line, on every
  cell with logic (`tests/test_lvs_strength.py`, DRC clean in each copy).
  The tap cell has no devices (LVS would pass vacuously): its check is that
  extraction ties VPWR to the n-well and VGND to the substrate.
- Storage pairs of the DICE in different rows, separation measured on the layout.
- Contact redundancy measured on the GDS: every contact (cuts joining the same
  two pieces of metal or diffusion) is counted and each single-cut one listed;
  a single cut of a kind with no recorded reason (for the kind, or for
  diffusion contacts under one implant: `single licon1/diff nsdm`) fails (one
  cut of a doubled p diffusion pair removed is caught here; LVS cannot see it).
- Magic RC extraction, then ngspice at tt and ss (one session per corner, one
  thread): outputs sampled on a vector set match the Verilog model run on the
  same vectors in Icarus; a single-node upset check on every storage node.
- Cells with no logic (tap, decap) get a DC and transient bench instead of the
  functional check (`riglet/signoff/decap.py`, `python -m riglet.signoff.decap`):
  on the RC extraction at tt and ss, the charge drawn by a 20 mV ramp of VPWR
  over VDD gives the capacitance, the DC current the leakage. Step `decap_cap`
  holds the decap's capacitance within 1 % of `lib/` and at or above the kit
  `decap_4`'s capacitance per um^2 (measured the same way) times its area; their
  Liberty (area, pg_pins, leakage) is held within 1 % and read by OpenSTA.
- Pin access (S10) is measured, not yet a sign-off step (a row of GAPS.md):
  `python -m riglet.signoff.access GDS CELL` counts, per signal pin, the mcon
  positions on the hd met1 horizontal tracks that fit inside the pin's li1
  with their met1 landing clear of every met1 shape of the cell and of the
  rails (points closer than a met1 pitch count once); `riglet report`
  tabulates it for riglet's cells and the kit's `dlxtp_1`.
- LEF by Magic, compared with `lib/` by parsed content and geometry.
- Liberty (tt_025C_1v80, ss_100C_1v60; 3 slews x 3 loads, pin capacitance,
  setup/hold for the latch; for a combinational cell one arc per input with
  its side inputs stated, leakage per input state and its mean as
  cell_leakage_power) from riglet's ngspice runs on the RC extraction; each
  figure held within 1 % or 0.5 ps of `lib/`, one arc re-simulated within 5 %
  or 2 ps (the clock's arc where the cell has one).
- An independent bench (`tests/bench/indep_timing.py`, sharing no code or
  deck text with the characteriser; its own stimulus, ngspice runner and
  waveform measurement) re-simulates the delay and transition entries at the
  S10 point (slew 0.1225 ns, load 3.42 fF), tt and ss, within 2 %: the
  latch's D->Q and every arc and edge of the voter
  (`tests/test_indep_timing.py`); damaged Liberty copies (a delay doubled,
  rise and fall swapped, the wrong table point) fail it.
- Verilog `specify` delays read from the Liberty by code; OpenSTA reads the
  Liberty and reports every arc of the description (delays; setup with
  `report_dcalc -max`, hold with `-min`).
- KLayout XOR of diff, poly, li1 and met1 against every sky130_fd_sc_hd cell.
- The routed block uses every cell of `riglet.cells.CELLS` (a cell without a LEF fails it):
  12 DICE latches (three copies of a 4-bit word) voted bit by bit by 4
  `riglet_maj3_1` from the RTL, and the cells without signal pins (tap,
  decap) inserted by a flow hook (`block/riglet_phys.tcl`) as fixed
  instances on the double-height rows, among hd cells. It fails if any of
  them is not placed (from the final ODB) or missing from the merged GDS;
  merged GDS clean in both DRC tools, LVS a unique match against the
  power-aware netlist (the latches compared as cells), OpenSTA with our
  Liberty. `reports/block.md` is written from each full run.

Damaged copies in `tests/` that the checks must catch: a met1 space below the
rule (DRC), the only contact of D's gate line removed (LVS), one cut of a doubled p
diffusion contact removed (contact redundancy), D and GATE swapped
(LVS), a cross-coupling poly cut (LVS; the functional simulation cannot see
it, the upset check does), a LEF pin moved, a Liberty delay halved, a
Verilog delay not from the Liberty, a broken .mag, a tap without its well tie,
damaged block GDS and netlists, the block's final ODB and merged GDS without the tap;
for `abut_kit`, copies that riglet's own arrays pass: the tap's VGND li1 strap
0.01 um toward its edge (li.3 beside an hd VPWR li1 rail), the latch's n-well
0.01 um in from its edges (difftap.8 at a row end), the tap's p implant 0.01 um
in from its edge (psdm spacing beside the kit tap; the tap's own array sees it
too, the latch's arrays do not); for the voter (`tests/test_single_height.py`,
DRC still clean, LVS fails): its inner node N2 cut (the one met1 wire joining
its two diffusion contacts cut a met1 space wide), and the output inverter's
input moved onto P2, an inner node of the pull-up (the YN wire from the
inverter's poly contact cut a met1 space wide and a met1 bridge from the part
left on the inverter to P2's wire).
Also: a damaged device table per ERC rule (`tests/test_erc.py`); LVS copies
(`tests/test_lvs_strength.py`); the latch with a gate end or an n diffusion
moved 10 nm toward an edge, caught by `riglet check`'s abut_kit and passed by
DRC between riglet's taps (`tests/test_edges.py`); each tool missing or a
stand-in for it (`tests/test_tools_missing.py`, `tests/test_block_tools.py`);
garbled reports and views (`tests/test_garbled.py`). Damaged copies are made
by test code only (`tests/cases/damage_*.py`, whose first lines say they are
deliberate test bugs); nothing in `riglet/` makes one.

## Models and tools used

ngspice uses `libs.tech/combined/sky130.lib.spice` (faster to load than
`libs.tech/ngspice`; the two give different figures). Python packages:
gdstk, klayout, numpy, pyyaml, liberty-parser, pytest (project venv `.venv`);
hdl21 and sky130-hdl21 7.0.0 (own venv `.hdl21-venv`). All packages the
spec names were served; none was replaced.
