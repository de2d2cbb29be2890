# initialize_floorplan snaps a core's lower edge up to a multiple of the row height (IFP-0028).
#   openroad -exit -no_init studies/block/core_snap.tcl      from the project's root
# The block's die (77.76 x 38.22 um) with the core's lower left asked at (10.08, 10.08) um: prints the core
# and the rows that OpenROAD made. 10.08 um is 1.85 rows of 5.46 um; the block's generator puts the core at
# 10.92 um (two rows), so that this snap moves nothing.
read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef lef/anysupply_site.lef
read_lef cells/inv_2/inv_2.lef
read_verilog studies/block/core_snap.v
link_design core_snap
initialize_floorplan -site anysupply_site -die_area {0 0 77.76 38.22} -core_area {10.08 10.08 67.68 27.30}
puts "core_snap: core asked (10.08 10.08 67.68 27.30), made ([ord::get_core_area])"
foreach row [[ord::get_db_block] getRows] {
  set origin [$row getOrigin]
  puts "core_snap: [$row getName] at ([expr {[lindex $origin 0] / 1000.0}], [expr {[lindex $origin 1] / 1000.0}]) um, [$row getSiteCount] sites"
}
