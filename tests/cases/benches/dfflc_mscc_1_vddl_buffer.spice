* Fault stand-in for the static bench: dfflc_mscc_1's stand-in with its output inverter driven through a
* two-inverter VDDL buffer of SB (SBL). Q = D at the rising edge of CLK still holds, but SBL is a
* VDDL-swing node on the gate of the VDDH pMOS XPO (Library design, section 2, R3; second review of the plan,
* case 1): with SBL high at VDDL, XPO leaks against XNO. Raising D and CLK alone would leave SBL at VDDL.
.subckt dfflc_mscc_1 CLK D Q VDDH VDDL VSS wst=2.0u wlp=0.15u llp=0.26u wln=0.30u
XNC1 CKB CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XPC1 CKB CLK VDDL VDDL sg13_lv_pmos w=0.64u l=0.13u ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XNC2 CKI CKB VSS VSS sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XPC2 CKI CKB VDDL VDDL sg13_lv_pmos w=0.64u l=0.13u ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XNT1 D CKB M VSS sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XPT1 D CKI M VDDL sg13_lv_pmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XNM1 MB M VSS VSS sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XPM1 MB M VDDL VDDL sg13_lv_pmos w=0.64u l=0.13u ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XNM2 MF MB VSS VSS sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XPM2 MF MB VDDL VDDL sg13_lv_pmos w=0.64u l=0.13u ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XNT2 MF CKI M VSS sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XPT2 MF CKB M VDDL sg13_lv_pmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XNW1 SB M W1 VSS sg13_lv_nmos w={wst} l=0.13u ad={wst*0.34u} as={wst*0.34u} pd={2*wst+0.68u} ps={2*wst+0.68u}
XNW2 W1 CKI VSS VSS sg13_lv_nmos w={wst} l=0.13u ad={wst*0.34u} as={wst*0.34u} pd={2*wst+0.68u} ps={2*wst+0.68u}
XNW3 S MB W2 VSS sg13_lv_nmos w={wst} l=0.13u ad={wst*0.34u} as={wst*0.34u} pd={2*wst+0.68u} ps={2*wst+0.68u}
XNW4 W2 CKI VSS VSS sg13_lv_nmos w={wst} l=0.13u ad={wst*0.34u} as={wst*0.34u} pd={2*wst+0.68u} ps={2*wst+0.68u}
XPL1 SB S VDDH VDDH sg13_lv_pmos w={wlp} l={llp} ad={wlp*0.34u} as={wlp*0.34u} pd={2*wlp+0.68u} ps={2*wlp+0.68u}
XNL1 SB S VSS VSS sg13_lv_nmos w={wln} l=0.13u ad={wln*0.34u} as={wln*0.34u} pd={2*wln+0.68u} ps={2*wln+0.68u}
XPL2 S SB VDDH VDDH sg13_lv_pmos w={wlp} l={llp} ad={wlp*0.34u} as={wlp*0.34u} pd={2*wlp+0.68u} ps={2*wlp+0.68u}
XNL2 S SB VSS VSS sg13_lv_nmos w={wln} l=0.13u ad={wln*0.34u} as={wln*0.34u} pd={2*wln+0.68u} ps={2*wln+0.68u}
XNB1 SBN SB VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XPB1 SBN SB VDDL VDDL sg13_lv_pmos w=0.64u l=0.13u
XNB2 SBL SBN VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XPB2 SBL SBN VDDL VDDL sg13_lv_pmos w=0.64u l=0.13u
XNO Q SBL VSS VSS sg13_lv_nmos w=0.74u l=0.13u ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XPO Q SBL VDDH VDDH sg13_lv_pmos w=1.12u l=0.13u ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
.ends dfflc_mscc_1
