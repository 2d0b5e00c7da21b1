# Block timing, leakage and area report

# Read the block at one corner
# BLOCK names the folder with 6_final.odb, .sdc and .spef, and LIBERTY the corner's Liberty file.
read_liberty $::env(LIBERTY)
read_db $::env(BLOCK)/6_final.odb
read_sdc $::env(BLOCK)/6_final.sdc
read_spef $::env(BLOCK)/6_final.spef

# Worst slack in ns
puts "setup_slack_ns=[sta::format_time [sta::worst_slack_cmd max] 6]"
puts "hold_slack_ns=[sta::format_time [sta::worst_slack_cmd min] 6]"

# Leakage in W
# Take OpenSTA's power analysis, which weighs each leakage state of the Liberty by its likelihood.
# The first four figures are the whole design's internal, switching, leakage and total power.
set power [sta::design_power [sta::cmd_scene]]
puts "leakage_w=[lindex $power 2]"

# Areas in square microns
set block [ord::get_db_block]
set scale [expr {double([$block getDbUnitsPerMicron])}]
set die [$block getDieArea]
set core [$block getCoreArea]
puts "die_area_um2=[expr {[$die dx] * [$die dy] / $scale / $scale}]"
puts "core_area_um2=[expr {[$core dx] * [$core dy] / $scale / $scale}]"

# Instances of each master
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    set name [$master getName]
    if {![info exists count($name)]} {
        set count($name) 0
        set area($name) [expr {[$master getWidth] * [$master getHeight] / $scale / $scale}]
        set type($name) [$master getType]
    }
    incr count($name)
}
foreach name [lsort [array names count]] {
    puts "master=$name type=$type($name) count=$count($name) area_um2=$area($name)"
}
