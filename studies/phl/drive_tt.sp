* PHL drive figures at the typical corner: the devices and drain node of drive_cross.sp ("dfflc_phl_1: how
* the first sizes were chosen", section What sets the sizes). Process tt, 25 C, VDDH 1.2 V, VDDL 0.825 V
* (VDDL_NOM). One operating point each, both drains at 0.66 V: sg13_lv_nmos w=1u l=0.13u with its gate at
* VDDL; sg13_lv_pmos w=1u with its gate at 0 and its source at VDDH, at l = 0.13, 0.5 and 1.0 um.
* Prints the drain currents in uA. Run: ngspice -b drive_tt.sp, PDK=ihp-sg13g2, the kit's .spiceinit beside it.
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vddh=1.2
.param vddl=0.825
.param vds=0.66
VGN gn 0 {vddl}
VDN dn 0 {vds}
XN dn gn 0 0 sg13_lv_nmos w=1u l=0.13u
VSP sp 0 {vddh}
VGP gp 0 0
VDP dp 0 {vds}
XP1 dp gp sp sp sg13_lv_pmos w=1u l=0.13u
.control
set num_threads=1
op
let in_ua = -vdn#branch * 1e6
let ip_l013_ua = vdp#branch * 1e6
print in_ua ip_l013_ua
alter @n.xp1.nsg13_lv_pmos[l] = 0.5e-6
op
let ip_l050_ua = vdp#branch * 1e6
print ip_l050_ua
alter @n.xp1.nsg13_lv_pmos[l] = 1.0e-6
op
let ip_l100_ua = vdp#branch * 1e6
print ip_l100_ua
quit
.endc
.end
