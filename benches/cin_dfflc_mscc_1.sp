cin_dfflc_mscc_1: D and CLK input capacitance of dfflc_mscc_1, charge into the pin over each edge divided by VDDL
* Rows cin_dfflc_mscc_1 (figure d_ff) and cin_clk_dfflc_mscc_1 (figure clk_ff), in fF, printed by
* benches/cin_charge.py --pins d,clk from this run's log.
* dfflc_mscc_1: master-slave LCFF with a cross-coupled converter
* (Level conversion for dual-supply systems, Section IV-C, Fig. 6).
* As in the bench of Level conversion for dual-supply systems, Section IV-B: each input's capacitance with
* 17 fF on Q, taken as charge over swing at VDDL.
* D and CLK are straight ramps from 0 to VDDL and back with a 50 ps slew from 20% to 80% (83.3 ps rail
* to rail): the slew at which the project's characteriser reads input capacitance (anysupply/flipflop.py).
* The charge into a pin is the integral of its source's current from 20 ps before an edge starts to
* 2.9 ns after (D) or 5.9 ns after (CLK, 0.1 ns before the next event); it is divided by VDDL. CLK's
* window is the longer one because a CLK edge sets off the cell's own later events (the slave's flip,
* dfflc_phl_1's pulse, which ends 2.9 ns after CLK's edge starts at ss), and their Miller charge comes back
* through CLK. CLK's charge is taken less its standing current, read at the window's end, times the
* window (5.92 ns), as the characteriser takes it: the gates' tunnelling current through CLK, up to
* 10.5 nA on dfflc_mscc_1's extracted netlist at tt (ngspice, this deck), adds 0.075 fF over that window.
* D's charge is taken whole: D's standing current, 2.0 nA there, adds 0.007 fF over its 2.92 ns.
* D's edges are taken in each stored value and each clock state, CLK's in each stored value and each
* D level:
*   cd_q<stored>_clk<CLK>_<rise|fall>_ff   one D edge's charge over VDDL, in fF
*   cclk_q<stored>_d<D>_<rise|fall>_ff     one CLK edge's charge over VDDL, in fF
*   held_<edge>                            1 when the output shows the stored value 0.1 ns before the
*                                          edge (within 10% of its VDDH rail), else 0
* A rise counts the charge that the pin's source delivers, a fall the charge it takes back; both are
* positive for a capacitance. The post script benches/cin_charge.py prints d_ff and clk_ff, the greatest
* of each pin's eight, and fails when an edge's state was not held.
* Sequence, one event every 6 ns (stored is the value before the event):
*    1 CLK rises with D low and stores 0 (not measured: the state before it is the operating point's)
*    7 CLK falls: clk q0 d0 fall      13 D rises: d q0 clk0 rise      19 D falls: d q0 clk0 fall
*   25 D rises                        31 CLK rises: clk q0 d1 rise (stores 1)
*   37 D falls: d q1 clk1 fall        43 D rises: d q1 clk1 rise      49 CLK falls: clk q1 d1 fall
*   55 D falls: d q1 clk0 fall        61 D rises: d q1 clk0 rise      67 D falls
*   73 CLK rises: clk q1 d0 rise (stores 0)
*   79 D rises: d q0 clk1 rise        85 D falls: d q0 clk1 fall      91 D rises
*   97 CLK falls: clk q0 d1 fall     103 D falls                     109 CLK rises: clk q0 d0 rise
*  115 D rises                       121 CLK falls                   127 CLK rises (stores 1)
*  133 D falls                       139 CLK falls: clk q1 d0 fall   145 D rises
*  151 CLK rises: clk q1 d1 rise. The run ends at 157.
* Each D edge comes at least 6 ns after a CLK edge: a pulsed cell's pulse has ended (dfflc_phl_1's
* schematic at ss: CK above 50% of VDDL from 0.3 ns to 2.9 ns after CLK's edge starts), so D moves in a
* static clock state. CLK's four edges that the first 91 ns do not give come after them, so that D's
* edges and windows stay where the D bench had them.
.option gmin=1e-15
XDUT clk d q vh vl 0 dfflc_mscc_1
VH vh 0 {vdd}
VL vl 0 {vddl}
VCLK clk 0 pwl(0 0 1n 0 1.0833n {vddl} 7n {vddl} 7.0833n 0 31n 0 31.0833n {vddl} 49n {vddl} 49.0833n 0
+ 73n 0 73.0833n {vddl} 97n {vddl} 97.0833n 0 109n 0 109.0833n {vddl} 121n {vddl} 121.0833n 0 127n 0
+ 127.0833n {vddl} 139n {vddl} 139.0833n 0 151n 0 151.0833n {vddl})
VD d 0 pwl(0 0 13n 0 13.0833n {vddl} 19n {vddl} 19.0833n 0 25n 0 25.0833n {vddl} 37n {vddl} 37.0833n
+ 0 43n 0 43.0833n {vddl} 55n {vddl} 55.0833n 0 61n 0 61.0833n {vddl} 67n {vddl} 67.0833n 0 79n 0
+ 79.0833n {vddl} 85n {vddl} 85.0833n 0 91n 0 91.0833n {vddl} 103n {vddl} 103.0833n 0 115n 0
+ 115.0833n {vddl} 133n {vddl} 133.0833n 0 145n 0 145.0833n {vddl})
CL q 0 17f
* .csparam makes the supplies vectors of the control block
.csparam vddh_v={vdd}
.csparam vddl_v={vddl}
.control
set num_threads=1
tran 1p 157n 0 5p
* ---- D's edges
meas tran q_q0_clk0_rise integ i(vd) from=12.98n to=15.90n
meas tran o_q0_clk0_rise find v(q) at=12.9n
let cd_q0_clk0_rise_ff = -q_q0_clk0_rise / vddl_v * 1e15
let held_q0_clk0_rise = o_q0_clk0_rise lt 0.1 * vddh_v
print cd_q0_clk0_rise_ff held_q0_clk0_rise
meas tran q_q0_clk0_fall integ i(vd) from=18.98n to=21.90n
meas tran o_q0_clk0_fall find v(q) at=18.9n
let cd_q0_clk0_fall_ff = q_q0_clk0_fall / vddl_v * 1e15
let held_q0_clk0_fall = o_q0_clk0_fall lt 0.1 * vddh_v
print cd_q0_clk0_fall_ff held_q0_clk0_fall
meas tran q_q1_clk1_fall integ i(vd) from=36.98n to=39.90n
meas tran o_q1_clk1_fall find v(q) at=36.9n
let cd_q1_clk1_fall_ff = q_q1_clk1_fall / vddl_v * 1e15
let held_q1_clk1_fall = o_q1_clk1_fall gt 0.9 * vddh_v
print cd_q1_clk1_fall_ff held_q1_clk1_fall
meas tran q_q1_clk1_rise integ i(vd) from=42.98n to=45.90n
meas tran o_q1_clk1_rise find v(q) at=42.9n
let cd_q1_clk1_rise_ff = -q_q1_clk1_rise / vddl_v * 1e15
let held_q1_clk1_rise = o_q1_clk1_rise gt 0.9 * vddh_v
print cd_q1_clk1_rise_ff held_q1_clk1_rise
meas tran q_q1_clk0_fall integ i(vd) from=54.98n to=57.90n
meas tran o_q1_clk0_fall find v(q) at=54.9n
let cd_q1_clk0_fall_ff = q_q1_clk0_fall / vddl_v * 1e15
let held_q1_clk0_fall = o_q1_clk0_fall gt 0.9 * vddh_v
print cd_q1_clk0_fall_ff held_q1_clk0_fall
meas tran q_q1_clk0_rise integ i(vd) from=60.98n to=63.90n
meas tran o_q1_clk0_rise find v(q) at=60.9n
let cd_q1_clk0_rise_ff = -q_q1_clk0_rise / vddl_v * 1e15
let held_q1_clk0_rise = o_q1_clk0_rise gt 0.9 * vddh_v
print cd_q1_clk0_rise_ff held_q1_clk0_rise
meas tran q_q0_clk1_rise integ i(vd) from=78.98n to=81.90n
meas tran o_q0_clk1_rise find v(q) at=78.9n
let cd_q0_clk1_rise_ff = -q_q0_clk1_rise / vddl_v * 1e15
let held_q0_clk1_rise = o_q0_clk1_rise lt 0.1 * vddh_v
print cd_q0_clk1_rise_ff held_q0_clk1_rise
meas tran q_q0_clk1_fall integ i(vd) from=84.98n to=87.90n
meas tran o_q0_clk1_fall find v(q) at=84.9n
let cd_q0_clk1_fall_ff = q_q0_clk1_fall / vddl_v * 1e15
let held_q0_clk1_fall = o_q0_clk1_fall lt 0.1 * vddh_v
print cd_q0_clk1_fall_ff held_q0_clk1_fall
* ---- CLK's edges
meas tran k_q0_d0_fall integ i(vclk) from=6.98n to=12.90n
meas tran s_q0_d0_fall find i(vclk) at=12.90n
meas tran o_q0_d0_fall find v(q) at=6.9n
let cclk_q0_d0_fall_ff = (k_q0_d0_fall - s_q0_d0_fall * 5.92e-9) / vddl_v * 1e15
let held_q0_d0_fall = o_q0_d0_fall lt 0.1 * vddh_v
print cclk_q0_d0_fall_ff held_q0_d0_fall
meas tran k_q0_d1_rise integ i(vclk) from=30.98n to=36.90n
meas tran s_q0_d1_rise find i(vclk) at=36.90n
meas tran o_q0_d1_rise find v(q) at=30.9n
let cclk_q0_d1_rise_ff = -(k_q0_d1_rise - s_q0_d1_rise * 5.92e-9) / vddl_v * 1e15
let held_q0_d1_rise = o_q0_d1_rise lt 0.1 * vddh_v
print cclk_q0_d1_rise_ff held_q0_d1_rise
meas tran k_q1_d1_fall integ i(vclk) from=48.98n to=54.90n
meas tran s_q1_d1_fall find i(vclk) at=54.90n
meas tran o_q1_d1_fall find v(q) at=48.9n
let cclk_q1_d1_fall_ff = (k_q1_d1_fall - s_q1_d1_fall * 5.92e-9) / vddl_v * 1e15
let held_q1_d1_fall = o_q1_d1_fall gt 0.9 * vddh_v
print cclk_q1_d1_fall_ff held_q1_d1_fall
meas tran k_q1_d0_rise integ i(vclk) from=72.98n to=78.90n
meas tran s_q1_d0_rise find i(vclk) at=78.90n
meas tran o_q1_d0_rise find v(q) at=72.9n
let cclk_q1_d0_rise_ff = -(k_q1_d0_rise - s_q1_d0_rise * 5.92e-9) / vddl_v * 1e15
let held_q1_d0_rise = o_q1_d0_rise gt 0.9 * vddh_v
print cclk_q1_d0_rise_ff held_q1_d0_rise
meas tran k_q0_d1_fall integ i(vclk) from=96.98n to=102.90n
meas tran s_q0_d1_fall find i(vclk) at=102.90n
meas tran o_q0_d1_fall find v(q) at=96.9n
let cclk_q0_d1_fall_ff = (k_q0_d1_fall - s_q0_d1_fall * 5.92e-9) / vddl_v * 1e15
let held_q0_d1_fall = o_q0_d1_fall lt 0.1 * vddh_v
print cclk_q0_d1_fall_ff held_q0_d1_fall
meas tran k_q0_d0_rise integ i(vclk) from=108.98n to=114.90n
meas tran s_q0_d0_rise find i(vclk) at=114.90n
meas tran o_q0_d0_rise find v(q) at=108.9n
let cclk_q0_d0_rise_ff = -(k_q0_d0_rise - s_q0_d0_rise * 5.92e-9) / vddl_v * 1e15
let held_q0_d0_rise = o_q0_d0_rise lt 0.1 * vddh_v
print cclk_q0_d0_rise_ff held_q0_d0_rise
meas tran k_q1_d0_fall integ i(vclk) from=138.98n to=144.90n
meas tran s_q1_d0_fall find i(vclk) at=144.90n
meas tran o_q1_d0_fall find v(q) at=138.9n
let cclk_q1_d0_fall_ff = (k_q1_d0_fall - s_q1_d0_fall * 5.92e-9) / vddl_v * 1e15
let held_q1_d0_fall = o_q1_d0_fall gt 0.9 * vddh_v
print cclk_q1_d0_fall_ff held_q1_d0_fall
meas tran k_q1_d1_rise integ i(vclk) from=150.98n to=156.90n
meas tran s_q1_d1_rise find i(vclk) at=156.90n
meas tran o_q1_d1_rise find v(q) at=150.9n
let cclk_q1_d1_rise_ff = -(k_q1_d1_rise - s_q1_d1_rise * 5.92e-9) / vddl_v * 1e15
let held_q1_d1_rise = o_q1_d1_rise gt 0.9 * vddh_v
print cclk_q1_d1_rise_ff held_q1_d1_rise
.endc
.end
