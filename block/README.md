# The block (use case 4), step 1 form

An 8-bit shift register of the library's level-converting flip-flops, placed by the project's own generator
in gapless rows (Library design, sections 1, 2 and 11; design review, findings O2 and O3). The code is the
package `anysupply/block/`. The same netlist is placed in two fixed row orders and routed twice: order `chain`
in `build/block/`, order `kinds` in `build/block_second/` (section Two row orders).

| verb (module:function) | writes or judges |
|---|---|
| `block-netlist` (`anysupply.block.netlist:main`) | `anysupply_block.v` (structural Verilog) and `anysupply_block.ports` (the supply of each port) |
| `block-place` (`anysupply.block.placement:main`) | `placement.tcl` (one `place_inst` an instance) and `placement.json` (order, die, core, rows, instances, in nm); `--order chain` or `kinds`, `--out DIR` |
| `gapless-check` (`anysupply.block.gapless:main`) | a placement (`placement.json` or a DEF): no gap, no overlap, every row full and of one width |
| `domain-check` (`anysupply.block.domain:main`) | rules R1 and R2 on a netlist with the typical Liberty (its name follows VDDL_NOM) and the port table; supply ports of a routed netlist are no signals |
| `via1-grid` (`anysupply.block.via1grid:main`) | counts a routed DEF's signal Via1 and those off the 0.48 x 0.42 um grid |
| `block-report` (`anysupply.block.report:main`) | for each routed folder: its order, signal wire by layer (`wire.rpt`), detailed-routing violations and detailed_route time (`times.txt`), signal Via1 off the grid (`6_final.def`); fails on one violation, errors on a missing file or a garbled line |

Each module also runs as `python -m anysupply.block.<module>`.

## Function

Stage k (0 to 7) is an inv_2 into the D of a flip-flop: dfflc_mscc_1 (output Q) on even stages,
dfflc_phl_1 (output QN) on odd ones. Stage 0's inv_2 takes `sin`, stage k's takes `q[k-1]`.
With s_n the value of `sin` at the n-th rising edge of `clk`, after n edges (n > k):
`q[k] = s_(n-k)` for k mod 4 in {2, 3} and `q[k] = ~s_(n-k)` for k mod 4 in {0, 1}.
`sout = ~q[7]` (an inv_2, then cclc_1) and `sinh = sin` (cclc_1). The flip-flops have no reset: q[k] is
unknown until k + 1 edges have passed. `tests/test_block_netlist.py` runs the generated Verilog with the cells'
models in iverilog for 20 edges and compares every output after every edge with this statement.

Supplies: `clk` and `sin` swing to VDDL; `q[7:0]`, `sout` and `sinh` to VDDH. The clock is unbuffered from its port.
The Verilog carries no power pins: the flow connects each instance's VDDH, VDDL and VSS pins to nets of those
names. Taps are not in the Verilog; `placement.tcl` creates them with `place_inst -cell tap`.

## Placement

From `python -m anysupply.block.placement` on 2026-12-19, with the cells then drawn (section Both orders gives the rows
with the redrawn cells): 3 rows of 57.60 um (120 sites), R0, MX, R0 from the
bottom; core 57.60 x 16.38 um at (10.08, 10.92) um; die 77.76 x 38.22 um (margins 10.08 um left and right,
10.92 um top and bottom). Instances: 4 dfflc_mscc_1, 4 dfflc_phl_1, 9 inv_2, 2 cclc_1, 11 tap (30 in all);
taps 3 to 5 a row, at most 21.12 um apart, none in the same column as a tap of the neighbouring row.

There are two cclc_1 because the rows are gapless and of one width without fill cells: cclc_1 is an odd number of
sites wide (11 then, 9 now) and every other cell an even number. Extra taps make up a short row.

The lower core edge must be a multiple of the row height: `initialize_floorplan` moves a core asked at
(10.08, 10.08) um to (10.08, 10.92) um (IFP-0028). `openroad -exit -no_init studies/block/core_snap.tcl`
(OpenROAD 26Q2, 2026-12-20), with the block's die and that core, printed the moved core and 3 rows of 120 sites
from y = 10.92 um. The generator therefore puts the core at 10.92 um, and the flow's floorplan (step 2 below)
makes the same 3 rows.

## Two row orders

`python -m anysupply block-place --order NAME --out DIR` deals the block's units (an inv_2 with the flip-flop or
cclc_1 it drives, or sinh's cclc_1 alone) to the rows in a fixed, stated order; nothing is drawn at random. The rows, their width, the taps and the rules above are the same code for both orders.

- `chain` (`build/block/`): the netlist's order, stages 0 to 7, then sout's inv_2 and cclc_1, then sinh's cclc_1.
  The rows hold runs of the shift chain.
- `kinds` (`build/block_second/`): the units grouped by the cell that ends them, in the order of the cells' names:
  sout, sinh (cclc_1), stages 0, 2, 4, 6 (dfflc_mscc_1), then 1, 3, 5, 7 (dfflc_phl_1).

Why `kinds`: it moves every flip-flop beside other units. With the cells' LEF of 2026-12-20 the rows are, left to right:

| row | chain | kinds |
|---|---|---|
| 0 (R0) | stage 0, stage 4, sout, sinh | sout, sinh, stage 0, stage 2 |
| 1 (MX) | stage 3, stage 2, stage 1 | stage 7, stage 5, stage 4 |
| 2 (R0) | stage 5, stage 6, stage 7 | stage 6, stage 1, stage 3 |

No flip-flop has in `kinds` a neighbour (the unit beside its own in its row, taps skipped) that it has in `chain`, and
every flip-flop has at least one; six of the eight (all but stages 0 and 6) also change between R0 and MX rows.
`tests/test_block_placement.py` checks this for the cells' LEF widths and for six other sets of widths (dfflc_mscc_1
24 to 38 sites, cclc_1 9 to 11, dfflc_phl_1 30 to 34), since dfflc_mscc_1 and cclc_1 are being redrawn. The units in
reverse order would not serve: a reversed run holds the same pairs of neighbours, and the row cut chooses the same rows.

The taps' placement changed with this. No tap may overlap in x a tap of the row below (section Placement: "none in the
same column"; `test_taps_checkered_between_neighbouring_rows` held them only to different centres, and `kinds` first put
two taps on one centre). The rows' tap arrangements are now chosen together, so that each row has one that clears
the row below: `kinds` fits at 57.60 um only so. A row offers at most 1,000 arrangements to that choice
(`ARRANGEMENTS_KEPT`, those with the smallest widest gap), and whether a row can hold its taps at all is found slot by
slot. `chain`'s placement is the same as before, file for file.

## Grid, routing and GDS

`make block` (the top Makefile includes `block/Makefile`; `make -f block/Makefile block` runs it alone) runs
`openroad -exit block/flow.tcl`, then `block/merge_gds.py`, on `build/block/` and then on `build/block_second/`
(`make -f block/Makefile block-one BLOCK_DIR=DIR` routes one folder); `make block-gds` re-merges only.
`make block-checks` runs the generator and its checks first on both folders, then the flow, then the checks on both
routed blocks and `block-report` on both.
`block/flow.tcl` takes its cells from `ANYSUPPLY_CELLS`, which `block/Makefile` sets from the cells' descriptions
(`python -m anysupply cells`), and the template's site, row height, track pitches and rail widths and positions from
`block/template.tcl`, which `python -m anysupply template` writes from `anysupply/template.py` as it writes the site LEF;
an empty cell list or a missing input fails the flow. In this order, it:

1. reads `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef`, `lef/anysupply_site.lef`, the LEF of each
   listed cell, the typical Liberty and the Verilog; links `anysupply_block`;
2. `initialize_floorplan` on `anysupply_site` with the die and core of `placement.json`; tracks on Metal1 to
   Metal5 on the template's 0.48 x 0.42 um grid from the die's origin;
3. sources `placement.tcl`; fails unless every instance is FIRM (the gapless check runs before and after the flow);
4. `place_pins` (no `-random`): signal pins on Metal3 (left, right) and Metal4 (top, bottom) at the die's edge,
   in the margin, away from the Metal2 VDDL rails;
5. supplies: a row-long Metal2 special wire (0.30 um, FOLLOWPIN) on each row's VDDL rail at 0.84 um from its
   VSS edge, written with `odb::dbSBox_create`; pdngen with Metal1 followpins (0.44 um) on the VSS and VDDH
   rails, Metal4 straps 0.84 um wide, VSS, VDDH and VDDL 0.60 um apart, a group every 10.08 um, via stacks
   Metal1 to Metal4 (VSS, VDDH) and Metal2 to Metal4 (VDDL, Via2 and Via3); a block pin on each strap;
   `check_power_grid` on each net, failing the run when a shape or cell pin is not reached. Straps 0.84 um
   wide give two cuts a via, so that pdngen adds no Metal2 patch for minimum area: with 0.44 um straps its
   0.72 um vertical Metal2 patch at the VDDH rail came 0.09 um from dfflc_mscc_1's Metal2 CLK pin (M2.b);
6. `global_route`, `detailed_route -or_seed 42`, Metal2 to Metal5; fails when the router leaves a marker or
   a line in `drt.rpt`; no repair_design, no CTS, no fill;
7. writes `6_final.odb`, `6_final.def`, `6_final.v`, `times.txt` (wall time of each step, and the violations) and
   `wire.rpt` (OpenROAD's `report_wire_length -summary -detailed_route`: the signal wire by layer).

`block/merge_gds.py` (klayout.db) reads the DEF with the same LEF files (the cells' from their descriptions) and
a layer map that it writes beside the GDS (routing and vias on drawing, block pins on pin purpose x/2 with their
names on label purpose x/25, the die on prBoundary 189/4), replaces each placed cell with its own layout from `build/gds`, and fails when a
cell has no layout or a block pin no label. ORFS's `def2stream.py` is not used: its platform map also writes
component names on 63/0.

`make block-checks` on 2026-12-20 (OpenROAD 26Q2, 8 cores shared with other runs), on the block above: die
77.76 x 38.22 um, core 57.60 x 16.38 um (943 um2 of cells, 100% of the core; taps included); `check_power_grid`
found every shape of VDDH, VDDL and VSS connected; signal wire 513 um (Metal2 45 um, Metal3 369 um, Metal4 98 um),
102 vias; 0 violations from the detailed router. Wall times (`times.txt`): read 0.01 s, floorplan 0.00 s,
place 0.00 s, pins 0.00 s, grid 0.01 s, global_route 0.09 s, detailed_route 6.85 s, write 0.00 s; the merge
(`make block-gds` alone) 0.36 s; the whole target 11.3 s. The gapless check passed on `6_final.def` (3 rows of
57.60 um, 30 instances) and the domain check on `6_final.v` (21 nets, 37 loads).
`make block-checks` again on 2026-12-20 01:11 UTC, with the flow as issue 9 left it (cells from `ANYSUPPLY_CELLS`,
template figures from `block/template.tcl`): the same die, core, wire, vias and checks, 0 violations; detailed_route
10.35 s.

`signoff run signoff/anysupply.toml` on 2026-12-19, with `[routed]` on `build/block/6_final.odb` and `6_final.gds`:
`routed` passed: the block uses every row cell as now drawn, KLayout's DRC found no violation, LVS matched 230 devices.
A first run failed DRC on one Via1 (V1.a and M2.c1 at (53.27, 25.69) um): the router had put a Via1 on a
dfflc_phl_1's CLK pin over the cell's own Via1, which the cells' LEF did not state. The LEF writer now writes every
via cut as OBS on its layer (`anysupply/abstract.py`), and the router keeps clear of them. After routing, `make
block-checks` runs the gapless check on `6_final.def` and the domain check on `6_final.v` (both passed, 2026-12-19).
## Both orders, 2026-12-20

`make block-checks` on 2026-12-20 08:39 UTC (OpenROAD 26Q2, 8 cores shared with other runs), the cells' LEF of main
at commit 3746512; the last lines are `block-report`'s:

| figure | chain (`build/block`) | kinds (`build/block_second`) |
|---|---|---|
| rows | 3 of 57.60 um (120 sites), 11 taps | 3 of 57.60 um (120 sites), 11 taps |
| detailed-routing violations | 0 | 0 |
| signal wire | 534.7 um (Metal2 52.9, Metal3 398.4, Metal4 83.4) | 488.2 um (Metal2 36.1, Metal3 370.3, Metal4 81.8) |
| signal Via1, of them off the 0.48 x 0.42 um grid | 46, 0 | 46, 0 |
| detailed_route (`times.txt`) | 12.18 s | 8.47 s |
| openroad, whole flow (wall, `block/Makefile`) | 12.88 s | 8.96 s |

The whole target took 32.3 s wall (`time make block-checks`, the cells' GDS and LEF already built). The gapless check
passed on both placements and both routed DEFs, and the domain check on both generated and both routed netlists (21
nets, 37 loads). `kinds` has less wire: sin's two loads (stage 0's inv_2 and sinh's cclc_1) sit side by side in it.

`signoff run signoff/anysupply.toml --only routed` (15.2 s wall) and `signoff run signoff/anysupply.toml --only routed
-D block=build/block_second --out build/signoff/anysupply-block_second` (15.3 s wall), 2026-12-20 08:39 UTC: `routed`
passed on both, 7 of 7 items each (every row cell as now drawn, KLayout's DRC no violation, LVS 230 devices match).
`[routed]` in `signoff/anysupply.toml` reads `$block/6_final.odb` and `.gds`, with `[vars] block = "build/block"`;
`make signoff` runs the whole sign-off on the first order and then the routed check alone on the second, whose report
goes to `build/signoff/anysupply-block_second/` so that it does not empty `build/signoff/anysupply/`.

### With the redrawn cells (issue 11)

dfflc_mscc_1 is now 32 sites (15.36 um) and cclc_1 9 sites (4.32 um). `.ci/run` on a clean clone of main at commit
c66c9a1, 2026-12-20 10:35 UTC (its `make block-checks` and `block-report` lines): 3 rows of 54.72 um (114 sites),
die 74.88 x 38.22 um, 35 instances (16 taps: taps make up the shorter rows, as there is no fill cell).

| figure | chain (`build/block`) | kinds (`build/block_second`) |
|---|---|---|
| detailed-routing violations | 0 | 0 |
| signal wire | 440.6 um (Metal2 50.6, Metal3 323.6, Metal4 66.4) | 604.9 um (Metal2 35.7, Metal3 432.0, Metal4 137.1) |
| signal Via1, of them off the 0.48 x 0.42 um grid | 46, 0 | 46, 0 |
| detailed_route | 5.82 s | 6.75 s |

The gapless and domain checks passed on both placements and both routed blocks; `routed` passed on both, 7 of 7 items
each, in the same run. The whole block stage took 25 s. With these widths `kinds` has the more wire.

Not run: timing, antennas, density, and the block's energy benches.
