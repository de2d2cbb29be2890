* The settled reference of a flip-flop, written apart from anysupply/flipflop.py: the cell stores 0 at the
* first rising clock edge, captures 1 at the second and 0 at the third, with D moved {late} after each edge
* (far past the cell's hold and a pulsed latch's pulse) and {lead} before the next. Pulse clock, PWL data,
* {load} on the output, the corner's supplies and temperature. The waveforms go to a text file (wrdata); the
* test finds the crossings itself, by linear interpolation.
* Placeholders in braces are filled by tests/test_flipflop_reference.py.
.lib cornerMOSlv.lib mos_{process}
.temp {temp}
.option method=gear reltol=1e-4
.include "{netlist}"
vh vh 0 {vddh}
vl vl 0 {vddl}
vclk ck 0 pulse(0 {vddl} {first} {ramp} {ramp} {high} {period})
vd d 0 pwl(0 0 {d_up} 0 '{d_up} + {dramp}' {vddl} {d_down} {vddl} '{d_down} + {dramp}' 0)
xff {ports} {cell}
cl out 0 {load}
.control
set num_threads=1
tran 1p {stop} 0 {tmax}
wrdata {waves} v(ck) v(out)
echo anysupply_run_done
quit
.endc
.end
