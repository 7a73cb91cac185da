# Clamp groups placed fixed (FIRM, DEF FIXED) before global placement, as tap insertion is.
# Each group is ev_guard_dh, ev_clamp_rc_dh and ev_guard_dh on one double-height row,
# with ev_tap_dh and ev_decap_dh across the same width and one site past each end
# on the double-height rows above and below, which keeps logic 5 um from the clamp.

cut_rows

set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]

# group layout in sites
set guard_sites 11
set clamp_sites 180
set tap_sites 4
set decap_sites 8
set group_sites [expr {2 * $guard_sites + $clamp_sites}]

# two power-stripe pitches apart, so every group sits alike under the stripes
set group_pitch [expr {int(round(151.2 * $dbu))}]
set group_offset [expr {int(round(20.16 * $dbu))}]
set clamp_rows {3 11}

proc evrac_master {name} {
  set master [[ord::get_db] findMaster $name]
  if { $master == "NULL" } {
    utl::error FLW 901 "place_clamps: master $name is not in the LEF, allowed: the cells of lef/evrac.lef"
  }
  return $master
}

proc evrac_place {block name master x row} {
  set inst [odb::dbInst_create $block [evrac_master $master] $name]
  $inst setOrient [$row getOrient]
  $inst setLocation $x [lindex [$row getOrigin] 1]
  $inst setPlacementStatus FIRM
  return $inst
}

# double-height rows, bottom up; each starts on a VSS rail
set rows {}
foreach row [$block getRows] {
  if { [[$row getSite] getName] == "ev_dh_site" } {
    lappend rows [list [lindex [$row getOrigin] 1] $row]
  }
}
set rows [lmap item [lsort -integer -index 0 $rows] { lindex $item 1 }]
if { [llength $rows] == 0 } {
  utl::error FLW 902 "place_clamps: no ev_dh_site rows, allowed: a floorplan with ADDITIONAL_SITES = ev_dh_site"
}

# a double-height cell stands only where the single row beneath starts on VSS (R0)
set vss_rails {}
foreach row [$block getRows] {
  if { [[$row getSite] getName] == "CoreSite" && [$row getOrient] == "R0" } {
    lappend vss_rails [lindex [$row getOrigin] 1]
  }
}
foreach row $rows {
  if { [lsearch -exact $vss_rails [lindex [$row getOrigin] 1]] < 0 } {
    utl::error FLW 905 "place_clamps: row [$row getName] starts on no VSS rail, allowed: ev_dh_site rows on R0 CoreSite rows"
  }
}

set site [expr {[[[lindex $rows 0] getSite] getWidth]}]
set core [$block getCoreArea]
set placed 0
foreach index $clamp_rows {
  if { $index < 1 || $index >= [llength $rows] - 1 } {
    utl::error FLW 903 "place_clamps: clamp row $index has no row on both sides, allowed: 1 to [expr {[llength $rows] - 2}]"
  }
  set row [lindex $rows $index]
  set origin [lindex [$row getOrigin] 0]
  set group 0
  for {set x [expr {[$core xMin] + $group_offset}]} \
      {$x + ($group_sites + 1) * $site <= [$core xMax] - $site} \
      {set x [expr {$x + $group_pitch}]} {
    # snap to the row's sites
    set x [expr {$origin + (($x - $origin + $site - 1) / $site) * $site}]
    set name "evrac_r${index}_g${group}"

    # guard, clamp, guard
    evrac_place $block ${name}_guard_left ev_guard_dh $x $row
    evrac_place $block ${name}_clamp ev_clamp_rc_dh [expr {$x + $guard_sites * $site}] $row
    evrac_place $block ${name}_guard_right ev_guard_dh [expr {$x + ($guard_sites + $clamp_sites) * $site}] $row

    # taps and decaps above and below, taps at both ends and as many between as the width needs
    set left [expr {$x - $site}]
    set span [expr {$group_sites + 2}]
    set taps 2
    while { ($span - $taps * $tap_sites) % $decap_sites != 0 } {
      incr taps
      if { $taps * $tap_sites > $span } {
        utl::error FLW 904 "place_clamps: $span sites hold no run of ev_tap_dh and ev_decap_dh, allowed: a group width that does"
      }
    }
    set decaps [expr {($span - $taps * $tap_sites) / $decap_sites}]
    set sequence {}
    for {set chunk 0} {$chunk < $taps} {incr chunk} {
      lappend sequence ev_tap_dh
      if { $chunk < $taps - 1 } {
        set share [expr {($decaps * ($chunk + 1)) / ($taps - 1) - ($decaps * $chunk) / ($taps - 1)}]
        lappend sequence {*}[lrepeat $share ev_decap_dh]
      }
    }
    foreach side {below above} neighbour [list [lindex $rows [expr {$index - 1}]] [lindex $rows [expr {$index + 1}]]] {
      set at $left
      set count 0
      foreach master $sequence {
        evrac_place $block ${name}_${side}_$count $master $at $neighbour
        set at [expr {$at + ($master == "ev_tap_dh" ? $tap_sites : $decap_sites) * $site}]
        incr count
      }
    }
    incr group
    incr placed
  }
}
puts "place_clamps: $placed clamp groups on rows $clamp_rows"
