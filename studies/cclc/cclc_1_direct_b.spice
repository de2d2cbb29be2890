* cclc_1, study deck direct_b (direct topology): written by studies/cclc/fastedge.py --write direct_b;
* not the cell's schematic. X = A, A at VDDL swing, X at VDDH swing.
* No converter latch. X falls through XND, on AB = !A (the VDDL inverter XNI, XPI): one VDDL inverter
* after A falls. X rises through XPU, on U: A and XN = !X (XNU1, XNU2) discharge U while X is still low,
* against the weak XPUK (gate X); once X has risen, XN falls, the discharge stops and XPUR (gate XN)
* raises U again. The weak XPK (gate XN) keeps X high while A is high; XND holds X low while A is low.
* Each output edge follows a VDDL node rising into an nMOS gate (AB) or a falling VDDH node (U).
* Swings: A and AB are VDDL-swing and drive nMOS gates and the VDDL pMOS XPI only. The VDDH pMOS gates
* (U, X, XN) swing to VDDH in every static state (Library design, section 2, R3).
* cells/cclc_1/sizing.md, "Both output edges fast", gives its runs and figures.
* Widths in um are totals; ng is the finger count in the template's bands.
.subckt cclc_1 A X VDDH VDDL VSS
XNI AB A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XPI AB A VDDL VDDL sg13_lv_pmos w=0.61u l=0.13u ng=1
XND X AB VSS VSS sg13_lv_nmos w=1.60u l=0.13u ng=2
XNU1 U A U1 VSS sg13_lv_nmos w=0.80u l=0.13u ng=1
XNU2 U1 XN VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XPUK U X VDDH VDDH sg13_lv_pmos w=0.30u l=0.60u ng=1
XPUR U XN VDDH VDDH sg13_lv_pmos w=0.40u l=0.13u ng=1
XPU X U VDDH VDDH sg13_lv_pmos w=1.17u l=0.13u ng=1
XNX XN X VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XPX XN X VDDH VDDH sg13_lv_pmos w=0.30u l=0.13u ng=1
XPK X XN VDDH VDDH sg13_lv_pmos w=0.30u l=0.64u ng=1
.ends cclc_1
