# dfflc_mscc_1: how the first sizes were chosen

These are first sizes: capture at every corner with margin, then the least clock-to-Q at tt. Minimum-EDP
sizing comes later (the energy-delay sweep, Library design, section 12, use case 2).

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
