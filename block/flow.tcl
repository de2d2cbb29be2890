# The block's grid and routing in OpenROAD (Library design, section 11; design review, findings O2 and O3).
#   openroad -exit block/flow.tcl             from the project's root
# Inputs  (BLOCK_IN,  default build/block): anysupply_block.v, placement.tcl, placement.json; the cells
#   (ANYSUPPLY_CELLS, which block/Makefile sets from the cells' descriptions) and their LEF
# Outputs (BLOCK_OUT, default build/block): 6_final.odb, 6_final.def, 6_final.v, drt.rpt, grid_NET.rpt,
#   times.txt (each step's wall time and the violations), wire.rpt (the routed signal wire by layer, OpenROAD's
#   report_wire_length -summary). A missing input, a gap in a row, an unreached supply shape or a routing violation
#   exits 1.
# The placement is fixed and gapless (FIRM). No step adds, resizes or moves a cell: no repair_design, no CTS,
# no fill. place_pins runs without -random and detailed_route with a fixed -or_seed.

set in_dir  [expr {[info exists ::env(BLOCK_IN)]  ? $::env(BLOCK_IN)  : "build/block"}]
set out_dir [expr {[info exists ::env(BLOCK_OUT)] ? $::env(BLOCK_OUT) : "build/block"}]
file mkdir $out_dir

set tech_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef

# Supply straps on Metal4, 0.84 um wide (two cuts in each via of the stacks, so that no Metal2 patch is added
# for minimum area), 0.60 um apart: a group of three (VSS, VDDH, VDDL) every 10.08 um, the first centred
# 1.44 um from the core's left edge. Every centre lies on a Metal4 track (the site width, 0.48 um, apart) when
# the core's edge does.
set strap_width 0.84
set strap_spacing 0.60
set strap_pitch 10.08
set strap_offset 1.44

# Each step's wall time goes to times.txt and the log.
set times {}
proc timed {name body} {
  global times
  set t0 [clock milliseconds]
  uplevel 1 $body
  set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
  lappend times [list $name $dt]
  puts [format "flow: %-16s %7.2f s" $name $dt]
}
proc fail {msg} {
  puts "flow: FAIL: $msg"
  exit 1
}
proc need_file {path} {
  if {![file exists $path]} { fail "missing $path" }
}

# The cells, from their descriptions (block/Makefile: python -m anysupply cells).
if {![info exists ::env(ANYSUPPLY_CELLS)] || [llength $::env(ANYSUPPLY_CELLS)] == 0} {
  fail "ANYSUPPLY_CELLS names no cell (block/Makefile sets it from python -m anysupply cells)"
}
set cells $::env(ANYSUPPLY_CELLS)

# Template figures (docs/template.md): site, height, track pitches, rails' widths and positions, in um.
# `python -m anysupply template` writes block/template.tcl from the template, as it writes the site LEF.
need_file block/template.tcl
source block/template.tcl
if {$template_vss_rail_width != $template_vddh_rail_width} {
  fail "template: the VSS and VDDH rails differ in width ($template_vss_rail_width, $template_vddh_rail_width);\
    one Metal1 followpin width serves both"
}

foreach f [list $tech_lef lef/anysupply_site.lef $in_dir/anysupply_block.v $in_dir/placement.tcl \
             $in_dir/placement.json] {
  need_file $f
}
foreach c $cells { need_file cells/$c/$c.lef }

# ---------------------------------------------------------------- read
timed read {
  read_lef $tech_lef
  read_lef lef/anysupply_site.lef
  foreach c $cells { read_lef cells/$c/$c.lef }
  foreach lib [glob -nocomplain lib/*typ*.lib] { read_liberty $lib }
  read_verilog $in_dir/anysupply_block.v
  link_design anysupply_block
}

# ---------------------------------------------------------------- floorplan
# Die and core from placement.json (python -m anysupply.block.placement): "die" and "core" each
# {"x0": .., "y0": .., "x1": .., "y1": ..}, in the file's "units" (nm or um).
proc json_box {text key scale} {
  set re [format {"%s"\s*:\s*\{([^\}]*)\}} $key]
  if {![regexp $re $text -> inner]} { fail "placement.json has no \"$key\": {x0, y0, x1, y1}" }
  set box {}
  foreach corner {x0 y0 x1 y1} {
    set re [format {"%s"\s*:\s*(-?[0-9.]+)} $corner]
    if {![regexp $re $inner -> v] || ![string is double -strict $v]} {
      fail "placement.json: \"$key\" has no number \"$corner\""
    }
    lappend box [expr {$v * $scale}]
  }
  return $box
}
set fh [open $in_dir/placement.json]
set placement_json [read $fh]
close $fh
if {![regexp {"units"\s*:\s*"([a-z]+)"} $placement_json -> units]} { fail "placement.json states no \"units\"" }
switch -- $units {
  nm { set scale 0.001 }
  um { set scale 1.0 }
  default { fail "placement.json: units \"$units\", not nm or um" }
}
set die  [json_box $placement_json die $scale]
set core [json_box $placement_json core $scale]
puts "flow: die {$die} um, core {$core} um"

timed floorplan {
  initialize_floorplan -site $template_site -die_area $die -core_area $core
  # Routing tracks: the template's grid (site width by track pitch) on every routing layer, from the die's
  # origin. A row's height is a whole number of tracks, so each row's rails and the VDDL rail lie on
  # horizontal tracks.
  foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0.0 -x_pitch $template_site_width -y_offset 0.0 -y_pitch $template_track
  }
}

# ---------------------------------------------------------------- placement
timed place {
  source $in_dir/placement.tcl
}
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
foreach inst [$block getInsts] {
  if {[$inst getPlacementStatus] ni {FIRM LOCKED}} {
    fail "instance [$inst getName] is [$inst getPlacementStatus], not FIRM"
  }
}

# Every row is gapless (design review, O2): `python -m anysupply gapless-check` judges placement.json before this
# flow and the routed DEF after it (make block-checks); the flow does not judge it again.

# ---------------------------------------------------------------- pins
# Signal pins on Metal3 (left and right) and Metal4 (top and bottom) at the die's edge, in the margin
# between die and core; none on Metal2, which the VDDL rails fill inside the rows.
timed pins {
  place_pins -hor_layers Metal3 -ver_layers Metal4 -corner_avoidance 1.0 -min_distance 0.96
}
check_placement -verbose
report_design_area

# ---------------------------------------------------------------- supplies
timed grid {
  add_global_connection -net VDDH -pin_pattern {^VDDH$} -power
  add_global_connection -net VDDL -pin_pattern {^VDDL$} -power
  add_global_connection -net VSS  -pin_pattern {^VSS$}  -ground
  global_connect

  # VDDL: a row-long Metal2 special wire over the cells' abutted Metal2 rails, one a row, at the template's y
  # (template_vddl_rail_y from the row's VSS edge; a flipped row has its VSS edge on top).
  set vddl [$block findNet VDDL]
  $vddl setSpecial
  set m2 [[ord::get_db_tech] findLayer Metal2]
  set vddl_wire [odb::dbSWire_create $vddl ROUTED]
  set half [expr {round($template_vddl_rail_width * $dbu / 2)}]
  set off  [expr {round($template_vddl_rail_y * $dbu)}]
  foreach row [$block getRows] {
    set rb [$row getBBox]
    if {[$row getOrient] in {R0 MY}} {
      set yc [expr {[$rb yMin] + $off}]
    } else {
      set yc [expr {[$rb yMax] - $off}]
    }
    odb::dbSBox_create $vddl_wire $m2 [$rb xMin] [expr {$yc - $half}] [$rb xMax] [expr {$yc + $half}] FOLLOWPIN
  }

  set_voltage_domain -name CORE -power VDDH -ground VSS -secondary_power VDDL
  define_pdn_grid -name core -voltage_domains CORE -pins Metal4
  # VDDH and VSS: Metal1 followpins on the rows' edge rails, as wide as the cells' rails.
  add_pdn_stripe -grid core -layer Metal1 -width $template_vss_rail_width -followpins
  # Straps on Metal4, VSS, VDDH and VDDL side by side, dropping to the rails through via stacks.
  add_pdn_stripe -grid core -layer Metal4 -width $strap_width -spacing $strap_spacing -pitch $strap_pitch \
    -offset $strap_offset -nets {VSS VDDH VDDL} -extend_to_core_ring
  add_pdn_connect -grid core -layers {Metal1 Metal4}
  add_pdn_connect -grid core -layers {Metal2 Metal4}
  pdngen
}
# Every supply shape, and each cell's supply pins, reach the block's pin of that net.
foreach net {VDDH VDDL VSS} {
  if {![check_power_grid -net $net -error_file $out_dir/grid_$net.rpt]} {
    fail "$net: the grid does not reach every shape and cell pin (see $out_dir/grid_$net.rpt)"
  }
}

# ---------------------------------------------------------------- routing
timed global_route {
  set_routing_layers -signal Metal2-Metal5
  global_route -congestion_iterations 50 -verbose
}
file delete -force $out_dir/drt.rpt
timed detailed_route {
  detailed_route -output_drc $out_dir/drt.rpt -or_seed 42 -verbose 1
}

# Zero violations from the detailed router, or the flow fails: the markers it left in the database and the
# entries of its report, whichever is larger.
need_file $out_dir/drt.rpt
set markers 0
foreach cat [$block getMarkerCategories] {
  incr markers [$cat getMarkerCount]
}
set fh [open $out_dir/drt.rpt]
set reported [regexp -all -line {^\s*violation type:} [read $fh]]
close $fh
set violations [expr {max($markers, $reported)}]
puts "flow: detailed routing violations: $violations"
# The routed signal wire by layer, printed and kept in wire.rpt for python -m anysupply block-report.
file delete -force $out_dir/wire.rpt
tee -file $out_dir/wire.rpt { report_wire_length -summary -detailed_route }
need_file $out_dir/wire.rpt

# ---------------------------------------------------------------- write
timed write {
  write_db      $out_dir/6_final.odb
  write_def     $out_dir/6_final.def
  write_verilog $out_dir/6_final.v
}

set fh [open $out_dir/times.txt w]
foreach t $times { puts $fh [format "%-16s %7.2f s" {*}$t] }
puts $fh [format "%-16s %7d" violations $violations]
close $fh
if {$violations > 0} { fail "$violations detailed routing violations (see $out_dir/drt.rpt)" }
puts "flow: done: $out_dir/6_final.odb, $out_dir/6_final.def"
