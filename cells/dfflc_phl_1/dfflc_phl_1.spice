* dfflc_phl_1: pulsed half-latch level-converting flip-flop. QN = !D at the rising edge of CLK.
* D and CLK swing to VDDL; QN swings to VDDH. Written apart from the layout.
* Topology after "Level conversion for dual-supply systems", Section IV-D, Fig. 9, as the text describes it
* (the figure's drawing could not be read from the text available to the project): an nMOS pass gate MN1
* (D to X) driven by a pulse CK; a series pull-down MN2-MN3 (CK and D) on XB that triggers the VDDH
* pull-up loop; a VDDH half-latch, the forward inverter XNF-XPF (X to XB) and the weak keeper XNK-XPK
* (XB to X), restoring X to full swing; QN = !X through a VDDH output inverter, which decouples the loop
* from the load. The pulse CK comes from CLK by the NAND ND1 and the inverter delay line IV1 to IV3 on
* VDDL, then an inverter (IVC): CK is high for about the delay line's delay after each rising edge of CLK.
* Swings: CLK, C1, C2, C3, PB, CK, NA and D are VDDL-swing and drive nMOS gates and VDDL pMOS gates only.
* X is pulled towards VDDL minus a threshold by MN1 only while CK is high. In every static state CK is
* low, MN1 and MN2 are off, and the keeper holds X at VDDH or 0 and the forward inverter XB at 0 or VDDH:
* the VDDH pMOS gates (X on XPF and XPO, XB on XPK) sit at VDDH or 0 in every static state
* (Library design, section 2, R3). D reaches MN1's diffusion: D does not tolerate VDDH.
* First sizes, not minimum-EDP sizes: cells/dfflc_phl_1/sizing.md gives the runs (studies/phl/sizing.py).
* XPF and XPK are 0.15 um wide (a narrow Activ under a long gate, drawn by the half-latch PCell).
*.PININFO CLK:I D:I QN:O VDDH:B VDDL:B VSS:B
.subckt dfflc_phl_1 CLK D QN VDDH VDDL VSS
* delay line IV1 to IV3 on VDDL, long gates: C3 = !CLK, delayed
XNI1 C1 CLK VSS VSS sg13_lv_nmos w=0.30u l=0.80u ng=1
XPI1 C1 CLK VDDL VDDL sg13_lv_pmos w=0.30u l=0.80u ng=1
XNI2 C2 C1 VSS VSS sg13_lv_nmos w=0.30u l=0.80u ng=1
XPI2 C2 C1 VDDL VDDL sg13_lv_pmos w=0.30u l=0.80u ng=1
XNI3 C3 C2 VSS VSS sg13_lv_nmos w=0.30u l=0.80u ng=1
XPI3 C3 C2 VDDL VDDL sg13_lv_pmos w=0.30u l=0.80u ng=1
* ND1: PB = !(CLK and C3) on VDDL; CLK's nMOS next to PB
XNA1 PB CLK NA VSS sg13_lv_nmos w=1.18u l=0.13u ng=1
XNA2 NA C3 VSS VSS sg13_lv_nmos w=1.18u l=0.13u ng=1
XPA1 PB CLK VDDL VDDL sg13_lv_pmos w=0.80u l=0.13u ng=1
XPA2 PB C3 VDDL VDDL sg13_lv_pmos w=0.80u l=0.13u ng=1
* IVC: CK = !PB on VDDL, the pulse
XNC CK PB VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XPC CK PB VDDL VDDL sg13_lv_pmos w=2.00u l=0.13u ng=2
* MN1: pass gate, D to X while CK is high
XMN1 D CK X VSS sg13_lv_nmos w=1.18u l=0.13u ng=1
* MN2-MN3: XB pulled low while CK and D are high
XMN2 XB CK NS VSS sg13_lv_nmos w=1.18u l=0.13u ng=1
XMN3 NS D VSS VSS sg13_lv_nmos w=0.90u l=0.13u ng=1
* half-latch on VDDH: forward inverter X to XB, weak keeper XB to X
XNF XB X VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XPF XB X VDDH VDDH sg13_lv_pmos w=0.15u l=0.80u ng=1
XNK X XB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XPK X XB VDDH VDDH sg13_lv_pmos w=0.15u l=0.56u ng=1
* output inverter on VDDH: QN = !X
XNO QN X VSS VSS sg13_lv_nmos w=1.18u l=0.13u ng=1
XPO QN X VDDH VDDH sg13_lv_pmos w=0.64u l=0.13u ng=1
.ends dfflc_phl_1
