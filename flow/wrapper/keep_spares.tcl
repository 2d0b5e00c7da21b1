# Spare gates kept

# Mark the spare gates do-not-touch, since they drive nothing and the floorplan step removes dead logic.
# release_spares.tcl clears the mark after the floorplan, because the power grid connects no marked gate.
set spares [get_cells spare*]
if {[llength $spares] == 0} {
    error "no spare gate in the netlist"
}
set_dont_touch $spares
puts "kept [llength $spares] spare gates"
