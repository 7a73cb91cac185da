# Clamp groups are placed fixed (FIRM, DEF FIXED) before global placement, as tap insertion is.
# Each group is ev_guard_dh, a clamp and ev_guard_dh on one double-height row, with ev_tap_dh
# and ev_decap_dh across the same width and at least one site past each end on the double-height
# rows above and below, which keeps logic 5 um from the clamp.

cut_rows

set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]

# clamp master of each clamp row, rows counted from 0 at the bottom, unless the caller names its own
if { ![info exists clamp_rows] } {
  set clamp_rows {3 ev_clamp_rc_dh 6 ev_scr_qn_dh 9 ev_clamp_fb_dh 12 ev_clamp_ggn_dh 15 ev_clamp_rc_dh_x2}
}

# group layout in sites
set guard_sites 11
set tap_sites 4
set decap_sites 8

# TopMetal1 stripes as the platform's pdn.tcl draws them, VSS centred 13.6 um into the core
# and VDD half a pitch on
set stripe_pitch [expr {int(round(75.6 * $dbu))}]
set stripe_offset [expr {int(round(13.6 * $dbu))}]
set stripe_width [expr {int(round(2.2 * $dbu))}]

# A stripe's via stack lands on every rail it crosses, with pads on Metal2 to Metal5 as wide as the
# stripe and up to 0.31 um either side of the rail's centre line. A clamp's own shapes on those layers
# are kept 0.5 um from such a stack. The first group is wanted 20.16 um into the core, where
# ev_clamp_rc_dh has always stood.
set stack_reach [expr {int(round(0.31 * $dbu))}]
set stripe_clearance [expr {int(round(0.5 * $dbu))}]
set preferred_offset [expr {int(round(20.16 * $dbu))}]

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

# x ranges of a master's shapes above Metal1 that come near a rail, where a via stack would land
proc evrac_upper_spans {master band} {
  set boxes [$master getObstructions]
  foreach mterm [$master getMTerms] {
    foreach mpin [$mterm getMPins] {
      lappend boxes {*}[$mpin getGeometry]
    }
  }
  set rails [list 0 [expr {[$master getHeight] / 2}] [$master getHeight]]
  set spans {}
  foreach box $boxes {
    set layer [$box getTechLayer]
    if { $layer == "NULL" || [$layer getRoutingLevel] < 2 } {
      continue
    }
    foreach rail $rails {
      if { [$box yMin] < $rail + $band && [$box yMax] > $rail - $band } {
        lappend spans [list [$box xMin] [$box xMax]]
        break
      }
    }
  }
  return $spans
}

# a clamp at x is clear when none of its upper shapes comes near a stripe of either net
proc evrac_clear_of_stripes {spans x first step width clearance} {
  set half [expr {$width / 2}]
  foreach span $spans {
    set low [expr {$x + [lindex $span 0] - $clearance - $first}]
    set high [expr {$x + [lindex $span 1] + $clearance - $first}]
    for {set stripe [expr {int(floor(double($low - $half) / $step))}]} {$stripe * $step - $half < $high} {incr stripe} {
      if { $stripe * $step + $half > $low } {
        return 0
      }
    }
  }
  return 1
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

# clamp rows and the rows on both sides of each
if { [llength $clamp_rows] == 0 || [llength $clamp_rows] % 2 != 0 } {
  utl::error FLW 910 "place_clamps: clamp_rows is {$clamp_rows}, allowed: pairs of row and clamp master"
}
set taken {}
foreach {index master} $clamp_rows {
  if { ![string is integer -strict $index] || $index < 1 || $index >= [llength $rows] - 1 } {
    utl::error FLW 903 "place_clamps: clamp row $index is not one with a row on both sides, allowed: 1 to [expr {[llength $rows] - 2}]"
  }
  if { ![string match ev_clamp_* $master] && ![string match ev_scr_* $master] } {
    utl::error FLW 911 "place_clamps: row $index names $master, allowed: a clamp (ev_clamp_*, ev_scr_*), as evrac/spacing.py knows them"
  }
  foreach neighbour [list [expr {$index - 1}] $index [expr {$index + 1}]] {
    if { [lsearch -exact $taken $neighbour] >= 0 } {
      utl::error FLW 906 "place_clamps: clamp row $index shares row $neighbour with another clamp row, allowed: clamp rows at least 3 apart"
    }
    lappend taken $neighbour
  }
}

set site [[[lindex $rows 0] getSite] getWidth]
set core [$block getCoreArea]
set core_sites [expr {([$core xMax] - [$core xMin]) / $site}]
set placed 0
foreach {index master} $clamp_rows {
  set clamp_width [[evrac_master $master] getWidth]
  if { $clamp_width % $site != 0 } {
    utl::error FLW 907 "place_clamps: $master is [expr {double($clamp_width) / $dbu}] um wide, allowed: whole sites of [expr {double($site) / $dbu}] um"
  }
  set clamp_sites [expr {$clamp_width / $site}]
  set group_sites [expr {2 * $guard_sites + $clamp_sites}]

  # tap and decap run in whole taps, so its right end stands one to four sites past the guard
  set span [expr {(($group_sites + 2 + $tap_sites - 1) / $tap_sites) * $tap_sites}]
  if { $span > $core_sites } {
    set allowed [expr {($core_sites / $tap_sites) * $tap_sites - 2 * $guard_sites - 2}]
    utl::error FLW 908 "place_clamps: $master is $clamp_sites sites wide, allowed: at most $allowed sites ([expr {$allowed * double($site) / $dbu}] um) to fit the core with its guards"
  }

  # first position clear of the stripes, nearest the preferred offset, within one stripe pitch
  set row [lindex $rows $index]
  set origin [lindex [$row getOrigin] 0]
  set spans [evrac_upper_spans [evrac_master $master] [expr {$stack_reach + $stripe_clearance}]]
  set candidates {}
  for {set offset $site} {$offset < $site + $stripe_pitch} {incr offset $site} {
    set x [expr {[$core xMin] + $offset}]
    set x [expr {$origin + (($x - $origin + $site - 1) / $site) * $site}]
    if { $x - $site + $span * $site <= [$core xMax] } {
      lappend candidates [list [expr {abs($offset - $preferred_offset)}] $x]
    }
  }
  set start {}
  foreach candidate [lsort -integer -index 0 $candidates] {
    set x [lindex $candidate 1]
    if { [evrac_clear_of_stripes $spans [expr {$x + $guard_sites * $site}] [expr {[$core xMin] + $stripe_offset}] \
            [expr {$stripe_pitch / 2}] $stripe_width $stripe_clearance] } {
      set start $x
      break
    }
  }
  if { $start == "" } {
    utl::error FLW 909 "place_clamps: $master has Metal2 or above under a stripe's via stack wherever it stands, allowed: upper shapes near a rail that leave [expr {double($stripe_width + 2 * $stripe_clearance) / $dbu}] um free every [expr {double($stripe_pitch) / 2 / $dbu}] um"
  }

  # further groups whole stripe pitches on, so every group of a master sits alike under the stripes;
  # one pitch of 75.6 um is 157.5 sites, so the pitch is taken whole in sites as well
  set group_pitch [expr {(($span * $site + $stripe_pitch - 1) / $stripe_pitch) * $stripe_pitch}]
  while { $group_pitch % $site != 0 } {
    incr group_pitch $stripe_pitch
  }

  set group 0
  for {set x $start} {$x - $site + $span * $site <= [$core xMax]} {set x [expr {$x + $group_pitch}]} {
    set name "evrac_r${index}_g${group}"

    # guard, clamp, guard
    evrac_place $block ${name}_guard_left ev_guard_dh $x $row
    evrac_place $block ${name}_clamp $master [expr {$x + $guard_sites * $site}] $row
    evrac_place $block ${name}_guard_right ev_guard_dh [expr {$x + ($guard_sites + $clamp_sites) * $site}] $row

    # taps and decaps above and below, a tap at each end and a third where the decaps leave four sites
    set taps [expr {($span / $tap_sites) % 2 == 0 ? 2 : 3}]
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
      set at [expr {$x - $site}]
      set count 0
      foreach cell $sequence {
        evrac_place $block ${name}_${side}_$count $cell $at $neighbour
        set at [expr {$at + ($cell == "ev_tap_dh" ? $tap_sites : $decap_sites) * $site}]
        incr count
      }
    }
    incr group
    incr placed
  }
  puts "place_clamps: row $index, $master ($clamp_sites sites) in $group [expr {$group == 1 ? "group" : "groups"}] from [expr {double($start - [$core xMin]) / $dbu}] um into the core, [expr {double($group_pitch) / $dbu}] um apart"
}
puts "place_clamps: $placed clamp groups on rows [dict keys $clamp_rows]"
