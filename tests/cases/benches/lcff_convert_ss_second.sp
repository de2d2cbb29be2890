second transient of an LCFF at the ss crossing, written apart from the convert_ss bench
* Not the bench's method: pulse sources in place of the ramp lists, no .meas; the waveforms go to a
* text file (wrdata) and the test finds the 50% crossings by linear interpolation itself.
* The test fills the @...@ fields with the ss crossing of template.corners(), the bench's CLK ramp
* (0 to 100%), CLK high time, D ramp, load, edge times and the output's starting level.
.lib cornerMOSlv.lib mos_ss
.temp @TEMP@
.include @CELL@
VHH nh 0 @VDDH@
VLL nl 0 @VDDL@
VCK nck 0 pulse(0 @VDDL@ @CLKDELAY@n @CLKRAMP@n @CLKRAMP@n @CLKWIDTH@n @PERIOD@n)
VDD ndat 0 pulse(0 @VDDL@ @DDELAY@n @DRAMP@n @DRAMP@n @DWIDTH@n 1000n)
XF nck ndat nout nh nl 0 @CELLNAME@
CLOAD nout 0 @LOAD@f
.ic v(nout)=@START@
.control
set num_threads=1
tran 1p @STOP@n 0 2p
wrdata @OUT@ v(nck) v(nout)
quit
.endc
.end
