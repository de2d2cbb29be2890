# cclc_1: how the sizes were chosen

The cell now has the circuit direct_b (section "Both output edges fast") at the sizes direct_c (section "X's rise at
heavy loads"), but XND and XPUK, which section "The ss crossing", the last, sets; its figures replace the earlier
sections' for the cell. The sections before it record the first circuit, the cross-coupled converter, and each round.

Circuit: "Level conversion for dual-supply systems", Section III, Fig. 1(a). A cross-coupled
sg13_lv_pmos pair on VDDH (XP1, XP2), sg13_lv_nmos pull-downs driven by A (XN1) and by the cell's own
VDDL inverter (XNI, XPI; AB = !A), and a VDDH output inverter (XNO, XPO) from XB to X.

## Sizes (one finger each, um)

| device | role | W | L |
|---|---|---|---|
| XPI | input inverter, pMOS on VDDL | 0.30 | 0.13 |
| XNI | input inverter, nMOS | 0.30 | 0.13 |
| XN1 | pulls XB low, gate A | 0.70 | 0.13 |
| XN2 | pulls XT low, gate AB | 1.16 | 0.13 |
| XP1 | pulls XB up, gate XT | 0.30 | 0.50 |
| XP2 | pulls XT up, gate XB | 0.30 | 0.26 |
| XNO | output inverter, nMOS | 0.62 | 0.13 |
| XPO | output inverter, pMOS on VDDH | 0.75 | 0.13 |

Every width fits the template's bands in one finger (nMOS 1.18, VDDL pMOS 1.12, VDDH pMOS 1.17).
0.30 um is the least width: the project's mos_stack puts a Cont in the Activ (Cnt.a 0.16 with Cnt.c
0.07 each side) and draws no dog-bone.

## Bench

`studies/cclc/sizing.py`, on schematics, ngspice with the kit's PSP models, one thread a run.
A is driven by inv_2's schematic from a 60 ps ramp on VDDL; a 0 V source between inv_2 and A carries A's
current. X drives 17 fF to VSS. A rises at 1 ns and falls at 6 ns.
- Delay: A at VDDL/2 to X at VDDH/2; the figure is the mean of the rising and the falling edge.
- A's capacitance: the charge into A over each edge (0.9 to 3 ns, 5.9 to 8 ns) over VDDL; the larger of the two.
- Converts: X within 10% of each VDDH rail 4.9 ns after each edge of A.
- Corners: tt (VDDH 1.20 V, VDDL 0.825 V, 25 C), ss (1.08 V, 0.742 V, 125 C), cross (process sf,
  1.32 V, 0.742 V, at -40 C and 125 C), from `anysupply.template.corners()`.

## Runs

1. The coordinate search (`python studies/cclc/sizing.py`): widths and the pair's lengths, steps of
   25%, 10% and 4%, a candidate infeasible when it fails to convert at any corner or when A's
   capacitance reaches 2.9 fF (0.1 fF kept for the layout's wiring on A). 11 batches of 16 to 18
   candidates at four corners each. It ended at 356.1 ps (rise 202.3, fall 509.9), A 2.899 fF, with
   XN1 0.70, XN2 1.20, XP1 0.33/0.45, XPI 0.34. In an earlier trial with the same pair (XP1 0.33/0.45,
   XP2 0.30/0.26), XPI 0.30 and XN2 1.16, XN1 0.68 failed to convert at cross -40 C and XN1 0.70 converted:
   the search's point has under 3% of width margin on XN1 there.
2. The margin run (`--margin`): the committed sizes, then each VDDL-driven pull-down made narrower.

   | XN1 | XN2 | delay (ps) | A (fF) | cross -40 C |
   |---|---|---|---|---|
   | 0.70 | 1.16 | 387.7 | 2.828 | converts |
   | 0.66 | 1.16 | 389.7 | 2.733 | converts |
   | 0.62 | 1.16 | 392.6 | 2.639 | converts |
   | 0.58 | 1.16 | 396.6 | 2.544 | misses |
   | 0.70 | 1.00 | 387.5 | 2.828 | converts |
   | 0.70 | 0.90 | 389.3 | 2.828 | misses |

   The committed sizes keep about 15% of width margin on both pull-downs at cross -40 C (XN1 0.70 against a
   miss at 0.58 to 0.62; XN2 1.16 against a miss at 0.90 to 1.00), for 8.9% more delay than the search's point.
   A longer XP1 (0.50) buys the margin on XN1; XN2 is not on A and costs no input capacitance.
3. The check (`--check`) on `cells/cclc_1/cclc_1.spice`, and the same bench on `build/extracted/cclc_1.spice`
   from `signoff extract` (a temporary script that includes the extracted netlist; not committed):

   | corner | schematic rise / fall (ps) | extracted rise / fall (ps) | converts |
   |---|---|---|---|
   | tt 25 C | 192.9 / 582.4 (mean 387.7) | 199.8 / 633.5 (mean 416.6) | yes, both |
   | ss 125 C | 336.0 / 1004.1 | 354.4 / 1106.5 | yes, both |
   | cross -40 C | 1361.2 / 1499.2 | 1354.1 / 1593.8 | yes, both |
   | cross 125 C | 265.1 / 651.3 | 278.0 / 710.4 | yes, both |

   A's capacitance at tt: 2.828 fF on the schematic, 2.841 fF on the extracted netlist.

The falling edge is the slow one: A falls, the minimum-size VDDL inverter raises AB, XN2 pulls XT down
against XP2, and the long, narrow XP1 raises XB into the output inverter's gates.

Not run: mismatch, the ff corner, input slews other than the one above, loads other than 17 fF, energy.
XPI and XNI at 0.15 um (a dog-bone Activ) would free A's capacitance for XN1 and a faster input
inverter; the project's mos_stack does not draw a dog-bone.

## Both output edges fast (issue 11, item 2: the circuit study)

A study on schematics; the cell's schematic and layout are not changed here. The redraw takes the chosen
circuit into the cell. `studies/cclc/fastedge.py` holds the candidates, their search and their figures; the
chosen circuit is the study deck `studies/cclc/cclc_1_direct_b.spice` (its first lines say what it is).

### The problem

In the committed cell X falls when XB rises, and XB rises through XP1, a pMOS made narrow and long so that
the VDDL-driven XN1 and XN2 overcome the pair at the cross corner. On the bench below the committed schematic
falls in 547 ps and rises in 156 ps at 8 fF (the tt Liberty, on the extracted cell: 597 / 161 ps).

### The remedy: each output edge follows a falling node

The chosen circuit ("direct") has no converter latch:
- X falls through XND, an nMOS on AB = !A, one VDDL inverter after A. An nMOS may take a VDDL-swing gate.
- X rises through XPU, a VDDH pMOS on U. U is a VDDH node that A and XN = !X discharge (XNU1, XNU2) while X is
  still low, against the weak XPUK only. Once X has risen, XN falls: the discharge stops and XPUR (gate XN)
  raises U again, so that XPU is off before the next falling A, and XND never fights it.
- XPK (gate XN), weak, keeps X high while A is high; XND holds X low while A is low. A low X with A high is
  corrected by the same discharge (XN high opens it), so that X follows A in every static state.

The VDDL-driven nMOS fight only weak pMOS (XPUK while U falls, XPK while X falls), and no pMOS must be weak
for X to rise. The operating point with A high or low is unique (X has no pull-down with A high, no pull-up
but the weak XPK with A low), so that the static and leakage decks, which start from `op`, find the state.

### Bench (`--table`, `--search`, `--margin`)

All on schematics, ngspice with the kit's PSP models, one ngspice thread a run (anysupply.spice), no random
draw, counts bounded (a search is at most 2 x 6 batches).
- Delays and A's capacitance: the characteriser's own row deck (anysupply/combinational.py, `Row`, `row_deck`)
  at tt, A a straight ramp of 50 ps slew (20% to 80%), 8 fF and 17 fF on X; delay from A at 50% of VDDL to X
  at 50% of VDDH; A's capacitance the charge into A over each edge over VDDL, the larger of the two.
  The same row at ss (8 fF) for the ss delays.
- Conversion: benches/convert_cclc_1.py, run as its tests run it (SIGNOFF_DIR, SIGNOFF_HEADER with a header
  in signoff's form, SIGNOFF_NETLIST the schematic): the cross corner, process sf, VDDH 1.32 V, VDDL 0.742 V,
  -40 C and 125 C, 10 fF on X.
- Static rows: benches/static_cclc_1.sp with a header in signoff's form at tt and ss, and
  benches/static_ratio.py on its log: ivddh_ratio (the locked row, at most 10) and ivddh_max_na (leak_cclc_1,
  at most 10 nA). Rule R3 read from the schematic by tests/schematic_tools.py (the cells' R3 test).
- Area: `studies/site_estimate.py`, the longest of the template's three bands (VDDL pMOS, nMOS, VDDH pMOS) as
  Activ with diffusion shared between neighbours that share a net, in sites. It counts no wiring: it gives 9
  sites for the committed cell as drawn (one stack a device), which is drawn on 11; 7 with its diffusions
  shared. The bands of each candidate are in the script.
- The search: a coordinate search as `studies/cclc/sizing.py`'s, on the slower edge at 8 fF, with A's
  capacitance held under 2.5 fF (room for the wiring on A: the drawn cell's A was 2.841 fF extracted against
  2.828 fF on the schematic) and conversion at the cross corner, -40 C. From `direct_a_k` on, that run is made
  with XNU1, XNU2 and XND at 75% of their width (`MARGIN`), so that the chosen sizes keep that much in hand.

### Candidates (2026-12-20)

`python studies/cclc/fastedge.py --table cclc pullup_start pullup_a direct_start direct_a direct_a_k direct_b`
made every figure of this table; `--margin NAME` the last column. Delays at tt in ps, rise / fall.

| candidate | circuit | sizes (um) | 8 fF | 17 fF | A (fF) | cross corner: converts (worst delay) | fighting nMOS at 75% | static ratio tt / ss | leak tt / ss (nA) | R3 | sites (est.) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| cclc | committed (Fig. 1(a)) | `cells/cclc_1/sizing.md` above | 156 / 547 | 197 / 587 | 2.83 | yes (1410 ps) | misses (run 2 above: XN1 misses at 0.58 um, 83% of 0.70) | 1.00 / 1.00 | 0.08 / 0.49 | clean | 7 (11 as drawn) |
| pullup_start | committed + conditional pull-up of XB | XPR 1.20, XNU 0.80, XPUK 0.30/0.80, XN1 0.60 | 236 / 296 | 272 / 321 | 2.87 | yes (1932 ps) | not run | 1.00 / 1.00 | 0.15 / 0.80 | clean | 13 |
| pullup_a | the same, `--search pullup` (12 batches) | XPR 1.20, XNU 0.88, XPUK 0.30/0.72, XNO 1.49 | 272 / 319 | 313 / 331 | 2.60 | yes (2178 ps) | not run | 1.00 / 1.00 | 0.17 / 0.96 | clean | 13 |
| direct_start | direct | XND 1.60, XNU1 0.80, XNU2 1.00, XPU 1.20, XPUK 0.30/1.00, XPK 0.30/0.26 | 143 / 188 | 168 / 227 | 2.34 | yes (527 ps) | not run | 1.00 / 1.00 | 0.14 / 0.72 | clean | 10 |
| direct_a | direct, `--search direct` (8 batches, nominal widths at the cross corner) | XPI 0.61, XPUK 0.30/0.42, XPK 0.30/0.51 | 142 / 172 | 169 / 208 | 2.45 | yes (865 ps) | misses | 1.00 / 1.00 | 0.12 / 0.70 | clean | 9 |
| direct_a_k | direct_a, XPUK 0.30/0.80 | | 141 / 174 | 166 / 211 | 2.45 | yes (389 ps) | yes | 1.00 / 1.00 | 0.13 / 0.70 | clean | 10 |
| **direct_b** | direct, `--search direct --start direct_a_k` (4 batches), XPU then 1.17 (one finger) | below | **144 / 173** | **170 / 209** | **2.45** | **yes (404 ps)** | **yes; misses at 60%** | **1.00 / 1.00** | **0.12 / 0.69** | **clean** | **9** |

The pullup candidates keep the committed converter and add a pMOS that raises XB once a discharged node U
falls. The fall still waits for AB, U and XB in turn, and A carries XN1 as before: 296 ps at best, and under
2.5 fF on A the search found no point under 319 ps. The direct circuit takes one node out of each path.

### The chosen circuit: direct_b

| device | role | W | L |
|---|---|---|---|
| XNI, XPI | AB = !A, on VDDL | 0.30, 0.61 | 0.13 |
| XND | X low, gate AB | 1.60 (two fingers) | 0.13 |
| XNU1, XNU2 | U low, gates A and XN | 0.80, 1.00 | 0.13 |
| XPUK | keeps U high, gate X | 0.30 | 0.60 |
| XPUR | raises U once X is high, gate XN | 0.40 | 0.13 |
| XPU | X high, gate U | 1.17 | 0.13 |
| XNX, XPX | XN = !X, on VDDH | 0.30, 0.30 | 0.13 |
| XPK | keeps X high, gate XN | 0.30 | 0.64 |

Figures (schematic): tt 143.5 / 173.0 ps at 8 fF (aim 250 ps: met), 169.8 / 209.3 ps at 17 fF; ss 228.7 /
285.0 ps at 8 fF; A 2.45 fF (the lock: 3 fF); cross corner -40 C 404 / 370 ps, 125 C 197 / 233 ps (the
committed cell: 1318 / 1410 and 240 / 622 ps). Conversion at the cross corner holds with XNU1, XNU2 and XND at
75% of their width (worst delay 1238 ps) and is lost at 60% (`--margin direct_b`). The committed sizing bench
(`studies/cclc/sizing.py`'s `evaluate` on the deck: A through inv_2, 17 fF) gives 167.1 / 199.2 ps at tt, A
2.425 fF, conversion at tt, ss and the cross corner at both temperatures. 11 devices against 8; 9 sites
estimated against the committed cell's 7 (both with diffusion shared).

### Not met, not run, weaknesses

- Every aim of this part is met on the schematic. The figures of the drawn cell are not run: there is no
  layout of the circuit yet.
- X's high level is held by XPK, 0.30/0.64 um, between edges: a weaker hold than an inverter's. A disturbance
  that takes X below XN's threshold opens U's discharge, and XPU restores X.
- XPUK and XPK are the devices that the VDDL-driven nMOS overcome; conversion at the cross corner, -40 C, is
  lost with those nMOS at 60% of their width.
- Not run: mismatch, the ff corner, input slews other than 50 ps (and inv_2's), loads other than 8 and 17 fF
  (10 fF at the cross corner), energy, the characterisation and the Liberty.

## The drawn cell

The cell's schematic (`cclc_1.spice`) was direct_b with the sizes of the table above, and this section's
figures are of that cell; since "X's rise at heavy loads" below it is direct_c (XPK, XPX and XPUR resized, no
device moved). The layout (`cclc_1.py`) draws it on 9 sites (4.32 um, 23.59 um2 by its LEF), 2 fewer than the cross-coupled cell; the site estimate
gave 9. It is the library's one cell of odd width. Its three rows of shared diffusion step the Activ between
neighbours of unequal width (`anysupply/rows.py`, step "narrower"): the VDDH band is one Activ (XPUR, XPUK, XPU, XPK, XPX;
3.92 um, 0.19 um to spare), the nMOS band two (XNU1 in series with XNU2, then XNI; XND's two fingers and XNX),
the VDDL band XPI alone under XNI on the A column. XPX stands over XNX on one GatPoly column. Pins: A has
2 Via1 points on the routing grid, X 3 (`make lef`, pin-access).

Checks (`signoff run signoff/anysupply.toml --only drc,lvs,pex,lef,abutment,original`, 2026-12-20): all six
pass on every cell.

Figures, the schematic (the study's runs above) beside the extracted cell (`signoff extract`, Magic's
netlist with wiring capacitance). Delays in ps, rise / fall, A slew 50 ps:

| figure | schematic | extracted | the extracted figure's run |
|---|---|---|---|
| tt, 8 fF | 143.5 / 173.0 | 143.4 / 185.6 | tt Liberty (`make views`, characterisation of 2026-12-20 08:13 UTC) |
| ss 125 C, 8 fF | 228.7 / 285.0 | 229.6 / 310.0 | ss Liberty, the same run |
| A's capacitance, tt (fF) | 2.45 | 2.42 (2.36 at ss) | `cin_cclc_1` (`signoff run ... --only spec,arcs,rebuilt,logic,liberty`, 2026-12-20); the Liberty's mean of two edges: 2.39 |
| cross corner -40 C, 10 fF | 404 / 370 | 402 / 395 | `convert_cclc_1`, the same signoff run: converts |
| cross corner 125 C, 10 fF | 197 / 233 | 196 / 248 | the same |
| static ratio tt / ss | 1.00 / 1.00 | 1.00 / 1.00 | `static_cclc_1`, the same signoff run |
| worst static VDDH current tt / ss (nA) | 0.12 / 0.69 | 0.12 / 0.69 | `leak_cclc_1`, the same signoff run (0.116 and 0.686) |

The aim of issue 11 for cclc_1, at most 250 ps for both edges at 8 fF at tt, is met on the extracted cell:
143 / 186 ps, against 163 / 597 ps for the cross-coupled cell in the tt Liberty before it. The extracted fall
is 7% slower than the schematic's: the extracted netlist adds the wiring's capacitance (AB, for one, reaches
XND through a GatPoly bar under the nMOS band); each net's share is not measured.

The same signoff run passed `arcs` (147 items), `logic`, `liberty` and `rebuilt`. The faults
`cclc_as_inverter`, `vddl_inverter_drives_vddh_pmos` and `cclc_contention_xpk_on_x`
(`tests/faults/`) are written for this circuit; each patched layout passes DRC and LVS (`signoff run
--only drc,lvs` on a patched copy, 2026-12-20). `signoff run signoff/anysupply.toml --only faults`
(2026-12-20) caught all three: XPU's gate on AB (`cclc_as_inverter`) by `static_cclc_1` at 6591 at tt (626
at ss); XPK's gate on AB (`vddl_inverter_drives_vddh_pmos`) by `static_cclc_1` at 631 at tt (76 at ss);
XPK's gate on X (`cclc_contention_xpk_on_x`) by `leak_cclc_1` at 15096 nA at tt (8264 nA at ss), while its
static ratio stayed at 0.98 at tt and ss.

### Weaknesses of the drawn cell

- X's last part of the rise was XPK's alone: XPU turns off once XN falls. At 150 fF X reached 98% of VDDH
  11.5 ns after A at tt and 16.9 ns at ss 125 C (ngspice on the extracted cell, A stepped up, 2026-12-20), and
  the tt Liberty's rise transition at 50 ps and 150 fF was 1.84 ns against a fall transition of 0.83 ns. The
  cell's description asked a longer settle window for it (`cclc_1.toml`, [settle]: 1.5 ns and 120 ps a fF).
  "X's rise at heavy loads" below mends it and drops that window.
- XPU's source column keeps two of its three Cont rows: X's Metal1 bar to XPUK's gate passes under it.
- U's contact on XNU1's drain is one Cont (the upper row); the A pin lies under it.
- Not run on the drawn cell: mismatch, the ff corner, energy beyond the Liberty's tables, the sizing bench
  of `studies/cclc/sizing.py` (A through inv_2, 17 fF).

## X's rise at heavy loads

### The weakness

X rises through XPU until XN falls. XN falls once X passes the threshold of its inverter (XNX, XPX), and XPUR
then raises U and turns XPU off; from there the rest of the rise was XPK's, 0.30/0.64 um. At 150 fF on
direct_b's schematic (tt, a temporary deck that printed X, XN and U; not committed), XN fell between 0.6 and
0.8 ns after A began to rise, with X at about 0.85 V, and U was back at VDDH 1.0 ns after it; X then took
10 ns more to reach 98% of VDDH. An inverter's threshold cannot pass VDDH less the pMOS's threshold: XN cannot fall much later than
that.

### Bench (`--heavy`)

`python studies/cclc/fastedge.py --heavy NAME|PATH ... [--slew-index N]`, on schematics (a candidate by name)
and on extracted netlists (by path), ngspice with the kit's PSP models, one thread a run:
- The characteriser's row deck at 150 fF, tt and ss, A a straight ramp of 50 ps slew (or the index's slew N),
  with a settle window of 19.5 ns (the window that the cell's description asked before this change, so that
  every circuit is read in one window): both edges' delays, and the rise and fall transitions, 20% to 80% of
  VDDH, the characteriser's definition.
- A reach deck (`converter_benches.reach_job`) on the same deck head, 40 ns after each edge of A: the time from
  A at 50% of VDDL to X at 90% and 98% of VDDH (rising) and at 10% and 2% (falling). A share not reached in the
  window fails the run.
- Conversion at the cross corner (-40 C) with the fighting nMOS at 75% and 60% (`--margin`), and the
  candidates' other rows (`--table`), as in "Both output edges fast".

### What was tried (2026-12-20)

`--heavy direct_b direct_c direct_b_lpur2 direct_b_skew direct_c_pk90 direct_c_nd236` gave the 150 fF
figures; `--margin` on each the 8 fF figures and the cross corner at 75% (direct_b's and direct_c's 8 fF
figures are from their `--table` rows). 150 fF, A slew 50 ps; transitions in ps, times in ns from A's 50%.

| candidate | change from direct_b | tt rise / fall transition | tt X at 90% / 98% | ss X at 90% / 98% | tt 8 fF rise / fall (ps) | cross -40 C, nMOS at 75% |
|---|---|---|---|---|---|---|
| direct_b | (the cell before) | 1956 / 823 | 5.14 / 11.38 | 7.41 / 16.94 | 143.7 / 173.1 | converts |
| direct_b_skew | XPX 0.90, XNX 0.30/0.30 (XN later) | 2164 / 822 | 5.37 / 11.67 | 7.83 / 17.43 | 147.0 / 178.6 | converts |
| direct_b_lpur2 | XPUR 0.30/2.00 (U later) | 592 / 832 | 1.04 / 1.56 | 1.61 / 2.29 | 142.0 / 172.5 | converts |
| direct_c_nd236 | XND 2.36, XPK 0.30/0.13, XPX 0.60, XPUR 0.30 | 861 / 580 | 1.85 / 3.34 | 2.78 / 5.04 | 145.4 / 190.5 | converts |
| direct_c_pk90 | XPK 0.90, XPX 0.60, XPUR 0.30 | 750 / 924 | 2.15 / 4.56 | 3.03 / 6.57 | 144.5 / 191.7 | misses |
| **direct_c** | **XPK 0.80, XPX 0.60, XPUR 0.30** | **805 / 903** | **2.32 / 5.00** | **3.27 / 7.20** | **144.6 / 188.5** | **converts; misses at 60%** |

- Skewing XN's inverter does not help: XN falls at the same X, and the wider XPX loads X.
- A weak, long XPUR keeps U low until X is at VDDH, so that XPU itself ends the rise (98% in 1.56 ns at tt).
  It is the remedy the weakness asks, but XPUR's 2.00 um gate is 1.87 um more in the VDDH band, about four
  sites, and A's charge over swing rises to 2.83 fF (`--margin`, 100%). Shorter XPUR gates (0.30/1.00, 0.40/0.60,
  a temporary sweep over the same benches) left 98% at 7 to 10 ns at tt.
- The other remedy is a keeper strong enough to end the rise itself. XPK fights XND while X falls, until XN
  rises, and the cross corner at -40 C with XND at 75% bounds it: at L 0.64, 0.80 um converts and 0.90 um
  misses (direct_c_pk90); at W 0.30, L 0.26 converts and 0.18 misses (the temporary sweep).
- A stronger XND lets XPK grow (direct_c_nd236: 98% in 3.34 ns at tt). XND's two fingers are 0.80 um as drawn,
  held there by XN's GatPoly bar over them in the channel: two full fingers (2.36 um) need that bar rerouted.
  In the temporary sweep XND at 1.80 um (0.90 um fingers, which the bar allows 0.10 um higher by the rules'
  spacings; not drawn) with XPK 0.88 um gave 4.64 / 6.69 ns at 98%,
  tt / ss: 0.36 / 0.51 ns better than direct_c. Neither was taken.

### The change: direct_c

| device | direct_b | direct_c | why |
|---|---|---|---|
| XPK | 0.30 / 0.64 | 0.80 / 0.64 | ends X's rise; the widest at this length that XND overcomes at the cross corner at 75% |
| XPX | 0.30 | 0.60 | XN rises sooner as X falls, so that XPK lets go of X sooner |
| XPUR | 0.40 | 0.30 | U rises a little later once XN falls, so that XPU drives X a little longer |

Only widths change, that is, heights in their band: no gate length and no column moves, and the cell keeps
its 9 sites. `--table direct_b direct_c` (2026-12-20), schematic:

| figure | direct_b | direct_c |
|---|---|---|
| tt 8 fF, rise / fall (ps) | 143.7 / 173.1 | 144.6 / 188.5 |
| tt 17 fF | 170.2 / 209.4 | 170.8 / 227.9 |
| ss 8 fF | 228.6 / 284.6 | 229.2 / 316.4 |
| A's charge over swing, tt (fF) | 2.44 | 2.44 |
| cross -40 C, 10 fF, rise / fall (ps) | 404 / 370 | 404 / 625 |
| cross 125 C | 197 / 233 | 197 / 277 |
| cross -40 C with XNU1, XNU2, XND at 75% / 60% | converts / misses | converts (worst 2430 ps) / misses |
| static ratio tt / ss | 1.00 / 1.00 | 1.00 / 1.00 |
| worst static VDDH current tt / ss (nA) | 0.12 / 0.69 | 0.13 / 0.79 |
| R3 | clean | clean |

The committed sizing bench on the cell's schematic (`python studies/cclc/sizing.py --check`, with its pool held
to two ngspice runs, 2026-12-20; A through inv_2, 17 fF): 167.7 / 217.7 ps at tt (direct_b: 167.1 / 199.2),
A 2.426 fF, conversion at tt, ss and the cross corner at both temperatures.

### The drawn cell with direct_c

`cclc_1.py` draws XPK 0.80, XPX 0.60 and XPUR 0.30 um wide. With XPUR as wide as XPUK the Activ no longer steps
between them, and the columns from XPUK to XPK lie 0.03 um further left; XPX stays over XNX. XN's contact
moves 0.03 um left with XPK; XPK's gate now reaches down onto its pad, beside the GatPoly neck.

Checks, 2026-12-20: `make gds CELL=cclc_1`, `make lef` (pin-access: A 2 points, X 3), then `signoff run
signoff/anysupply.toml --only drc,lvs,pex,lef,abutment,original`: all six pass on every cell. The views:
`python -m anysupply characterise --workers 2 cclc_1 dfflc_mscc_1 dfflc_phl_1 inv_2` (09:22 UTC, 1436
transients; `make views` runs the same with no worker bound), then the Liberty, Verilog, datasheet and LEF
writers of `make views` and `make publish`. `signoff run signoff/anysupply.toml --only
spec,arcs,rebuilt,logic,liberty,faults`: rebuilt 11 of 11, liberty 52 of 52, logic 17 of 17, arcs 141 of 141,
faults 3 of 3; spec open only on rows listed in `signoff/pending`, and every cclc_1 row passes.

The extracted cell before (the layout of direct_b, `signoff extract` on the commit before this change) and
after, by `--heavy PATH` on the two netlists, 150 fF, A slew 50 ps; transitions in ps, times in ns from A's 50%:

| figure | before, tt | after, tt | before, ss 125 C | after, ss 125 C |
|---|---|---|---|---|
| rise / fall transition | 1835 / 830 | 812 / 907 | 2177 / 1535 | 981 / 1705 |
| rise / fall delay (ps) | 539 / 732 | 539 / 799 | 854 / 1290 | 853 / 1461 |
| X at 90% / 98% of VDDH, rising | 5.03 / 11.31 | 2.33 / 5.02 | 7.14 / 16.73 | 3.26 / 7.20 |
| X at 10% / 2% of VDDH, falling | 1.36 / 1.66 | 1.45 / 1.74 | 2.47 / 3.00 | 2.67 / 3.20 |

With A's slowest slew, 1.5 ns (`--slew-index 4`), X reaches 98% 5.80 ns after A's 50% at tt and 8.06 ns at
ss (before: 12.10 and 17.59 ns). The cell's description no longer asks its own settle window (`cclc_1.toml`,
[settle] dropped): the library's window at 150 fF is A's ramp and 7.5 ns, 10.0 ns for that slew, and X's 98%
falls 9.31 ns after the ramp's start there, 0.7 ns inside the window (other slews and loads were not run by
this bench). The characterisation above settled every entry in that window.

The rest of the extracted cell's figures, before (the section "The drawn cell" above) and after:

| figure | before | after | the run (after) |
|---|---|---|---|
| tt, 8 fF, rise / fall (ps) | 143.4 / 185.6 | 143.4 / 199.9 | tt Liberty, the characterisation above |
| ss 125 C, 8 fF | 229.6 / 310.0 | 229.0 / 339.8 | ss Liberty |
| tt, 150 fF, rise / fall transition at 50 ps (ns) | 1.84 / 0.83 | 0.81 / 0.91 | tt Liberty |
| ss 125 C, 150 fF, the same | | 0.98 / 1.71 | ss Liberty |
| A's capacitance, tt (fF) | 2.42 | 2.42 (2.36 at ss) | `cin_cclc_1`, the signoff run above; the Liberty's mean of two edges: 2.40 |
| cross corner -40 C, 10 fF | 402 / 395 | 401 / 650 | `convert_cclc_1`, the same signoff run: converts |
| cross corner 125 C, 10 fF | 196 / 248 | 195 / 291 | the same |
| static ratio tt / ss | 1.00 / 1.00 | 1.00 / 1.00 | `static_cclc_1`, the same signoff run |
| worst static VDDH current tt / ss (nA) | 0.12 / 0.69 | 0.13 / 0.79 | `leak_cclc_1`, the same signoff run (0.127 and 0.792) |

The aim of issue 11, at most 250 ps for both edges at 8 fF at tt, still holds: 143 / 200 ps.

The fault patches are regenerated for the new lines. `cclc_as_inverter` changes as before. In
`cclc_contention_xpk_on_x` and `vddl_inverter_drives_vddh_pmos` XPK is also drawn 0.30 um wide, in the
schematic and the layout alike: at 0.80 um XPK's gate reaches down onto XN's contact, and the second contact
that those faults put under XPK's gate finds no room. Each patched copy passes DRC and LVS (`signoff run
--only drc,lvs` on a copy, 2026-12-20), and the signoff run above caught all three: `cclc_as_inverter` by
`static_cclc_1` at 6249 at tt (542 at ss), `vddl_inverter_drives_vddh_pmos` by `static_cclc_1` at 607 at tt
(76 at ss), `cclc_contention_xpk_on_x` by `leak_cclc_1` at 15096 nA at tt (8264 nA at ss).

### Not met, not run, weaknesses

- X's last tenth is still XPK's: 98% of VDDH at 150 fF takes 5.0 ns at tt and 7.2 ns at ss, against 1.7 and
  3.2 ns for the fall's 2%. Only a late U (direct_b_lpur2) lets XPU end the rise, and it does not fit in 9 sites.
- The stronger XPK slows the fall, which fights it until XN rises: 8 fF at tt 186 to 200 ps, ss 310 to 340 ps,
  the cross corner at -40 C 395 to 650 ps (extracted), the fall transition at 150 fF 0.83 to 0.91 ns (tt).
- XPK is the widest that converts at the cross corner with the study's 75% margin; at 60% conversion is lost,
  as before. The margin is asked of the discharge nMOS and XND only, not of XPK's width.
- Two fault patches test a 0.30 um XPK, not the cell's 0.80 um: the contention they plant is the smaller.
- Not run: mismatch, the ff corner, the heavy-load figures at loads other than 150 fF, XND widened by a
  rerouted channel, the sizing bench on the extracted cell.

## Drawn with anysupply.rows

The layout script draws its three rows with `anysupply/rows.py` (the module dfflc_mscc_1's layout uses), with
step "narrower" (the Activ steps Gat.d from the narrower gate, so that a contact column Cnt.c clear of the step
holds the wider gate's Cont rows) and `keep` on two columns, as before. Gates, contact columns, Activ, GatPoly
and Metal1 routing are where they were; the 9 sites and the schematic are unchanged. The GDS before and after
(`make gds CELL=cclc_1`, a per-layer XOR in KLayout, 2026-12-20) differ in Cont and Metal1 only:

- XPI's two Cont stand 0.055 um higher (0.55 um, from 0.495 um): rows.py keeps a VDDL pMOS row's lowest Cont
  M1.b and M1.c1 above the VSS rail and centres the Cont between that floor and the top.
- The upper two Cont of XNU2's VSS column stand 0.005 and 0.010 um lower (2.425 and 2.77 um): rows.py spreads
  them at a 0.345 um pitch where 0.35 um fits (its pitch is truncated to the grid).

Checks (`make gds`, `make lef`, `signoff run signoff/anysupply.toml --only drc,lvs,pex,lef,abutment,original`,
2026-12-20): all six pass. The LEF follows the two moves (three OBS and pin rectangles).

The extracted cell before and after (`signoff extract`), on the same benches: the characteriser's row deck at A
slew 50 ps (`converter_benches.comb_row`, from a temporary script that is not committed) and `fastedge.py
--heavy PATH` at 150 fF. Delays in ps, rise / fall:

| figure | before | after |
|---|---|---|
| tt, 8 fF | 143.17 / 200.05 | 143.18 / 199.62 |
| tt, 17 fF | 169.18 / 239.42 | 169.18 / 238.99 |
| ss 125 C, 8 fF | 228.80 / 340.34 | 228.80 / 339.59 |
| A's charge over swing, tt 8 fF (fF) | 2.425 | 2.424 |
| tt, 150 fF, rise / fall transition | 811.5 / 907.4 | 811.6 / 907.4 |
| tt, 150 fF, X at 98% / 2% (ns from A's 50%) | 5.017 / 1.745 | 5.016 / 1.744 |
| ss 125 C, 150 fF, X at 98% / 2% (ns) | 7.203 / 3.200 | 7.203 / 3.199 |

The device lines of the two extracted netlists are the same; only wiring capacitances move, by less than 10 aF
each (VDDL to VSS 241.0 to 232.0 aF the most, then VDDL to AB 83.3 to 77.4 aF). The three fault patches were
regenerated on the script: each plants the same change, applies to a copy (`patch -p1 --dry-run`), and the
patched copy passes `signoff run --only drc,lvs`; `signoff run signoff/anysupply.toml --only faults` passed 3 of
3.

## The ss crossing (issue 21)

At process ss, -40 C, VDDH 1.32 V and VDDL 0.742 V (the template's corner ss_cross) the VDDL-gated pull-downs
have the least overdrive against their VDDH keepers: XND (gate AB) against XPK when X falls, and XNU1 (gate A)
against XPUK when U must fall for X's rise. The bench convert_ss_cclc_1 (benches/convert_ss_cclc_1.py) asks X
within 10% of its rail 8 ns after each edge of A (the settling time that the cell's description states and its
datasheet prints), at 10 fF and 150 fF, A slews 100 ps and 1.5 ns, with nominal devices and over 30 of the kit's
mismatch samples. The attempts and the runs that chose these sizes are in "Second review of the plan", section
"Later finding: cclc_1 stalls between the rails at the ss crossing".

### Sizes changed (W/L in um)

| device | direct_c | now |
|---|---|---|
| XND (X's pull-down, gate AB) | 1.60 / 0.13 (two fingers of 0.80) | 2.36 / 0.13 (two fingers of 1.18, the nMOS band's height) |
| XPUK (keeps U high, gate X) | 0.30 / 0.60 | 0.15 / 0.60 |

XN's GatPoly no longer runs over XND in the channel: it drops between XPU's gate and XND's first finger and
passes under XPU's gate and U's contact. The cell stays at 9 sites, 23.59 um2; A keeps 2 access points and X 3.
`signoff run signoff/anysupply.toml --only drc,lvs,pex,lef,abutment,original`, 2026-12-20: every item passed. The
three fault patches were written again on the new layout; `signoff run signoff/anysupply.toml --only faults`,
2026-12-20: all three caught.

### Figures

The extracted netlist before (direct_c) and after, 2026-12-20: the bench rows by `signoff sim` of each bench,
the 150 fF figures by `python studies/cclc/fastedge.py --heavy PATH`, the 8 fF delays from the tt Liberty
(the datasheet; `python -m anysupply characterise cclc_1 dfflc_mscc_1 dfflc_phl_1 inv_2`, 17:07 UTC).

| figure | before | after | bound or aim |
|---|---|---|---|
| ss crossing, nominal devices: converts, slowest delay | misses the fall at 150 fF (X 0.33 and 0.57 V at 8 ns) | converts, 3378 ps | converts within 8 ns |
| the same, 30 mismatch samples | 27 miss | every sample converts, slowest 3801 ps | every sample |
| cross corner (sf, -40 C and 125 C, 10 fF), slowest delay | 650 ps | 414 ps | converts |
| A, the cin bench's greatest edge, tt | 2.42 fF | 2.42 fF | 3 fF (locked) |
| static VDDH ratio tt / ss; worst static VDDH current, ss | 1.00 / 1.00; 0.79 nA | 1.00 / 1.00; 0.81 nA | 10; 10 nA |
| tt, 8 fF, 50 ps: rise / fall | 143.4 / 199.5 ps | 130.4 / 195.8 ps | 250 ps (aim) |
| tt, 150 fF: rise / fall transition | 812 / 907 ps | 809 / 575 ps | - |
| tt, 150 fF: X at 98% / 2% after A's 50% | 5.02 / 1.74 ns | 5.00 / 1.18 ns | - |
| ss 125 C, 150 fF: X at 98% / 2% | 7.20 / 3.20 ns | 7.17 / 2.11 ns | - |

### Not met, not run, weaknesses

- X's last tenth of a rise is still XPK's: 98% of VDDH at 150 fF takes 5.0 ns at tt.
- XPUK at 0.15 um restores U more slowly after charge sharing at A's edges; that was not measured apart.
- Not run: the ff corner, mismatch at tt and ss, energy beyond the tt Liberty's.
