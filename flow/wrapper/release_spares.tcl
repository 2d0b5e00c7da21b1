# Spare gates released

# Clear the do-not-touch mark, so that the power grid connects the spare gates' supply pins.
set spares [get_cells spare*]
if {[llength $spares] == 0} {
    error "no spare gate left after the floorplan"
}
unset_dont_touch $spares
puts "released [llength $spares] spare gates"
