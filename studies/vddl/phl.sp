* Provisional PHL of the VDDL sweep (schematic): pulsed half-latch level-converting flip-flop, after
* "Level conversion for dual-supply systems", Section IV-D, Fig. 9. The figure itself could not be read
* from the text available to the project; this topology follows the text: a sg13_lv_nmos pass gate MN1
* driven by a pulse CK made by a NAND (ND1) and a three-inverter delay line (IV1 to IV3) off the VDDL
* clock; a VDDH half-latch (forward inverter and keeper) restoring full swing, set by the series
* pull-down MN2-MN3; an inverting output. QN = !D at the rising edge of CLK.
* Sizes are provisional: picked from a few trial runs of the constraint benches, not swept for energy or delay;
* they are subcircuit parameters. Widths and lengths in metres.
* Swings: D, CLK, C1 to C3, PB and CK are VDDL-swing and drive nMOS gates and VDDL pMOS gates only.
* X is pulled towards VDDL minus a threshold by MN1 only while CK is high; CK is low in every static
* state, and the keeper then holds X at VDDH or 0. The VDDH pMOS gates (X, XB) are therefore
* VDDH-swing in every static state (Library design, section 2, R3).
.subckt as_phl D CLK QN VDDH VDDL VSS ldl=0.6u wmn1=1.5u wmn23=3.0u wfn=0.6u wfp=0.15u
+ lfp=0.4u wkn=0.15u lkn=0.39u wkp=0.15u lkp=0.8u won=0.5u wop=0.75u
* delay line IV1 to IV3 on VDDL: C3 = !CLK, delayed
XN1 C1 CLK VSS VSS sg13_lv_nmos w=0.42u l={ldl} ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XP1 C1 CLK VDDL VDDL sg13_lv_pmos w=0.64u l={ldl} ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XN2 C2 C1 VSS VSS sg13_lv_nmos w=0.42u l={ldl} ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XP2 C2 C1 VDDL VDDL sg13_lv_pmos w=0.64u l={ldl} ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XN3 C3 C2 VSS VSS sg13_lv_nmos w=0.42u l={ldl} ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XP3 C3 C2 VDDL VDDL sg13_lv_pmos w=0.64u l={ldl} ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
* ND1: PB = !(CLK and C3) on VDDL
XNA1 PB CLK NA VSS sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XNA2 NA C3 VSS VSS sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XPA1 PB CLK VDDL VDDL sg13_lv_pmos w=0.64u l=0.13u ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XPA2 PB C3 VDDL VDDL sg13_lv_pmos w=0.64u l=0.13u ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
* CK = !PB on VDDL: the pulse, high for about the delay line after each rising edge of CLK
XNP CK PB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XPP CK PB VDDL VDDL sg13_lv_pmos w=1.12u l=0.13u ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
* MN1: pass gate D -> X while CK is high
XMN1 D CK X VSS sg13_lv_nmos w={wmn1} l=0.13u ad={wmn1*0.34u} as={wmn1*0.34u} pd={2*wmn1+0.68u} ps={2*wmn1+0.68u}
* MN2-MN3: XB pulled low while CK and D are high
XMN2 XB CK NS VSS sg13_lv_nmos w={wmn23} l=0.13u ad={wmn23*0.34u} as={wmn23*0.34u} pd={2*wmn23+0.68u} ps={2*wmn23+0.68u}
XMN3 NS D VSS VSS sg13_lv_nmos w={wmn23} l=0.13u ad={wmn23*0.34u} as={wmn23*0.34u} pd={2*wmn23+0.68u} ps={2*wmn23+0.68u}
* half-latch on VDDH: forward inverter X -> XB, keeper XB -> X
XNF XB X VSS VSS sg13_lv_nmos w={wfn} l=0.13u ad={wfn*0.34u} as={wfn*0.34u} pd={2*wfn+0.68u} ps={2*wfn+0.68u}
XPF XB X VDDH VDDH sg13_lv_pmos w={wfp} l={lfp} ad={wfp*0.34u} as={wfp*0.34u} pd={2*wfp+0.68u} ps={2*wfp+0.68u}
XNK X XB VSS VSS sg13_lv_nmos w={wkn} l={lkn} ad={wkn*0.34u} as={wkn*0.34u} pd={2*wkn+0.68u} ps={2*wkn+0.68u}
XPK X XB VDDH VDDH sg13_lv_pmos w={wkp} l={lkp} ad={wkp*0.34u} as={wkp*0.34u} pd={2*wkp+0.68u} ps={2*wkp+0.68u}
* output QN = !X on VDDH
XNO QN X VSS VSS sg13_lv_nmos w={won} l=0.13u ad={won*0.34u} as={won*0.34u} pd={2*won+0.68u} ps={2*won+0.68u}
XPO QN X VDDH VDDH sg13_lv_pmos w={wop} l=0.13u ad={wop*0.34u} as={wop*0.34u} pd={2*wop+0.68u} ps={2*wop+0.68u}
.ends as_phl
