cin_cclc_1: A input capacitance of cclc_1, charge into A over each edge divided by VDDL
* Row cin_cclc_1 (figure a_ff in fF, printed by benches/cin_charge.py --pins a from this run's log).
* cclc_1: X = A, level shifter from VDDL to VDDH (cross-coupled pMOS converter; Level conversion for
* dual-supply systems, Section III, Fig. 1(a)). The lock bounds A at 3 fF because cclc_1 stands in front
* of sg13g2_dfrbp_1 in use case 1, as D of a level-converting flip-flop is bounded.
* A is a straight ramp from 0 to VDDL and back with a 50 ps slew from 20% to 80% (83.3 ps rail to
* rail), as D and CLK in the flip-flops' cin benches. X drives 10 fF to VSS, the load of the project's
* other bench of cclc_1 (convert_cclc_1), not the characteriser's 1 fF: X hangs behind the output inverter,
* so A's charge does not see it. On the extracted netlist this deck with 1 fF on X gave the same figures in
* their first four digits (a_ff 2.855 fF at tt, 2.755 fF at ss; ngspice through signoff sim).
* The charge into A is the integral of A's source current from 20 ps before an edge starts to 5.9 ns
* after, less A's standing current (read at the window's end) times the window (5.92 ns), as CLK's in
* the flip-flops' cin benches; it is divided by VDDL:
*   ca_<rise|fall>_ff   one edge's charge over VDDL, in fF
*   held_<rise|fall>    1 when X shows A's level 0.1 ns before the edge (within 10% of its VDDH rail), else 0
* A rise counts the charge that A's source delivers, a fall the charge it takes back; both are positive
* for a capacitance. The post script prints a_ff, the greater of the two, and fails when X was not at
* A's level before an edge.
* Sequence: A rises at 1 ns and falls at 7 ns; the run ends at 13 ns.
.option gmin=1e-15
XDUT a x vh vl 0 cclc_1
VH vh 0 {vdd}
VL vl 0 {vddl}
VA a 0 pwl(0 0 1n 0 1.0833n {vddl} 7n {vddl} 7.0833n 0)
CL x 0 10f
* .csparam makes the supplies vectors of the control block
.csparam vddh_v={vdd}
.csparam vddl_v={vddl}
.control
set num_threads=1
tran 1p 13n 0 5p
meas tran k_rise integ i(va) from=0.98n to=6.90n
meas tran s_rise find i(va) at=6.90n
meas tran o_rise find v(x) at=0.9n
let ca_rise_ff = -(k_rise - s_rise * 5.92e-9) / vddl_v * 1e15
let held_rise = o_rise lt 0.1 * vddh_v
print ca_rise_ff held_rise
meas tran k_fall integ i(va) from=6.98n to=12.90n
meas tran s_fall find i(va) at=12.90n
meas tran o_fall find v(x) at=6.9n
let ca_fall_ff = (k_fall - s_fall * 5.92e-9) / vddl_v * 1e15
let held_fall = o_fall gt 0.9 * vddh_v
print ca_fall_ff held_fall
.endc
.end
