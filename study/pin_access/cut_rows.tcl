# Cut the tessera rows under the TopMetal1 stripes

# The platform's grid drops a Via1-to-TopVia1 stack on every rail under every TopMetal1 stripe, and neither the
# placer nor the router sees those stacks as obstacles. A tessera cell under a stripe gets its Metal2 and Metal3
# shorted to a supply, so every tessera_site row loses the span of each stripe plus a halo on either side.
set halo_um 0.48

set block [ord::get_db_block]
set tech [ord::get_db_tech]
set dbu [$block getDbUnitsPerMicron]
set halo [expr { round($halo_um * $dbu) }]
set top_metal [$tech findLayer TopMetal1]
if { $top_metal == "NULL" } {
  error "cut_rows: the technology has no TopMetal1"
}

# Collect the stripes
set stripes {}
foreach net [$block getNets] {
  if { [lsearch -exact {POWER GROUND} [$net getSigType]] < 0 } {
    continue
  }
  foreach swire [$net getSWires] {
    foreach box [$swire getWires] {
      if { [$box isVia] || [$box getTechLayer] != $top_metal || [$box getWireShapeType] != "STRIPE" } {
        continue
      }
      lappend stripes [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
    }
  }
}
puts "cut_rows: [llength $stripes] TopMetal1 stripes, halo $halo_um um"
if { [llength $stripes] == 0 } {
  error "cut_rows: no TopMetal1 stripe found; run this hook after pdngen"
}

# Split every tessera_site row around the stripes it meets
set cut 0
set removed_sites 0
foreach row [$block getRows] {
  set site [$row getSite]
  if { [$site getName] != "tessera_site" } {
    continue
  }
  set box [$row getBBox]
  set row_bottom [$box yMin]
  set row_top [$box yMax]
  set site_width [$site getWidth]
  set origin [lindex [$row getOrigin] 0]
  set count [$row getSiteCount]
  set spans {}
  foreach stripe $stripes {
    lassign $stripe x0 y0 x1 y1
    if { $y1 <= $row_bottom || $y0 >= $row_top } {
      continue
    }
    lappend spans [list [expr { $x0 - $halo }] [expr { $x1 + $halo }]]
  }
  if { [llength $spans] == 0 } {
    continue
  }

  # Keep the sites that lie wholly outside every span
  set keep {}
  for { set index 0 } { $index < $count } { incr index } {
    set left [expr { $origin + $index * $site_width }]
    set right [expr { $left + $site_width }]
    set free 1
    foreach span $spans {
      if { $right > [lindex $span 0] && $left < [lindex $span 1] } {
        set free 0
        break
      }
    }
    lappend keep $free
  }

  # Replace the row by its free runs
  set name [$row getName]
  set orient [$row getOrient]
  set direction [$row getDirection]
  set spacing [$row getSpacing]
  set y [lindex [$row getOrigin] 1]
  set runs {}
  set start -1
  for { set index 0 } { $index <= $count } { incr index } {
    set free [expr { $index < $count ? [lindex $keep $index] : 0 }]
    if { $free && $start < 0 } {
      set start $index
    } elseif { !$free && $start >= 0 } {
      lappend runs [list $start [expr { $index - $start }]]
      set start -1
    }
  }
  odb::dbRow_destroy $row
  set part 0
  set kept 0
  foreach run $runs {
    lassign $run first length
    odb::dbRow_create $block "${name}_$part" $site [expr { $origin + $first * $site_width }] $y \
      $orient $direction $length $spacing
    incr part
    incr kept $length
  }
  incr cut
  incr removed_sites [expr { $count - $kept }]
}
puts "cut_rows: cut $cut tessera_site rows, removed $removed_sites sites"
