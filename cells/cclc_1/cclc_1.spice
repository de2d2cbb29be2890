* cclc_1: X = A. A swings to VDDL, X to VDDH. Written apart from the layout.
* No converter latch: each output edge follows a VDDL node rising into an nMOS gate or a falling VDDH node.
* X falls through XND, on AB = !A (the cell's own VDDL inverter XNI, XPI): one VDDL inverter after A falls.
* X rises through XPU, on U: A and XN = !X (XNU1, XNU2) discharge U while X is still low, against the weak
* XPUK (gate X); once X has risen, XN falls, the discharge stops and XPUR (gate XN) raises U again.
* XPK (gate XN) keeps X high while A is high, and takes X's rise from where XPU lets go to VDDH; XND
* holds X low while A is low.
* Swings: A and AB are VDDL-swing and drive nMOS gates and the VDDL pMOS XPI only. The VDDH pMOS gates
* (U, X, XN) swing to VDDH in every static state (Library design, section 2, R3).
* Sizes from the circuit study (studies/cclc/fastedge.py, candidate direct_c: direct_b with XPK, XPX and
* XPUR resized); "cclc_1: how the sizes were chosen", sections "Both output edges fast", "X's rise at heavy
* loads" and "The ss crossing", gives the runs and figures. XND and XPUK differ from direct_c: XND 2.36 um in two fingers (direct_c 1.60), XPUK
* 0.15/0.60 (direct_c 0.30/0.60). At the ss_cross corner (process ss, -40 C, VDDH 1.32 V, VDDL 0.742 V)
* direct_c's XND (gate at VDDL) loses to the keeper XPK when X must fall, and XNU1 (gate A, at VDDL) loses
* to XPUK when U must fall for X's rise; the wider XND and the narrower XPUK mend both.
* Widths in um are totals; ng is the finger count.
*.PININFO A:I X:O VDDH:B VDDL:B VSS:B
.subckt cclc_1 A X VDDH VDDL VSS
* input inverter on VDDL: AB = !A
XNI AB A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XPI AB A VDDL VDDL sg13_lv_pmos w=0.61u l=0.13u ng=1
* X low: AB's nMOS, two fingers
XND X AB VSS VSS sg13_lv_nmos w=2.36u l=0.13u ng=2
* U low while A is high and X still low (XN high), in series
XNU1 U A U1 VSS sg13_lv_nmos w=0.80u l=0.13u ng=1
XNU2 U1 XN VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
* U high: the weak keeper on X, and the restore on XN once X has risen
XPUK U X VDDH VDDH sg13_lv_pmos w=0.15u l=0.60u ng=1
XPUR U XN VDDH VDDH sg13_lv_pmos w=0.30u l=0.13u ng=1
* X high: U's pMOS
XPU X U VDDH VDDH sg13_lv_pmos w=1.17u l=0.13u ng=1
* XN = !X on VDDH
XNX XN X VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XPX XN X VDDH VDDH sg13_lv_pmos w=0.60u l=0.13u ng=1
* keeps X high while A is high, and ends X's rise
XPK X XN VDDH VDDH sg13_lv_pmos w=0.80u l=0.64u ng=1
.ends cclc_1
