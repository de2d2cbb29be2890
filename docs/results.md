# Results

Each figure names the run that made it. Runs on 2026-12-19 and 2026-12-20 were made on an 8-core machine.

## Sign-off

The last whole run: `signoff run signoff/anysupply.toml` inside `.ci/run` on a clean clone, 2026-12-19 (VDDL_NOM =
0.825 V), with tap, inv_2, cclc_1, dfflc_mscc_1, dfflc_phl_1 and the routed block: SIGNOFF OPEN, open only the
specification rows of cells not built yet (section CI).

- drc, abutment, lvs, pex, lef and original passed on the five cells; logic, liberty and arcs on inv_2, cclc_1,
  dfflc_mscc_1 and dfflc_phl_1 at tt and ss; rebuilt (LEF, Liberty, Verilog); routed on the block. The sections
  below give each cell's figures and the block's, from `signoff run` on the same day.
- spec: static, leak and convert rows met on cclc_1, dfflc_mscc_1 and dfflc_phl_1, and the cin rows of both
  flip-flops (D); the other rows wait for cells not built yet.
- faults 3 of 3 caught (section cclc_1 gives the figures).
- Not applicable: goals (none bounded).
- The template: every cell sits on it, and cclc_1, dfflc_mscc_1 and dfflc_phl_1 put devices in both pMOS bands; drc, abutment
  (every pair and flip of the five cells in rows that share rails) and lvs (bodies on VDDL and VDDH) passed on them in this run.
- The tap's ties to the wells are not judged in a lone cell; signoff's note says that routed compares each
  transistor's body, and routed passed on the block, which holds 11 taps.
- Not run since: the lock gained eleven rows after that run (uc1_agree, uc1_dq_<cell> and uc1_energy_<cell> for
  the three flip-flops, cin_clk_<cell> for the three, cin_cclc_1). No bench prints their figures yet; each is a
  row of `signoff/pending`.

An earlier run the same day, with three cells (tap, inv_2, cclc_1) and no block: drc 3 of 3, abutment 1 of 1 (every
pair and flip in rows that share rails), lvs 6 of 6, pex 3 of 3 (wiring: inv_2 2.02 fF, cclc_1 4.70 fF, tap 0.35 fF),
lef 9 of 9, original 2 of 2; logic 9 of 9, liberty 30 of 30 and arcs 60 of 60 on inv_2 and cclc_1 at tt and ss;
rebuilt 7 of 7; faults 3 of 3 caught in 27 s: cclc_as_inverter (static_cclc_1, 1397 at tt), vddl_inverter_drives_vddh_pmos
(static_cclc_1, 5887 at tt), cclc_contention_xp1_on_ab (leak_cclc_1, 19365 nA at tt).

## inv_2 at tt (process tt, 25 C, VDDH 1.20 V, VDDL 0.825 V)

From `make views` on 2026-12-19, on `build/extracted/inv_2.spice` (the netlist that `signoff extract` writes).
The datasheet, `cells/inv_2/datasheet.md`, has the tables.

- A's capacitance, charge over swing: 5.87 fF.
- Devices: sg13_lv_pmos 2 x 1.12 um on VDDL, sg13_lv_nmos 2 x 0.74 um, l = 0.13 um; the drive of sg13g2_inv_2. Area 10.48 um2
  (1.92 x 5.46 um), against 7.26 um2 for sg13g2_inv_2 (1.92 x 3.78 um).

## cclc_1 (issue 3)

Devices, one finger each (W/L in um): input inverter on VDDL XPI 0.30/0.13 and XNI 0.30/0.13; pull-downs XN1 0.70/0.13 (gate A)
and XN2 1.16/0.13 (gate AB); cross-coupled VDDH pair XP1 0.30/0.50 and XP2 0.30/0.26; output inverter XNO 0.62/0.13 and XPO 0.75/0.13.
5.28 x 5.46 um (11 sites), 28.83 um2. `cells/cclc_1/sizing.md` gives the sizing runs.

From `signoff run signoff/anysupply.toml` on 2026-12-19 (extracted netlists):

| row | figure | tt | ss | bound |
|---|---|---|---|---|
| static_cclc_1 (locked) | worst state ratio | 1.00 | 1.00 | at most 10 |
| leak_cclc_1 (project) | worst static VDDH current | 0.077 nA | 0.489 nA | at most 10 nA |
| convert_cclc_1 (project) | both edges of A convert at cross, -40 C and 125 C | 1 | (the bench sets its own corner) | at least 1 |

- Faults, each a patch to the schematic and the layout script alike (the faults check of the same run):
  - cclc_as_inverter (XP1's gate moved to A, so that XP1 and XN1 form a VDDH inverter driven at VDDL): static_cclc_1 1397 at tt, 160.9 at ss.
  - vddl_inverter_drives_vddh_pmos (XPO's gate on AB, the internal VDDL inverter; second review of the plan, case 1): static_cclc_1
    5887 at tt, 528 at ss. A reference run that raised only A, not the VDDL supply, would have given 1 here.
  - cclc_contention_xp1_on_ab (XP1's gate on AB: with A high, XP1 is held on against XN1): static_cclc_1 stays at 1.00, because the
    contention current flows in the reference run too; leak_cclc_1 fails at 19365 nA at tt and 10744 nA at ss.
- drc, abutment, lvs (bodies VDDL for XPI, VDDH for XP1, XP2 and XPO), pex, lef and original pass; logic, liberty (a level shifter,
  LH, data pin A) and arcs pass at tt and ss.
- tt figures from `make views` on 2026-12-19 (Liberty and `cells/cclc_1/datasheet.md`): A capacitance 2.85 fF (bound for the
  flip-flops' D, 3 fF, is the design target here too). Delay A to X at 50 ps input slew and 8 fF: 161.5 ps rising, 597.4 ps falling.
  The falling edge is the slow one: XB rises through XP1, which is long (0.50 um) so that XN1, driven at VDDL, wins at the cross corner.
- Cross corner, the convert bench on the extracted netlist (`signoff sim`, 2026-12-19, 10 fF, 100 ps ramp): X rises 1308 ps and
  falls 1518 ps after A at -40 C; 250 ps and 681 ps at 125 C. At -40 C the converter is about six times slower than at tt.

## dfflc_mscc_1 and dfflc_phl_1 (issue 4)

First sizes, not minimum-EDP sizes; `cells/<cell>/sizing.md` gives the runs that chose them. Both topologies follow the text of
"Level conversion for dual-supply systems", Sections IV-C and IV-D; the drawings of Figs. 6 and 9 could not be read from the text.

- dfflc_mscc_1: a VDDL master (clocked inverters), nMOS write chains from the master's nodes into a cross-coupled VDDH slave latch,
  Q buffered on VDDH. 28 devices, 38 sites (18.24 x 5.46 um). D reaches gates only and tolerates VDDH.
- dfflc_phl_1: a pulse from CLK by three long-gate inverters and a NAND on VDDL, an nMOS pass gate from D to X, a series pull-down
  on XB, a VDDH half-latch with a weak keeper (the project's half_latch PCell, dog-bone pMOS of 0.15 um), QN = !X on VDDH.
  32 sites (15.36 x 5.46 um). D reaches the pass gate's diffusion and tolerates VDDL only (Liberty vimax VDDL).

From `signoff run signoff/anysupply.toml` on 2026-12-19 (extracted netlists): drc, abutment, lvs, pex, lef, original, logic,
liberty and arcs pass on both at tt and ss, and:

| row | dfflc_mscc_1 | dfflc_phl_1 | bound |
|---|---|---|---|
| static_<cell> (locked), worst state ratio, tt and ss | 1.00 | 1.00 | at most 10 |
| cin_<cell> (locked), D capacitance | 2.09 fF (tt) | 2.64 fF (tt) | at most 3 fF |
| leak_<cell> (project), worst static VDDH current | 0.98 nA (ss) | 0.53 nA (ss) | at most 10 nA |
| convert_<cell> (project), captures both values at cross, -40 C and 125 C, CLK slews 100 ps and 1.5 ns | 1 | 1 | at least 1 |

tt figures from the Liberty that `make views` wrote on 2026-12-19 (`lib/anysupply_typ_1p20V_0p825V_25C.lib`), beside sg13g2_dfrbp_1
from the kit's `sg13g2_stdcell_typ_1p20V_25C.lib` (VDDH = 1.2 V throughout; the kit cell's data and clock swing at 1.2 V, ours at 0.825 V).
Our figures are at 10 ps input slews and 1 fF; the kit's at its first index, 18.6 ps and 1 fF.

| figure | dfflc_mscc_1 | dfflc_phl_1 | sg13g2_dfrbp_1 |
|---|---|---|---|
| area | 99.59 um2 | 83.87 um2 | 52.62 um2 |
| clock to output rising / falling | 117 / 437 ps (Q) | 243 / 556 ps (QN) | 190 / 172 ps (Q) |
| setup, D rising / falling | 748 / 748 ps | -196 / -196 ps | 112 / 115 ps |
| hold, D rising / falling | -255 / -192 ps | 1624 / 1597 ps | -56 / -32 ps |
| least pulse width, CLK high / low | 228 / 1044 ps | 262 / 2204 ps | (in the kit's tables) |

- MSCC's setup is large: its master's nets run about 9 um on Metal2 (the master's pMOS and nMOS sit in separate regions, so that
  no VSS strap crosses a pMOS), which doubles the master's delay against the schematic.
- PHL's hold and low pulse width are long: the pulse must outlast writing a 0 through a VDDL-driven pass gate against the VDDH
  keeper at the cross corner (-40 C), and the delay line that makes it is built of 0.80 um gates. CK's pulse is 1.62 ns wide on
  the extracted netlist at tt.
- Both output edges are slow on the falling side, as cclc_1's: the VDDH pMOS that the VDDL-driven nMOS must overcome are weak.
- These weaknesses are rows of `signoff/pending` (`brief:sizing:lcff_first_sizes`, `brief:study:vddl_rerun`).

Characterisation: 1,436 transients planned and done for all four cells at tt and ss (bound 1,500), `make views` on 2026-12-19;
1.16 s of one thread per flip-flop transient; 4 min 14 s wall on 8 cores for the whole build. Setup, hold and pulse width are
searched by bisection, at most 8 steps a search; the resolution is about 27 to 37 ps.

## The block (issue 5)

`make block-checks` on 2026-12-19 (OpenROAD 26Q2; `block/README.md` has the flow step by step): an 8-bit shift register of
4 dfflc_mscc_1 and 4 dfflc_phl_1, 9 inv_2, 2 cclc_1 and 11 tap (30 instances), placed by the project's generator in 3 gapless rows of
57.60 um (R0, MX, R0), fixed, with the clock unbuffered from its port.

- Die 77.76 x 38.22 um, core 57.60 x 16.38 um; cells fill the core (943 um2, taps included).
- VDDL: a row-long Metal2 wire on each row's rail and Metal4 straps through Via2 and Via3; VDDH and VSS: Metal1 followpins and
  Metal4 straps; `check_power_grid` reached every shape and pin of the three nets.
- Signal wire 513 um (Metal2 45 um, Metal3 369 um, Metal4 98 um), 102 vias; 0 violations from the detailed router, 4.8 s.
  `make block-checks` again on 2026-12-20 (8 cores shared with other runs): the same wire, vias and 0 violations;
  detailed_route 6.85 s, the whole target 11.3 s wall.
- The gapless check passed on the placement and on the routed DEF; the domain check (R1, R2) passed on the generated and on the
  routed netlist (21 nets, 37 loads).
- `signoff run signoff/anysupply.toml`, 2026-12-19: `routed` passed (every row cell as now drawn, DRC no violation, LVS 230 devices).
- `make block-checks` on 2026-12-20 01:11 UTC, after issue 9 (the flow reads its cells from the descriptions and the
  template's figures from `block/template.tcl`), in a fresh worktree (the venv built first): the same wire (513 um),
  vias (102) and 0 violations; `check_power_grid` reached every shape of the three nets; detailed_route 10.35 s;
  both checks passed on the placement and on the routed block; 67 s wall for the whole target, pip install included.

### Two row orders (issue 11, item 4)

The generator places the same netlist in a second fixed order, `kinds` (the units grouped by the cell that ends them:
sout, sinh, stages 0, 2, 4, 6, then 1, 3, 5, 7), beside the first, `chain`, so that every flip-flop sits beside other
units ("The block", section Two row orders). `make block-checks` on 2026-12-20 08:39 UTC (OpenROAD 26Q2, 8 shared
cores), the cells' LEF of main at commit 3746512, `python -m anysupply block-report build/block build/block_second`:

| order | rows | violations | signal wire | signal Via1 off the grid | detailed_route |
|---|---|---|---|---|---|
| chain (`build/block`) | 3 of 57.60 um, 11 taps | 0 | 534.7 um (Metal2 52.9, Metal3 398.4, Metal4 83.4) | 0 of 46 | 12.18 s |
| kinds (`build/block_second`) | 3 of 57.60 um, 11 taps | 0 | 488.2 um (Metal2 36.1, Metal3 370.3, Metal4 81.8) | 0 of 46 | 8.47 s |

The gapless and domain checks passed on both. `signoff run signoff/anysupply.toml --only routed`, and the same with
`-D block=build/block_second --out build/signoff/anysupply-block_second`, 2026-12-20 08:39 UTC: `routed` 7 of 7 on each
(DRC no violation, LVS 230 devices). These are the cells before the redraw of dfflc_mscc_1 and cclc_1.

## Issue 11: the redrawn cells, both output edges, pins and the block in two orders

The run: `.ci/run` on a clean clone of main at commit c66c9a1, 2026-12-20 10:35 to 11:01 UTC, 8 cores, 1,556 s
(ci1 below). Its `signoff run signoff/anysupply.toml` ended SIGNOFF OPEN: lock, lef, original, rebuilt 11 of 11,
liberty 52 of 52, pex, lvs 10 of 10, drc 5 of 5, routed 7 of 7, abutment, logic 17 of 17, arcs 141 of 141 and
faults 3 of 3 passed; spec 13 of 27, every row that failed a row of `signoff/pending`. The second order's
`signoff run signoff/anysupply.toml --only routed -D block=build/block_second` passed routed 7 of 7.
`signoff run signoff/kitref.toml`: SIGNOFF PASS. Unit tests: 1,063 passed and 1 listed miss (xfail).
The earlier sections of this page describe the cells before this issue, with their own runs.

### cclc_1: direct_c, 9 sites

These are the figures of direct_c. Issue 21 resized XND and XPUK; section "Issue 21: cclc_1 at the ss crossing"
gives the cell's figures now.

The circuit has no converter latch: X falls through an nMOS (XND) on the cell's own VDDL inverter output, and rises
through a VDDH pMOS (XPU) on a node U that A discharges while X is low (`cells/cclc_1/cclc_1.spice`;
`cells/cclc_1/sizing.md`, sections "Both output edges fast", "The drawn cell" and "X's rise at heavy loads", gives
every candidate and run). 11 devices, 9 sites, 4.32 x 5.46 um, 23.59 um2 (before: 11 sites, 28.83 um2).

| figure | before (issue 3 cell) | now | aim or bound | run |
|---|---|---|---|---|
| A to X at tt, 50 ps, 8 fF, X rising / falling | 161.5 / 597.4 ps | 143.4 / 199.5 ps | 250 ps (aim) | the tt Liberty of ci1 (`cells/cclc_1/datasheet.md`) |
| the same at 150 fF, 600 ps slew: slew rising / falling | - | 812.6 / 907.2 ps | - | the same |
| A, the cin bench's greatest edge, tt | 2.86 fF | 2.42 fF | 3 fF (locked, cin_cclc_1) | ci1 signoff |
| static VDDH ratio, worst state, tt / ss | 1.00 / 1.00 | 1.00 / 1.00 | 10 (locked) | ci1 signoff |
| worst static VDDH current, ss | 0.49 nA | 0.79 nA | 10 nA (leak_cclc_1) | ci1 signoff |
| converts at the cross corner | yes | yes (at -40 C: 401 / 650 ps rising / falling) | yes | ci1 signoff; the delays from `fastedge.py`, 2026-12-20 (sizing.md) |

The faults, rewritten for the new circuit (each a patch to schematic and layout script alike) and caught in ci1's
faults check: cclc_as_inverter (XPU's gate on AB), vddl_inverter_drives_vddh_pmos (XPK's gate on AB),
cclc_contention_xpk_on_x (XPK's gate on X, seen by leak_cclc_1 only). The second and third patches draw XPK at
0.30 um, not the cell's 0.80 um: a 0.80 um gate leaves no room there for the moved contact (the patches' headers
say so). X's last tenth of a rise is still carried by the keeper XPK: at 150 fF X reaches 98% of VDDH 5.0 ns after
A at tt (`python studies/cclc/fastedge.py --heavy`, 2026-12-20), against 1.7 ns for the fall's 2%.

### dfflc_mscc_1: cond_top_e, 32 sites

These are the figures of cond_top_e. Issue 20 resized four of its devices; section "Issue 20: dfflc_mscc_1 at the ss
crossing" gives the cell's figures now.

A VDDL master of clocked inverters, and a slave with no converter latch: CLK (XNT1, XNT0, at the top of each path)
discharges one of two VDDH nodes, U1 (through the stop nMOS on QB and the data nMOS on M) or U0 (on Q and MB), and
each output edge follows that falling node. Every VDDL gate's pMOS stands under its nMOS on one GatPoly column;
the keepers stand over the discharge nMOS of their own gate net. `cells/dfflc_mscc_1/sizing.md`, sections "Both
output edges fast", "The drawn cell" and "Round 2", gives every run.

| figure | before (issue 4 cell) | now | aim or bound | run |
|---|---|---|---|---|
| sites, area | 38, 99.59 um2 | 32, 83.87 um2 (sg13g2_dfrbp_1: 29 sites of 3.78 um, 52.62 um2) | at most 28 (aim) | ci1 signoff figures |
| clock-to-Q at tt, 17 fF, CLK 50 ps, Q rising / falling | 206 / 561 ps | 387.9 / 355.0 ps (schematic 304.3 / 270.8 ps) | 250 ps (aim) | `python studies/mscc/fastedge.py --drawn`, 2026-12-20 09:54 UTC |
| setup at tt, 10 ps slews, D rising / falling | 748 / 748 ps | 369.2 / 311.9 ps | 350 ps (aim) | the same, and the tt Liberty of ci1 |
| hold at tt, 10 ps slews, D rising / falling | -255 / -192 ps | -17.2 / -45.8 ps | - | the tt Liberty of ci1 |
| CLK, the cin bench's greatest edge, tt | 19.48 fF | 2.895 fF | 3 fF (locked, cin_clk_dfflc_mscc_1) | ci1 signoff |
| D, the same | 2.13 fF | 2.888 fF | 3 fF (locked, cin_dfflc_mscc_1) | ci1 signoff |
| static VDDH ratio, tt / ss; worst static VDDH current, ss | 1.00 / 1.00; 0.98 nA | 1.00 / 1.00; 1.36 nA | 10; 10 nA | ci1 signoff |
| captures at the cross corner | yes | yes (slowest 2424 ps) | yes | ci1 signoff; the time from `fastedge.py --drawn` |

Three aims are not met and stay in `signoff/pending` with their figures: 32 sites (the nMOS band holds 24 gates, four
Act.c steps and the master's two wide supply diffusions); clock-to-Q, which the locked CLK bound pushed from 281 /
277 ps (clocked nMOS 0.60 um, CLK 3.86 fF) to 388 / 355 ps (0.36 um, CLK 2.90 fF); setup for a rising D. The
extracted netlist with its wiring capacitors removed gives 193 / 185 ps, CLK 1.95 fF and D 1.83 fF (sizing.md,
section "The drawn cell"): the wiring, not the devices, misses the aims. A 29-site floorplan drawn at the same time
failed both locked input rows and was not kept (sizing.md, Round 2).

### Pins

`python -m anysupply pin-access cells/*/*.lef` on the committed LEFs (those of ci1), 2026-12-20: every signal pin has
at least two Via1 points on the 0.48 x 0.42 um grid; the datasheets print them.

| cell | pin | points | where (um) |
|---|---|---|---|
| inv_2 | A | 2 | (0.48, 3.78), (0.96, 3.78) |
| inv_2 | Y | 3 | (0.96, 1.68), (0.96, 2.10), (0.96, 2.52) |
| cclc_1 | A | 2 | (0.48, 1.68), (0.48, 2.10) |
| cclc_1 | X | 3 | (2.40, 3.78), (2.40, 4.20), (2.40, 4.62) |
| dfflc_mscc_1 | CLK | 2 | (4.80, 3.78), (4.80, 4.20) |
| dfflc_mscc_1 | D | 3 | (1.44, 3.78), (1.92, 3.78), (2.40, 3.78) |
| dfflc_mscc_1 | Q | 3 | (14.88, 3.36), (14.88, 3.78), (14.88, 4.20) |
| dfflc_phl_1 | CLK | 3 | (0.96, 2.52), (0.96, 2.94), (0.96, 3.36) |
| dfflc_phl_1 | D | 2 | (9.60, 3.36), (10.08, 3.36) |
| dfflc_phl_1 | QN | 2 | (14.88, 2.52), (14.88, 2.94) |

### The block with the redrawn cells, in both orders

ci1's `make block-checks` (its `block-report` lines): 35 instances (4 dfflc_mscc_1, 4 dfflc_phl_1, 9 inv_2, 2 cclc_1,
16 taps) in 3 gapless rows of 54.72 um (114 sites); die 74.88 x 38.22 um. The rows are shorter than before (57.60 um)
and hold more taps: with no fill cell, taps make up the short rows.

| order | detailed-routing violations | signal wire | signal Via1, of them off the grid | detailed_route |
|---|---|---|---|---|
| chain (`build/block`) | 0 | 440.6 um (Metal2 50.6, Metal3 323.6, Metal4 66.4) | 46, 0 | 5.82 s |
| kinds (`build/block_second`) | 0 | 604.9 um (Metal2 35.7, Metal3 432.0, Metal4 137.1) | 46, 0 | 6.75 s |

The gapless and domain checks passed on both placements and both routed blocks; `routed` passed on both (above).
The block stage took 25 s.

## Issue 20: dfflc_mscc_1 at the ss crossing

At process ss, -40 C, VDDH 1.32 V and VDDL 0.742 V (the corner `ss_cross`) the cell of issue 11 stopped
registering: its VDDL-gated discharge nMOS lost to the VDDH keepers. The bench `convert_ss_dfflc_mscc_1`
(`benches/convert_ss_lcff.py`: 17 fF and 150 fF on Q, CLK slews 100 ps and 1.5 ns, CLK high for the 6 ns that the
datasheet states) and its two rows, nominal devices and 30 of the kit's mismatch samples, judge it. Round 3 resized
XNT1 (0.42 um), XNT0 (0.30 um), XPK1 (0.15/1.60 um) and XPK0 (0.15/2.46 um) on the same 32 sites. "Second review of
the plan", section "Later finding: dfflc_mscc_1 stops registering at the ss crossing", gives the attempts; the
cell's sizing page, section "Round 3", the sizes.

| figure | cond_top_e (issue 11) | round 3 | bound or aim | run |
|---|---|---|---|---|
| ss crossing, nominal devices | misses both captures at 150 fF | captures, slowest 2416 ps | captures | `signoff sim signoff/anysupply.toml convert_ss_dfflc_mscc_1`, 2026-12-20 (before: the same, on the cell of issue 11) |
| ss crossing, 30 mismatch samples | 25 miss | every sample captures, slowest 3281 ps | every sample captures | the same |
| cross corner, slowest clock-to-Q | 2424 ps | 1675 ps | captures | `signoff sim ... convert_dfflc_mscc_1`, 2026-12-20 |
| clock-to-Q at tt, 17 fF, CLK 50 ps, Q rising / falling | 387.9 / 355.0 ps | 298.1 / 328.6 ps | 250 ps (aim) | `python studies/mscc/fastedge.py --drawn`, 2026-12-20 16:00 UTC |
| clock-to-Q at tt, 8 fF, tt Liberty | 362.6 / 340.8 ps | 274.5 / 314.3 ps | - | the tt Liberty (`cells/dfflc_mscc_1/datasheet.md`) |
| setup at tt, 10 ps slews, D rising / falling | 369.2 / 311.9 ps | 380.1 / 320.3 ps | 350 ps (aim) | `fastedge.py --drawn` |
| CLK / D, the cin bench's greatest edge, tt | 2.895 / 2.888 fF | 2.898 / 2.888 fF | 3 fF (locked) | `signoff sim ... cin_dfflc_mscc_1`, 2026-12-20 |
| static VDDH ratio, tt / ss; worst static VDDH current, ss | 1.00 / 1.00; 1.36 nA | 1.00 / 1.00; 1.35 nA | 10; 10 nA | `signoff sim ... static_dfflc_mscc_1`, 2026-12-20 |

The aims for sites, clock-to-Q and setup are still not met; their rows in `signoff/pending` carry the figures above.

## Issue 21: cclc_1 at the ss crossing

At process ss, -40 C, VDDH 1.32 V and VDDL 0.742 V (the corner `ss_cross`) cclc_1 of issue 11 stalled between the
rails in some mismatch samples: XND (gate at VDDL) lost to the keeper XPK, and XNU1 (gate A) to U's keeper XPUK.
The bench `convert_ss_cclc_1` (`benches/convert_ss_cclc_1.py`: 10 fF and 150 fF on X, A slews 100 ps and 1.5 ns,
X within 10% of its rail 8 ns after each edge of A, the settling time that the datasheet states) and its two rows,
nominal devices and 30 of the kit's mismatch samples, judge it. XND is now two fingers of 1.18 um (2.36 um) and
XPUK 0.15/0.60 um, on the same 9 sites. "Second review of the plan", section "Later finding: cclc_1 stalls between
the rails at the ss crossing", gives the attempts; the cell's sizing page, section "The ss crossing", the sizes.

| figure | direct_c (issue 11) | now | bound or aim | run |
|---|---|---|---|---|
| ss crossing, nominal devices | misses the fall at 150 fF | converts, slowest 3378 ps | converts within 8 ns | `signoff sim signoff/anysupply.toml convert_ss_cclc_1`, 2026-12-20 (before: the same, on the cell of issue 11) |
| ss crossing, 30 mismatch samples | 27 miss | every sample converts, slowest 3801 ps | every sample | the same |
| cross corner, slowest delay | 650 ps | 414 ps | converts | `signoff sim ... convert_cclc_1`, 2026-12-20 |
| A to X at tt, 50 ps, 8 fF, X rising / falling | 143.4 / 199.5 ps | 130.4 / 195.8 ps | 250 ps (aim) | the tt Liberty (`cells/cclc_1/datasheet.md`), 2026-12-20 17:07 UTC |
| tt, 150 fF: X at 98% / 2% after A's 50% | 5.02 / 1.74 ns | 5.00 / 1.18 ns | - | `python studies/cclc/fastedge.py --heavy`, 2026-12-20 |
| A, the cin bench's greatest edge, tt | 2.42 fF | 2.42 fF | 3 fF (locked) | `signoff sim ... cin_cclc_1`, 2026-12-20 |
| static VDDH ratio tt / ss; worst static VDDH current, ss | 1.00 / 1.00; 0.79 nA | 1.00 / 1.00; 0.81 nA | 10; 10 nA | `signoff sim ... static_cclc_1`, 2026-12-20 |

The three faults, written again on the new layout, are caught (`signoff run signoff/anysupply.toml --only faults`,
2026-12-20).

## The kit's own cells through the characteriser (issue 10)

`make kitref` on 2026-12-20 02:00 UTC (8 cores, shared with other runs; load average 18 to 23 during it):
`signoff extract signoff/kitref.toml` wrote the kit's layout of sg13g2_inv_2, sg13g2_mux2_1 and sg13g2_dfrbp_1, extracted
(C only); `python -m anysupply characterise --cells kitref/cells --out build/kitref/char --bound 1180` characterised them at
tt (process tt, 1.20 V, 25 C) and ss (process ss, 1.08 V, 125 C) on the library's conditions (50% and 20% to 80% thresholds,
a straight ramp); `python -m anysupply liberty --library kitref` wrote build/kitref/lib/kitref_typ_1p20V_25C.lib and
kitref_slow_1p08V_125C.lib, each with every cell. dfrbp_1's RESET_B is held at VDD (a tied pin; signoff holds it there by `bias`).

- Index: mux2_1 and dfrbp_1 on the library's 5 x 5 (slews 10, 50, 200, 600, 1500 ps; loads 1, 8, 30, 80, 150 fF). inv_2
  on its own 9 x 9, stated in its description: the 5 x 5 with every midpoint (slews 10, 30, 50, 125, 200, 400, 600, 1050,
  1500 ps; loads 1, 4.5, 8, 19, 30, 55, 80, 115, 150 fF). Each Liberty has the templates delay_5x5, energy_5x5, delay_9x9 and
  energy_9x9; inv_2's tables name the 9 x 9 ones.
- Transients: 1,180 of 1,180 planned, counted apart from the library's 1,500 (bound 1,180, the plan's count, in the Makefile):
  462 for the combinational tables (inv_2 81 and mux2_1 150 a corner) and 718 for dfrbp_1 (76 searches, each at its 8 steps).
- Stage time: 544 s wall for `make kitref` (71.5 s the combinational cells, 468.4 s dfrbp_1); 1.17 s of one thread a
  combinational transient and 4.97 s a flip-flop transient, model loading included, on a machine loaded by other runs (the
  run of 2026-12-20 before this one, on the 5 x 5 for every cell: 231 s wall, 0.57 s and 2.04 s).
- `signoff run signoff/kitref.toml`, 2026-12-20 02:14 UTC: SIGNOFF PASS. liberty 26 of 26, reference 2 of 2, logic 8 of 8,
  arcs 164 of 164 passed. `make test` and `.ci/run` were not run.

Median error of delays and slews against the kit's tables (sg13g2_stdcell_typ_1p20V_25C and sg13g2_stdcell_slow_1p08V_125C):
|own - kit| / kit over the entries of our tables whose index lies inside the kit's (10 ps lies under the kit's least slew,
18.6 ps: 20 of 25 entries a 5 x 5 table, 72 of 81 a 9 x 9 one), read from build/signoff/kitref/models/reference.CORNER.csv of
that run. The row "all" is signoff's kit_median_error_CORNER_extracted_pct; the bound is 10%.

| cell | tt | ss |
|---|---|---|
| sg13g2_inv_2 (288 entries a corner) | 7.80% | 6.34% |
| sg13g2_mux2_1 (240) | 1.67% | 1.47% |
| sg13g2_dfrbp_1, Q and Q_N (160) | 2.45% | 2.18% |
| all (688) | 3.53% | 3.33% |

- inv_2 weighs more in "all" than before (288 entries of 688 against 80 of 480 on the 5 x 5), so "all" rose from 2.49% (tt,
  with inv_2 in) and 2.17% (ss) on the 5 x 5 to 3.53% and 3.33%. On the 5 x 5, inv_2 alone was 7.20% (tt) and 5.52% (ss).
  At tt, between the kit's index points 1 and 23.4 fF (where the kit's figure is an interpolation), 24 to 28 of the 32
  entries at each of 4.5, 8 and 19 fF lie over the kit's (signed median +14% to +20%), as its 8 fF entries did on the 5 x 5;
  at 55 fF and above all but one of 32 at each load lie under it (signed median -5% to -6%). Why was not found.
- dfrbp_1: clock-to-Q is faster than the kit's, by 5.0% (falling) and 4.2% (rising) at the median at tt (4.6% and 3.8% at ss),
  16% at most; its transitions lie within 1% at the median (read from the run before this one; dfrbp_1's and mux2_1's
  medians are the same in both runs).
- mux2_1: each kind of table (cell_rise, cell_fall and the two transitions, its three arcs together) lies within 1.5% of the
  kit's at the signed median. S to X falling takes the worst transition over both side states: at tt, 25.4 ps against the
  kit's 24.1 ps at 50 ps and 1 fF, 458.5 against 464.3 ps at 50 ps and 150 fF.
- Constraints (setup, hold, pulse width) are 24.1% (tt) and 26.5% (ss) from the kit's at the median (signoff's
  kit_median_error_CORNER_constraints_pct); signoff notes them and does not judge them, as their definitions vary (ours: a 10%
  push-out of clock-to-output).

How inv_2's index was found. On the 5 x 5, two of its tt tables missed arcs between grid points: cell_fall at 1050 ps and
4.5 fF (117.8 ps against 125.2 ps in ngspice, -5.9%) and rise_transition at 125 ps and 55 fF (125.3 against 118.9 ps,
+5.4%); every grid point and bend agreed. It was left out of the tt Liberty and listed in `signoff/pending` until this run.
Five indices were each characterised on inv_2 alone (`python -m anysupply characterise --cells` a folder with the index
stated), written as Liberty and judged by `signoff run` on a configuration with inv_2 alone at tt and ss (kind models, the
kit's layout extracted), 2026-12-20 01:55 to 02:00 UTC. signoff takes one point between grid points a table; the point
moves with the index, and a run on one index takes the same points each time (two runs of the 7 x 7 compared).

| index (slews x loads) | points added to the 5 x 5 | transients, tt and ss | arcs | worst point between grid points |
|---|---|---|---|---|
| 5 x 5 | none | 50 | fail | tt cell_fall, 1050 ps, 4.5 fF: -5.9% |
| 7 x 5 | 125, 1050 ps | 70 | fail | tt cell_fall, 400 ps, 4.5 fF: -7.2% |
| 5 x 7 | 4.5, 55 fF | 70 | fail | tt rise_transition, 125 ps, 42.5 fF: +5.7% |
| 7 x 7 | 125, 1050 ps; 4.5, 55 fF | 98 | pass | tt cell_fall, 400 ps, 6.25 fF: -4.7% |
| 9 x 9 | every midpoint | 162 | pass | tt cell_rise, 162.5 ps, 13.5 fF: -2.5% |

The 7 x 7 passes with fewer points, but its tested point lies 0.3 percentage points inside the bound, in the slew interval 200 to
600 ps that it keeps from the 5 x 5 and where the 7 x 5 missed by 7.2% at 4.5 fF; its other cells of that interval were
not judged. The 9 x 9 halves every interval and passed with 2.5% at most; it costs 64 transients more than the 7 x 7,
counted in the kit cells' bound. inv_2 takes the 9 x 9.

## Pins on the routing grid (issue 11, items 3 and 5)

This section is the pins' change on the cells before their redraw; section "Issue 11: the redrawn cells" gives the
pins of the cells now.

The rule: every signal pin has at least two Via1 points on the block's routing grid, x a multiple of 0.48 um and y a
multiple of 0.42 um from the cell's origin (`block/flow.tcl` makes its tracks at those pitches from the die's origin,
offset 0.0 on every layer; the kit's technology LEF gives Metal1 and Metal2 OFFSET 0.0; the core starts at 21 sites
and 26 tracks), at which a Via1 (V1.a) with V1.c of Metal1 on two opposite sides and V1.c1 on the other two, either
way round, lies inside the pin's Metal1, and the cut keeps V1.b from every other Via1 of the cell and its Metal2
(Mn.c, Mn.c1) keeps Mn.b from every Metal2 that is not the pin's (the VDDL rail, OBS). `python -m anysupply pin-access`
counts them from each LEF, reading the rules by name from the kit; `make lef` runs it on the LEFs it writes and fails on
a pin with fewer than two. A pin's LEF PIN now holds only its access metal (the pieces of its net that carry a pin
shape, 8/2); the rest of the net inside the cell is OBS. dfflc_mscc_1's CLK PIN is 3 Metal1 rectangles within x = 1.30
to 1.545 um (it was 14 Metal1 and 5 Metal2 rectangles over 14.8 um); each cell's VDDL Metal1 under its Via1 is OBS,
and VDDL's PIN is the Metal2 rail.

Before, on the LEFs of main (commit 1273696), `python -m anysupply pin-access cells/*/*.lef`, 2026-12-20: 0 points
on each of the 10 signal pins. Each pin's Metal1 is narrower than a Via1's enclosure (0.21 by 0.29 um) where it
crosses a grid point: inv_2's A pad (x = 0.43 to 0.705) would need Metal1 from x = 0.375 for a point at
x = 0.48, 0.125 um from its VSS strap (M1.b is 0.18). (The issue counted 5 pins with no point and one on inv_2's A; that
count's measure is not recorded.)

After, on the LEFs that `make views` wrote on 2026-12-20 (the committed ones), each pin's points in the cell's um:

| cell | pin | points | where | what was drawn |
|---|---|---|---|---|
| inv_2 | A | 2 | (0.48, 3.78), (0.96, 3.78) | the left gate runs up past the VSS bar to a contact under a Metal1 bar on y = 3.78; the pad between the bands is gone |
| inv_2 | Y | 3 | (0.96, 1.68), (0.96, 2.10), (0.96, 2.52) | the strip widened to the left between the bands |
| cclc_1 | A | 2 | (0.48, 2.94), (0.48, 3.36) | XPI's and XNI's gate runs up to a contact above XNI under a strip at x = 0.48; the pad between the bands is gone |
| cclc_1 | X | 3 | (4.32, 2.94), (4.32, 3.36), (4.32, 3.78) | the strip widened to the left between XNO's VSS strap and XPO's VDDH strap |
| dfflc_mscc_1 | CLK | 3 | (1.44, 1.68), (1.44, 2.10), (1.44, 2.52) | XPC1's pad strip widened to the right, under the M track |
| dfflc_mscc_1 | D | 2 | (4.80, 1.68), (4.80, 2.10) | XPD1's pad widened to the left; XPF2's CLK pad moved up from y = 2.20 to 2.60 to clear it |
| dfflc_mscc_1 | Q | 6 | x = 17.76, y = 2.52 to 4.62 | the strip 0.21 um wide, centred on x = 17.76 |
| dfflc_phl_1 | CLK | 3 | (0.96, 2.52), (0.96, 2.94), (0.96, 3.36) | the strip 0.21 um wide, centred on x = 0.96, down to y = 2.375 |
| dfflc_phl_1 | D | 2 | (9.60, 3.36), (10.08, 3.36) | a block over the D bar, under the X track |
| dfflc_phl_1 | QN | 2 | (14.88, 2.52), (14.88, 2.94) | the strip widened to the left below the X bar |

No circuit and no device changed; the cells' scripts changed pins' Metal1, and inv_2's and cclc_1's A contacts and
dfflc_mscc_1's XPF2 CLK pad moved with their GatPoly. The fault patch `vddl_inverter_drives_vddh_pmos` was rebased on
the new cclc_1 script (its context only). dfflc_mscc_1 is to be redrawn later in this issue; these are the least
changes that meet the rule.

The block, `make block-checks` on 2026-12-20 (8 shared cores), with the new LEFs against main's:

| figure | main's LEFs | the new LEFs |
|---|---|---|
| detailed routing violations | 0 | 0 |
| signal wire | 512 um (Metal2 45.2, Metal3 369.4, Metal4 97.6) | 535 um (Metal2 52.9, Metal3 398.4, Metal4 83.4) |
| vias | 102 | 107 |
| signal Via1 (`python -m anysupply via1-grid build/block/6_final.def`) | 43 | 46 |
| of them off the Metal2 tracks (x, 0.48 um) | 17 | 0 |
| off the Metal1 tracks (y, 0.42 um) | 17 | 0 |
| off either | 23 | 0 |
| detailed_route wall time | 9.7 s | 9.1 s |

The gapless and domain checks passed on the placement and on the routed block in both runs.

Sign-off, `signoff run signoff/anysupply.toml --only drc,lvs,abutment,lef,original,routed,rebuilt`, 2026-12-20: drc 5 of
5, lvs 10 of 10, abutment 1 of 1, lef 15 of 15, original 4 of 4, routed 7 of 7, rebuilt 11 of 11, all passed (37 s
wall). `--only faults`: 3 of 3 caught (81 s). Unit tests (`python -m pytest`): 744 passed and 1 listed miss (xfail),
4 min 46 s. The whole `signoff run signoff/anysupply.toml` after `make publish`, 2026-12-20 (2 min 15 s wall): SIGNOFF
OPEN; lock, drc, abutment, lvs, pex, lef, original, routed, logic, liberty 52 of 52, arcs 135 of 135, rebuilt and
faults passed; spec 11 of 27, every row that failed a row of `signoff/pending` (cells and benches not built yet, and
the cin_clk_ rows); cin_dfflc_mscc_1 2.13 fF and cin_dfflc_phl_1 2.70 fF at tt (at most 3 fF), D's metal included.

The views: `make views` on 2026-12-20 01:57 UTC (`python -m anysupply characterise cclc_1 dfflc_mscc_1 dfflc_phl_1
inv_2`, 1,436 of 1,436 transients, 11 min 9 s wall; 3.680 s of one thread per flip-flop transient on cores shared with
other runs), then `make publish`. Against the committed Liberty of 2026-12-20 00:37 UTC (`git diff`, each figure read
back from both files):

- input capacitances move where the pin's metal moved: inv_2 A 5.87 to 5.79 fF (-1.3%, its pad no longer lies beside
  Y), cclc_1 A 2.85 to 2.79 fF (-2.1%), dfflc_mscc_1 D 2.06 to 2.10 fF (+1.9%), dfflc_phl_1 D 2.52 to 2.59 fF (+2.5%)
  at tt; at ss the same within 2.9%; both CLK pins by 0.2% or less (dfflc_mscc_1 15.26 to 15.27 fF, dfflc_phl_1 7.75 to
  7.76 fF);
- delays and slews of the arcs into the widened outputs: cclc_1 A to X by at most 3.1% of an entry (1.7 ps of 96 ps
  at tt), inv_2 A to Y by at most 1.3%, the flip-flops' clock to Q and QN by under 1%;
- setup, hold and pulse widths by at most 2.7% of their table's largest entry: D's constraints of dfflc_mscc_1 by at
  most 8.5 ps at tt and 47 ps at ss, of dfflc_phl_1 by at most 32 ps at tt and 33 ps at ss; the CLK pulse widths by
  at most 4 ps at tt, and dfflc_phl_1's low pulse width at ss from 2.758 to 2.683 ns;
- internal energies by at most 0.26 fJ an entry (cclc_1's falling X at tt); dfflc_phl_1's D energy with the output
  steady rises by 0.040 fJ, its added capacitance times VDDL squared (0.063 fF x 0.68 V2 = 0.043 fJ);
- leakage in the sixth significant figure of one entry a corner; areas, functions and the rest as before.

## Second computations of reported figures

Run by `make test` (the unit tests) on 2026-12-19, on the extracted inv_2 at tt:

| figure | characteriser | second computation | how |
|---|---|---|---|
| A capacitance | 5.87 fF | 10.93 fF | Cox W L of both gates at the drawn L plus overlap at source and drain and the wiring on A; the test bounds the ratio between 0.5 and 1.0 (here 0.54), as the gates are in inversion over part of the swing only |
| fall delay, 200 ps slew, 30 fF | 218.15 ps | 218.26 ps | a .meas deck written apart (`tests/cases/characterise/inv_2_delay_meas.sp`); bound 0.5% or 0.5 ps |
| rise delay, same point | 225.08 ps | 225.16 ps | same deck |
| fall slew, same point | 132.92 ps | 132.75 ps | same deck |
| rise slew, same point | 153.82 ps | 153.69 ps | same deck |
| cclc_1 rise / fall delay, 200 ps slew, 30 fF | 350.28 / 763.12 ps | 350.14 / 763.15 ps | a .meas deck written apart (`tests/cases/characterise/cclc_1_delay_meas.sp`) |
| cclc_1 A capacitance | 2.85 fF | 4.06 fF | gate area as for inv_2; ratio 0.70, inside 0.5 to 1.0 |
| static_cclc_1 state currents | the bench's figures | an operating-point deck written apart (`tests/cases/benches/`) | equal to 5 digits on the schematic and on two faulty stand-ins (ratio 15974); the test allows 1% |
| convert_cclc_1 delays, sf 125 C | 239.9 / 622.5 ps | 240.0 / 622.5 ps | a transient written apart with crossings found in Python; the test allows 2% |
| setup of a rising D, MSCC stand-in, tt, 10 ps slews | 169.3 ps (bracket 29.2 ps) | 143.9 ps | a sweep of D offsets written apart (`tests/cases/sequential/setup_sweep.sp`); a falling D gives 110.9 ps, so a swapped edge shows |
| setup on the extracted dfflc_phl_1 | -191.1 ps (D rising) and -164.5 ps (D falling), tolerance 26.5 ps | - | a listed miss: at that point the two edges' setups differ by no more than the search's tolerance, so the point cannot show a swapped edge (xfail in `tests/test_sequential_setup.py`) |
| LCFF static state currents | the benches' figures | a `.nodeset` and `.op` deck written apart | within 0.0001% |
| LCFF D capacitance | the cin benches | small-signal AC over D's swing, 65 levels | within 0.2% to 1.6%; the test allows 15% |
| LCFF clock-to-output at the cross corner | the convert bench | a transient with pulse sources and crossings found in Python | within 2% |
| the settled reference clock-to-output at ss, CLK slew 10 ps, 17 fF, capturing 1 / 0 (extracted dfflc_phl_1; dfflc_mscc_1) | 1209.5 / 561.4 ps; 496.5 / 559.9 ps | 1211.8 / 564.2 ps; 495.5 / 559.5 ps | a transient written apart with D moved 7 ns after each edge (`tests/cases/sequential/reference_late_d.sp`); the test allows 1% or 2 ps |
| LCFF clock-to-output at the ss crossing, 150 fF, CLK slew 1.5 ns (MSCC stand-in) | the convert_ss bench | a transient with pulse sources, the same initial condition and crossings found in Python (`tests/cases/benches/lcff_convert_ss_second.sp`) | the test allows 2% |

Since issue 9 the two .meas comparisons of delay and slew (inv_2, cclc_1) run on the stand-in netlists in
`tests/cases/characterise/` only: on the extracted netlists they restated `signoff`'s arcs check, and were deleted
with the other tests that restated a check of `signoff`. The figures above on the extracted netlists are those of
the run of 2026-12-19. The capacitance comparisons still run on the extracted netlists as well.

## Characterisation budget

`python -m anysupply characterise inv_2` (in `make views`, 2026-12-19): 50 of 50 planned transients done, bound 1,500 for tt and ss
together; 0.188 s of one thread per transient, model loading included, 12 jobs in parallel. With cclc_1
(`python -m anysupply characterise inv_2 cclc_1`, 2026-12-19): 100 of 100 done, 0.246 s of one thread per transient; cclc_1 alone
0.357 s.
With dfflc_mscc_1 and dfflc_phl_1 (`make views`, 2026-12-19): 1,436 of 1,436 planned transients for the four cells, 1.16 s of one
thread per flip-flop transient (section dfflc_mscc_1 and dfflc_phl_1). The plan had assumed 0.9 s, a 3 ns transient of
sg13g2_dfrbp_1. The bound stays at 1,500. A third flip-flop planned as the two built (1,336 / 2 = 668 transients) would bring the
plan to about 2,100, over the bound: the bound is re-fixed, or the plan cut, when that cell comes (Library design, section 10).
The characterisation after issue 9's split of the characterisers (`python -m anysupply characterise cclc_1 dfflc_mscc_1
dfflc_phl_1 inv_2`, 2026-12-20 00:37 UTC, the run the committed views and datasheets name): 1,436 transients, the same Liberty
figures as on 2026-12-19. Seconds of one thread per transient, as the datasheets give them, against the run of 2026-12-19
21:57 UTC: dfflc_mscc_1 2.118 (1.019), dfflc_phl_1 1.920 (0.892), inv_2 and cclc_1 0.987 (0.216). The combinational
jobs slowed by 4.6 times and the flip-flops' by about 2.1; what else ran on the machine during either run was not recorded,
so these figures do not tell the refactored characteriser's cost from the machine's load.

## CI

`HOME=$(mktemp -d) bash .ci/run` on a clean clone, 2026-12-19, 8 cores, with tap, inv_2, cclc_1, dfflc_mscc_1, dfflc_phl_1 and the
routed block: 547 unit tests passed and 1 listed miss (xfail), SIGNOFF OPEN (open: only the specification rows of cells not built yet).

| stage | wall time |
|---|---|
| install (apt, venv, pip) | 31 s |
| build (`make views`: GDS, extraction, characterisation, LEF, Liberty, Verilog, datasheets) | 250 s |
| block (generator, checks, OpenROAD, GDS merge, checks on the routed block) | 8 s |
| unit tests | 188 s |
| signoff run (faults and routed included) | 265 s |
| total | 742 s |

`HOME=$(mktemp -d) bash .ci/run` on a clean clone of main at commit 6905421, 2026-12-20, 8 cores shared with other work
(a circuit study ran beside it): 859 unit tests passed and 1 listed miss (xfail); `signoff run signoff/anysupply.toml` SIGNOFF
OPEN (open: spec only, each failing row in `signoff/pending`); `signoff run signoff/kitref.toml` SIGNOFF PASS.

| stage | wall time |
|---|---|
| install (apt, venv, pip) | 44 s |
| build (`make views`) | 383 s |
| block | 12 s |
| kit cells (`make kitref`: extraction, 1,180 transients, Liberty) | 359 s |
| unit tests | 342 s |
| signoff run (faults and routed included) | 612 s |
| signoff run kitref | 35 s |
| total | 1,789 s |

The budget is 60 minutes on 2 cores, aim 45 (Library design, section 10). This run was not repeated on 2 cores. The unit tests run one
at a time and should take about as long there. The build and signoff's simulations are parallel ngspice runs and take up to four
times as long on 2 cores: about 42 minutes in all for the 2026-12-19 run; the kit cells' stage and their sign-off add about 18 minutes more on 2 cores (an
estimate, not run), which brings `.ci/run` near the 60-minute bound there. The flip-flops' characterisation
(1,336 transients at 1.16 s of one thread) is the largest share; the next cell must bring it down before it adds its own.

`HOME=$(mktemp -d) CI=true bash .ci/run` on a clean clone of main at commit c66c9a1 (issue 11: the redrawn cells, both
row orders), 2026-12-20 10:35 UTC, 8 cores (two helpers' ngspice runs beside it for part of the time): 1,063 unit
tests passed and 1 listed miss (xfail); `signoff run signoff/anysupply.toml` SIGNOFF OPEN (open: spec only, each
failing row in `signoff/pending`); the second order's routed run passed; `signoff run signoff/kitref.toml` SIGNOFF PASS.

| stage | wall time |
|---|---|
| install (apt, venv, pip) | 51 s |
| build (`make views`) | 385 s |
| block (both orders) | 25 s |
| kit cells (`make kitref`) | 232 s |
| unit tests | 385 s |
| signoff run (faults, routed and the second order's routed included) | 436 s |
| signoff run kitref | 40 s |
| total | 1,556 s |
