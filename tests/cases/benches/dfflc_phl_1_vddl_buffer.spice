* Fault stand-in for the static bench: dfflc_phl_1's stand-in with its output inverter driven through a
* two-inverter VDDL buffer of X (XL). QN = !D at the rising edge of CLK still holds, but XL is a VDDL-swing
* node on the gate of the VDDH pMOS XPO (Library design, section 2, R3; second review of the plan, case 1).
.subckt dfflc_phl_1 CLK D QN VDDH VDDL VSS ldl=0.6u wmn1=1.5u wmn23=3.0u wfn=0.6u wfp=0.15u
+ lfp=0.4u wkn=0.15u lkn=0.39u wkp=0.15u lkp=0.8u won=0.5u wop=0.75u
XN1 C1 CLK VSS VSS sg13_lv_nmos w=0.42u l={ldl} ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XP1 C1 CLK VDDL VDDL sg13_lv_pmos w=0.64u l={ldl} ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XN2 C2 C1 VSS VSS sg13_lv_nmos w=0.42u l={ldl} ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XP2 C2 C1 VDDL VDDL sg13_lv_pmos w=0.64u l={ldl} ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XN3 C3 C2 VSS VSS sg13_lv_nmos w=0.42u l={ldl} ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XP3 C3 C2 VDDL VDDL sg13_lv_pmos w=0.64u l={ldl} ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XNA1 PB CLK NA VSS sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XNA2 NA C3 VSS VSS sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XPA1 PB CLK VDDL VDDL sg13_lv_pmos w=0.64u l=0.13u ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XPA2 PB C3 VDDL VDDL sg13_lv_pmos w=0.64u l=0.13u ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XNP CK PB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XPP CK PB VDDL VDDL sg13_lv_pmos w=1.12u l=0.13u ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
XMN1 D CK X VSS sg13_lv_nmos w={wmn1} l=0.13u ad={wmn1*0.34u} as={wmn1*0.34u} pd={2*wmn1+0.68u} ps={2*wmn1+0.68u}
XMN2 XB CK NS VSS sg13_lv_nmos w={wmn23} l=0.13u ad={wmn23*0.34u} as={wmn23*0.34u} pd={2*wmn23+0.68u} ps={2*wmn23+0.68u}
XMN3 NS D VSS VSS sg13_lv_nmos w={wmn23} l=0.13u ad={wmn23*0.34u} as={wmn23*0.34u} pd={2*wmn23+0.68u} ps={2*wmn23+0.68u}
XNF XB X VSS VSS sg13_lv_nmos w={wfn} l=0.13u ad={wfn*0.34u} as={wfn*0.34u} pd={2*wfn+0.68u} ps={2*wfn+0.68u}
XPF XB X VDDH VDDH sg13_lv_pmos w={wfp} l={lfp} ad={wfp*0.34u} as={wfp*0.34u} pd={2*wfp+0.68u} ps={2*wfp+0.68u}
XNK X XB VSS VSS sg13_lv_nmos w={wkn} l={lkn} ad={wkn*0.34u} as={wkn*0.34u} pd={2*wkn+0.68u} ps={2*wkn+0.68u}
XPK X XB VDDH VDDH sg13_lv_pmos w={wkp} l={lkp} ad={wkp*0.34u} as={wkp*0.34u} pd={2*wkp+0.68u} ps={2*wkp+0.68u}
XNB1 XN X VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XPB1 XN X VDDL VDDL sg13_lv_pmos w=0.64u l=0.13u
XNB2 XL XN VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XPB2 XL XN VDDL VDDL sg13_lv_pmos w=0.64u l=0.13u
XNO QN XL VSS VSS sg13_lv_nmos w={won} l=0.13u ad={won*0.34u} as={won*0.34u} pd={2*won+0.68u} ps={2*won+0.68u}
XPO QN XL VDDH VDDH sg13_lv_pmos w={wop} l=0.13u ad={wop*0.34u} as={wop*0.34u} pd={2*wop+0.68u} ps={2*wop+0.68u}
.ends dfflc_phl_1
