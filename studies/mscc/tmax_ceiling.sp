* Time-step ceiling of the flip-flop characteriser's transients: clock-to-Q of the MSCC stand-in
* (tests/cases/sequential/dfflc_mscc_1_standin.spice) with the largest step at 25, 20 (the
* characteriser's TMAX) and 3.3 ps.
* tt, 25 C, VDDH 1.2 V, VDDL 0.825 V; CLK and D straight ramps of 50 ps slew (20% to 80%) at VDDL swing;
* 17 fF on Q; the characteriser's options. CLK rises at 2.5 ns with D = 1 (Q rises) and at 4.8 ns with D = 0
* (Q falls); delay from CLK at 50% of VDDL to Q at 50% of VDDH. Prints both delays at each ceiling, and
* each one's difference from the 3.3 ps run, in ps.
* Run: ngspice -b tmax_ceiling.sp from this folder, PDK=ihp-sg13g2, the kit's .spiceinit beside it.
.lib cornerMOSlv.lib mos_tt
.temp 25
.option method=gear reltol=1e-4 chgtol=1e-16
.include ../../tests/cases/sequential/dfflc_mscc_1_standin.spice
XDUT clk d q vddh vddl 0 dfflc_mscc_1
VVDDH vddh 0 1.2
VVDDL vddl 0 0.825
* ramps of 50 ps / 0.6 = 83.3 ps rail to rail, centred on each edge's 50% time
VCLK clk 0 pwl(0 0 0.158333n 0 0.241667n 0.825 1.158333n 0.825 1.241667n 0 2.458333n 0 2.541667n 0.825
+ 3.458333n 0.825 3.541667n 0 4.758333n 0 4.841667n 0.825)
VD d 0 pwl(0 0 1.458333n 0 1.541667n 0.825 3.758333n 0.825 3.841667n 0)
CQ q 0 17f
.control
set num_threads=1
tran 4.167p 6n 0 25p
meas tran rise trig v(clk) val=0.4125 rise=2 targ v(q) val=0.6 rise=1 td=2.5n
meas tran fall trig v(clk) val=0.4125 rise=3 targ v(q) val=0.6 fall=1 td=4.8n
tran 4.167p 6n 0 20p
meas tran rise trig v(clk) val=0.4125 rise=2 targ v(q) val=0.6 rise=1 td=2.5n
meas tran fall trig v(clk) val=0.4125 rise=3 targ v(q) val=0.6 fall=1 td=4.8n
tran 4.167p 6n 0 3.3p
meas tran rise trig v(clk) val=0.4125 rise=2 targ v(q) val=0.6 rise=1 td=2.5n
meas tran fall trig v(clk) val=0.4125 rise=3 targ v(q) val=0.6 fall=1 td=4.8n
let rise_3p3_ps = tran3.rise * 1e12
let fall_3p3_ps = tran3.fall * 1e12
let rise_25_ps = tran1.rise * 1e12
let fall_25_ps = tran1.fall * 1e12
let rise_20_ps = tran2.rise * 1e12
let fall_20_ps = tran2.fall * 1e12
let rise_25_diff_ps = rise_25_ps - rise_3p3_ps
let fall_25_diff_ps = fall_25_ps - fall_3p3_ps
let rise_20_diff_ps = rise_20_ps - rise_3p3_ps
let fall_20_diff_ps = fall_20_ps - fall_3p3_ps
print rise_3p3_ps fall_3p3_ps
print rise_25_ps fall_25_ps rise_25_diff_ps fall_25_diff_ps
print rise_20_ps fall_20_ps rise_20_diff_ps fall_20_diff_ps
quit
.endc
.end
