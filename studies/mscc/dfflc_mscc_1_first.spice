* The first circuit of dfflc_mscc_1 (the cross-coupled converter): the cell's schematic as committed before
* issue 11's redraw (git 3746512), kept as a study deck for studies/mscc/fastedge.py --table mscc; not the cell's
* schematic, which is now the circuit cond_top_d (cells/dfflc_mscc_1/dfflc_mscc_1.spice).
* dfflc_mscc_1: Q = D at the rising edge of CLK. D and CLK swing to VDDL, Q to VDDH. Written apart from the layout.
* Master-slave level-converting flip-flop with a cross-coupled converter (MSCC), after "Level conversion for
* dual-supply systems", Section IV-C, Fig. 6. The figure's drawing could not be read from the text available
* to the project; this topology follows the text:
* - one clock inverter on VDDL, CKB = !CLK;
* - the master on VDDL: a clocked inverter from D to MB, on while CLK is low; M = !MB; a clocked inverter
*   from M back to MB, on while CLK is high; MB2 = !M, so that MB carries no large gate. D reaches
*   sg13_lv_nmos and VDDL sg13_lv_pmos gates only;
* - the converter, which is also the slave: sg13_lv_nmos write stacks, M over CLK to pull SB low and MB2
*   over CLK to pull S low, two chains a side, pull one side of a cross-coupled latch on VDDH (XPL1, XPL2,
*   XNL1, XNL2) low while CLK is high; while CLK is low the latch holds;
* - Q = !SB, an output inverter on VDDH.
* Swings: CLK, CKB, D, MB, M, MB2 and the internal nodes N1, N2, P1, P2, W1A, W1B, W2A and W2B are VDDL-swing and drive nMOS gates
* and VDDL pMOS gates only. The VDDH pMOS gates (S, SB) swing to VDDH in every static state
* (Library design, section 2, R3).
* First sizes from studies/mscc/sizing.py; cells/dfflc_mscc_1/sizing.md gives the runs and figures.
* Widths in um are totals; ng is the finger count.
*.PININFO CLK:I D:I Q:O VDDH:B VDDL:B VSS:B
.subckt dfflc_mscc_1 CLK D Q VDDH VDDL VSS
* clock inverter on VDDL: CKB = !CLK
XNC1 CKB CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XPC1 CKB CLK VDDL VDDL sg13_lv_pmos w=0.45u l=0.13u ng=1
* master input: MB = !D while CLK is low
XND1 N1 D VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
XND2 MB CKB N1 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
XPD1 P1 D VDDL VDDL sg13_lv_pmos w=0.60u l=0.13u ng=1
XPD2 MB CLK P1 VDDL sg13_lv_pmos w=0.60u l=0.13u ng=1
* master: M = !MB; MB = !M while CLK is high
XNM M MB VSS VSS sg13_lv_nmos w=0.90u l=0.13u ng=1
XPM M MB VDDL VDDL sg13_lv_pmos w=1.00u l=0.13u ng=1
XNF1 N2 M VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
XNF2 MB CLK N2 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
XPF1 P2 M VDDL VDDL sg13_lv_pmos w=0.60u l=0.13u ng=1
XPF2 MB CKB P2 VDDL sg13_lv_pmos w=0.60u l=0.13u ng=1
* MB2 = !M on VDDL, for the S side's write chains
XNB MB2 M VSS VSS sg13_lv_nmos w=0.90u l=0.13u ng=1
XPB MB2 M VDDL VDDL sg13_lv_pmos w=1.00u l=0.13u ng=1
* converter write stacks, on while CLK is high: M high pulls SB low, MB2 high pulls S low; two chains a side
XNW1A SB M W1A VSS sg13_lv_nmos w=1.18u l=0.13u ng=1
XNW2A W1A CLK VSS VSS sg13_lv_nmos w=1.18u l=0.13u ng=1
XNW1B SB M W1B VSS sg13_lv_nmos w=1.18u l=0.13u ng=1
XNW2B W1B CLK VSS VSS sg13_lv_nmos w=1.18u l=0.13u ng=1
XNW3A S MB2 W2A VSS sg13_lv_nmos w=1.18u l=0.13u ng=1
XNW4A W2A CLK VSS VSS sg13_lv_nmos w=1.18u l=0.13u ng=1
XNW3B S MB2 W2B VSS sg13_lv_nmos w=1.18u l=0.13u ng=1
XNW4B W2B CLK VSS VSS sg13_lv_nmos w=1.18u l=0.13u ng=1
* cross-coupled latch on VDDH: narrow, long pMOS so that the VDDL-driven stacks win at the cross corner;
* XPL1 raises SB, which drives the output inverter, and is the shorter of the two
XPL1 SB S VDDH VDDH sg13_lv_pmos w=0.30u l=0.40u ng=1
XPL2 S SB VDDH VDDH sg13_lv_pmos w=0.30u l=0.60u ng=1
XNL1 SB S VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XNL2 S SB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
* output inverter on VDDH: Q = !SB
XNO Q SB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XPO Q SB VDDH VDDH sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends dfflc_mscc_1
