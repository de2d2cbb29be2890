Second review of the plan
=========================

The second review read the plan (now "anysupply-cells: library design", ``docs/design.md``) and the locked
specification, and found three cases. Nothing had been simulated for it. Each case below was checked with the
shortest run or test that shows it; all three held for the plan. The first review's fifteen findings and their
answers are in "Design review: findings and what answers each" (``docs/review.md``). This page stays in
``doc/``, apart from ``docs/``, where issue 7 put it.

Case 1: the static-current row is blind to an internal VDDL inverter
--------------------------------------------------------------------

The row ``static_<cell>`` divides the VDDH current with the VDDL-swing inputs at VDDL by the current in the
same state with those inputs at VDDH. When a VDDH pMOS gate is driven by an inverter inside the cell that is
supplied from VDDL, raising only the input leaves that node at VDDL: both currents hold the same fault
current and the ratio is 1.

Run: ``python -m anysupply vddl`` on 2026-12-19, deck ``studies/vddl/static_probe.sp`` (tt, 25 C, VDDH
1.20 V, VDDL 0.825 V). With the input at 0, so that the VDDH pMOS gate sits at VDDL, the VDDH current is
720 nA. Raising only the input to VDDH gives a ratio of 1 in both input states. Raising the input and the
VDDL supply to VDDH together gives a ratio of 1.6e4 with the input at 0 and 1 with it high.

State: fixed. cclc_1, the first cell with an internal VDDL inverter, has the bench ``static_cclc_1``,
whose reference run raises the VDDL supply to VDDH together with A and which holds both input states.
The planted fault ``vddl_inverter_drives_vddh_pmos`` moves the gate of XPO, cclc_1's VDDH output pMOS, to
the internal VDDL inverter's output in schematic and layout alike; ``signoff run`` on 2026-12-19 catches it
in ``static_cclc_1`` at 5887 (tt) and 528 (ss). The cells not built yet carry the same rule in their rows
of ``signoff/pending``.

A probe of the same bench found a fault that the ratio cannot see: a VDDH pMOS held on against an nMOS
draws its current in the reference run too. The project's own row ``leak_cclc_1`` bounds the worst static
VDDH current at 10 nA (cclc_1 draws 0.49 nA at ss), and the planted fault ``cclc_contention_xp1_on_ab``
fails it at 19365 nA.

Case 2: "VDDL 0.9 V" read as volts or as 0.9 times the chosen VDDL
-------------------------------------------------------------------

The corner table wrote VDDL as "0.9 V" where V is the chosen VDDL. Read as volts, every sweep point would
be tested at the same 0.9 V and the slow corner would run above a lower nominal.

State: fixed. The chosen value is ``VDDL_NOM`` in ``anysupply/template.py``. The corner plan holds factors
(ss and cross: 0.9 x VDDL_NOM; ff: 1.1 x VDDL_NOM), and ``template.corners()`` builds the table from
VDDH and VDDL_NOM alone. The sweep, the characteriser, the Liberty names and ``signoff/corners.toml`` read
it. ``tests/test_template.py`` checks that VDDL_NOM = 0.80 V gives a slow corner at 0.72 V, not 0.90 V;
``tests/test_vddl.py`` checks the same for the sweep's constraint corners; ``tests/test_signoffcorners.py``
checks the sign-off corners. With VDDL_NOM = 0.825 V the slow corner runs at 0.742 V.

Case 3: dfflc_mshl_1 has no static-current or input-capacitance row
-------------------------------------------------------------------

The locked limits bound the static VDDH current and the D capacitance of dfflc_mscc_1 and dfflc_phl_1 only.
The locked file cannot be changed by the project.

State: fixed, pending the cell. ``signoff/anysupply.toml`` adds the project's own rows
``static_dfflc_mshl_1`` (at most 10) and ``cin_dfflc_mshl_1`` (at most 3 fF), with the locked rows' bounds
and definitions. ``signoff run`` on 2026-12-19 lists both as failing for want of a bench, and both are rows
of ``signoff/pending`` until dfflc_mshl_1 is built.

Later finding: dfflc_mscc_1 stops registering at the ss crossing
-----------------------------------------------------------------

Issue 20 reported it. At process ss, -40 C, VDDH 1.32 V (1.1 x) and VDDL 0.742 V (0.9 x), inside the library's own
corners, a 1 is captured by discharging U1 through XNT1 (gate CLK), XNU1 (QB) and XNW1 (M), against the keeper
XPK1 (gate Q), and a 0 by discharging U0 through XNT0, XNU0 and XNW0 against XPK0 (gate QB). CLK and M sit at
VDDL, with the least overdrive at ss and cold; the keepers' gates see the full 1.32 V until Q moves. XNT0 and XNT1
had been narrowed to 0.36 um for the locked CLK bound, and the two sides balanced: U1 stopped near 0.77 V, where
XPQ barely conducts. The project's benches had passed because ``convert_dfflc_mscc_1`` runs only at process sf
with nominal devices, and no bench used the kit's mismatch models.

The bench. ``benches/convert_ss_lcff.py`` sets the ss crossing (the template's corner ``ss_cross``), keeps the
mismatch sections and the seed of signoff's header, and runs 17 fF and 150 fF on Q with CLK slews of 100 ps and
1.5 ns. The output starts where D = 0 leaves it; each capture is read when CLK falls, at the end of the CLK high
time that the cell's description states (6 ns, printed in its datasheet), and again before the next edge. Two
rows judge it: ``convert_ss_dfflc_mscc_1`` (nominal devices) and ``convert_ss_mm_dfflc_mscc_1`` (``samples = 30``,
signoff's fixed seeds). On the cell as it was (``signoff sim signoff/anysupply.toml convert_ss_dfflc_mscc_1
--corner tt``, 2026-12-20): nominal devices missed both captures at 150 fF (Q at 0.25 V when CLK fell, CLK slew
100 ps) and Q rose 3.94 ns after CLK at 17 fF; 25 of the 30 samples missed.

The attempts. Each ran the committed bench on the cell's extracted netlist with the devices' sizes edited, with
signoff's own headers of that run (nominal devices, and samples 1 to 30), in a driver script written apart (not
committed), 2026-12-20:

1. The keepers released as their node falls: XPK1's gate on a new VDDH inverter of U1, XPK0's on Z = !U0, both
   keepers 0.15 um wide. Nominal devices capture (slowest 2712 ps); 2 of 30 samples miss. Not kept: the release
   waits for the node to cross an inverter's threshold, which is where the fight stalls; with Q as the gate a
   rising Q weakens the keeper sooner at light loads.
2. The keepers 0.15 um wide at the lengths that the keeper row holds (1.57 and 2.30 um): nominal devices capture
   (2710 ps); 2 of 30 samples miss, both at 150 fF, where Q rises slowly and holds XPK1 on. The same at the
   lengths of before (1.60, 2.20 um): 2 of 30 miss.
3. Attempt 2 with the clocked width split towards U1: XNT1 0.42 um, XNT0 0.30 um (0.72 um together, so that CLK's
   load stays). Nominal devices capture (2423 ps); every sample captures, the slowest in 3860 ps. Kept.

A wider XNT0 and XNT1 would mend it as well, but CLK had 0.10 fF of room under its locked 3 fF. The drawn cell has
XPK0 2.46 um long, the room that the keeper row leaves (attempt 3 had 2.30 um).

The drawn cell (32 sites, as before; ``signoff run signoff/anysupply.toml --only drc,lvs,pex,lef,abutment,original``
passed, 2026-12-20), its extracted netlist under the same benches (``signoff sim`` of each, 2026-12-20):

- ``convert_ss_dfflc_mscc_1``: captures, slowest 2416 ps; ``convert_ss_mm_dfflc_mscc_1``: all 30 samples capture,
  slowest 3281 ps.
- ``convert_dfflc_mscc_1`` at the cross corner: captures, slowest 1675 ps (before: 2424 ps).
- ``cin_dfflc_mscc_1``: D 2.888 fF and CLK 2.898 fF at tt (before: 2.888 and 2.895 fF); bound 3 fF.
- ``static_dfflc_mscc_1``: ratio 1.00 at tt and ss; worst VDDH current 1.35 nA at ss (before 1.36 nA).

The narrower keepers restore a node more slowly after charge sharing. A transient written apart (not committed)
pulsed D during CLK's low phase so that the nodes under the clocked nMOS were discharged, then clocked the held
value, at tt, ss (125 C and -40 C), sf, fs, ff and the ss crossing, nominal devices and 10 mismatch samples each:
U1's lowest dip is 0.83 V at ss, 125 C (0.91 V before), and Q moved at most 0.043 V (ff, 125 C); no sample lost
its value.

State: fixed. The rows are judged by ``signoff run``; the commit messages of issue 20 give the same runs.

Later finding: cclc_1 stalls between the rails at the ss crossing
-----------------------------------------------------------------

Issue 21 reported it. At the same crossing (process ss, -40 C, VDDH 1.32 V, VDDL 0.742 V), after A falls, X is
pulled down only by XND (gate AB, at VDDL) against the keeper XPK (gate XN), which keeps its full VDDH drive until X
falls past XN's inverter. With the kit's mismatch some samples held X near 0.78 V for hundreds of ns, drawing tens
of uA from VDDH. ``convert_cclc_1`` runs only at process sf with nominal devices, and no bench used the mismatch
models.

The bench. ``benches/convert_ss_cclc_1.py`` sets the ss crossing as the flip-flops' bench does, and keeps the
mismatch sections and seed of signoff's header. It runs 10 fF and 150 fF on X with A slews of 100 ps and 1.5 ns,
and asks X within 10% of its rail 8 ns after each edge of A (the settling time that cclc_1's description states and
its datasheet prints) and at the end of the phase. Rows ``convert_ss_cclc_1`` (nominal devices) and
``convert_ss_mm_cclc_1`` (``samples = 30``). On the cell as it was (``signoff sim signoff/anysupply.toml
convert_ss_cclc_1``, 2026-12-20): with nominal devices X was 0.33 V and 0.57 V 8 ns after A fell at 150 fF; 27 of
the 30 samples missed an edge, some with X held at 0.80 V.

The bench also showed the rise failing: in one sample X never rose, because U's discharge through XNU1 (gate A,
at VDDL) lost to U's keeper XPUK (gate X) in the same way.

The attempts. Each ran the committed bench on the cell's extracted netlist with sizes edited, with signoff's own
headers of that run (nominal devices, and samples 1 to 30), in a driver script written apart (not committed),
2026-12-20:

1. XND widened to two fingers of 1.18 um (2.36 um): nominal devices convert (slowest 3381 ps); 2 of 30 samples
   miss, on both edges (the rise through XPUK).
2. XPK narrowed to 0.40 um: nominal devices convert (4112 ps); 3 of 30 samples miss.
3. Attempt 1 with XPUK at 0.15/0.60 um: every sample converts, the slowest in 4000 ps. Kept.

XPK at 0.40 um with XPUK at 0.15 um also converted every sample (slowest 5058 ps), but at tt and 150 fF X's rise
transition grew from 812 to 1260 ps and X reached 98% of VDDH 8.7 ns after A (5.0 ns before)
(``python studies/cclc/fastedge.py --heavy``, 2026-12-20): XPK ends X's rise at heavy loads. A wider XND costs A
nothing: AB, not A, drives it.

The drawn cell (9 sites, as before; XN's GatPoly rerouted between XPU's gate and XND so that XND's fingers fill the
nMOS band; ``signoff run signoff/anysupply.toml --only drc,lvs,pex,lef,abutment,original`` passed, and ``--only
faults`` caught the three faults, rewritten on the new layout, 2026-12-20). Its extracted netlist (``signoff sim``
of each bench, 2026-12-20): ``convert_ss_cclc_1`` converts (slowest 3378 ps); all 30 samples convert (slowest
3801 ps); ``convert_cclc_1`` converts (slowest 414 ps at -40 C, 650 ps before); A 2.42 fF at tt, as before; static
ratio 1.00, worst VDDH current 0.81 nA at ss (0.79 nA before).

State: fixed. The rows are judged by ``signoff run``; the commit messages of issue 21 give the same runs.

Later finding: the characteriser's settled reference was not settled at ss
--------------------------------------------------------------------------

Issue 22 reported it. Every setup, hold and pulse-width search judges clock-to-output against 1.1 times a
reference: a transient with D settled far from the measured edges (``anysupply/flipflop.py``, trial kind
"settled"). That trial spaced its events by the ramps and 1 ns only, so D moved about 2.2 ns after the clock edge
that stored the other value. At ss dfflc_phl_1's pulse is still open then (its hold is about 2.7 ns), so QN followed
D before the measured edge, and the reference was no clean capture: 1873.6 ps capturing 1 and 1356.7 ps capturing
0 (CLK slew 10 ps, 17 fF), against 1211.8 and 564.2 ps with D moved 7 ns after each edge. Every search then accepted
a late D: the ss Liberty's setup of dfflc_phl_1 was -1039 and -1186 ps at 10 ps slews (D rising, falling), where a
bench with a settled reference measured -361 and -326 ps (the figures of the issue's report). The project's tests
had not seen it: signoff's arcs check asks only that the cell capture at each setup and be disturbed 30% short of
it, and the second computation of setup runs on the MSCC stand-in at tt.

The test. ``tests/test_flipflop_reference.py`` compares the characteriser's reference at ss (CLK slew 10 ps,
17 fF) with a transient written apart (``tests/cases/sequential/reference_late_d.sp``: D moved 7 ns after each
edge), within 1% or 2 ps, on the extracted dfflc_phl_1 and dfflc_mscc_1. Before the fix it failed on dfflc_phl_1
(1873.6 against 1211.8 ps); dfflc_mscc_1's agreed (495.5 against 495.5 ps).

The fix. The settled trial now spaces its events by the ramps and the cell's own settling window at the constraint
load (its description's ``[settle]``: 2.68 ns for dfflc_phl_1 at 17 fF), so that D moves about 5.6 ns after the
edge before; and a reference whose output is not within 10% of its other level just before a measured edge is
refused (tests on written results, a case just past each edge). The searches' own trials are unchanged: their
spacing grows with their bracket, and each step already refuses a trial that did not start from the other state.
After the fix (``make views``, 2026-12-20 17:13 UTC): the reference agrees within 0.5% (1209.5 / 561.4 ps); the ss
Liberty's setup of dfflc_phl_1 at 10 ps slews is -340.2 ps (D rising) and -292.9 ps (D falling), at 200 ps slews
-356.3 and -317.1 ps, each on the safe side of the report's -361, -326, -363 and -323 ps. At tt the setup of a
falling D at 10 ps slews is -164.5 ps (the report measured -181.9 ps). dfflc_mscc_1's reference moved by about
1 ps; its constraint entries moved by up to 12.6 ps at tt and 32.9 ps at ss (the committed Liberty before and after),
where its searches' tolerances run from 8.1 to 37.0 ps: a search's bracket, and so the steps it takes, follow
the reference.

State: fixed.
