* cclc_1 as committed before issue 11's redraw (the cross-coupled converter), copied from cells/cclc_1/cclc_1.spice at
* commit 3746512; not the cell's schematic. studies/cclc/fastedge.py's baseline "cclc" reads it.
* cclc_1: X = A. A swings to VDDL, X to VDDH. Written apart from the layout.
* A cross-coupled sg13_lv_pmos pair on VDDH, sg13_lv_nmos pull-downs driven by A and by the cell's own
* VDDL inverter, and a VDDH output inverter ("Level conversion for dual-supply systems", Section III, Fig. 1(a)).
* Swings: A and AB are VDDL-swing and drive nMOS gates and the VDDL pMOS only. The VDDH pMOS gates
* (XT, XB) swing to VDDH in every static state (Library design, section 2, R3).
* Sizes from studies/cclc/sizing.py; cells/cclc_1/sizing.md gives the runs and figures. One finger each.
*.PININFO A:I X:O VDDH:B VDDL:B VSS:B
.subckt cclc_1 A X VDDH VDDL VSS
* input inverter on VDDL: AB = !A
XNI AB A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XPI AB A VDDL VDDL sg13_lv_pmos w=0.30u l=0.13u ng=1
* pull-downs: A high pulls XB low, AB high pulls XT low
XN1 XB A VSS VSS sg13_lv_nmos w=0.70u l=0.13u ng=1
XN2 XT AB VSS VSS sg13_lv_nmos w=1.16u l=0.13u ng=1
* cross-coupled pair on VDDH, narrow and long so that the VDDL-driven pull-downs win at the cross corner
XP1 XB XT VDDH VDDH sg13_lv_pmos w=0.30u l=0.50u ng=1
XP2 XT XB VDDH VDDH sg13_lv_pmos w=0.30u l=0.26u ng=1
* output inverter on VDDH: X = !XB
XNO X XB VSS VSS sg13_lv_nmos w=0.62u l=0.13u ng=1
XPO X XB VDDH VDDH sg13_lv_pmos w=0.75u l=0.13u ng=1
.ends cclc_1
