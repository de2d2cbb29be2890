second transient of cclc_1 at the ss crossing, written apart from the convert_ss bench
* Not the bench's method: a pulse source in place of the ramp list, no .meas; the waveforms go to a
* text file (wrdata) and the test finds the 50% crossings by linear interpolation itself.
* The test fills the @...@ fields with the ss crossing of template.corners() and the bench's
* ramp (0 to 100%), phase, load and edge times.
.lib cornerMOSlv.lib mos_ss
.temp @TEMP@
.include @CELL@
VHH nh 0 @VDDH@
VLL nl 0 @VDDL@
VIN nin 0 pulse(0 @VDDL@ @DELAY@n @RAMP@n @RAMP@n @WIDTH@n 100n)
XC nin nout nh nl 0 cclc_1
CLOAD nout 0 @LOAD@f
.control
set num_threads=1
tran 1p @STOP@n 0 2p
wrdata @OUT@ v(nin) v(nout)
quit
.endc
.end
