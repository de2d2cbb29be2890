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
