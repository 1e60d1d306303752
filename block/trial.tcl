# Routing trial for flip-flop cells on the IHP SG13G2 platform (block/README.md).

proc setting {name default} {
  if {[info exists ::env($name)] && [string trim $::env($name)] ne ""} {
    return [string trim $::env($name)]
  }
  return $default
}

set block_dir [file dirname [file normalize [info script]]]
set out [setting TRIAL_OUT build/trial]
set lefs [setting TRIAL_LEFS ""]
set cells [setting TRIAL_CELLS ""]
set taps [setting TRIAL_TAPS ""]
set stages [setting TRIAL_STAGES 14]
set mixed [setting TRIAL_MIXED 0]
set iterations [setting TRIAL_ITER 10]
set access_points [setting TRIAL_ACCESS 3]
set python [setting PYTHON python3]

# The core starts at x = 3.36 um, a common multiple of the 0.48 um site and
# the 0.42 um Metal2 pitch, so chain.py can pick phases by site index. One
# empty row is left above and below the core for the pins.
set margin 3.36

file mkdir $out
foreach name {report.txt drc.rpt chain.v place.tcl trial.odb} {
  file delete -force $out/$name
}

# report
array set result {
  errors {}
  pin_access {not reached}
  access_errors {}
  violations -
  wire_length -
  phases {}
  phase_step {0.06 um}
}

proc write_report {status} {
  global result out cells taps stages access_points
  set lines [list "cells: [expr {$cells eq "" ? "none" : $cells}] ($stages stages per chain)"]
  if {$taps ne ""} {
    lappend lines "double-height taps on net vbn: $taps (placed R0 and MX at each phase; the placer turns each to its MX row)"
  }
  lappend lines "pin access ($access_points points per pin): $result(pin_access)"
  foreach line $result(access_errors) {
    lappend lines "  $line"
  }
  lappend lines "detailed-route violations: $result(violations)"
  lappend lines "wire length: $result(wire_length)"
  lappend lines "phases placed (Metal2 track offset in $result(phase_step) steps):"
  if {$result(phases) eq ""} {
    lappend lines "  none"
  }
  foreach line $result(phases) {
    lappend lines "  $line"
  }
  foreach error $result(errors) {
    lappend lines "error: $error"
  }
  lappend lines "result: $status"

  set file [open $out/report.txt w]
  puts $file [join $lines \n]
  close $file
  return $lines
}

proc finish {} {
  set status [expr {[llength $::result(errors)] ? "FAIL" : "PASS"}]
  set lines [write_report $status]
  puts "\ntrial: [join $lines "\ntrial: "]"
  exit [expr {$status eq "PASS" ? 0 : 1}]
}

proc fail {message} {
  lappend ::result(errors) $message
  finish
}

# A script error makes OpenROAD exit 1 before finish is reached. This first
# report then stays behind to say so.
write_report "FAIL (stopped early, see the log)"

proc error_lines {log} {
  regexp -all -inline -line {^\[ERROR .*$|^\[WARNING [^]]*\] Error: .*$} $log
}

# Run one step with its log captured, because the Tcl error of an OpenROAD
# command carries only the message code. The ERROR lines go into the report.
proc step {name command} {
  set ::step_log ""
  if {[catch {tee -variable ::step_log $command} message]} {
    set found [error_lines $::step_log]
    if {$found eq ""} {
      set found [list $message]
    }
    foreach line $found {
      lappend ::result(errors) "$name: $line"
    }
    finish
  }
}

# inputs
if {![info exists ::env(FLOW_HOME)] || ![file isdirectory $::env(FLOW_HOME)/platforms/ihp-sg13g2]} {
  fail "FLOW_HOME must name an OpenROAD flow folder with platforms/ihp-sg13g2"
}
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set kit_lef $platform/lef/sg13g2_stdcell.lef

foreach {name value} [list TRIAL_STAGES $stages TRIAL_ITER $iterations TRIAL_ACCESS $access_points] {
  if {![string is integer -strict $value] || $value < 1} {
    fail "$name must be a positive integer, not '$value'"
  }
}
if {![string is boolean -strict $mixed]} {
  fail "TRIAL_MIXED must be 0 or 1, not '$mixed'"
}
if {$lefs eq "" && $cells eq ""} {
  fail "no input: set TRIAL_LEFS to cell LEF files or TRIAL_CELLS to kit cells"
}
foreach lef $lefs {
  if {![file isfile $lef]} {
    fail "LEF file $lef does not exist"
  }
}

# libraries
proc master_names {} {
  set names {}
  foreach lib [[ord::get_db] getLibs] {
    foreach master [$lib getMasters] {
      lappend names [$master getName]
    }
  }
  return $names
}

step "read tech LEF" [list read_lef $platform/lef/sg13g2_tech.lef]
step "read kit LEF" [list read_lef $kit_lef]

# A cell LEF may define CoreSite again (lef/site.lef does). The kit's site
# is read first and stays, and OpenROAD skips the repeat with ODB-0394.
set lef_cells {}
foreach lef $lefs {
  set before [master_names]
  step "read $lef" [list read_lef $lef]
  foreach name [master_names] {
    if {$name ni $before} {
      lappend lef_cells $name
    }
  }
}
if {$cells eq ""} {
  set cells $lef_cells
}
if {$cells eq ""} {
  fail "no cell macro in TRIAL_LEFS ($lefs)"
}
foreach cell $cells {
  if {[[ord::get_db] findMaster $cell] eq "NULL"} {
    fail "cell $cell is in none of the LEF files read"
  }
}
set site [[[ord::get_db] findMaster sg13g2_inv_1] getSite]
set site_width [expr {[$site getWidth] / 1000.0}]
set site_height [expr {[$site getHeight] / 1000.0}]

# netlist
set command [list $python $block_dir/chain.py --out $out --stages $stages \
  --site-width $site_width --site-height $site_height --lef $kit_lef]
foreach tap $taps {
  lappend command --tap $tap
}
foreach lef $lefs {
  lappend command --lef $lef
}
if {$mixed} {
  lappend command --mixed
}
if {[catch {exec {*}$command {*}$cells 2>@1} message]} {
  fail [string trim $message]
}
step "read netlist" [list read_verilog $out/chain.v]
step "link" [list link_design trial]

# floorplan
set placements {}
proc place_at {instance row site {orient ""}} {
  lappend ::placements [list $instance $row $site $orient]
}
source $out/place.tcl

set core_width [expr {$trial_core_sites * $site_width}]
set core_height [expr {$trial_core_rows * $site_height}]
set die [list 0 0 [expr {$core_width + 2 * $margin}] [expr {$core_height + 2 * $site_height}]]
set core [list $margin $site_height [expr {$margin + $core_width}] [expr {$site_height + $core_height}]]
step "floorplan" [list initialize_floorplan -site [$site getName] -die_area $die -core_area $core]
step "tracks" [list source $platform/make_tracks.tcl]
step "rows" [list source $platform/tapcell.tcl]

# placement
set block [ord::get_db_block]
set rows [lsort -command {apply {{a b} {
  expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}
}}} [$block getRows]]
if {[llength $rows] != $trial_core_rows} {
  fail "floorplan has [llength $rows] rows, chain.py planned $trial_core_rows"
}

proc place_all {} {
  global placements rows site_width
  foreach placement $placements {
    lassign $placement instance row_index site_index orient
    set row [lindex $rows $row_index]
    lassign [$row getOrigin] x y
    if {$orient eq ""} {
      set orient [$row getOrient]
    }
    place_inst -name $instance -status PLACED -orientation $orient \
      -location [list [expr {$x / 1000.0 + $site_index * $site_width}] [expr {$y / 1000.0}]]
  }
}
step "place" place_all
step "pins" [list place_pins -hor_layers Metal3 -ver_layers Metal2]
step "legalise" detailed_placement
step "check placement" check_placement

# phases reached
# The phase is the distance of the cell origin from the nearest Metal2 track
# to its left, counted in steps of gcd(site, pitch), 0.06 um here.
proc gcd {a b} {
  while {$b} {
    lassign [list $b [expr {$a % $b}]] a b
  }
  return $a
}
set tracks [$block findTrackGrid [[ord::get_db_tech] findLayer Metal2]]
lassign [$tracks getGridPatternX 0] track_origin track_count track_pitch
set phase_step [gcd [$site getWidth] $track_pitch]
set result(phase_step) [format "%g um" [expr {$phase_step / 1000.0}]]
set every {}
for {set phase 0} {$phase < $track_pitch / $phase_step} {incr phase} {
  lappend every $phase
}

set cells [concat $cells $taps]
foreach cell $cells {
  set reached($cell,R0) {}
  set reached($cell,MX) {}
}
foreach instance [$block getInsts] {
  set cell [[$instance getMaster] getName]
  if {$cell ni $cells} {
    continue
  }
  set x [lindex [$instance getLocation] 0]
  set orient [string map {MY R0 R180 MX} [$instance getOrient]]
  lappend reached($cell,$orient) [expr {(($x - $track_origin) % $track_pitch) / $phase_step}]
}
# A double-height tap starts only on an MX row, where the placer turns it to
# the row's orientation, so its phases are counted over both orientations.
foreach cell $cells {
  set line [format %-18s $cell]
  set groups [expr {$cell in $taps ? {{R0 MX}} : {R0 MX}}]
  foreach orient {R0 MX} {
    set phases [lsort -integer -unique $reached($cell,$orient)]
    append line [format "  %s: %-14s" $orient [expr {$phases eq "" ? "-" : $phases}]]
  }
  foreach group $groups {
    set phases {}
    foreach orient $group {
      lappend phases {*}$reached($cell,$orient)
    }
    set missing {}
    foreach phase $every {
      if {$phase ni $phases} {
        lappend missing $phase
      }
    }
    if {$missing ne ""} {
      lappend result(errors) "$cell misses phase $missing in [join $group " or "] rows"
    }
  }
  lappend result(phases) [string trimright $line]
}

# power
# Metal1 followpin rails only, because the platform's TopMetal ring and
# stripes do not fit a core this small. Net names and rail width are those
# of pdn.tcl.
proc power_grid {} {
  add_global_connection -net VDD -pin_pattern {^VDD$} -power
  add_global_connection -net VSS -pin_pattern {^VSS$} -ground
  global_connect
  set_voltage_domain -name CORE -power VDD -ground VSS
  define_pdn_grid -name grid -voltage_domains CORE
  add_pdn_stripe -grid grid -layer Metal1 -width 0.44 -followpins
  pdngen
}
step "power grid" power_grid

# routing
foreach {name layer} {MIN_ROUTING_LAYER Metal2 MAX_ROUTING_LAYER Metal5} {
  if {![info exists ::env($name)]} {
    set ::env($name) $layer
  }
}
set_thread_count 1
step "routing layers" [list source $platform/fastroute.tcl]
step "global route" global_route

# detailed_route stops with DRT-0073 once pin access has listed every pin
# without an access point, so its log is kept for the report.
set ::step_log ""
set routed [expr {![catch {
  tee -variable ::step_log [list detailed_route -output_drc $out/drc.rpt \
    -droute_end_iter $iterations -min_access_points $access_points -verbose 1]
} message]}]
set log $::step_log
catch {write_db $out/trial.odb}

set failures [regexp -all -inline -line {^\[ERROR DRT-0073\].*$} $log]
if {$failures ne ""} {
  set result(pin_access) failed
  set result(access_errors) $failures
  lappend result(errors) "pin access failed, [llength $failures] pins without an access point (DRT-0073)"
} elseif {[string match "*DRT-0166*" $log]} {
  set result(pin_access) done
}

if {$routed} {
  set counts [regexp -all -inline {Number of violations = (\d+)} $log]
  set result(violations) [expr {$counts eq "" ? 0 : [lindex $counts end]}]
  if {$result(violations)} {
    lappend result(errors) "$result(violations) detailed-route violations, see $out/drc.rpt"
  }
  set lengths [regexp -all -inline {Total wire length = ([0-9.]+) um} $log]
  if {$lengths ne ""} {
    set result(wire_length) "[lindex $lengths end] um"
  }
} elseif {$failures eq ""} {
  set found [error_lines $log]
  if {$found eq ""} {
    set found [list $message]
  }
  foreach line $found {
    lappend result(errors) "detailed route: $line"
  }
}

finish
