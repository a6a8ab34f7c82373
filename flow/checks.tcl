# antennas, unrouted nets, cells and area of the routed block
# env: FLOW_ODB

read_db $::env(FLOW_ODB)
set block [ord::get_db_block]

check_antennas -verbose

# a net with two or more pins needs a routed wire
set unrouted 0
foreach net [$block getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins < 2} continue
    if {[$net getWire] eq "NULL"} {
        puts "unrouted net [$net getName]"
        incr unrouted
    }
}

# cells drive a signal; taps, fill, decaps and antenna diodes don't
set cells 0
set area 0.0
set units [$block getDbUnitsPerMicron]
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    set drives 0
    foreach mterm [$master getMTerms] {
        if {[$mterm getSigType] in {POWER GROUND}} continue
        if {[$mterm getIoType] in {OUTPUT INOUT}} { set drives 1 }
    }
    if {!$drives} continue
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $units / $units}]
}
set core [$block getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy] / $units / $units}]

puts "figure unrouted_nets $unrouted"
puts "figure cells $cells"
puts "figure area_um2 [format %.1f $area]"
puts "figure core_area_um2 [format %.1f $core_area]"
