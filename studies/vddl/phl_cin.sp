* D capacitance of the sweep's provisional PHL (phl.sp, at its own sizes): tt, 25 C, VDDH 1.2 V,
* VDDL 0.825 V (VDDL_NOM), CLK held low. D ramps 0 to VDDL in 50 ps at 1 ns and back at 3 ns; the charge
* from D's source over each edge (0.1 ns before to 1 ns after) over the 0.825 V swing. Prints both, in fF.
* Run: ngspice -b phl_cin.sp from this folder, PDK=ihp-sg13g2, the kit's .spiceinit beside it.
.lib cornerMOSlv.lib mos_tt
.temp 25
.option method=gear reltol=1e-4 chgtol=1e-16
.include phl.sp
XDUT d clk qn vddh vddl 0 as_phl
VVDDH vddh 0 1.2
VVDDL vddl 0 0.825
VCLK clk 0 0
VD d 0 pwl(0 0 0.975n 0 1.025n 0.825 2.975n 0.825 3.025n 0)
CQN qn 0 17f
.control
set num_threads=1
tran 1p 4.5n 0 5p
meas tran q_rise integ i(vd) from=0.9n to=2.0n
meas tran q_fall integ i(vd) from=2.9n to=4.0n
let cin_rise_ff = -q_rise / 0.825 * 1e15
let cin_fall_ff = q_fall / 0.825 * 1e15
print cin_rise_ff cin_fall_ff
quit
.endc
.end
