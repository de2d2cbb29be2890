# anysupply-cells

A small dual-supply standard-cell library for IHP SG13G2, written in Python.

Critical logic and every flip-flop output run from VDDH = 1.2 V. Non-critical logic and the clock run from VDDL.
The signal is restored to full swing inside the level-converting flip-flop (clustered voltage scaling).
The cells sit on the library's own template: rows 5.46 um high (13 tracks of 0.42 um) on the site `anysupply_site` (0.48 x 5.46 um),
with VSS and VDDH on Metal1 at the row edges and VDDL on a Metal2 rail inside the cell. `docs/template.md` gives every figure.
VDDL is 0.825 V at the typical corner, chosen by the project's sweep (`docs/vddl.md`); the slow corner runs at 0.9 times that.

The design follows "Level conversion for dual-supply systems" (IEEE journal paper, 2004); its figures come from 0.13 um and are context only.

## Design, reviews and results

- `docs/design.md`, "anysupply-cells: library design": the template, supplies and domain rules, VDDL, corners, the cells,
  their views, the package, the flow, sign-off, budgets, the block and the use cases. Files cite it as "Library design, section N".
- `docs/review.md`: the design review's fifteen findings (O1 to B5) and the later review's five (N1 to N5), each with what answers it.
- `doc/design_review.rst`: the second review of the plan, its three cases and what became of each. It stands apart from `docs/`
  because issue 7 put it in `doc/`, and it stays where its issue put it.
- `docs/results.md`: every measured figure with the run that made it. `docs/template.md` and `docs/vddl.md` are generated.

## Cells

| cell | function | supply | state |
|---|---|---|---|
| tap | ntap1 in each NWell, ptap1 in the substrate | - | built |
| inv_2 | Y = !A | VDDL | built |
| cclc_1 | X = A, level shifter from VDDL to VDDH (no converter latch: each output edge follows a falling VDDH node or a VDDL node into an nMOS gate) | VDDL in, VDDH out | built; X settles within its stated 8 ns at the ss crossing, over 30 mismatch samples (the cell's sizing page, section The ss crossing) |
| dfflc_mscc_1 | Q = D at the rising edge of CLK; master-slave LCFF whose slave discharges one of two VDDH nodes at the clock edge (the circuit cond_top_d, at the sizes of round 3: cond_top_e with narrower keepers and the clocked width split towards U1's side) | D, CLK at VDDL; Q at VDDH | built, redrawn on 32 sites; CLK 2.90 fF and D 2.89 fF at tt by the bench cin_dfflc_mscc_1 on the extracted netlist (bound 3 fF), clock-to-Q 298 / 329 ps at tt and 17 fF (aim 250 ps); captures at the ss crossing within its stated 6 ns of CLK high, over 30 mismatch samples (the cell's sizing page, section Round 3) |
| dfflc_phl_1 | QN = !D at the rising edge of CLK; pulsed half-latch LCFF | D, CLK at VDDL; QN at VDDH | built (first sizes; CLK 7.8 fF at tt by the bench cin_dfflc_phl_1, over the 3 fF bound) |
| dfflc_mshl_1, lcmux2_2, lcebufn_4, lcebufn_8, buf_4, tie, fill_1, fill_2 | see `signoff/pending` | | not built yet |
| dfflc_ppr_1, dfflc_psa_1, scan_mux_lcff | see `signoff/pending` | | later |

Each cell has one folder, `cells/<cell>/`, with its description (`<cell>.toml`: class, pins, function, supplies and
the level each input tolerates), schematic (`.spice`), layout script (`.py`), LEF, Verilog and datasheet. The Makefile's
cell lists, the characterisers, the Liberty, Verilog and datasheet writers, the block's flow (`block/flow.tcl`) and its
GDS merge read the description (`python -m anysupply cells` lists the cells); a new cell is one folder.
`signoff/anysupply.toml` keeps its own cell list, and a unit test fails where the two differ.
Liberty is one library per corner in `lib/`, named as the kit's files are, with both supplies. The Verilog models come
from the tt characterisation record, the data the tt Liberty is written from.
The CLK capacitances are the cin benches' greatest edge (`signoff run --only spec`, 2026-12-20); the datasheets give the
characteriser's mean of two edges. Their rows are in `signoff/pending`.

## Commands

    make          # the main job: every GDS, extraction, characterisation, LEF, Liberty, Verilog and datasheets, then the routed block
    make test     # the build, the block, the unit tests, `signoff run signoff/anysupply.toml` (and its routed check on the
                  # block's second row order), then prints signoff/pending

`make kitref` characterises the kit's own sg13g2_inv_2, sg13g2_mux2_1 and sg13g2_dfrbp_1 (descriptions in `kitref/cells/`) as the
library's cells are, and `signoff run signoff/kitref.toml` (kind `models`) judges those tables against ngspice and the kit's own
Liberty; `make test` runs both after the library's sign-off.

Narrow targets: `make gds CELL=inv_2`, `make views CELL=inv_2`, `make block` (the routed block, in both row orders: `build/block/` and `build/block_second/`), `make block-gds` (re-merge only),
`make block-checks` (the block and its checks). `make views` writes the views under `build/views/`; `signoff run` compares them with
the committed ones, and `make publish` copies them in. `make results` runs the studies at full size (`make vddl`: the VDDL sweep).
`.ci/run` installs what the project uses (apt and pip) and runs `make test` with an empty HOME.

## Tools the project needs

- `signoff`, the installed sign-off command (kind `cells`, kit `ihp-sg13g2`). It is the project's sign-off: the project builds,
  characterises and studies; `signoff` judges. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
  `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which `make test` prints.
- ngspice 45 with the kit's PSP models (`PDK=ihp-sg13g2` and the kit's `.spiceinit` beside each deck), KLayout's Python module,
  Magic and netgen (inside `signoff`), OpenROAD (the block's grid and routing), iverilog (the block's netlist test),
  Python 3.11 or newer with numpy, scipy and matplotlib.
- The kit, IHP SG13G2, under `$PDK_ROOT/ihp-sg13g2`. The template and the PCells read every layout rule from its
  technology parameters (`sg13g2_tech.json`) by the kit's names; no rule value is typed in the project.

## Layout of the repository

    Makefile  .ci/run     the build (`make`, `make test`) and the CI job; pyproject.toml: the package and what it imports
    anysupply/            the package (Library design, section 7 lists its modules)
    cells/<cell>/         one cell: its description (<cell>.toml) and every view
    lib/  lef/            Liberty (one file a corner), the site LEF (generated by `python -m anysupply template`)
    benches/              the decks and scripts that signoff runs for the specification rows
    signoff/              anysupply.toml, anysupply.limits.toml (the locked specification), corners.toml (generated), pending;
                          kitref.toml (the kit's own cells through the characteriser, kind models)
    kitref/cells/         the descriptions of the kit cells that kitref.toml judges
    studies/              the VDDL sweep, the cells' sizing runs, the small decks that figures in comments cite
    block/                the block's OpenROAD flow (flow.tcl), its template figures (template.tcl, generated by
                          `python -m anysupply template`), GDS merge, Makefile; its generator is anysupply/block/
    docs/                 design, template, vddl, results, review
    doc/                  design_review.rst (the second review of the plan)
    tests/                unit tests; cases/ (the tests' own inputs), faults/ (patches); no input is taken from elsewhere yet,
                          so there is no fixtures/ folder (such files would go there)
