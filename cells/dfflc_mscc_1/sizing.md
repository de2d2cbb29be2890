# dfflc_mscc_1: how the sizes were chosen, and the drawn cell

The cell's circuit is now the study's cond_top_d (section "Both output edges fast"), drawn on 32 sites (section
"The drawn cell"), with the wiring of round 2 (section "Round 2") and the sizes of round 3: cond_top_e but for the
clocked nMOS and the keepers, which capture at the ss crossing sets (section "Round 3", the last; its figures
replace those of "Round 2"). The sections before them record the first circuit, the cross-coupled converter, and its
first sizes: capture at every corner with margin, then the least clock-to-Q at tt. Minimum-EDP sizing comes
later (the energy-delay sweep, Library design, section 12, use case 2).

## Circuit

Master-slave level-converting flip-flop with a cross-coupled converter, after "Level conversion for
dual-supply systems", Section IV-C, Fig. 6. The figure's drawing could not be read from the text available
to the project; the topology follows the text of Section IV-C (the master's VDDL-swing output and its
complement drive the nMOS of a cross-coupled converter on VDDH, which holds the value as the slave; Q is
buffered on VDDH).

- Clock: one VDDL inverter, CKB = !CLK (XNC1, XPC1).
- Master, on VDDL: a clocked inverter from D to MB, on while CLK is low (XND1, XND2, XPD1, XPD2); M = !MB
  (XNM, XPM); a clocked inverter from M back to MB, on while CLK is high (XNF1, XNF2, XPF1, XPF2);
  MB2 = !M (XNB, XPB), so that MB, the clocked inverters' node, carries no large gate.
- Converter and slave, on VDDH: sg13_lv_nmos write chains, data gate over a foot clocked by CLK itself,
  two chains a side: M pulls SB low (XNW1A/B over XNW2A/B), MB2 pulls S low (XNW3A/B over XNW4A/B). They
  write a cross-coupled latch (XPL1, XNL1: SB = !S; XPL2, XNL2: S = !SB), which holds while CLK is low.
- Output: Q = !SB (XNO, XPO) on VDDH.

D reaches the gates of XND1 and XPD1 only, so D tolerates VDDH (`tests/test_dfflc_mscc_1.py` checks that D
is no drain, source or body in the schematic). The gates of the three VDDH pMOS are S and SB only; the test
reads every net's swing from the supplies its pMOS channels reach and finds no VDDH pMOS gate on a
VDDL-swing net (Library design, section 2, R3).

## Sizes (W/L in um, one finger a device)

| device | role | W | L |
|---|---|---|---|
| XNC1, XPC1 | clock inverter | 0.30, 0.45 | 0.13 |
| XND1, XND2 | master input, nMOS (gates D, CKB) | 0.45 | 0.13 |
| XPD1, XPD2 | master input, VDDL pMOS (gates D, CLK) | 0.60 | 0.13 |
| XNF1, XNF2 | master feedback, nMOS (gates M, CLK) | 0.45 | 0.13 |
| XPF1, XPF2 | master feedback, VDDL pMOS (gates M, CKB) | 0.60 | 0.13 |
| XNM, XPM | M = !MB | 0.90, 1.00 | 0.13 |
| XNB, XPB | MB2 = !M | 0.90, 1.00 | 0.13 |
| XNW1A, XNW1B, XNW3A, XNW3B | write chains, data (gates M, MB2) | 1.18 | 0.13 |
| XNW2A, XNW2B, XNW4A, XNW4B | write chains, foot (gate CLK) | 1.18 | 0.13 |
| XPL1 | VDDH latch pMOS, raises SB (gate S) | 0.30 | 0.40 |
| XPL2 | VDDH latch pMOS, raises S (gate SB) | 0.30 | 0.60 |
| XNL1, XNL2 | latch nMOS | 0.30 | 0.13 |
| XNO, XPO | output inverter on VDDH | 0.74, 1.12 | 0.13 |

The layout is 38 sites, 18.24 x 5.46 um (99.59 um2, `signoff run` on the scratch configuration below).

## Bench

`studies/mscc/sizing.py` (its docstring gives the bench in full), on schematics, ngspice with the kit's PSP
models, one thread a run. CLK through two inv_2 from a 60 ps ramp (period 5 ns), or a straight ramp on CLK
of 1.5 ns from 20% to 80%, the largest CLK slew of the tables (period 10 ns). D through inv_2, a 0 V source
carrying its current; Q drives 17 fF. D rises and falls 0.4 periods before a CLK edge (2 ns at the fast
slew), then rises and falls 0.2 periods after one.
- captures: Q within 10% of the VDDH rails before each of five edges, including two D changes made while
  CLK was high that must not pass.
- clock-to-Q: CLK at VDDL/2 to Q at VDDH/2 (Q rising, Q falling); the figure is their mean.
- D's capacitance: the charge into D over each of four D edges over VDDL; the largest of the four.
- D to MB2: D at VDDL/2 to MB2 at VDDL/2, D rising and falling, the master's share of the setup time.
- Corners from `anysupply.template.corners()`: tt (VDDH 1.20 V, VDDL 0.825 V, 25 C), ss (1.08 V, 0.742 V,
  125 C), cross (process sf, 1.32 V, 0.742 V, at -40 C and 125 C).

The trials below write each side's two write chains as one device of two fingers (w the total); the cell
has two chains of 1.18 um a side. On the committed schematic this makes clock-to-Q 26 ps slower (run 6).

## Runs (2026-12-19, 8-core machine)

1. Clocking and the slave's data drive (`--trial topology`), tt clock-to-Q, every corner captures in each:

   | trial | tt clock-to-Q (rise / fall) | tt D to MB2 (D rise / fall) |
   |---|---|---|
   | chosen: one clock inverter, the feet on CLK, MB2 buffered | 366.4 ps (210.7 / 522.0) | 457 / 487 ps |
   | two clock inverters, the feet on CKI = !CKB | 631.1 ps (475.8 / 786.5) | 457 / 490 ps |
   | one foot shared by both sides | 360.5 ps (204.8 / 516.3) | 478 / 492 ps |
   | no MB2: MB drives the S side | 393.1 ps (212.8 / 573.3) | 259 / 259 ps (to MB) |

   The feet on CLK take two VDDL inverter delays out of clock-to-Q. The master's input clocked inverter
   then has its pMOS on CLK and its nMOS on CKB, so it closes one inverter delay after CLK rises: the hold
   time is that delay (not measured here). The shared foot gains 6 ps and was not kept: its layout needs a
   foot node joined across both sides. Without MB2, MB carries the S side's wide gates, and Q's falling
   edge is 51 ps slower.
2. The VDDH pair's lengths (`--trial latch`), every corner captures in each:

   | XPL1 L | XPL2 L | tt clock-to-Q (rise / fall) | cross -40 C clock-to-Q (rise / fall) |
   |---|---|---|---|
   | 0.30 | 0.40 | 323.9 ps (212.3 / 435.4) | 710 / 622 ps |
   | 0.30 | 0.60 | 333.1 ps (217.2 / 449.0) | 760 / 556 ps |
   | 0.40 | 0.40 | 355.6 ps (206.6 / 504.6) | 525 / 687 ps |
   | 0.40 | 0.60 | 366.4 ps (210.7 / 522.0) | 547 / 616 ps |
   | 0.50 | 0.40 | 388.4 ps (203.1 / 573.7) | 462 / 752 ps |
   | 0.50 | 0.60 | 400.8 ps (206.9 / 594.7) | 478 / 676 ps |

   Q's falling edge waits for SB to rise through XPL1; a shorter XPL1 is faster but harder for the
   VDDL-driven write chain to overcome at the cross corner.
3. Margin (`--trial latch_margin`): the same lengths with the write stacks at 75% of their width. XPL1 0.30
   with XPL2 0.40 or 0.60, and XPL1 0.35 with XPL2 0.50, miss at cross -40 C; XPL1 0.40 with XPL2 0.60
   captures at every corner (cross -40 C clock-to-Q 1628 / 742 ps). The chosen lengths are the fastest of
   those tried that keep this margin.
4. The write stacks' margin (`--margin`): at 75% of their width (1.77 um a side) every corner captures; at
   62% (1.47 um) and at 50% (1.18 um) cross -40 C misses with both CLK slews. The margin is between 25%
   and 38% of the width.
5. The master's widths, with and without the layout's wiring (`--trial master`). `WIRING` puts the
   extracted layout's wiring capacitance on M (8.0 fF), MB (5.2 fF), MB2 (6.5 fF), CKB (5.5 fF) and CLK
   (7.4 fF):

   | trial | D | tt clock-to-Q | D to MB2 at tt | at ss | at cross -40 C |
   |---|---|---|---|---|---|
   | least master (0.30 to 0.45 um, MB2 0.60 / 0.90) | 1.080 fF | 376.6 ps | 468 / 607 ps | 868 / 1128 ps | 915 / 1017 ps |
   | chosen | 1.865 fF | 366.4 ps | 457 / 487 ps | 838 / 856 ps | 947 / 760 ps |
   | least master, wired | 1.065 fF | 384.0 ps | 1100 / 1455 ps | 2162 / 2818 ps | 2276 / 2398 ps |
   | chosen, wired | 1.840 fF | 381.1 ps | 821 / 881 ps | 1623 / 1552 ps | 1747 / 1372 ps |

   An earlier layout, not kept (no MB2, the master at 0.30 to 0.45 um), missed at ss and at cross -40 C
   with the fast CLK on its extracted netlist: MB, carrying the S side's gates and about 8 um of Metal2,
   had not settled 2 ns after D. The chosen widths spend D's capacitance
   (1.865 fF of 3 fF) on the input clocked inverter and widen M's and MB2's drivers.
6. The committed schematic (`--check`) and the extracted netlist (`--check --netlist
   build/extracted/dfflc_mscc_1.spice`, from `signoff extract` on the scratch configuration below):

   | corner, CLK slew | schematic clock-to-Q (rise / fall) | extracted (rise / fall) | captures |
   |---|---|---|---|
   | tt, fast | 225.6 / 559.6 ps (mean 392.6) | 241.5 / 596.6 ps (mean 419.0) | both, both |
   | tt, 1.5 ns | 833.9 / 1083.5 ps | 836.7 / 1123.3 ps | both, both |
   | ss, fast | 390.4 / 913.7 ps | 425.3 / 990.0 ps | both, both |
   | ss, 1.5 ns | 1060.4 / 1503.8 ps | 1066.4 / 1569.6 ps | both, both |
   | cross -40 C, fast | 585.2 / 672.0 ps | 674.7 / 748.5 ps | both, both |
   | cross -40 C, 1.5 ns | 1501.7 / 1560.7 ps | 1546.1 / 1608.5 ps | both, both |
   | cross 125 C, fast | 292.8 / 587.6 ps | 316.3 / 630.6 ps | both, both |
   | cross 125 C, 1.5 ns | 1003.9 / 1213.5 ps | 1008.3 / 1256.4 ps | both, both |

   With the 1.5 ns slew the figure runs from CLK's 50% point, the middle of its ramp.
   D's capacitance at tt: 1.865 fF on the schematic, 2.057 fF on the extracted netlist.
   D to MB2 (D rising / falling): schematic 465 / 495 ps at tt, 852 / 870 ps at ss, 961 / 773 ps at cross
   -40 C; extracted 755 / 769 ps at tt, 1561 / 1263 ps at ss, 1646 / 1149 ps at cross -40 C.

`tests/test_dfflc_mscc_1.py` runs the tt deck on the schematic and compares D's capacitance with Cox W L
plus the overlap of XND1 and XPD1 at their drawn sizes, from the kit's oxide figures: 1.865 fF against
3.21 fF, a ratio of 0.58, inside the test's 0.5 to 1.0.

## Layout

`signoff run signoff/mscc_scratch.toml --only drc,abutment,lvs,pex,lef,original` (a scratch configuration,
not committed: signoff/anysupply.toml's [library] with dfflc_mscc_1 added), 2026-12-19: every item passed.
In the extracted netlist the seven VDDL pMOS have their bodies on VDDL and XPL1, XPL2 and XPO on VDDH;
pex gives 28.05 fF of wiring.

The master's VDDL pMOS and its nMOS lie in separate regions, so that no nMOS source strap crosses a pMOS
and no pMOS stub crosses an nMOS; every master net then runs about 9 um on Metal2 from one region to the
other. That wiring is what doubles D to MB2 from the schematic to the extracted netlist (run 6), and the
layout is 38 sites wide; sg13g2_dfrbp_1 is 29 sites (13.92 um) on the kit's 3.78 um rows. A master with its pMOS over its nMOS is the
next step in area and setup time.

## Not run

Hold time, setup and hold by bisection (the characteriser's job), mismatch, the ff corner, loads other than
17 fF, input slews of D other than 60 ps, energy, the static VDDH current (the bench static_dfflc_mscc_1).

## Both output edges fast (issue 11, item 2: the circuit study)

A study on schematics; the cell's schematic and layout are not changed here. The redraw takes the chosen
circuit into the cell. `studies/mscc/fastedge.py` holds the candidates, their searches and their figures; the
chosen circuit is the study deck `studies/mscc/dfflc_mscc_1_cond_top_d.spice` (its first lines say what it is).
The benches are shared with the cclc_1 study (`studies/converter_benches.py`).

### The problem

Q falls when SB rises, and SB rises through XPL1, narrow and long so that the VDDL-gated write stacks overcome
it at the cross corner. On the bench below the committed schematic gives clock-to-Q 206 ps rising and 543 ps
falling, setup 443 / 463 ps, and CLK 9.74 fF: the clock inverter, two clocked master devices and four write
feet of 1.18 um. The extracted cell adds 5.5 fF of wiring on CLK (15.3 fF in the tt Liberty).

### The remedy: conditional discharge

The chosen slave has no converter latch and no pMOS that a VDDL-gated nMOS must overcome but weak keepers.
Two VDDH nodes, U1 and U0, stand high between edges:
- For a 1, XNT1 (CLK), XNU1 (QB) and XNW1 (M) discharge U1; U1 drives Q's pMOS XPQ. Q rises one discharge
  after CLK.
- For a 0, XNT0 (CLK), XNU0 (Q) and XNW0 (MB) discharge U0; Z = !U0 drives Q's nMOS XNQ. Q falls one
  discharge and one VDDH inverter after CLK.
- The middle nMOS (QB, Q) stop a discharge once Q has moved, and XPR1 (gate QB) or XPR0 (gate Q) raises the
  node again, so that at the next edge the other driver of Q meets no fight. With D = Q at an edge the data
  nMOS (XNW1, XNW0) or the stop nMOS keeps each path open, and no node switches.
- Q is kept between edges by a pMOS chain (XPK, XPK2: gates QB, Z) and an nMOS chain (XNK, XNK2: gates QB,
  U1); each chain is cut by the gate of the driver that it would fight.
- The clocked nMOS sit at the top of each path, next to U1 and U0, and the data nMOS at the bottom, so that
  the nodes under XNT1 and XNT0 are already discharged when CLK rises.
- CLK drives the clock inverter (0.30 / 0.30 um) and the two clocked nMOS (0.60 um each) only; the master's
  clocked devices are on CKB = !CLK and CKI = !CKB. MB itself drives XNW0 (no MB2).

Each output edge follows a falling VDDH node (U1, U0). The VDDL-gated nMOS fight the weak XPK1 (0.30/1.01,
gate Q) or XPK0 (0.30/1.80, gate QB) only, and only until Q moves. Where a transient starts from an operating
point with Q mid-rail, XNU1 and XNU0 are both partly on, so that the first edge's discharge is not blocked
(the NOR stop of cond_nor blocks it: below).

### Bench (`--table`, `--search`, `--margin`, `--sweep`, `--kit`)

All on schematics, ngspice with the kit's PSP models, one ngspice thread a run (anysupply.spice), no random
draw, counts bounded (a search is at most 2 x 6 batches, a setup or hold search at most 8 transients).
- Clock-to-Q, CLK and D: the characteriser's own table deck (anysupply/flipflop.py, `TableRow`, `table_deck`,
  `read_table_row`) at tt (and ss), CLK slew 50 ps, D slew 50 ps, 17 fF on Q. CLK and D: the charge over swing
  of each edge with Q steady, the greatest. D also from benches/cin_dfflc_mscc_1.sp (the locked row
  cin_dfflc_mscc_1) with benches/cin_charge.py.
- Setup and hold: the characteriser's own searches (`Runner.reference`, `Runner.search`, `bracket_of`) at tt,
  D and CLK slews 10 ps, 17 fF: the least offset at which Q captures with clock-to-Q at most 10% over the
  reference. The bisection ends within about 8 ps.
- Capture at the cross corner: benches/convert_lcff.py, run as its tests run it (SIGNOFF_DIR, SIGNOFF_HEADER
  with a header in signoff's form, SIGNOFF_NETLIST the schematic): process sf, VDDH 1.32 V, VDDL 0.742 V,
  -40 C and 125 C, CLK slews 100 ps and 1.5 ns.
- Static rows: benches/static_dfflc_mscc_1.sp at tt and ss with benches/static_ratio.py: ivddh_ratio (the
  locked row, at most 10) and ivddh_max_na (leak_dfflc_mscc_1, at most 10 nA). R3 read from the schematic by
  tests/schematic_tools.py.
- Area: `studies/site_estimate.py` (cells/cclc_1/sizing.md gives the method): the longest band's Activ, in
  sites, with diffusion shared between neighbours. The committed schematic estimates at 25 sites so; it is
  drawn on 38.
- Searches: a coordinate search (steps 25% and 10%) on the slower edge at tt, with CLK under 2.6 fF and D under
  2.5 fF on the schematic (the lock is 3 fF on the drawn cell; the cells drawn with short pins gained under
  0.02 fF of wiring on an input, the committed MSCC's CLK, drawn across 14.8 um, 5.5 fF) and capture at the
  cross corner, -40 C, CLK slew 100 ps. The searches for cond_nor_a, cond_mb_a and cond_top_a ask capture with
  nominal widths; the one for cond_top_c asks it with the discharge nMOS (clocked, data and stop) at 75% of
  their width (`MARGIN`).
- `--sweep NAME`: the master's widths (and XNW1's) against setup, each variant with the setup and hold searches.
- `--kit`: the same tt row on the kit's sg13g2_dfrbp_1 schematic at VDDH: 233.4 ps rising, 209.4 ps falling
  (the brief gives 221 / 213 ps for its bench); CLK 3.75 fF over a 1.2 V swing.

### Candidates (2026-12-20)

`python studies/mscc/fastedge.py --table mscc pullup_start cond_start cond_ckb_start cond_cki_start
cond_buf_start cond_nor_start cond_nor_a cond_mb_a cond_top_start cond_top_a cond_top_b cond_top_k cond_top_c
cond_top_d` made every figure of this table (a run a few candidates at a time); `--margin NAME` the 75% column.
Times in ps at tt, D rising / falling for setup and hold; capacitances in fF; each candidate's sizes are in
`CANDIDATES` in the script.

| candidate | circuit | clock-to-Q rise / fall | setup | hold | CLK | D (row / cin bench) | cross corner captures (worst) | at 75% | static ratio tt / ss | leak ss (nA) | R3 | sites (est.) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| mscc | committed | 206 / 543 | 443 / 463 | -207 / -126 | 9.74 | 1.85 / 1.87 | yes (1561) | yes (run 4 above) | 1.00 / 1.00 | 0.98 | clean | 25 (38 as drawn) |
| pullup_start | committed slave written from one side, SB raised by a pMOS on a discharged node U | 279 / 362 | 312 / 404 | -160 / -42 | 2.72 | 1.86 / 1.87 | no | not run | 1.00 / 1.00 | 1.55 | clean | 23 |
| cond_start | two discharged nodes, stop nMOS at the top, one shared foot on CLK (1.20), MB2 | 263 / 243 | 310 / 430 | -158 / -66 | 2.75 | 1.86 / 1.87 | yes (1665) | no | 1.03 / 1.00 | 1.39 | clean | 29 |
| cond_ckb_start | cond, the paths ending on CKB (XNC1 1.20 the foot) | 303 / 285 | 293 / 380 | -166 / -46 | 2.73 | 1.86 / 1.87 | yes (1737) | not run | 1.00 / 1.01 | 1.39 | clean | 28 |
| cond_cki_start | cond, the foot (2.00) on CKI | 460 / 444 | 200 / 216 | -122 / 14 | 1.43 | 1.85 / 1.87 | yes (1849) | not run | 1.05 / 1.00 | 1.40 | clean | 29 |
| cond_buf_start | cond, MB, U1 into XPQ through two VDDH inverters | 287 / 267 | 344 / 374 | -2 / -104 | 2.58 | 1.85 / 1.87 | yes (1881) | not run | 1.02 / 1.00 | 1.58 | clean | 30 |
| cond_nor_start | cond, the stop in the data: M1 = NOR(MB, Q), M0 = NOR(M, QB) | 259 / 239 | 377 / 494 | -182 / -56 | 2.63 | 1.85 / 1.87 | yes (1517) | not run | 1.00 / 1.00 | 1.41 | clean | 30 |
| cond_nor_a | the same, `--search cond_nor` (11 batches) | 232 / 233 | 338 / 467 | -204 / -99 | 2.61 | 1.86 / 1.87 | yes (1553) | yes | 1.00 / 1.00 | 1.39 | clean | 29 |
| cond_mb_a | cond, MB, `--search cond_mb` (7 batches) | 267 / 267 | 345 / 354 | -2 / -86 | 2.58 | 1.85 / 1.87 | yes (1807) | no | 1.02 / 1.01 | 1.39 | clean | 27 |
| cond_top_start | clocked nMOS at the top of each path (0.60 each), data at the bottom, MB | 261 / 233 | 394 / 422 | -40 / -153 | 2.54 | 1.85 / 1.87 | yes (1696) | not run | 1.00 / 1.00 | 1.30 | clean | 27 |
| cond_top_a | the same, `--search cond_top` (7 batches) | 229 / 229 | 408 / 425 | -34 / -166 | 2.54 | 1.86 / 1.87 | yes (2029) | no | 1.00 / 1.00 | 1.42 | clean | 27 |
| cond_top_b | cond_top_a, master from `--sweep cond_top_a` (variant V) | 229 / 229 | 335 / 343 | -34 / -125 | 2.54 | 2.48 / 2.49 | yes (2029) | no | 1.00 / 1.00 | 1.42 | clean | 27 |
| cond_top_k | cond_top_b, XPK1 0.30/1.50, XPK0 0.30/2.00 | 236 / 236 | 336 / 344 | -35 / -128 | 2.54 | 2.48 / 2.49 | yes (1564) | yes | 1.00 / 1.00 | 1.42 | clean | 27 |
| cond_top_c | `--search cond_top --start cond_top_k` (9 batches, capture asked at 75%) | 217 / 217 | 353 / 345 | -40 / -133 | 2.54 | 2.48 / 2.49 | yes (1707) | yes | 1.00 / 1.00 | 1.42 | clean | 28 |
| **cond_top_d** | cond_top_c, master and XNW1 from `--sweep cond_top_c` (variant f4) | **222 / 217** | **337 / 337** | **-41 / -128** | **2.55** | **2.54 / 2.57** | **yes (1767)** | **yes (5594); no at 60%** | **1.00 / 1.00** | **1.36** | **clean** | **28** |

What the table shows:
- The committed slave written from one side with a pulled-up SB (pullup) keeps the slow node: SB carries Q's
  inverter, the latch and the pull-up's drain, and the pull-up's own node U stalls at 1.02 V against XPUK at the
  cross corner, -40 C (a transient of pullup_start written apart; not committed); no point of `--search pullup`
  captured there in the 4 batches run before it was stopped.
- CLK's bound sets the clocked nMOS's width. Buffering CLK (cond_cki) frees the width but adds two VDDL
  inverters: 100 to 120 ps each at these sizes (CKB fell from 0.83 to 0.10 V in 120 ps, CKI rose in
  100 ps, in a transient of cond_cki_start written apart; not committed). Ending the paths on CKB (cond_ckb) gains nothing over a foot
  of its own.
- The NOR stop (cond_nor) is fast, but a stored state that starts mid-rail blocks both NOR gates: with
  XNA and XPA at 0.45 / 1.50 um the characteriser's reference transient started from Q at 0.58 V, the first edge
  did not write, and Q settled high 2 ns later, after CLK had fallen (a sweep variant of cond_nor_a, not kept).
  The chosen circuit keeps the stop nMOS in the path, which a mid-rail Q leaves partly on.
- The clocked nMOS at the top of each path, a device of its own, against one shared foot at the bottom, both
  searched: 229 / 229 ps at CLK 2.54 fF (cond_top_a) against 267 / 267 ps at 2.58 fF (cond_mb_a).
- Setup is set by the master: D to MB (the clocked inverter) and MB to M, which drives XNW1. The sweeps
  trade XND/XPD (D's capacitance), XPM and XNW1; variant f4 of `--sweep cond_top_c` gives 337 ps for both edges.

### The chosen circuit: cond_top_d

| device | role | W | L |
|---|---|---|---|
| XNC1, XPC1 | CKB = !CLK, on VDDL | 0.30, 0.30 | 0.13 |
| XNC2, XPC2 | CKI = !CKB, on VDDL | 0.30, 0.45 | 0.13 |
| XND1, XND2 | master input, nMOS (gates D, CKB) | 0.60 | 0.13 |
| XPD1, XPD2 | master input, VDDL pMOS (gates D, CKI) | 0.84 | 0.13 |
| XNM, XPM | M = !MB | 0.45, 1.40 (two fingers) | 0.13 |
| XNF1, XNF2, XPF1, XPF2 | master feedback (gates M, CKI; M, CKB) | 0.30 | 0.13 |
| XNT1, XNU1, XNW1 | U1's path: CLK (top), QB, M (bottom) | 0.60, 1.50, 2.00 | 0.13 |
| XNT0, XNU0, XNW0 | U0's path: CLK (top), Q, MB (bottom) | 0.60, 1.20, 1.50 | 0.13 |
| XPK1, XPR1 | keep U1 high (gate Q), raise U1 (gate QB) | 0.30, 0.30 | 1.01, 0.13 |
| XPK0, XPR0 | keep U0 high (gate QB), raise U0 (gate Q) | 0.30, 0.30 | 1.80, 0.13 |
| XNZ, XPZ | Z = !U0, on VDDH | 0.30, 0.60 | 0.13 |
| XPQ, XNQ | Q's drivers (gates U1, Z) | 1.50, 1.25 | 0.13 |
| XNQB, XPQB | QB = !Q, on VDDH | 0.30 | 0.13 |
| XPK, XPK2 | Q's keeper, pMOS chain (gates QB, Z) | 0.38 | 0.13 |
| XNK, XNK2 | Q's keeper, nMOS chain (gates QB, U1) | 0.30 | 0.13 |

34 devices (the committed cell: 28). XNU0 at 1.20 um is 0.02 um over one finger of the nMOS band: 1.18 um
draws it on one.

Figures (schematic), 2026-12-20:
- tt, 17 fF, CLK slew 50 ps: 222.2 ps rising, 217.1 ps falling (aim 250 ps: met). ss: 372.7 / 359.4 ps.
- setup 337 ps for both D edges (aim 350 ps: met on the schematic), hold -41 / -128 ps (tt, 10 ps slews).
- CLK 2.55 fF, D 2.54 fF (row) and 2.57 fF (cin bench) on the schematic; the lock is 3 fF on the drawn cell.
- Cross corner: captures at -40 C and 125 C with both CLK slews; clock-to-Q 790 / 533 ps (-40 C, 100 ps),
  1767 / 1450 ps (-40 C, 1.5 ns), 340 / 315 ps and 1155 / 1033 ps at 125 C. With the discharge nMOS at 75% of
  their width it still captures (the slowest 5594 ps); at 60% it misses.
- Static rows: ivddh_ratio 1.00 at tt and ss; worst VDDH current 0.22 nA at tt, 1.36 nA at ss. R3: no VDDH
  pMOS gate on a VDDL-swing net.
- The committed sizing bench (`python studies/mscc/sizing.py --check --netlist
  studies/mscc/dfflc_mscc_1_cond_top_d.spice`): captures at tt, ss and the cross corner with both CLK slews;
  clock-to-Q (rise / fall) tt 222.1 / 216.6 ps, tt with the 1.5 ns CLK 1008.5 / 903.6 ps, ss 391.2 / 376.1 ps,
  ss with 1.5 ns 1228.5 / 1134.9 ps. Its D-to-MB2 figure does not apply (no MB2).
- Area: 28 sites estimated (the committed schematic: 25 on the same estimate, 38 as drawn; the redraw's aim is
  28).

### Not met, not run, weaknesses

- Every aim of this part is met on the schematic, with little room: clock-to-Q 28 ps under 250, setup 13 ps
  under 350, CLK 0.45 fF and D 0.43 fF under 3 fF for the drawn cell's wiring. The drawn cell is not run: there
  is no layout of the circuit yet, and the committed cell's setup doubled from its schematic to its extracted
  netlist (its master's long Metal2). D (2.54 fF on the table row) is over the search's own bound on the
  schematic, D_SEARCH_FF = 2.5 fF, which keeps 0.5 fF of the 3 fF for wiring: cond_top_d came from the master's
  sweep (`--sweep cond_top_c`), which does not apply that bound; the search's objective would carry 40 ps of
  penalty for it. The drawn cell's D is 2.89 fF (section Round 2).
- Capture at the cross corner keeps 25% of the discharge nMOS's width (the committed cell: between 25% and
  38%); at 75% the capture at -40 C takes 5.6 ns.
- Q is held between edges by the keeper chains (0.38 and 0.30 um, two in series), not by an inverter.
- With the 1.5 ns CLK slew, clock-to-Q rising at tt is 1008 ps (the committed cell: 834 ps): the clocked nMOS
  are on CLK itself, 0.60 um, and conduct only as CLK ramps.
- Sharing: at a capturing edge the other path's node shares charge with the nodes under its clocked nMOS
  (U0 dipped to 0.79 V, Z stayed under 0.02 V, in a transient written apart at tt; not committed).
- Not run: the ff corner, mismatch, energy, setup and hold at slews other than 10 ps, loads other than 17 fF,
  the characterisation and the Liberty.

## The drawn cell (issue 11, item 1)

The schematic `dfflc_mscc_1.spice` is the study's deck cond_top_d with XNU1 and XNW1 (and XNU0, XNW0) written
as the two chains that the layout draws: XNU1A over XNW1A and XNU1B over XNW1B, A1 shared and B1A, B1B apart
(38 devices). The layout `dfflc_mscc_1.py` (its docstring gives the floorplan and the wiring) draws the master
and both clock inverters with each VDDL gate's pMOS under its nMOS, and the slave's nMOS with the VDDH keepers
on the GatPoly lines of the XNU gates of their own nets; the rows are drawn by `anysupply/rows.py`, which lets
neighbouring gates differ in width (the Activ steps Act.c from the wider gate).

### Area and the drawn checks

32 sites, 15.36 x 5.46 um, 83.87 um2 (the cell before: 38 sites, 99.59 um2; sg13g2_dfrbp_1: 29 sites of
3.78 um, 52.62 um2). `signoff run signoff/anysupply.toml --only drc,lvs,pex,lef,abutment,original`,
2026-12-20 08:42 UTC: every item of the six checks passed; pex gives 23.9 fF of wiring (the cell before:
28.05 fF). `make lef CELL=dfflc_mscc_1` (pin-access): CLK 2 points, D 2, Q 3.

The aim of at most 28 sites is not met. The nMOS band sets the width: 24 gates, Act.c steps where series
gates differ in width (XNU0 0.60 over XNW0 0.75, XNU1 0.75 over XNW1 1.00: 0.30 um of diffusion in place of
0.18, four times), the master's two wide supply diffusions that carry a VSS strap beside the VDDL pMOS's Cont
(0.34 um each), and one gate cut between the bands in the output (XNQ's second finger under XPQ's second).
The site estimate (28) counted Activ only.

### Figures, schematic beside extracted

`python studies/mscc/fastedge.py --drawn NETLIST` (2026-12-20, 08:40 and 08:41 UTC): the characteriser's table
row (17 fF, CLK slew 50 ps, D slew 50 ps) at tt and ss, its setup and hold searches at tt (10 ps slews, steps
of about 8 ps), the cross-corner bench benches/convert_lcff.py, the static bench at tt and ss, and the cin
bench (benches/cin_dfflc_mscc_1.sp with benches/cin_charge.py --pins d,clk) at tt. The extracted netlist is
`signoff extract signoff/anysupply.toml dfflc_mscc_1` of the committed layout.

| figure | schematic | extracted | aim or bound |
|---|---|---|---|
| clock-to-Q, Q rising / falling, tt | 222.5 / 217.1 ps | 281.2 / 277.2 ps | 250 ps (aim) |
| the same at ss | 373.3 / 359.2 ps | 487.9 / 472.4 ps | - |
| setup, D rising / falling, tt | 361.4 / 353.5 ps | 394.6 / 343.8 ps | 350 ps (aim) |
| hold, D rising / falling, tt | -41.0 / -135.7 ps | -22.4 / -52.9 ps | - |
| CLK, the cin bench's greatest edge, tt | 2.56 fF | 3.86 fF | 3 fF (locked row cin_clk_dfflc_mscc_1) |
| D, the same | 2.57 fF | 3.28 fF | 3 fF (locked row cin_dfflc_mscc_1) |
| cross corner (sf, -40 C and 125 C, CLK 100 ps and 1.5 ns) | captures, slowest 1768 ps | captures, slowest 1956 ps | captures |
| static VDDH current ratio, tt / ss | 1.00 / 1.00 | 1.00 / 1.00 | 10 (locked) |
| worst static VDDH current, tt / ss | 0.22 / 1.36 nA | 0.22 / 1.36 nA | 10 nA |

The study's deck itself gives setup 337 / 337 ps on the same search; the cell's schematic, with its chains
split, 361 / 354 ps; the split deck merged again into two-finger devices, 345 / 337 ps (a run written apart,
not committed). Two single-finger devices take larger default junctions than one two-finger device, and the
search moves in steps of about 8 ps.

The extracted netlist with its wiring capacitors removed (a run written apart, not committed) gives 193.0 /
185.3 ps, CLK 1.95 fF and D 1.83 fF: the difference from the schematic is the wiring. Per net (the extracted
netlist's capacitors, summed): CLK 1.72 fF, of which 0.62 fF to VDDL and 0.57 fF to VSS, most of it the GatPoly
line from g8 under the slave to T0 and T1; D 1.17 fF, of which 0.35 fF to MB, whose swing opposes D's while the
master is transparent, along D's straps over N1 and N2 beside MB's drain; U1 2.46 fF, of which 0.77 fF to Q
(U1's Metal2 over the output) and 0.68 fF to VDDH (U1's Metal2 along the top, 9 um from the keeper XPK1 at
the left of the slave); U0 2.21 fF, of which 1.06 fF to Q (U0's and Q's Metal2 side by side); Z 2.11 fF; M
3.51 fF; MB 2.50 fF.

Three changes of the layout were measured on the way (the quick rows of `fastedge.py`'s table row and cin
bench, 2026-12-20): D's pads moved up beside the nMOS and MB's nMOS drain put on Metal2, off D's straps, and
the CKI and CKB bars raised away from D's bar: D 3.83 to 3.28 fF; Z's lower Metal2 lifted off the VDDL rail
and QB taken off the Metal2 beside U1's: Q rising 291.5 to 281.2 ps.

### Not met, not run, weaknesses

- Not met on the extracted cell at tt: clock-to-Q 281 / 277 ps (aim 250), setup 395 ps for D rising (aim
  350), CLK 3.86 fF and D 3.28 fF (locked bound 3 fF each). D was 2.13 fF on the cell before: the new circuit's
  D devices are wider (XND1 0.60, XPD1 0.84 against 0.45, 0.60) and D's wiring is 1.2 fF; the locked row
  cin_dfflc_mscc_1 now fails, and is listed in signoff/pending. `signoff run signoff/anysupply.toml --only
  spec,arcs,rebuilt,logic,liberty` (2026-12-20 09:08 UTC) gives D 3.28 fF at tt and 3.18 fF at ss, CLK 3.86 and
  3.80 fF; the static, leak and convert rows pass; arcs, rebuilt, logic and liberty pass. On the extracted
  netlist with the input clocked inverter (XND1, XND2, XPD1, XPD2) at 80% of its width (a run written apart,
  not committed), D is 2.91 fF and setup 446 / 425 ps: the bound can be met at the cost of setup.
- The wiring, not the devices, carries the misses (the run without wiring capacitors above). The long
  runs are U1's Metal2 to the keeper XPK1 at the slave's left end, CLK's GatPoly line under the slave, and M's
  and MB's Metal2 from the master to the data gates; a slave with the clocked nMOS beside the clock inverter
  and the keepers beside their own node would shorten the first two.
- Not run: the ff corner, mismatch, energy, setup and hold at slews other than 10 ps, loads other than 17 fF,
  the capture at the cross corner with the discharge nMOS at 75% of their width on the drawn cell (run on the
  study's schematic only), the block's routing with the redrawn cell.

## Round 2: D and CLK under 3 fF on the drawn cell

The locked rows cin_dfflc_mscc_1 and cin_clk_dfflc_mscc_1 bound D and CLK at 3 fF on the extracted cell; the
redrawn cell had D 3.28 fF and CLK 3.86 fF at tt. This round keeps the 32-site floorplan and changes the wiring
of D and CLK; CLK then needed narrower clocked nMOS, and those longer keepers. Every run below is of 2026-12-20
(UTC), ngspice with the kit's PSP models, one thread a run, two workers a bench.

### Benches

- CLK and D: the bench cin_dfflc_mscc_1 (benches/cin_dfflc_mscc_1.sp with benches/cin_charge.py --pins d,clk),
  run by `converter_benches.deck_bench` at tt and ss, the greatest edge of each pin, as `fastedge.py --drawn`
  runs it at tt. Runs marked "quick" used that call from a script written apart (not committed) on
  `signoff extract signoff/anysupply.toml dfflc_mscc_1` of the layout at that step.
- Wiring: the extracted netlist's capacitors on the net, summed (a script written apart).
- Every other figure: `python studies/mscc/fastedge.py --drawn NETLIST` (section "The drawn cell", Figures).
- The cross corner on the study deck with sizes changed: `converter_benches.convert` (benches/convert_lcff.py,
  process sf, VDDH 1.32 V, VDDL 0.742 V, -40 C and 125 C, CLK slews 100 ps and 1.5 ns) on
  `STUDY.margined(sizes, "cond_top", share)`, the netlists that `fastedge.py --margin` writes, at 100% and 75%
  (a script written apart; `--margin cond_top_e` runs the same with three workers).

### The steps

1. The committed cell, again (09:29, quick): D 3.283 / 3.180 fF, CLK 3.859 / 3.801 fF (tt / ss). Wiring: CLK
   1.738 fF (0.616 to VDDL, 0.566 to VSS, 0.158 to CKB), D 1.170 fF (0.351 to MB). Its CLK capacitors removed
   from the netlist: CLK 1.966 fF at tt.
2. CLK's route. The GatPoly line lifted off the VDDL rail (y 1.24 to 1.37): CLK's wiring 1.692 fF. A Metal2
   track at y 1.30 between the VDDL rail and M's Metal2, in place of the line: 3.555 fF (Metal2 0.21 um from
   the rail and from M along 5 um), not kept. S1 drawn with T1 and U1 at its left end, beside T0 and U0 at
   S0's right end; g8's GatPoly line runs under S0 to T0 only, and a GatPoly link under U0's and U1's
   diffusions joins T0 to T1 (5.3 um of GatPoly from g8 to the gates in place of 8.8 um): CLK's wiring 1.328 fF.
3. D's straps. Straps over XND1's gate and over XNF1's gate (M), 0.44 um from MB's drain at C2, in place of the
   straps over N1 and N2 at 0.25 um: D's wiring 1.087 fF (0.233 to MB); quick, tt / ss: D 3.076 / 2.973 fF,
   CLK 3.449 / 3.392 fF. Then g2's D pad above the nMOS, under the pin bar, in place of its pad and strap
   under the nMOS: D's wiring 0.939 fF (0.172 to MB); D 2.888 fF at tt (quick). Moving g5's pad under M's
   track (y 2.00) raised D's coupling to MB (0.253 fF) and was not kept.
4. CKB's line jogs left above the nMOS (x 4.01), off CLK's pad: CLK to CKB 0.156 to 0.107 fF; CLK's line at
   y 1.52 (in place of 1.30): CLK's wiring 1.260 fF. Quick at tt: CLK 3.332 fF, D 2.888 fF; clock-to-Q 282.4 /
   279.3 ps (the table row at tt, 17 fF).
5. What the wiring leaves. CLK's wiring is now g8's own line between the bands (about 2.9 um of GatPoly), its
   pad and the pin, CKB's coupling and 5.3 um of GatPoly to T0 and T1: with XNT0 and XNT1 at 0.60 um CLK stays
   over 3 fF. XNT0 and XNT1 narrowed in the extracted netlist of step 4 (quick, tt): 0.45 um 3.066 fF, 0.40 um
   2.975 fF (clock-to-Q 366.8 / 336.5 ps), 0.35 um 2.885 fF. Drawn at 0.36 um: CLK 2.905 / 2.853 fF, D 2.888 /
   2.785 fF (quick, tt / ss), clock-to-Q 390.6 / 350.7 ps; but the cross-corner bench (`--drawn`) captured at
   125 C only: at -40 C Q stayed low for D = 1. The study deck with wf = 0.36 and cond_top_d's keepers misses
   at -40 C with the full widths too: Q stays at 0 V for D = 1 at both slews (U1 was not probed; XPK1, gate
   Q, is the device that U1's discharge fights).
6. The keepers. On the study deck with wf = 0.36: XPK1 2.0 um and XPK0 2.5 um long capture at every setting at
   100%; at 75% they capture at -40 C (1469 / 1063 ps at 100 ps) but miss at 125 C: with D = 1 Q crosses half
   VDDH 605 ps after CLK (100 ps slew) and ends the run at 0 V, at both slews; not kept. XPK1 1.6 um and
   XPK0 2.2 um capture at every setting at 100% (slowest 2137 ps) and at 75% (slowest 3070 ps): the sizes
   cond_top_e (`CANDIDATES` in fastedge.py; study deck
   studies/mscc/dfflc_mscc_1_cond_top_e.spice). The keepers are drawn longer over S0 and S1 (XPK1 4.78 to
   6.38 um, XPK0 7.27 to 9.47 um); the row's VDDH Cont and XPK1's drain move to stay Cnt.f from them.

### Sizes changed (W/L in um)

| device | cond_top_d (the redrawn cell) | round 2 (cond_top_e) |
|---|---|---|
| XNT1, XNT0 (CLK) | 0.60 / 0.13 | 0.36 / 0.13 |
| XPK1 (keeps U1 high, gate Q) | 0.30 / 1.01 | 0.30 / 1.60 |
| XPK0 (keeps U0 high, gate QB) | 0.30 / 1.80 | 0.30 / 2.20 |

### Figures before and after

`python studies/mscc/fastedge.py --drawn cells/dfflc_mscc_1/dfflc_mscc_1.spice build/extracted/dfflc_mscc_1.spice`
(09:54 to 09:57 UTC), the same benches as section "The drawn cell"; "before" is that section's extracted column.

| figure | schematic | extracted | before (extracted) | aim or bound |
|---|---|---|---|---|
| clock-to-Q, Q rising / falling, tt | 304.3 / 270.8 ps | 387.9 / 355.0 ps | 281.2 / 277.2 ps | 250 ps (aim) |
| the same at ss | 536.2 / 467.2 ps | 705.8 / 632.6 ps | 487.9 / 472.4 ps | - |
| setup, D rising / falling, tt | 340.5 / 340.5 ps | 369.2 / 311.9 ps | 394.6 / 343.8 ps | 350 ps (aim) |
| hold, D rising / falling, tt | -46.4 / -145.9 ps | -17.2 / -45.8 ps | -22.4 / -52.9 ps | - |
| CLK, the cin bench, tt | 2.03 fF | 2.90 fF | 3.86 fF | 3 fF (locked) |
| D, the cin bench, tt | 2.57 fF | 2.89 fF | 3.28 fF | 3 fF (locked) |
| cross corner (sf, -40 C and 125 C, CLK 100 ps and 1.5 ns) | captures, slowest 2138 ps | captures, slowest 2424 ps | captures, slowest 1956 ps | captures |
| static VDDH current ratio, tt / ss | 1.00 / 1.00 | 1.00 / 1.00 | 1.00 / 1.00 | 10 (locked) |
| worst static VDDH current, tt / ss | 0.23 / 1.36 nA | 0.23 / 1.36 nA | 0.22 / 1.36 nA | 10 nA |
| wiring on CLK / D (capacitors summed) | - | 1.255 / 0.939 fF | 1.738 / 1.170 fF | - |

The setup search takes the least offset at which clock-to-Q stays within 10% of the netlist's own reference; a
slower reference widens that window, so part of setup's fall comes from the slower clock-to-Q. Area: 32 sites,
15.36 x 5.46 um, 83.87 um2, as before.

### Not met, not run, weaknesses

- CLK meets its bound only through narrower clocked nMOS: clock-to-Q at tt rose from 281 / 277 ps to 388 /
  355 ps (aim 250 ps), at ss from 488 / 472 to 706 / 633 ps. The wiring alone took CLK from 3.86 to 3.33 fF.
- The keepers are weaker: the cross corner keeps its 75% margin at 3070 ps (was 5594 ps on cond_top_d's
  study deck), and a step further (XPK1 2.0 um, XPK0 2.5 um) misses at 125 C with the discharge nMOS at 75%
  (Q rises, then ends at 0 V).
  The charge-sharing dip of U1 and U0 at a clock edge that does not change Q was not measured with the weaker
  keepers; mismatch and the ff corner were not run.
- Margins on the locks: `signoff run signoff/anysupply.toml --only spec,arcs,rebuilt,logic,liberty` (10:20
  UTC, after `make publish` of the views characterised at 09:57 UTC) passes cin_dfflc_mscc_1 with D 2.888 fF at
  tt and 2.785 fF at ss, and cin_clk_dfflc_mscc_1 with CLK 2.895 fF at tt and 2.845 fF at ss: 0.10 fF under the
  bound at tt. The static, leak and convert rows pass (worst VDDH current 1.36 nA at ss); arcs, rebuilt, logic
  and liberty pass. The tt Liberty gives CLK 2.89 fF and D 2.85 fF, clock-to-Q 362.6 / 340.8 ps at 8 fF
  (cells/dfflc_mscc_1/datasheet.md).
- Not met: 32 sites (aim 28), clock-to-Q (aim 250 ps), setup for a rising D (369 ps, aim 350 ps).
- A floorplan with the clocked nMOS beside the clock inverter would take most of the 5.3 um of CLK's GatPoly and
  let XNT0 and XNT1 widen again; it needs CLK's pin and CKB's return to the master on other tracks (the other
  round's re-plan for 28 sites).

### A second floorplan, tried at the same time and not kept

A re-plan of the slave for 28 sites was drawn in parallel with round 2, from the cell of section "The drawn
cell": the clocked nMOS split into one of 0.30 um a chain beside its own U contact, each chain's stop and data
nMOS of one width (U1's 0.86 um, U0's 0.75 um), each keeper's drain on its own node's column, QB's inverter on
the slave's last VSS contact; the master and the clock inverters as drawn. It passed drc, lvs, pex, lef,
abutment and original (`signoff run signoff/anysupply.toml --only drc,lvs,pex,lef,abutment,original`,
2026-12-20 10:33 UTC) on 29 sites (76.00 um2). On its extracted netlist (`python studies/mscc/fastedge.py
--drawn`, 2026-12-20, tt, 17 fF): clock-to-Q 286 / 253 ps, setup 412 / 371 ps, CLK 4.25 fF, D 3.28 fF, captures
at the cross corner (slowest 2119 ps). Both locked input rows fail on it, so it was not kept; its layout is not
in the repository. Its first 28-site drawing failed pSD.c at both cell sides (a pMOS keeps 0.18 um of pSD from a
neighbouring tap, which has no pSD band). Where the width goes in both drawings: the master's two wide supply
diffusions that carry its VSS straps (0.68 um), the Act.c steps between series gates of unequal width, and the
pSD margin at the sides. A master with D on one GatPoly line through both bands and its VSS straps over
uncontacted series nodes was planned in that round but not drawn: its pads for the two cut clock columns found
no place that kept Cnt.e, Gat.b and M1.b at once. That master is what the 28-site aim, the setup aim and more
room on D need.

## Round 3: capture at the ss crossing

At process ss, -40 C, VDDH 1.32 V and VDDL 0.742 V (the template's corner ss_cross) the VDDL-gated clocked nMOS
have the least overdrive, and the keepers' gates see the full VDDH until Q moves. The bench convert_ss_dfflc_mscc_1
(benches/convert_ss_lcff.py) asks both captures there within the stated CLK high time (6 ns), at 17 fF and 150 fF,
with nominal devices and over 30 of the kit's mismatch samples. Round 3 narrows the keepers and moves clocked
width from U0's side to U1's, whose keeper is gated by the heavily loaded Q. The attempts and the runs that chose
these sizes are in "Second review of the plan", section "Later finding: dfflc_mscc_1 stops registering at the ss
crossing".

### Sizes changed (W/L in um)

| device | round 2 (cond_top_e) | round 3 |
|---|---|---|
| XNT1 (CLK, U1's path) | 0.36 / 0.13 | 0.42 / 0.13 |
| XNT0 (CLK, U0's path) | 0.36 / 0.13 | 0.30 / 0.13 |
| XPK1 (keeps U1 high, gate Q) | 0.30 / 1.60 | 0.15 / 1.60 |
| XPK0 (keeps U0 high, gate QB) | 0.30 / 2.20 | 0.15 / 2.46 |

The keepers' Activ flares to 0.30 um at their Cont (anysupply/rows.py); XPK0 takes the length that the keeper row
leaves between U0's column and V2's. The cell stays at 32 sites, 83.87 um2; its pins keep their access points (D 3,
CLK 2, Q 3). `signoff run signoff/anysupply.toml --only drc,lvs,pex,lef,abutment,original`, 2026-12-20: every item
passed.

### Figures

`python studies/mscc/fastedge.py --drawn cells/dfflc_mscc_1/dfflc_mscc_1.spice build/extracted/dfflc_mscc_1.spice`
(2026-12-20, 16:00 UTC) for the first six rows, as in section "Round 2"; the ss crossing from `signoff sim
signoff/anysupply.toml convert_ss_dfflc_mscc_1` (2026-12-20) on the extracted netlist. "Round 2" is that section's
extracted column.

| figure | schematic | extracted | round 2 (extracted) | aim or bound |
|---|---|---|---|---|
| clock-to-Q, Q rising / falling, tt, 17 fF, CLK 50 ps | 225.1 / 238.5 ps | 298.1 / 328.6 ps | 387.9 / 355.0 ps | 250 ps (aim) |
| the same at ss | 376.1 / 405.9 ps | 517.8 / 581.2 ps | 705.8 / 632.6 ps | - |
| setup, D rising / falling, tt, 10 ps slews | 363.1 / 329.1 ps | 380.1 / 320.3 ps | 369.2 / 311.9 ps | 350 ps (aim) |
| hold, D rising / falling, tt | -52.6 / -137.4 ps | -26.3 / -38.2 ps | -17.2 / -45.8 ps | - |
| CLK / D, the cin bench's greatest edge, tt | 2.03 / 2.57 fF | 2.898 / 2.888 fF | 2.895 / 2.888 fF | 3 fF (locked) |
| cross corner (sf, -40 C and 125 C, CLK 100 ps and 1.5 ns) | captures, slowest 1478 ps | captures, slowest 1675 ps | captures, slowest 2424 ps | captures |
| ss crossing, nominal devices (17 and 150 fF, CLK 100 ps and 1.5 ns, CLK high 6 ns) | - | captures, slowest 2416 ps | misses at 150 fF | captures |
| the same, 30 mismatch samples | - | all capture, slowest 3281 ps | 25 of 30 miss | every sample captures |
| static VDDH current ratio, tt / ss; worst static VDDH current, ss | 1.00 / 1.00; 1.35 nA | 1.00 / 1.00; 1.35 nA | 1.00 / 1.00; 1.36 nA | 10; 10 nA |

The weaker keepers no longer slow every edge: clock-to-Q at tt falls by 90 ps rising and 26 ps falling. The
setup of a rising D rises by 11 ps: the search judges against the faster reference clock-to-Q (10% of a smaller
figure). The tt Liberty gives 251.7 / 301.5 ps at 1 fF and 274.5 / 314.3 ps at 8 fF (the datasheet).

### Not met, not run, weaknesses

- Not met, as before: 32 sites (aim 28), clock-to-Q (298 / 329 ps, aim 250 ps) and setup for a rising D (380 ps,
  aim 350 ps); their rows in `signoff/pending` carry these figures.
- CLK has 0.10 fF of room under its locked bound (2.898 fF at tt).
- The keepers restore U1 and U0 more slowly after charge sharing; the check of that (a transient written apart)
  is in the review section named above. Not run: the ff corner beyond that check, energy, setup and hold at the
  ss crossing, mismatch at tt and ss.
