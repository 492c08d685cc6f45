# ----------------------------------------------------------------------------
# measure.tcl    routed logic timed at one corner
# ----------------------------------------------------------------------------

set results $::env(MEASURE_RESULTS)
set corner  $::env(MEASURE_CORNER)

# One corner a process, because a process with both maps the fast XOR and
# XNOR arcs onto the slow ones (STA-1111) and would time them slow.
foreach liberty $::env(MEASURE_LIBERTY) {
    read_liberty $liberty
    puts "liberty = $liberty"
}

read_db   $results/6_final.odb
read_sdc  $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

puts "corner = $corner"
report_units

# ----------------------------------------------------------------------------
# Parasitics
# ----------------------------------------------------------------------------
# OpenSTA times a net that the SPEF leaves out as an ideal wire without a
# warning, so each unannotated driver is listed with the load count of its
# net. Unused inputs and the clock tree's dummy loads drive no load.

sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts -nonewline $annotation

set section none
foreach line [split $annotation "\n"] {
    if {[regexp {^Found \d+ unannotated drivers} $line]} {
        set section unannotated
    } elseif {[regexp {^Found \d+ partially} $line]} {
        set section partial
    } elseif {$section eq "unannotated" && [regexp {^ (\S+)$} $line -> name]} {
        set pin [sta::find_pin $name]
        if {$pin eq "NULL" || $pin eq ""} {
            error "no pin $name in the network"
        }
        set net [$pin net]
        set loads [expr {$net eq "NULL" || $net eq "" ? 0 : [llength [sta::net_load_pins $net]]}]
        puts "driver_loads = $loads $name"
    }
}

# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

report_checks -path_delay max -group_path_count 1 -digits 2
report_checks -path_delay min -group_path_count 1 -digits 2

# ----------------------------------------------------------------------------
# Antennas and size
# ----------------------------------------------------------------------------

if {$::env(MEASURE_ANTENNAS)} {
    check_antennas
}

set block  [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set core   [$block getCoreArea]
set cells  0
foreach instance [$block getInsts] {
    set type [[$instance getMaster] getType]
    if {$type ni {CORE_SPACER CORE_WELLTAP} && ![string match ENDCAP* $type]} {
        incr cells
    }
}

puts "cells = $cells"
puts [format "core_area_um2 = %.1f" [expr {double([$core dx]) * [$core dy] / $micron / $micron}]]
puts "measured = $corner"
