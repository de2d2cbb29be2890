# anysupply-cells: library design

A small dual-supply standard-cell library for IHP SG13G2, written in Python, on its own template.
Critical logic and every flip-flop output run from VDDH = 1.2 V. Non-critical logic and the clock run from VDDL.
The signal is restored to full swing inside the level-converting flip-flop (LCFF): clustered voltage scaling (CVS).
The reference is "Level conversion for dual-supply systems" (IEEE journal paper, 2004); its figures come from
0.13 um and are context only.

This is the design as the project has built it. What is planned and not built says so, and each part not built
is a row of `signoff/pending`. Each figure names the file or the run that made it; "Results" (`docs/results.md`)
holds the measured figures with their runs. Other files cite this one as "Library design, section N".

## 1. The template

Every figure of the template is one name in `anysupply/template.py`, which every script reads.
`python -m anysupply template` writes the site LEF (`lef/anysupply_site.lef`), the rail and track figures that
`block/flow.tcl` sources (`block/template.tcl`) and "The anysupply template" (`docs/template.md`), each generated
from `anysupply/template.py`; the last gives each figure with the rule that sets it.
Vertical figures are um from the cell's bottom edge, the centre line of the VSS rail.

| figure | value (um) | set by |
|---|---|---|
| cell height | 5.46 = 13 tracks of 0.42 | two NWells of different nets with NW.b1 (1.80 of PWell) between them; the kit's cells are 3.78 (9 tracks) |
| site | `anysupply_site`, 0.48 x 5.46, SYMMETRY Y | 0.48 is the Metal2 pitch, as the kit's CoreSite |
| VSS rail | Metal1, 0.44 wide, centred on y = 0 | shared with the flipped row below |
| VDDL NWell | y = -0.39 to 1.70, full width, 0.24 past each side | merges along the row and with the flipped row across the VSS rail |
| VDDL pMOS band | Activ y = 0.27 to 1.39 (1.12) | Gat.c and Gat.b against the flipped row's gates; NW.c inside the NWell |
| VDDL rail | Metal2, 0.30 wide, centred on y = 0.84 | over the VDDL pMOS band: each VDDL source reaches it by one Via1 |
| nMOS band | Activ y = 2.01 to 3.19 (1.18), in the PWell | NW.d (0.31) from each NWell |
| VDDH NWell | y = 3.50 to 5.85, full width, 0.24 past each side | NW.b1 above the VDDL NWell; NW.e around the VDDH tie |
| VDDH pMOS band | Activ y = 3.81 to 4.98 (1.17) | NW.c below; pSD.i inside the upper pSD band above |
| VDDH rail | Metal1, 0.44 wide, centred on y = 5.46 | shared with the flipped row above |
| pins | Metal1, y = 1.19 to 5.04; each signal pin holds at least two Via1 points on the routing grid (0.48 x 0.42 from the die origin) whose Metal1 enclosure lies inside it; `python -m anysupply pin-access` counts them from the LEF in `make lef` and fails a pin with fewer | above the VDDL rail: a pin under it has no access point (DRT-0073); two points so that the router needs no Metal1 patch |
| well labels | text `VDDL` and `VDDH` on NWell 31/0 in every cell | sign-off names an untied well from its label only; Magic reads 31/0 and 31/2, not 31/25 |
| tap | 2 sites (0.96); ntap1 shapes in both NWells, ptap1 in the PWell band | cells are tapless; LU.a and LU.b allow 20 um to a tie: a tap at most 35 um apart in a row |

- A VDDL gate is a pMOS in the lower band and an nMOS in the nMOS band; a VDDH gate is an nMOS in the nMOS band
  and a pMOS in the upper band. nMOS sources reach VSS by Metal1 straps that cross the VDDL band.
- pSD runs in two full-width bands (y = -0.30 to 1.70 and 3.50 to 5.28); the lower one runs past the VSS edge, so
  that it merges with the flipped row's (pSD.b 0.31). The tap has no lower band (its VDDL tie is N+).
- No DigiBnd marker is drawn: the main rules apply everywhere.
- A row is continuous only where cells abut: a gap breaks the VDDL rail and both NWells. Rows are therefore
  gapless before routing (section 11). A vertical Metal2 wire cannot cross a VDDL rail; routes cross rows on
  Metal3 and Metal4.
- Rejected: nMOS along VSS with the VDDL well in the middle (about 7.14 um; its PWell gap holds no device), and
  a double-height row with VDDL on a Metal1 rail (VDDL is a Metal2 rail inside the cell).
- The VDDL NWell's top was first planned at about 1.48 um; it is 1.70 so that the VDDL pMOS band holds a
  1.12 um finger, the kit inverter's.
- No rule value is typed in the project. The template and the PCells read every rule by the kit's name from
  the kit's technology parameters (`techParams` of `sg13g2_tech.json`, as the kit's own PCell library reads them;
  NW.b1 is `NW_b1`), through `anysupply/kitrules.py`. A missing file, name or number fails, naming the file and
  the name.
- The template's figures are its own positions. When `anysupply/template.py` is imported, it checks each figure
  against the kit's rules that bound it and refuses (`TemplateRefused`, naming the rule) when one breaks a rule,
  so that no script, bench or view is made from it; `python -m anysupply template` then fails. NW.b1 must equal
  the template's 1.80 um PWell gap either way: a larger NW.b1 breaks the wells, and a smaller one leaves the
  13-track height resting on a figure that is no longer the kit's. `tests/test_kitrules.py` gives the template
  copies of the kit's parameters with NW.b1 = 1.70 and 1.85; both refuse.

## 2. Supplies, swings and domain rules

- Every cell, the tap included, has the supply ports VDDH, VDDL and VSS. Liberty states them by `voltage_map`
  and `pg_pin`; every signal pin has its `related_power_pin` and `related_ground_pin`. The sign-off
  configuration gives `bias = {VDDH = "vdd", VDDL = "vddl"}`, with `vddl` a corner parameter, so `signoff`
  drives and judges each pin at its related supply.
- Each input is VDDL- or VDDH-referenced and states the highest level it tolerates (Liberty `input_voltage`
  with `vimax`). A gate-only input tolerates VDDH. An input that reaches a diffusion (the pass gate of
  dfflc_phl_1's D) tolerates VDDL only. The cell's description states the level (section 6); a test reads
  each logic cell's schematic with the project's one .subckt reader (`anysupply/subckt.py`, the LEF writer's too) and
  compares. The LEF writer takes a pin's direction from the schematic's `*.PININFO` line, because such an
  input is no longer "gates only".
- R1: a VDDL-swing net drives only VDDL-referenced inputs.
- R2: a VDDH-swing net drives a VDDL-referenced input only where that input tolerates VDDH.
- R3: no VDDH pMOS gate is driven by a VDDL-swing node in any static state (a static current path).
- R3 is the static-current specification row of each converting cell (section 9); the tests check it on each
  cell's schematic as well. R1 and R2 are the project's domain check (`python -m anysupply domain-check`) on
  the block's generated and routed netlists; `signoff` does not judge which supply a cell is on.
- The LCFFs take a VDDL-swing clock, as in the paper (Section II-B). A VDDL clock drives nMOS gates and VDDL
  pMOS gates only. Planned: buf_4 builds the clock tree from VDDL.

## 3. VDDL

VDDL is one figure, `VDDL_NOM` in `anysupply/template.py`: **0.825 V**. Corners, Liberty names, benches and the
sign-off corners read it. The project's sweep chose it (`python -m anysupply vddl`, 2026-12-19; "VDDL: the sweep
and the choice", `docs/vddl.md`, generated by that run, with `studies/vddl/vddl_sweep.csv`):

- points 0.700 to 1.100 V in 25 mV steps, on schematics (`studies/vddl/*.sp`): a VDDL inverter chain's FO4 delay
  and energy against the VDDH chain; a converter's delay, energy and static VDDH current; the PHL's clock-to-QN
  and energy per cycle, at tt, 25 C;
- the constraint: the converter converts and the MSCC and PHL capture at ss 125 C and at the cross corner,
  -40 C and 125 C. A point that fails is recorded as infeasible, not as an error (section 7, the runner);
- the objective: the power of the CVS design over the single-supply design, from the path model of the paper's
  Sections II-A and II-B (`anysupply/studies/cvs.py`), the mean over the lambda and wedge path distributions at
  logic depths 12, 20 and 40 FO4. The least objective among the feasible points is chosen. 0.800 V failed the
  PHL at cross, -40 C.

The sweep ran on provisional MSCC and PHL schematics, not on the drawn cells. That PHL's D capacitance is
6.17 fF (`studies/vddl/phl_cin.sp`, ngspice, 2026-12-20), over the 3 fF bound. Planned: the sweep reruns on the
library's own LCFFs (pending `brief:study:vddl_rerun`). When VDDL_NOM moves, the corners, the Liberty names and
the sign-off corners follow it (`tests/test_template.py`, `tests/test_signoffcorners.py`); planned: the
energy-delay sweep reruns and MSHL and PHL are redrawn at its sizes in the same landing.

## 4. Corners

`template.CORNER_PLAN` holds factors, never fixed volts; `template.corners()` builds the table from VDDH and
VDDL_NOM alone (`python -m anysupply corners` prints it). Values at VDDL_NOM = 0.825 V:

| corner | process | temperature | VDDH | VDDL | used by |
|---|---|---|---|---|---|
| tt | tt | 25 C | 1.20 V | 0.825 V | Liberty `anysupply_typ_1p20V_0p825V_25C.lib`; sign-off |
| ss | ss | 125 C | 1.08 V (0.9 x) | 0.742 V (0.9 x) | Liberty `anysupply_slow_1p08V_0p742V_125C.lib`; sign-off |
| cross | sf | -40 C and 125 C | 1.32 V (1.1 x) | 0.742 V (0.9 x) | the `convert_<cell>` benches and the VDDL sweep; no Liberty yet |
| ss_cross | ss | -40 C | 1.32 V (1.1 x) | 0.742 V (0.9 x) | the `convert_ss_<cell>` benches, with nominal devices and the kit's mismatch samples; no Liberty |
| ff | ff | -40 C | 1.32 V (1.1 x) | 0.907 V (1.1 x) | planned (pending `brief:corner:ff`) |

- Liberty is one library a corner, named as the kit's files are, with both supplies.
- `python -m anysupply signoff-corners` writes `signoff/corners.toml` (tt and ss) from the same table.
- The convert rows check level conversion at two corners, where a VDDL-driven nMOS pull-down fights a VDDH
  pMOS: the cross corner (process sf: a fast VDDH pMOS) and the ss crossing (process ss, -40 C, VDDH high and
  VDDL low: the VDDL gates' least overdrive against VDDH keepers). Each converting cell has a `convert_<cell>` row
  at the cross corner; cclc_1 and dfflc_mscc_1 have `convert_ss_<cell>` rows at the ss crossing, with nominal
  devices and with 30 of the kit's mismatch samples. Each bench sets its corner itself (section 9). A Liberty at
  cross is pending (`brief:corner:cross_liberty`).

## 5. The cells

Pin names follow the kit where a kit cell has the same role. Sizes are from each cell's LEF; capacitances from
its datasheet (`cells/<cell>/datasheet.md`, generated by `python -m anysupply datasheet`; every logic cell from the
tt characterisation of 2026-12-20 17:13 UTC, `python -m anysupply characterise cclc_1 dfflc_mscc_1 dfflc_phl_1
inv_2`, with the characteriser's settled reference spaced by each cell's settling window, in which cclc_1's and
inv_2's figures did not change).

| cell | function | inputs | output | size | compared with | state |
|---|---|---|---|---|---|---|
| tap | ntap1 in each NWell, ptap1 in the PWell | - | - | 2 sites, 5.24 um2 | - | built |
| inv_2 | Y = !A, on VDDL | A: VDDL, tolerates VDDH, 5.79 fF | Y: VDDL | 4 sites, 10.48 um2 | sg13g2_inv_2 | built |
| cclc_1 | X = A; no converter latch: X falls through an nMOS on its own VDDL inverter's output, rises through a VDDH pMOS on a node that A discharges (circuit direct_b at the sizes direct_c, with XND 2.36 um and XPUK 0.15 um for the ss crossing; the cell's sizing page) | A: VDDL, tolerates VDDH, 2.40 fF (its datasheet) | X: VDDH | 9 sites, 23.59 um2 | - | built |
| dfflc_mscc_1 | Q = D at CLK's rising edge; master-slave LCFF whose slave discharges one of two VDDH nodes at the clock edge (cond_top_d at the sizes of round 3; after Section IV-C) | D 2.86 fF, CLK 2.90 fF: VDDL, tolerate VDDH | Q: VDDH | 32 sites, 83.87 um2 | sg13g2_dfrbp_1, alone and behind cclc_1 | built, redrawn (issue 11), round 3 |
| dfflc_phl_1 | QN = !D at CLK's rising edge; pulsed half-latch LCFF (PHL, Fig. 9) | D 2.59 fF (tolerates VDDL only; drive D from inv_2 or a stronger VDDL driver, with little series resistance; a 1x inverter fails to write a 0 at the cross corner, -40 C), CLK 7.76 fF: VDDL | QN: VDDH | 32 sites, 83.87 um2 | as above | built, first sizes |
| dfflc_mshl_1 | master-slave half-latch LCFF (MSHL, Fig. 8), at the sweep's minimum-EDP sizes | D, CLK: VDDL | Q: VDDH | - | as above | not built |
| lcmux2_2 | X = S ? I1 : I0; VDDL data restored by the MSHL half-latch | I0, I1: VDDL; S stated per pin | X: VDDH | - | sg13g2_mux2_1 | not built |
| lcebufn_4, lcebufn_8 | Z = TE_B ? z : A; three-state VDDH drivers | A, TE_B: VDDL | Z: VDDH | - | sg13g2_ebufn_2 | not built |
| buf_4 | X = A, on VDDL; also the clock-tree buffer | A: either, gate only | X: VDDL | - | sg13g2_buf_4 | not built |
| tie | a constant for each level the library needs | - | stated per pin | - | sg13g2_tiehi, sg13g2_tielo | not built |
| fill_1, fill_2 | rails, both wells and their labels, no device | - | - | 1 and 2 sites | sg13g2_fill_1, sg13g2_fill_2 | not built |
| dfflc_ppr_1, dfflc_psa_1, scan_mux_lcff | PPR (Fig. 10), PSA (Fig. 7), a scan mux in front of the best LCFF | | | | | later |

- Each cell not built is a row of `signoff/pending` (`brief:cell:<cell>`). Step 1 (tap, inv_2, cclc_1,
  dfflc_mscc_1, dfflc_phl_1) passes every check before a step 3 cell is drawn.
- dfflc_mscc_1 has the circuit of issue 11's study at the sizes of round 3: its clocked nMOS XNT1 and XNT0
  0.42 and 0.30 um wide (0.72 um together, for the CLK bound) and its keepers 0.15 um wide, so that it captures
  at the ss crossing (the cell's sizing page, sections "Both output edges fast", "The drawn cell", "Round 2" and
  "Round 3"); dfflc_phl_1 is at first sizes. From the tt Liberty (`python -m anysupply characterise cclc_1
  dfflc_mscc_1 dfflc_phl_1 inv_2`, 2026-12-20 17:13 UTC): dfflc_mscc_1's setup is 382 ps for a rising D and
  322 ps for a falling D (10 ps slews), its clock-to-Q 275 / 314 ps at 8 fF; at 17 fF 298 / 329 ps (`python
  studies/mscc/fastedge.py --drawn`, extracted netlist, tt, 2026-12-20 16:00 UTC); its datasheet states a CLK
  high time of 6 ns at the ss crossing;
  dfflc_phl_1's hold is 1,613 ps (D rising, 10 ps slews), longer than its clock-to-QN (264 ps rising at 1 fF),
  so two PHLs in a row race; its low pulse width is 2.25 ns. dfflc_phl_1's CLK is over the locked 3 fF of its `cin_clk_` row;
  dfflc_mscc_1's D and CLK are under theirs (2.89 and 2.90 fF at tt by the bench `cin_dfflc_mscc_1`, `signoff
  sim signoff/anysupply.toml cin_dfflc_mscc_1`, 2026-12-20, after round 3). Pending: `brief:sizing:lcff_first_sizes`, `cin_clk_dfflc_phl_1`
  and the `brief:aim:dfflc_mscc_1_` rows.

## 6. The views of a cell

One cell, one folder, `cells/<cell>/`, every view beside it. Liberty is one library a corner in `lib/`.

| view | file | made by | in the repository |
|---|---|---|---|
| description | `<cell>.toml` | written as TOML: class, supplies and their levels, pins, function, flip-flop, level shifter; read by `anysupply.celldesc` | yes |
| schematic | `<cell>.spice` | written as SPICE with sg13_lv_nmos and sg13_lv_pmos, never taken from the layout; `*.PININFO` states directions | yes |
| layout script | `<cell>.py` | a klayout.db script on the template (`anysupply.layout`) and the project's PCells | yes |
| layout | `build/gds/<cell>.gds` | `python -m anysupply gds <cell>` | no |
| extracted netlist | `build/extracted/<cell>.spice` | `signoff extract` (Magic); the netlist that is characterised | no |
| abstract | `<cell>.lef` | `python -m anysupply lef`, from the GDS and the schematic's ports | yes, `[[rebuilt]]` |
| characterisation record | `build/char/<corner>/<cell>.json` | `python -m anysupply characterise`, on the extracted netlist, in SI units | no |
| timing and power | `lib/anysupply_<corner>_<VDDH>_<VDDL>_<temperature>.lib` | the Liberty writer, from the records of the corner | yes, `[[rebuilt]]` |
| model | `<cell>.v` | `python -m anysupply verilog`, from the tt characterisation record, the data the tt Liberty is written from: the function, `specify` delays and timing checks taken as that Liberty carries them (six significant figures), power pins under `USE_POWER_PINS` | yes, `[[rebuilt]]` |
| datasheet | `datasheet.md` | one page from the tt characterisation: symbol, function, pins and swings, area, figures, spec rows | yes |
| sizing | `sizing.md` | the runs that chose the sizes (cclc_1 and the LCFFs) | yes |

- `make views` writes LEF, Liberty, Verilog and datasheets under `build/views/`; `signoff`'s rebuilt check
  compares them with the committed ones, and `make publish` copies them in.
- Generated files say so in their first line, with their generator.
- The description says what a cell is: its class (logic, tap, fill or tie), its supplies and grounds and the
  corner figure (vddh or vddl) that sets each, each signal pin with its direction, related supply and ground,
  the highest supply an input tolerates and an output's function, a flip-flop's clock, data and state, a level
  shifter's type. A bad description fails, naming its file. The characterisers, the record reader, the Liberty,
  Verilog and datasheet writers, the Makefile's cell lists (`python -m anysupply cells`, with `--class logic`
  for the characterised cells), `block/flow.tcl` (through `ANYSUPPLY_CELLS`, which `block/Makefile` sets),
  `block/merge_gds.py`, the block's netlist generator and the flip-flop cross-corner bench read it. A new cell
  is one folder.
- The record reader (`anysupply.charrecord`) checks a record against the cell's description: a record made
  from another description fails, naming the file.

## 7. The package `anysupply/`

The command line is `python -m anysupply <verb>` (`anysupply/__main__.py` lists the verbs); `make` calls it.
Its modules:

| module | job |
|---|---|
| kitrules | the kit's layout rules by the kit's names, from its technology parameters (`sg13g2_tech.json`); a missing file, name or number fails, naming both |
| template | the template's figures, VDDH, VDDL_NOM, the corners (`CORNER_PLAN`), the Liberty names; checks its figures against the kit's rules on import and refuses a template that breaks one |
| templatedoc, signoffcorners | the template's written views: the site LEF, `block/template.tcl`, "The anysupply template", the corner table; `signoff/corners.toml` |
| celldesc | the cell description (`cells/<cell>/<cell>.toml`): read and checked; `python -m anysupply cells` lists the described cells, by class; each cell that another list lacks or adds, named |
| pcells | the KLayout PCell library `anysupply`: transistor stacks with shared diffusion (mosstack), well ties without nBuLay (welltie), the half-latch keeper with its dog-bone pMOS (halflatch); every rule through kitrules |
| layout | rails, wells and labels, pSD bands, pins, Via1 and Metal1 routing; runs a cell's script into its GDS |
| rows | rows of gates of unequal width for the cell scripts (dfflc_mscc_1, cclc_1), the package's only one: diffusion shared between neighbours, the Activ stepped between gates of unequal width, an end gate too narrow for a Cont given a flare at the row's end, Cont fitted to the parts a column touches; the Metal1, Metal2, Via1 and GatPoly contact shapes that a script routes with |
| subckt | the .subckt reader, the package's only one: `+` lines joined, names compared case-folded, ports and elements; a line it cannot read fails, naming the file and line |
| lefread | the LEF reader, the package's only one: each MACRO's SIZE, pins, ports and OBS, for the Liberty and datasheet writers, the pin-access check and the block's placement and gapless check; a line it cannot read fails, naming the file and line |
| pinaccess | each signal pin's Via1 points on the routing grid, counted from the LEF with the kit's Via1 rules; a pin with fewer than two fails |
| abstract | the LEF writer: a PIN holds the metal drawn as the pin's shapes; the rest of its net inside the cell is OBS |
| deckheader | the deck header, the package's only one (the characterisers, the VDDL sweep, the sizing studies and the tests' benches begin their decks with it): title, the kit's MOS models at a process corner, temperature, options, parameters, included netlists |
| spice | the ngspice runner: one thread a run, one run folder a job, counts bounded, a time-out a job, three outcomes (below) |
| cellnetlist | a cell's netlist read against its description (port order); the supply an input tolerates as its schematic dictates |
| charconditions | the characterisation's conditions: table indices, thresholds, the input ramp, the settle window, each supply's volts at a corner |
| chardeck | the head of a characterisation deck: the deck header, the cell under test, a source on each supply; node and source names |
| runfigures | a figure from a run's log; a functional miss that no characterisation deck declares is an error |
| charrecord | the characterisation record (`build/char/<corner>/<cell>.json`): its head, its writer, and its reader, which checks it against the cell's description |
| libfunction | Liberty's `function` syntax: a tree, its pins, its value for given levels, the same function in Verilog |
| characterise | the verb: plans every job, checks the plan against the bound before anything runs, sends a flip-flop (a description with `[flop]`) to flipflop and any other logic cell to combinational |
| combinational | the combinational characteriser: delay and slew tables on the library's 5 x 5 or the cell's own stated index, each entry from the worst side state for delay and, apart, for transition; pin capacitance, internal energy, leakage by state |
| flipflop | the flip-flop characteriser: clock-to-output tables for each output (Q and Q_N), setup and hold (3 x 3) and pulse widths by bisection judged on every output, leakage by state; tied pins held at their level |
| liberty, verilog, datasheet | the writers; each reads the records through charrecord (Verilog and datasheet the tt record) |
| studies | the VDDL sweep (vddl) and the CVS path model (cvs); planned: the energy-delay sweep, the CVS path simulator |
| block | the block's netlist generator, gapless placement, the gapless and domain checks; the structural Verilog reader (verilog_in) and the Liberty reader (liberty_in), the package's only one; via1grid counts the routed block's signal Via1 on and off the routing tracks; report prints each routed block's order, wire, violations and off-grid Via1 |

- Imports go downward: no module of `anysupply/` imports a module that imports it back, and an import inside a
  function carries a comment that says why (`tests/test_imports.py` checks both; the one such import today is
  the Liberty writer's KLayout, needed only for a cell with no LEF).
  The two characterisers share charconditions, chardeck, runfigures, cellnetlist and charrecord, and neither
  imports the other.
- The runner has three outcomes: a value; a functional miss that the deck declares itself (it prints, say,
  `captured = 0`), which a study records as infeasible; an error (non-convergence, missing output, an unparsed
  line, a failed measure the deck did not declare, a run stopped at its time-out, a missing kit or model
  file), which stops the run. A search never reads a miss as a pass.
- Before any run folder is emptied, the runner checks what ngspice will read from outside it: the kit's
  `.spiceinit`, the OSDI files it loads, and every file that a deck names with `.lib` or `.include`, and those
  that these name in turn. A missing one fails and leaves every run folder as it was. An ngspice error names
  the log and its line and, where ngspice points into the deck or a file it includes (a cell's schematic or
  extracted netlist), that file and its line.
- Characterisation: thresholds 50% of each pin's own swing for delay, 20% to 80% for slews; a straight ramp
  from 0 to the input's related supply; input slews 10, 50, 200, 600 and 1500 ps; loads 1, 8, 30, 80 and 150 fF.
  Constraint tables are 3 x 3 (10, 200, 1500 ps), at 17 fF; setup and hold are the offsets at which
  clock-to-output grows by 10% over a settled reference.

## 8. The flow

| target | does |
|---|---|
| `make` | every GDS, `signoff extract`, characterisation, LEF, Liberty, Verilog and datasheets under `build/views/`, then the routed block and its checks |
| `make test` | the build, the block, the unit tests (pytest), `signoff run signoff/anysupply.toml`, then prints `signoff/pending`; fails when `signoff run` fails; prints each stage's wall time |
| the cell lists | `make` reads them from the cells' descriptions (`python -m anysupply cells`; `--class logic` for the cells that are characterised and have Liberty and Verilog), in the order of the folders' names |
| `make gds CELL=<cell>`, `make views CELL=<cell>` | one cell's layout, or its views (narrow targets; each fault's build names the narrowest) |
| `make publish` | copies `build/views/` over the committed views |
| `make block`, `make block-gds`, `make block-checks` | the block (section 11) in both row orders: generator and OpenROAD flow; GDS re-merge only; the checks on the routed blocks and `block-report` |
| `make results`, `make vddl` | the studies at full size, not on every landing; today the VDDL sweep |
| `.ci/run` | installs what the project uses (apt and pip into `.venv`), checks that each tool is on PATH and the kit is present, then `make test`, with an empty HOME |

Tools, used where they lie (none of their files is copied in): `signoff`; ngspice 45 with the kit's PSP models
(`PDK=ihp-sg13g2` and the kit's `.spiceinit` beside each deck); KLayout's Python module (from PyPI in `.venv`);
Magic and netgen (inside `signoff`); OpenROAD (26Q2 here); iverilog (the block's netlist test); Python 3.11 or
newer with numpy, scipy and matplotlib. The kit is IHP SG13G2 under `$PDK_ROOT/ihp-sg13g2`.

## 9. Sign-off

`signoff` (kind `cells`, kit `ihp-sg13g2`) is the project's sign-off: the project builds, characterises and
studies; `signoff` judges. The project never writes, wraps, copies or tests a check that `signoff` makes.
Its last line is the verdict. Only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that
failed is a row of `signoff/pending`.

- Checks (`signoff help checks`): lock; drc, abutment, lvs, pex, lef, original and routed on the drawn cells and
  the block; logic, liberty and arcs on the Liberty and the models; spec on the specification rows; rebuilt,
  goals and faults on the project.
- `signoff/anysupply.limits.toml` is the locked specification: an equal copy of the lock, which the lock check
  compares. The project never edits it.
- `signoff/anysupply.toml` includes it and `signoff/corners.toml`, and states the cells, their views, the tap,
  the bias, the benches, the project's own rows, `[[rebuilt]]` (LEF, Liberty, Verilog), `[[fault]]` and
  `[routed]`. The cell list there (`[library]`) is its own; a test (`tests/test_celldesc.py`) fails where it
  and the cell descriptions differ and names each cell that is in one of them only.
- Specification rows, each judged after extraction at tt and ss unless it says otherwise:

| row | cells | bound | kind |
|---|---|---|---|
| `static_<cell>` | each cell with a VDDL-swing input and a VDDH device | worst static state at most 10 | locked (dfflc_mshl_1's is the project's own) |
| `cin_<cell>` | each LCFF's D | at most 3 fF | locked (dfflc_mshl_1's is the project's own) |
| `cin_clk_<cell>`, `cin_cclc_1` | each LCFF's CLK, cclc_1's A | at most 3 fF | locked; pending |
| `uc1_agree`, `uc1_dq_<cell>`, `uc1_energy_<cell>` | use case 1, at tt | 5%; ratios at most 1 | locked; pending |
| `leak_<cell>` | cclc_1 and the LCFFs: worst static VDDH current | at most 10 nA | the project's own |
| `convert_<cell>` | cclc_1 and the LCFFs at the cross corner | converts or captures: 1 | the project's own |
| `convert_ss_<cell>`, `convert_ss_mm_<cell>` | cclc_1 and dfflc_mscc_1 at the ss crossing: cclc_1's X within 10% of its rail within the settling time its datasheet states, dfflc_mscc_1's captures within its stated CLK high time; nominal devices, and 30 of the kit's mismatch samples (`samples = 30`) | converts or captures: 1 | the project's own |

- `static_<cell>` divides, per state, the VDDH current with the VDDL-swing inputs at VDDL by the current in the
  same state with those inputs and the VDDL supply raised to VDDH together, so that an internal VDDL node that
  drives a VDDH pMOS gate shows (second review of the plan, case 1). Stack and state effects cancel. A VDDH pMOS
  held on against an nMOS draws its current in both runs; `leak_<cell>` bounds the absolute current for that.
- Faults, each a patch in `tests/faults/` to the schematic and the layout script alike (so LVS still matches),
  each built by `make gds CELL=cclc_1`: `cclc_as_inverter` and `vddl_inverter_drives_vddh_pmos` fail
  `static_cclc_1`; `cclc_contention_xpk_on_x` fails `leak_cclc_1`. Planned: `mux_swap_i0_i1` (lcmux2_2, fails
  logic) and `driver_vddl_tie_removed` (an lcebufn whose VDDL NWell loses its tie, fails lvs or routed).
- A second configuration, `signoff/kitref.toml` (kind `models`, kit `ihp-sg13g2`), judges the characteriser itself
  on the kit's own sg13g2_inv_2, sg13g2_mux2_1 and sg13g2_dfrbp_1 (descriptions in `kitref/cells/`; dfrbp_1's
  RESET_B tied inactive at VDD): `make kitref` extracts their layouts (`signoff extract signoff/kitref.toml`),
  characterises them at tt and ss as the library's cells are, and writes their Liberty under `build/kitref/lib`
  (not committed). `signoff run signoff/kitref.toml` compares those tables with ngspice (`arcs`, `logic`,
  `liberty`) and with the kit's own tables (`reference`: median error at most 10% on the extracted layouts).
  `make test` runs it after the library's run and fails when it fails. Its figures are in Results, section
  "The kit's own cells through the characteriser". sg13g2_inv_2 states its own 9 x 9 index (the 5 x 5 with
  every midpoint): signoff's arcs check missed 5% between the 5 x 5's points at tt.
- `signoff/pending` holds one row for each item not met: `anysupply:<check>:<item>` for a failing sign-off
  item, `brief:<kind>:<name>` for the project's own (cells, faults, corners, use cases, studies). A row under
  which nothing fails is removed.

## 10. Budgets

Bounds by count, checked by the code that spends them. Times are for a 2-core machine unless stated.

| item | bound | measured |
|---|---|---|
| `.ci/run` | 60 minutes with HOME empty; aim 45 | 742 s on 8 cores (2026-12-19, Results, section CI) |
| characterisation | 1,500 transients a landing for tt and ss together, checked before anything runs | 1,436 for four cells; 1.16 s of one thread a flip-flop transient (`make views`, 2026-12-19); 2.12 s (dfflc_mscc_1) and 1.92 s (dfflc_phl_1) in the characterisation of 2026-12-20 00:37 UTC (Results, section Characterisation budget) |
| kit cells' characterisation (`make kitref`) | `KITREF_BOUND` in the Makefile: the plan's count, counted apart from the library's 1,500 and printed | 1,180 transients, 544 s wall on a loaded 8-core machine (2026-12-20, Results, section The kit's own cells) |
| a constraint search | at most 8 bisection steps, brackets seeded from the neighbouring point | resolution about 27 to 37 ps |
| use case 1 | every design, both benches, at tt, on every landing; a count printed as done of planned | planned |
| energy-delay sweep on a landing | 12 evaluations, compared with the committed log | planned |
| the block | two OpenROAD runs and two energy runs, at most 4 minutes each | 11 s for `make block-checks` (2026-12-20, 8 cores); 29 s with both row orders (2026-12-20 08:55 UTC, 8 shared cores: openroad 10.7 s and 8.8 s wall), and 15 s more for the second order's routed check |
| faults | all together at most 5 minutes (narrow builds) | 27 s for three (Results, section Sign-off) |
| abutment | N row cells make N(2N+1) junctions: at most 15 row cells keep under 500 | 5 row cells |
| ngspice | one thread a run; runs in parallel up to the core count | |
| an ngspice run | stopped at 600 s of wall time (`spice.TIMEOUT_S`), and fails | the longest job, a flip-flop table row (dfflc_mscc_1 at ss, CLK slew 1.5 ns, five loads), 24 s (2026-12-20, 8 shared cores) |
| memory | no step over 8 GiB | |

- The characterisation bound is re-fixed from the measured seconds a flip-flop transient each time a cell is
  added, within the 60-minute CI, or the plan is cut first. A third flip-flop at the mean of the two built
  (668 transients) would bring the plan to about 2,100, over the bound.
- One job (cell, corner, arc or study point) has its own run folder and fixed inputs; a process pool runs the
  jobs, as many as there are cores. Past one machine the same jobs would go to an existing engine (such as
  Dask's distributed scheduler), never to a scheduler of the project's own.
- The time-out is the stop of a hung ngspice, not a budget: 25 times the longest job measured. A job may state
  its own; one that bounds nothing (not a positive number of seconds) fails before any run folder is touched.

## 11. The block

Use case 4's block, in its step 1 form: an 8-bit shift register of 4 dfflc_mscc_1 and 4 dfflc_phl_1, each fed
by an inv_2, with 2 cclc_1 and 11 taps: 30 instances in 3 gapless rows of 57.60 um (R0, MX, R0). "The block"
(`block/README.md`) gives the function and the flow step by step; Results, section The block, gives the run.

- The generator (`python -m anysupply block-netlist`, `block-place`) writes structural Verilog, a port table and
  a fixed placement. Until fill_1, fill_2 and buf_4 exist, it places the cells itself in gapless rows of one
  width (two cclc_1 keep the rows' parities equal; extra taps fill a short row), and the clock comes
  unbuffered from its port.
- `block/flow.tcl` (OpenROAD) reads the cells from `ANYSUPPLY_CELLS`, which `block/Makefile` sets from the
  cells' descriptions, and the site, row height, track pitches and rails from `block/template.tcl`, which
  `python -m anysupply template` writes from the template. Then: floorplan on `anysupply_site`, the fixed
  placement, pins, the grid (Metal1 followpins for VSS and VDDH; a row-long Metal2 wire on each VDDL rail;
  Metal4 straps with Via2 and Via3 stacks down to VDDL), global and detailed routing. No step adds, resizes
  or moves a cell. `block/merge_gds.py` (klayout.db) reads the routed DEF with the LEF of every described cell
  and puts each placed cell's own GDS in its place.
- Two fixed row orders of the same netlist (`block-place --order`): `chain`, the netlist's order, in `build/block/`,
  and `kinds`, the units grouped by the cell that ends them, in `build/block_second/`; in `kinds` no flip-flop keeps
  a neighbour that it has in `chain`. Both are routed and checked; `block-report` prints each one's wire,
  violations and signal Via1 off the grid, and fails on a violation.
- Checks: the gapless check on the placement and on the routed DEF; the domain check (R1, R2) on the generated
  and the routed netlist; `signoff`'s routed check on each order's `6_final.odb` and `6_final.gds` (`[vars] block`,
  set by `-D` for the second).
- From `make block-checks` on 2026-12-20: 0 violations from the detailed router; signal wire 513 um (Metal2
  45 um, Metal3 369 um, Metal4 98 um), 102 vias; both checks passed.
- Planned: the full block (buf_4 clock tree, lcmux2_2 and lcebufn drivers on a shared three-state bus, fill
  placed before routing, then a check that every row is gapless); a single-supply twin of the same function
  from sg13g2_stdcell; the energy benches (pending `brief:usecase:4`).

## 12. The use cases

**Use case 1: register a VDDL-swing input at VDDH** (planned; pending `brief:usecase:1` and the `uc1_` rows).
`uc1_dq_dfflc_mscc_1` fails: dfflc_mscc_1's D-to-Q at tt is longer than the pair's; the bench uc1 that judges it
is not built yet.
One signoff bench, `uc1`, on extracted netlists at tt: each LCFF built, and sg13g2_dfrbp_1 alone (D and CLK at
VDDH) and behind cclc_1 (D at VDDL swing into cclc_1, whose X drives dfrbp_1's D), with 17 fF on the output
(the paper's Section IV-A and Table I).
- Figures: setup, hold, clock-to-output; D-to-output delay (the least over D arrivals, the mean of both output
  edges); sampling window (setup plus hold); race immunity (the least clock-to-output minus the greatest hold);
  energy per cycle at 10% data activity, from every supply pin and from the charge that the D and CLK sources
  deliver times their swing, so that a heavy clock pin is paid for; EDP; delay spread under +-10% bounce on
  VDDH and on VDDL, one at a time and in opposite directions together (under `make results`).
- Definitions: setup is the D-to-CLK offset at which clock-to-output grows by 10%; hold is named by the D
  transition after CLK, and a hold point passes only if the output reaches the captured value within 1.1 x
  clock-to-output and stays within 10% of its rail until the next edge (a pulsed latch may go right and flip
  back inside its pulse). Every search ends on a 0.1 ps bracket (about 10 bisections from a 100 ps bracket
  seeded from the Liberty) with one largest time step.
- A second bench, written apart (other code, other search), reproduces every figure within 5%; a figure under
  2 ps in magnitude is compared within 0.1 ps and named so.
- Locked bounds: `uc1_agree` at most 5%; for each LCFF, D-to-output and energy at most those of sg13g2_dfrbp_1
  behind cclc_1. A level-converting flip-flop exists to beat the converter-and-flip-flop pair on both.

**Use case 2: energy-delay sweep** (planned; `studies/edp`, pending `brief:usecase:2`). scipy over ngspice sizes
MSHL and PHL, and re-traces MSCC, with D and CLK capacitance at most 3 fF, 17 fF load, capture at ss and cross,
and race immunity not below zero at tt and ss. A fixed seed and an evaluation count bound each run; each
evaluation is logged. The front is the non-dominated set; the chosen point is the least EDP. Plots (SVG) of
energy against D-to-Q delay with EDP contours. On every landing CI reruns 12 evaluations, past the seeded first
population, and compares sizes, energy and D-to-Q with the committed log.

**Use case 3: select and drive a bus** (planned; pending `brief:usecase:3`). lcmux2_2, lcebufn_4, lcebufn_8,
buf_4, tie, fill_1 and fill_2, compared with sg13g2_mux2_1 and sg13g2_ebufn_2 in area, delay, energy and
leakage. The three-state output capacitance is listed in Liberty, measured with the driver off. Its faults are
those of section 9.

**Use case 4: the block** (section 11). Built in its step 1 form and routed. Planned: energy per cycle of the
block and of its single-supply twin at 1.2 V, by ngspice on the extracted cells with the routed parasitics
(8 bits, 40 cycles, exactly 10% data toggles from a fixed seed, 10 ps largest step, supply currents only, the
two runs in parallel), and a second estimate from OpenSTA's `report_power` on the same activity, close enough
to the first to catch a factor of 2.
