* Provisional MSCC of the VDDL sweep (schematic): master-slave level-converting flip-flop with a
* cross-coupled converter, after "Level conversion for dual-supply systems", Section IV-C, Fig. 6.
* The figure itself could not be read from the text available to the project; this topology follows the
* text: a VDDL master latch whose two outputs drive clocked sg13_lv_nmos pull-down stacks into a
* cross-coupled VDDH latch (the converter and the slave in one), and a VDDH output inverter. Q = D at
* the rising edge of CLK.
* Sizes are provisional: picked from a few trial runs of the constraint benches, not swept for energy or delay;
* the converter's are subcircuit parameters. Widths and lengths in metres.
* Swings: D, CLK, CKB, CKI, M, MB and MF are VDDL-swing and drive nMOS gates and VDDL pMOS gates only.
* The VDDH pMOS gates (S, SB) are VDDH-swing in every static state (Library design, section 2, R3).
.subckt as_mscc D CLK Q VDDH VDDL VSS wst=2.0u wlp=0.15u llp=0.26u wln=0.30u
* clock inverters on VDDL: CKB = !CLK, CKI = CLK
XNC1 CKB CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XPC1 CKB CLK VDDL VDDL sg13_lv_pmos w=0.64u l=0.13u ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XNC2 CKI CKB VSS VSS sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XPC2 CKI CKB VDDL VDDL sg13_lv_pmos w=0.64u l=0.13u ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
* master, transparent while CLK is low: transmission gate D -> M
XNT1 D CKB M VSS sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XPT1 D CKI M VDDL sg13_lv_pmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
* MB = !M, MF = !MB, fed back to M through a transmission gate while CLK is high
XNM1 MB M VSS VSS sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XPM1 MB M VDDL VDDL sg13_lv_pmos w=0.64u l=0.13u ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XNM2 MF MB VSS VSS sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XPM2 MF MB VDDL VDDL sg13_lv_pmos w=0.64u l=0.13u ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XNT2 MF CKI M VSS sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XPT2 MF CKB M VDDL sg13_lv_pmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
* converter write stacks, active while CLK is high: M high pulls SB low, MB high pulls S low
XNW1 SB M W1 VSS sg13_lv_nmos w={wst} l=0.13u ad={wst*0.34u} as={wst*0.34u} pd={2*wst+0.68u} ps={2*wst+0.68u}
XNW2 W1 CKI VSS VSS sg13_lv_nmos w={wst} l=0.13u ad={wst*0.34u} as={wst*0.34u} pd={2*wst+0.68u} ps={2*wst+0.68u}
XNW3 S MB W2 VSS sg13_lv_nmos w={wst} l=0.13u ad={wst*0.34u} as={wst*0.34u} pd={2*wst+0.68u} ps={2*wst+0.68u}
XNW4 W2 CKI VSS VSS sg13_lv_nmos w={wst} l=0.13u ad={wst*0.34u} as={wst*0.34u} pd={2*wst+0.68u} ps={2*wst+0.68u}
* cross-coupled latch on VDDH
XPL1 SB S VDDH VDDH sg13_lv_pmos w={wlp} l={llp} ad={wlp*0.34u} as={wlp*0.34u} pd={2*wlp+0.68u} ps={2*wlp+0.68u}
XNL1 SB S VSS VSS sg13_lv_nmos w={wln} l=0.13u ad={wln*0.34u} as={wln*0.34u} pd={2*wln+0.68u} ps={2*wln+0.68u}
XPL2 S SB VDDH VDDH sg13_lv_pmos w={wlp} l={llp} ad={wlp*0.34u} as={wlp*0.34u} pd={2*wlp+0.68u} ps={2*wlp+0.68u}
XNL2 S SB VSS VSS sg13_lv_nmos w={wln} l=0.13u ad={wln*0.34u} as={wln*0.34u} pd={2*wln+0.68u} ps={2*wln+0.68u}
* output Q = !SB on VDDH
XNO Q SB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XPO Q SB VDDH VDDH sg13_lv_pmos w=1.12u l=0.13u ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
.ends as_mscc
