* Provisional CCLC of the VDDL sweep (schematic): cross-coupled sg13_lv_pmos pair on VDDH, sg13_lv_nmos
* pull-downs driven by A and by the cell's own VDDL inverter, a VDDH output inverter.
* After "Level conversion for dual-supply systems", Section III, Fig. 1(a). X = A.
* Sizes are provisional: picked from a few trial runs of the constraint benches, not swept for energy or delay;
* they are subcircuit parameters so that a later sweep can change them. Widths and lengths in metres.
* Diffusion areas and perimeters follow the kit's schematic convention (0.34 um each side of the gate).
* Swings: A and AB are VDDL-swing and drive nMOS gates and the VDDL pMOS only. The VDDH pMOS gates
* (XT, XB) are VDDH-swing in every static state (Library design, section 2, R3).
.subckt as_cclc A X VDDH VDDL VSS wpd=2.5u wcp=0.20u lcp=0.13u
* input inverter on VDDL
XNI AB A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XPI AB A VDDL VDDL sg13_lv_pmos w=0.64u l=0.13u ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
* pull-downs: A high pulls XB low, AB high pulls XT low
XN1 XB A VSS VSS sg13_lv_nmos w={wpd} l=0.13u ad={wpd*0.34u} as={wpd*0.34u} pd={2*wpd+0.68u} ps={2*wpd+0.68u}
XN2 XT AB VSS VSS sg13_lv_nmos w={wpd} l=0.13u ad={wpd*0.34u} as={wpd*0.34u} pd={2*wpd+0.68u} ps={2*wpd+0.68u}
* cross-coupled pMOS on VDDH
XP1 XB XT VDDH VDDH sg13_lv_pmos w={wcp} l={lcp} ad={wcp*0.34u} as={wcp*0.34u} pd={2*wcp+0.68u} ps={2*wcp+0.68u}
XP2 XT XB VDDH VDDH sg13_lv_pmos w={wcp} l={lcp} ad={wcp*0.34u} as={wcp*0.34u} pd={2*wcp+0.68u} ps={2*wcp+0.68u}
* output inverter on VDDH
XNO X XB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XPO X XB VDDH VDDH sg13_lv_pmos w=1.12u l=0.13u ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
.ends as_cclc
