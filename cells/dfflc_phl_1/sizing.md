# dfflc_phl_1: how the first sizes were chosen

Circuit: "Level conversion for dual-supply systems", Section IV-D, Fig. 9, as the text describes it; the
figure's drawing could not be read from the text available to the project. An nMOS pass gate MN1 (D to X)
driven by a pulse CK; a series pull-down MN2-MN3 (gates CK and D) on XB; a VDDH half-latch, the forward
inverter XNF-XPF (X to XB) and the keeper XNK-XPK (XB to X); QN = !X through the VDDH output inverter
XNO-XPO. CK comes from CLK through the NAND ND1 (XNA1, XNA2, XPA1, XPA2), whose other input is CLK delayed
and inverted by IV1 to IV3 (XNI1 to XPI3), and the inverter IVC (XNC, XPC), all on VDDL.

These are first sizes: capture at every corner with margin first, then the least clock-to-QN at tt. They are
not minimum-EDP sizes.

## Sizes (um)

| device | role | W | L | fingers |
|---|---|---|---|---|
| XNI1..3, XPI1..3 | delay line IV1 to IV3 on VDDL | 0.30 | 0.80 | 1 |
| XNA1, XNA2 | ND1 pull-down, CLK next to PB | 1.18 | 0.13 | 1 |
| XPA1, XPA2 | ND1 pull-ups on VDDL | 0.80 | 0.13 | 1 |
| XNC | IVC nMOS | 1.00 | 0.13 | 1 |
| XPC | IVC pMOS on VDDL | 2.00 | 0.13 | 2 |
| XMN1 | MN1, pass gate D to X | 1.18 | 0.13 | 1 |
| XMN2 | MN2, gate CK, on XB | 1.18 | 0.13 | 1 |
| XMN3 | MN3, gate D | 0.90 | 0.13 | 1 |
| XNF | forward inverter nMOS | 0.30 | 0.13 | 1 |
| XPF | forward inverter pMOS on VDDH | 0.15 | 0.80 | 1 |
| XNK | keeper nMOS | 0.30 | 0.13 | 1 |
| XPK | keeper pMOS on VDDH | 0.15 | 0.56 | 1 |
| XNO | output inverter nMOS | 1.18 | 0.13 | 1 |
| XPO | output inverter pMOS on VDDH | 0.64 | 0.13 | 1 |

XPF and XPK are 0.15 um wide: a dog-bone Activ, drawn by the half-latch PCell (`anysupply/pcells/halflatch.py`),
the only code path that draws one; mos_stack still rejects widths under 0.30 um.

## What sets the sizes

Two ratioed fights decide capture, each a VDDL-driven nMOS against a VDDH pMOS:
- writing 1: MN2-MN3 (gates at VDDL) pull XB down against XPF, whose gate X is still low;
- writing 0: MN1 (gate at VDDL) pulls X down against XPK, whose gate XB is still low; then XPF must raise XB
  far enough to turn XPK off before CK falls.

At the cross corner at -40 C (process sf, VDDH 1.32 V, VDDL 0.742 V) the nMOS are weakest and the pMOS
strongest. One operating point each (`studies/phl/drive_cross.sp`, ngspice, 2026-12-20: one sg13_lv_nmos 1/0.13 with its
gate at 0.742 V, one sg13_lv_pmos 1/L with its gate at 0 and its source at 1.32 V, both drains at 0.66 V) gave
40.4 uA for the nMOS and 266, 80.0 and 42.9 uA for the pMOS at L 0.13, 0.5 and 1.0 um; at tt 25 C
(`studies/phl/drive_tt.sp`: gates at 0.825 V and sources at 1.2 V, the same drain node) 100 uA and 166, 50.4,
27.1 uA. Both VDDH pMOS therefore have to be several times weaker than the nMOS they fight, which makes them
narrow and long, and XPK's weakness sets the clock-to-QN of the falling QN edge (writing 1), the slow edge.

The pulse must outlast the write of 0 at the cross corner with a 1.5 ns clock: the delay line's length sets
it. D's capacitance is MN3's gate plus MN1's diffusion; MN3 costs about 1.5 fF per um of width and MN1
about 0.9 fF per um (from the trials below), so MN1 is the wide one.

## Bench

`studies/phl/sizing.py`, on schematics, ngspice with the kit's PSP models, one thread a run, one folder a
run (`anysupply.spice`). QN drives 17 fF. D comes from inv_2's schematic on its own VDDL source, through a
0 V source that carries D's current. Corners from `anysupply.template.corners()`: tt (VDDH 1.20 V, VDDL
0.825 V, 25 C), ss (1.08 V, 0.742 V, 125 C), cross (process sf, 1.32 V, 0.742 V, at -40 C and 125 C).

- Capture, at tt, ss and cross: CLK an ideal ramp, 20 to 80% in 1.5 ns (0 to 100% in 2.5 ns); edges at 1,
  11 and 21 ns write 1, 0, 1 from the starting state X = 0. Captured: QN within 10% of the VDDH rails 9.9 ns
  after each edge starts. The least width of CK above VDDL/2 over the three edges is reported.
- Margin: the same capture bench at ss and at the cross corner with VDDL 5% lower (0.705 V).
- Delay, at tt: CLK through inv_2 from a 60 ps ramp. Clock-to-QN from CLK at VDDL/2 to QN at VDDH/2, each
  edge; CK's width at VDDL/2 after that edge; D's capacitance as the charge into D over its rising and
  falling edge with CLK low, over VDDL, the larger.

## Runs (2026-12-19)

1. Trial runs (`--trial`, about 60 size vectors in batches). The provisional sizes of the VDDL sweep
   (studies/vddl/phl.sp) captured at no corner with these benches: XB was not pulled low against the
   forward pMOS. In order, the trials found: the forward pMOS must be narrow and long (XB reached only 1.09 V
   at cross -40 C with XPF 0.30/0.30); MN2 and MN3 wide and the keeper pMOS long (MN1 reached X = 0.45 V
   only after 0.6 ns against XPK 0.15/0.50 at cross -40 C); the pulse long enough for XB to rise after a
   write of 0 (a delay line of 0.30/0.50 devices, 820 ps of pulse at tt, missed cross -40 C; 0.30/0.60, 1.02 ns,
   captured at every corner but missed the margin corner cross -40 C at 0.705 V). The first point to capture
   at every corner and every margin corner was START in `studies/phl/sizing.py`: clock-to-QN 769.2 ps
   (QN falling) and 392.7 ps (QN rising), D 2.535 fF.
2. The coordinate search (`--search`) from START with the margin corners, D bounded at 2.6 fF on the
   schematic, the delay line held. It was stopped after two rounds of its 0.2 step (26 candidates a round,
   8 runs each); each round improved by one move: XPK's length 0.70 to 0.56 um (699.4 ps), then XPO's width
   0.80 to 0.64 um (682.9 ps / 411.7 ps). Those are the committed sizes (CHOSEN).
3. The check (`--check --margin`) on `cells/dfflc_phl_1/dfflc_phl_1.spice`:

   | figure | tt |
   |---|---|
   | clock-to-QN, QN falling (D = 1) | 682.9 ps |
   | clock-to-QN, QN rising (D = 0) | 411.7 ps |
   | CK width, 60 ps clock edge | 1500.6 ps |
   | D capacitance, CLK low | 2.535 fF |

   | corner (CLK 20 to 80% 1.5 ns) | captures 1, 0, 1 | least CK width |
   |---|---|---|
   | tt 25 C | yes | 1434 ps |
   | ss 125 C | yes | 2489 ps |
   | cross -40 C | yes | 1422 ps |
   | cross 125 C | yes | 1956 ps |
   | ss 125 C, VDDL 0.705 V | yes | 2731 ps |
   | cross -40 C, VDDL 0.705 V | yes | 1609 ps |
   | cross 125 C, VDDL 0.705 V | yes | 2094 ps |

## Not run, and open

- The extracted netlist (layout of 32 sites, `signoff extract`, 2026-12-19), with `studies/phl/sizing.py --check` pointed at it, tt:
  clock-to-QN 724.5 ps with QN falling and 412.6 ps with QN rising, CK pulse 1615.8 ps, D capacitance 2.530 fF; the 1, 0, 1
  sequence is captured at tt, ss, cross -40 C and cross 125 C, and at the three margin corners.
- The pulse is wide (1.5 ns at tt): the hold time will be about as long. The paper expects a pulsed LCFF's
  wide sampling window to be absorbed by the VDDL gates before it (Section V-A); the library's Liberty must
  say it. A shorter pulse needs a faster write of 0 at the cross corner (a stronger XPF, which the write of
  1 forbids there, or a wider MN1, which D's capacitance bounds).
- Clock-to-QN is far from the paper's PHL; the cross corner's ratioed fights, not the topology's logic
  depth, set it. The search was stopped early; the EDP sweep (studies/edp) comes later.
- Mismatch, the ff corner, clock slews other than the two above, loads other than 17 fF, energy, setup and
  hold were not run.
- D's capacitance was not compared with a second, separately written simulation here; the cin bench
  (benches/cin_dfflc_phl_1.sp) is the project's measure.
