# Freeze the tessera instances and their nets

# Keep every tessera instance and its nets as written, so that no optimiser step buffers, resizes or swaps an MCML
# leg, and the before and after runs route the same netlist.
set frozen 0
foreach inst [[ord::get_db_block] getInsts] {
  if { ![string match tessera_* [[$inst getMaster] getName]] } {
    continue
  }
  foreach iterm [$inst getITerms] {
    set net [$iterm getNet]
    set pin [[$iterm getMTerm] getName]
    if { $net == "NULL" } {
      error "dont_touch: [$inst getName]/$pin is on no net"
    }

    # Check the supplies that global_connect made
    set type [[$iterm getMTerm] getSigType]
    if { $type == "POWER" || $type == "GROUND" } {
      if { [$net getSigType] != $type } {
        error "dont_touch: [$inst getName]/$pin is on [$net getName], not on a $type net"
      }
      continue
    }
    $net setDoNotTouch 1
  }
  $inst setDoNotTouch 1
  incr frozen
}
puts "dont_touch: froze $frozen tessera instances and their signal nets"
if { $frozen == 0 } {
  error "dont_touch: no tessera instance in the block"
}
