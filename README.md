# anysupply-cells

A small dual-supply standard-cell library for IHP SG13G2, written in Python.

Critical logic and every flip-flop output run from VDDH = 1.2 V. Non-critical logic and the clock run from VDDL.
The signal is restored to full swing inside the level-converting flip-flop (clustered voltage scaling).
The cells sit on the library's own template: rows 5.46 um high (13 tracks of 0.42 um) on the site `anysupply_site` (0.48 x 5.46 um),
with VSS and VDDH on Metal1 at the row edges and VDDL on a Metal2 rail inside the cell. `docs/template.md` gives every figure.
VDDL is 0.825 V at the typical corner, chosen by the project's sweep (`docs/vddl.md`); the slow corner runs at 0.9 times that.

The plan follows "Level conversion for dual-supply systems" (IEEE journal paper, 2004); its figures come from 0.13 um and are context only.

## Cells

| cell | function | supply | state |
|---|---|---|---|
| tap | ntap1 in each NWell, ptap1 in the substrate | - | built |
| inv_2 | Y = !A | VDDL | built |
| cclc_1 | X = A, level shifter from VDDL to VDDH (cross-coupled pMOS converter) | VDDL in, VDDH out | built |
| dfflc_mscc_1 | Q = D at the rising edge of CLK; master-slave LCFF with a cross-coupled converter | D, CLK at VDDL; Q at VDDH | built (first sizes) |
| dfflc_phl_1 | QN = !D at the rising edge of CLK; pulsed half-latch LCFF | D, CLK at VDDL; QN at VDDH | built (first sizes) |
| dfflc_mshl_1, lcmux2_2, lcebufn_4, lcebufn_8, buf_4, tie, fill_1, fill_2 | see `signoff/pending` | | not built yet |

Each cell has one folder, `cells/<cell>/`, with its description (`<cell>.toml`: class, pins, function, supplies and
the level each input tolerates), schematic (`.spice`), layout script (`.py`), LEF, Verilog and datasheet. The Makefile's
cell lists, the characteriser and the view writers read the description (`python -m anysupply cells` lists the cells).
Liberty is one library per corner in `lib/`, named as the kit's files are, with both supplies.

## Commands

    make          # the main job: builds every GDS, extracts, characterises, writes LEF, Liberty, Verilog and datasheets
    make test     # unit tests, the whole build, `signoff run signoff/anysupply.toml`, then prints signoff/pending

Narrow targets: `make gds CELL=inv_2`, `make views CELL=inv_2`, `make block` (the routed block), `make block-gds` (re-merge only). `make results` runs the studies at full size (`make vddl`: the VDDL sweep).
`.ci/run` installs what the project uses (apt and pip) and runs `make test` with an empty HOME.

## Tools the project needs

- `signoff`, the installed sign-off command (kind `cells`, kit `ihp-sg13g2`). It is the project's sign-off: the project builds,
  characterises and studies; `signoff` judges. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
  `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which `make test` prints.
- ngspice 45 with the kit's PSP models (`PDK=ihp-sg13g2` and the kit's `.spiceinit` beside each deck), KLayout's Python module,
  Magic and netgen (inside `signoff`), OpenROAD (for the block, later), Python 3.11 or newer with numpy, scipy and matplotlib.
- The kit, IHP SG13G2, under `$PDK_ROOT/ihp-sg13g2`.

## Layout of the repository

    anysupply/            the package: template, pcells, layout, abstract (LEF), celldesc (cell descriptions), subckt, lefread,
                          spice (ngspice runner), characterise (combinational, flipflop), liberty, verilog, datasheet, studies
    cells/<cell>/         every view of one cell
    lib/  lef/            Liberty (one file a corner), the site LEF
    signoff/              anysupply.toml, anysupply.limits.toml (the locked specification), pending
    studies/              the VDDL sweep, the cells' sizing runs
    block/                the block's OpenROAD flow (flow.tcl), GDS merge, Makefile; its generator is anysupply/block/
    docs/                 template, vddl, results, review (the design review's findings and what answers each)
    doc/                  design_review.rst (the second review of the plan and what became of each case)
    tests/                unit tests; cases/ (own inputs), fixtures/ (from elsewhere), faults/ (patches)
