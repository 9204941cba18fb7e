# Open figures and what is not built

The one list of what is not met: figures, and the cells, views, PCells, block features and
planted faults of the specification not built yet. CI prints it; no release is cut while it holds a row.
Each target of SPEC S10 not yet met is a row. Measured at tt_025C_1v80, input slew 0.1225 ns,
load 3.42 fF; riglet's figures from its Liberty (ngspice on the Magic RC extraction), the kit's
from its own Liberty and LEF at the same point (`riglet report` writes them to reports/spine.md).

| figure | target | measured | command |
|---|---|---|---|
| DICE latch x1 area vs `sky130_fd_sc_hd__dlxtp_1` | <= 1.5x | 42.54 / 15.01 um^2 = 2.83x (the seed paper's router, non-uniform grid: 16 gate columns, 17 sites, 7.82 x 5.44 um; relaxed mode 18 columns, 21 sites: its 16-column stick leaves 4 spacing errors after 3 rounds of 400 passes with issue 18's router, either search). The 16-column stick is the least on these rows: dropping one of its empty columns leaves a single empty place between two diffusions of one row position, which the builder refuses (difftap.3: 140 < 270 nm). Rows from the rails (issue 17: `riglet.cells.template.row_geom(..., anchor="rails")`, two poly-contact levels, two gate nets per column) are built but the latch does not ship on them; the sticks of 12-15 columns measured on them (52-160 spacing errors at 12-13 columns, 14 columns routed only with 1200 passes, 15 columns 3-19 errors in relaxed mode) were routed by the router of commit 51878b3, before issue 18's changes (met1 lines from the rails, local and global modification, rounds), and have not been routed again. Two things in the row itself weigh on a double-height DICE: p diffusions grown from the shared VPWR rail leave the two rows' p diffusions 0.47 um apart (kit), so the p drains of a redundant pair in the two rows must sit at least four contact columns apart in x to keep the 1.0 um separation, and a signal crossing between the rows needs a contact column with no p contact of another net in either row | `riglet report` (LEF SIZE); `riglet router` |
| router at flip-flop scale (issue 18): the 58-device flip-flop case (`tests/cases/dicedfrtp_case.py`, 43 columns) routes rule-clean in kit mode with either search within the test's budget (2 rounds of 400 passes) | routes with both | annealing: routes (1 round, 314 passes), DRC-clean in Magic and KLayout, LVS match; tabu search: 4 spacing errors left after 2 rounds and after 3 (nets CKN and S4 on li1 first), with the router of c6f3850 (the npc check changed its course: at 47fc54a tabu search routed in 1 round, 336 passes). `tests/test_flop_case.py` keeps the case and reports it XFAIL while it fails. Build time (reports/router.md at 006a5a7, `riglet router`, one core of a machine shared with a CI run): annealing 475.9 s, 1 round, 314 passes, 1.50 s a pass (under the issue's 10 minutes); tabu search 1225.1 s to fail | `pytest tests/test_flop_case.py`; `riglet router` |
| router at flip-flop scale in relaxed mode (issue 18): the 58-device DICE flip-flop with reset of `tests/cases/dicedfrtp_case.py` routes rule-clean in relaxed mode too | routes | does not route yet: on the 42-column stick (before its leading empty column), 37 spacing errors left after the first round of 400 passes, either search (the runs were stopped there, not taken to 3 rounds); the 43-column stick not tried in relaxed mode. The 32-device latch with reset (`tests/cases/dicelatr_case.py`) routes in relaxed mode with either search (1 round, 296 passes); kit mode: both cases route with either search, DRC- and LVS-clean (`tests/test_flop_case.py`). Measured with place_and_route on one core each, the machine shared | `riglet.cells.stick.place_and_route(Rules('relaxed'), 'dicedfrtp', devices(), STICK, IO, method=...)` with the case file's names |
| DICE latch x1 D->Q fall vs dlxtp_1 | <= 1.1x | 485.5 / 260.8 ps = 1.86x (17 sites, issue 18's router, `reports/spine.md` at c8c107b; 470.7 ps = 1.80x with the router of 51878b3) | `riglet report` (Liberty tt) |
| DICE latch x1 setup (D fall / D rise, GATE falling) vs dlxtp_1 | <= 1.5x | 411.6 / 34.0 ps = 12.1x; 327.0 / 194.0 ps = 1.69x (17 sites) | `riglet signoff riglet_dicelat_1` step opensta (Liberty tt, setup_falling [1,1]) |
| DICE latch x1 energy per output transition vs dlxtp_1 | <= 1.3x | not measured (no internal_power in riglet's Liberty yet) | - |
| DICE DFF with reset x1 vs `__dfrtp_1`: area, CLK->Q, energy | <= 1.6x, <= 1.1x, <= 1.4x | cell not built | - |
| voter x1 (`riglet_maj3_1`) vs `__maj3_1`: delay (each arc, each edge) | <= 1.0x | tt: B->X cell_rise 185.0 / 172.4 ps = 1.07x and A->X cell_rise 177.5 / 173.8 ps = 1.02x miss (`reports/spine.md` at c8c107b); C->X rise 0.96x; falls 0.64-0.82x; ss: every arc and edge 0.46-0.97x. Area 3.68 x 2.72 um = 10.01 um^2, 1.00x (met); one width per polarity in a cell (n 0.42 / p 0.64 um) until issue 17; input capacitance A 3.89 / B 3.20 fF against 2.75 / 2.54 | `riglet report` (Liberty tt/ss at slew 0.1225 ns, load 3.42 fF) |
| voter x1 (`riglet_maj3_1`) vs `__maj3_1`: energy per output transition | <= 1.0x | not measured (no internal_power in riglet's Liberty yet, issue 22) | - |
| TMR flip-flop vs `__dfrtp_1`: area, delay, energy | <= 3.5x, <= 1.3x, <= 3.5x | cell not built | - |
| soft errors: every DICE cell holds after 100 fC on any single node (storage or not) of the RC netlist at tt, ss, ff, sf, fs; unhardened twin flips | holds everywhere | storage nodes only, 50 fC, tt and ss; GN (enable inverter output) flips the latch at 62-231 fC (issue 8); no twin | `riglet signoff` step upset_single_node |
| pins: every signal pin on li1 with >= 3 legal access points on the hd tracks | >= 3 | riglet_dicelat_1 D 0, GATE 0, Q 0 at 17 sites with issue 18's router (`reports/spine.md` at c8c107b; Q 5 before it; D 0, GATE 1, Q 5 at 19 sites; mcon positions on the hd met1 horizontal tracks inside the pin's li1, met1 landing clear of every met1 shape; the kit's dlxtp_1 measured the same way: D 1, GATE 2, Q 6) (issue 17); riglet_maj3_1 A 0, B 0, C 0, X 0 (the kit's maj3_1 the same way: A 5, B 2, C 2, X 6); the 15-column latch routed on rows from the rails (kit mode, above) D 0, GATE 0, Q 0. Signal met1 wires and signal mcons (`riglet.routereport.signal_metal`, kit mode, `reports/router.md` at 47fc54a): shipped latch 18 and 45 (17 sites; issue 18's router with six met1 lines a row; 13 and 34 before it), the 15-column latch on rows from the rails 13 and 35 (router of 51878b3), dlxtp_1 2 and 4; shipped voter 4 and 8 (before issue 18), maj3_1 0 and 0. Since issue 18 the router keeps room at each input pin (an area port) for a block router's mcon and landing, off the hd tracks: OpenROAD's detailed router reaches every pin and `riglet block` passes, while the on-track count above stays 0. Pin access is not a sign-off step yet: it would fail every logic cell | `riglet report` (section Pin access); `python -m riglet.signoff.access build/riglet_dicelat_1/riglet_dicelat_1.gds riglet_dicelat_1` |
| contacts: every cut doubled where a second cut fits | all doubled or blocked by a named rule | riglet_dicelat_1: licon1/poly 20/20 single, mcon 32/34 single, licon1/diff 14/39 single (n contacts of signal nets), each kind with one recorded reason, not proven per cut; riglet_maj3_1: licon1/diff 7/14, licon1/poly 4/4, mcon 9/11 single (issue 9) | `riglet signoff` step contacts |

## Not built yet

Each cell of SPEC S4/S5 (by riglet's name, `riglet/cells/planned.py`) without views under
`lib/`, and each PCell, view, block feature and planted fault of the specification not built.
`tests/test_gaps.py` fails if a planned cell has neither views nor a row here.

| item | spec | where it stands |
|---|---|---|
| `riglet_dicedfrtp_1` DICE D flip-flop with reset | S4 | not built (issue 19). A routing case of its size (tests/cases/dicedfrtp_case.py: 58 devices, 43 columns, function not simulated) routes DRC- and LVS-clean in kit mode with either search (`tests/test_flop_case.py`); in relaxed mode it is not routed yet (below) |
| `riglet_maj3_2`, `riglet_maj3_4` voters at drives 2 and 4 | S5 | not built; `riglet_maj3_1` is |
| `riglet_dicelat_2` DICE latch x2 | S5 | not built |
| `riglet_dicedfstp_1` DICE flip-flop with set, `riglet_dicedfbbp_1` with set and reset | S5 | not built |
| `riglet_dicesdfrtp_1` scan DICE flip-flop | S5 | not built |
| `riglet_tmrdfrtp_1` TMR flip-flop (three flops and a voter) | S5 | not built |
| `riglet_hclkbuf_1` hardened clock buffer | S5 | not built |
| guard rings (p+ ring in substrate, n+ ring in n-well) | S1 | no PCell (riglet/pcell has ties and via stacks li1/met1/met2, no ring) |
| unhardened twin latch from the same PCells, flipping under the strike that the DICE latch holds | S6, S10 | not built (issue 8) |
| upset check at 100 fC on every net at tt, ss, ff, sf, fs | S10 | storage nodes only, 50 fC, tt and ss (issue 8) |
| routed block as a TMR register bank | S6 | the block is a 4-bit kit counter latched three times over in DICE latches and voted by `riglet_maj3_1` (issue 20) |
| block constraints compared with S9 by a test (SDC, derates, limits, corner/RC pairs); setup at ss and tt, hold at ff and tt | S9 | not built (issue 11); the block times at tt only |
| Liberty at ff_n40C_1v95 (S9's hold corner) | S9 | not built (issue 22): riglet's Liberty has tt and ss |
| Liberty internal_power, max_transition, min_pulse_width | S10 (energy), S9 | not built (issue 22); leakage per state is written for the voter only |
| independent bench for the latch's GATE->Q, setup/hold and pin capacitances | S7, brief | the bench re-simulates the latch's D->Q and every voter arc (delays, transitions), the voter's leakage and pin capacitances; not yet GATE->Q or the latch's constraints and capacitances (issue 11) |
| one cut of a doubled n-diffusion VGND contact removed | issue 21 | not caught: the recorded reason `single licon1/diff nsdm` excuses every n diffusion contact of the cell, VGND's too (its text is about signal nets); a reason per cut comes with via doubling (issue 9) |
| LVS port order of the extracted layout netlist | issue 21 | not checked: Magic writes the layout's `.subckt` ports in its own order, which riglet does not set; the CDL's order is checked against the declared order |
| next release: hvt-only leakage variants, a Quatro-style latch, relaxed-rule met2 pin access | Next release | not built |
| damaged copy 'the output inverter's input on P2' of `riglet_maj3_1` (tests/test_single_height.py::test_inverter_input_on_inner_node_fails_lvs) | riglet's own planted fault | not built on the voter's route of issue 18's router: YN runs two met1 wires from the inverter (y 0.82 and 1.505 um), both below P2's (1.845 um), where the test's cut and bridge assume one YN wire above P2's; the test reports XFAIL until it is rebuilt for this route |
