* a header in the form signoff writes for a command bench at one mismatch sample of a row with samples = N (tt),
* model files named as the kit's .spiceinit finds them; the test puts a seed in place of @SEED@
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerMOShv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ_mismatch
.lib cornerDIO.lib dio_tt
.option seed=@SEED@
.temp 25
.param vdd=1.2
.param vddl=0.825
