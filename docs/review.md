# Design review: findings and what answers each

The design review read the plan of the library (now "anysupply-cells: library design") in one round, looking for
three kinds of failure: ordinary operation (O), limits, errors and mode changes (L), and budgets (B), up to five
serious faults of each kind. It found fifteen; L3 is O4 found a second time. Each fix is part of the design.
The table gives each finding's failing case as the review stated it, with the review's own figures (from the
kit's files and from runs that the project does not hold), then the test or run that answers it here and its
state: done, or the pending row or issue that will answer it.
The second review of the plan, with its three cases, is "Second review of the plan" (`doc/design_review.rst`).

| finding | what it was | fix (Library design) | answered by | state |
|---|---|---|---|---|
| O1 | Tapless cells with pMOS bodies on VDDL and VDDH lose their wells in LVS: `signoff` names an untied well only when all bodies of a model sit on one port, so neither NWell of cclc_1 gets a name, and inv_2 alone would hide it; Magic reads no well label on 31/25 | text `VDDL` and `VDDH` on NWell 31/0 in every cell (section 1) | every cell draws the labels (`anysupply/layout.py`); `signoff run` lvs on every cell | done: `signoff run`, 2026-12-19, lvs 10 of 10 on tap, inv_2, cclc_1, dfflc_mscc_1 and dfflc_phl_1; the pMOS bodies are VDDL and VDDH in each extracted netlist |
| O2 | Gaps in a row open the VDDL rail and the NWells: a 0.96 um gap breaks the Metal2 rail and leaves the NWells 0.48 um apart (NW.b 0.62, NW.b1 1.80); a flow that places fill after routing drops a fill cell's Metal2 rail onto a routed wire | gapless rows before routing; VDDL on row-long Metal2 wires and Metal4 straps (sections 1, 11) | the block's own flow and the gapless check | done: the block's placement is gapless before routing (`gapless-check` on the placement and the routed DEF; planted gaps in `tests/cases/block/` fail); VDDL runs on row-long Metal2 wires and Metal4 straps; `routed` passed (`signoff run`, 2026-12-19) |
| O3 | The step 1 block needs fill and a clock buffer that come only in step 3: `signoff` needs `[routed]` once there is a row cell | the generator places the step 1 cells in gapless rows of summed widths, fixed, the clock unbuffered (section 11) | the block's generator | done: three gapless rows of one width (two cclc_1 keep the rows' parities equal), fixed, the clock unbuffered; `routed` passed (`signoff run`, 2026-12-19) |
| O4 | The static-current row's premise was false: a first draft bounded the largest over the smallest VDDH current across states at 10, and kit cells already spread more (sg13g2_nand4_1 48.8 times at slow 125 C, sg13g2_ebufn_8 8.1 times at fast -40 C), so a correct cell could fail | per state, VDDL-swing inputs at VDDL over the same state at VDDH; worst state at most 10 (section 9) | the locked row; cclc_1's bench and the fault `cclc_as_inverter` | done: static_cclc_1, static_dfflc_mscc_1 and static_dfflc_phl_1 are 1.00 at tt and ss, and static_cclc_1 fails at 1397 under the fault `cclc_as_inverter` (`signoff run`, 2026-12-19) |
| O5 | VDDL at ss and ff did not follow the swept value: the corner table read VDDL "0.9 V" at ss, so with VDDL = 0.85 V ss would sit above tt, and a file name fixed VDDL before the sweep | corners as factors of VDDL_NOM (sections 3, 4) | `tests/test_template.py` builds the corner table and Liberty names from VDDL_NOM alone; `signoff/corners.toml` is written from it | done |
| L1 | The cross corner was deferred: a VDDL chosen at the edge of capture at ss fails at process sf with VDDH 1.32 V and VDDL 10% low, where a VDDL nMOS pull-down fights a fast VDDH pMOS | the sweep's constraint and `convert_<cell>` rows at the cross corner (sections 3, 4, 9) | the VDDL sweep; `convert_<cell>` with each converting cell | done for the sweep (`python -m anysupply vddl`, 2026-12-19: every infeasible point failed at cross, -40 C) and for cclc_1, dfflc_mscc_1 and dfflc_phl_1 (`convert_<cell>` met, `signoff run`, 2026-12-19) |
| L2 | VDDL-swing pins judged at VDDH levels: without each pin's related supply, `signoff` would drive D at VDDH and expect inv_2's output within 10% of VDDH | `related_power_pin` on every pin; `bias` with `vddl` a corner parameter (section 2) | `signoff run --only logic` on inv_2 at tt and ss, A and Y related to VDDL | done: `signoff run`, 2026-12-19, logic 5 of 5 and arcs 42 of 42 on inv_2 with A and Y related to VDDL; no `levels` needed |
| L3 | O4, found a second time | as O4 | as O4 | as O4 |
| L4 | "Any failed measure is an error" would stop the VDDL sweep at its first infeasible point | three outcomes of a run (section 7) | `anysupply/spice.py`; `tests/test_spice.py` has one case each and a garbled log | done |
| L5 | A pure 5% match is undefined near zero: sg13g2_dfrbp_1's hold crosses zero in the kit's typ Liberty (one entry -0.00274 ns), and 5% of 2.7 ps is below any search's resolution | both benches search to 0.1 ps; a figure under 2 ps is compared within 0.1 ps (section 12) | use case 1's comparison | open: pending `brief:usecase:1`, `anysupply:spec:uc1_agree` |
| B1 | Characterisation overran its share: 7 x 7 delay and 4 x 4 constraint tables at three corners, about 8,700 transients, 64 minutes on 2 cores | a count bound of 1,500 transients for tt and ss; 5 x 5 and 3 x 3 tables; ff later (section 10) | the characterisers' count bound and their printed planned and done counts | done: `python -m anysupply characterise` prints planned and done and fails over the bound (`tests/test_characterise.py`, `tests/test_sequential_search.py`); 1,436 of 1,500 transients for four cells, 1.16 s a flip-flop transient (Results, section Characterisation budget) |
| B2 | Use case 1, its second bench and the energy-delay sweep had no budget: about 4,100 transients for five configurations and two benches (30 minutes on 2 cores), the sweep about 400 core-minutes | use case 1 on every design at tt, bounded by count in the bench; 12 sweep evaluations a landing (section 10) | the benches' counts, once they exist | open: pending `brief:usecase:1`, `brief:usecase:2` |
| B3 | The block's transistor-level energy run broke the block's line: 16 bits over 100 cycles at 3 ns, about 16 minutes a block | 8 bits, 40 cycles, 10% toggles, at most 4 minutes a run (sections 10, 12) | the block's energy benches | open: the block is routed (issue 5); its energy benches are pending `brief:usecase:4` |
| B4 | Each fault would rebuild everything: `signoff` copies the project for each fault and runs its build, and with only `make` three faults take over 100 minutes | narrow targets; each fault names the narrowest (sections 8, 9) | `make gds CELL=...`, `make views CELL=...`; each `[[fault]]` | done for cclc_1: each fault builds only `make gds CELL=cclc_1`; the faults check took 27 s (Results, section Sign-off) |
| B5 | Abutment's 500-junction limit: N row cells make N(2N+1) junctions, 13 give 351 and 16 give 528 | at most 15 row cells in one configuration (section 10) | the cell list of `signoff/anysupply.toml` | open: five row cells (tap, inv_2, cclc_1, dfflc_mscc_1, dfflc_phl_1) now |

## The review of the next steps (2026-12-20)

A later review read the plan for use cases 1 and 2 against the locked specification and the project's results.
Its five findings changed the design (sections 10 and 12) and the lock; each is open until its bench or cell lands.

| finding | what it was | fix (Library design) | state |
|---|---|---|---|
| N1 | The 5% agreement spent on search resolution: an 8-step bisection resolves 27 to 37 ps, while sg13g2_dfrbp_1's hold is -32 ps (5% is 1.6 ps) | use case 1's searches end on a 0.1 ps bracket, seeded from the Liberty, with one largest time step (section 12) | open: pending `brief:usecase:1` |
| N2 | Hold and race immunity read two ways: a late D makes dfflc_phl_1's QN go right first and flip back inside its 1.62 ns pulse | one table of definitions for both benches: hold passes only if the output reaches and keeps the captured value; race immunity is the least clock-to-output minus the greatest hold (section 12) | open: pending `brief:usecase:1` |
| N3 | A heavy clock pin paid by nobody: dfflc_mscc_1's CLK is 15.3 fF in the tt Liberty, and energy counted at supply pins only leaves its charge out | energy counts the charge from the D and CLK sources; locked `cin_clk_<cell>` and `cin_cclc_1` rows at 3 fF (sections 9, 12) | open: pending `anysupply:spec:cin_clk_*`, `anysupply:spec:cin_cclc_1` |
| N4 | Use case 2's result lost on the next landing: a re-sized PHL or a moved VDDL_NOM leaves the drawn cells off the swept minimum, and a rerun of a seeded first population passes whatever the circuit | the sweep carries race immunity at tt and ss; a VDDL move reruns it and redraws MSHL and PHL; CI reruns evaluations past the first population and compares energy and delay (sections 3, 12) | open: pending `brief:usecase:2` |
| N5 | The characterisation bound broken by the next flip-flop: 1,436 of 1,500 transients are used | the bound is re-fixed from the measured seconds a flip-flop transient each time a cell is added, within the 60-minute CI, or the plan is cut (section 10) | open: comes with `brief:cell:dfflc_mshl_1` |
