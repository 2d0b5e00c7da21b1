# Wake-request combiner synthesis

# Pick the library
# UPLATILE_LIBRARY is uplatile for the project's block, or kit for the same design in sky130_fd_sc_hd.
yosys -import
set root $::env(UPLATILE_ROOT)
set block $::env(UPLATILE_BLOCK)
if {$::env(UPLATILE_LIBRARY) eq "uplatile"} {
    set liberty $root/build/views/lib/uplatile__tt_025C_1v80.lib
    set prefix uplatile__
} elseif {$::env(UPLATILE_LIBRARY) eq "kit"} {
    set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
    set prefix sky130_fd_sc_hd__
} else {
    error "UPLATILE_LIBRARY is '$::env(UPLATILE_LIBRARY)'; give uplatile or kit"
}

# Read the library and the design
read_liberty -lib $liberty
read_verilog $root/flow/wrapper/wrapper.v

# Rename the named instances
# Give the kit's block the kit's diode and spare gate, which have the same pins as the project's.
if {$prefix ne "uplatile__"} {
    chtype -map uplatile__antdiode_2 ${prefix}diode_2
    chtype -map uplatile__nand2b_1 ${prefix}nand2b_1
}

# Synthesise
synth -top wrapper -flatten

# Map with abc
# Drive the inputs and load the outputs as the block's constraints do, so that abc buffers wide fan-outs.
set constraints [open $block/abc.constr w]
puts $constraints "set_driving_cell ${prefix}inv_2"
puts $constraints "set_load 5.0"
close $constraints

# Keep abc off the PLA tiles in the project's Liberty, which are parts of the macro.
abc -liberty $liberty -constr $block/abc.constr -D 10000 -dont_use *lpflow* -dont_use *probe* -dont_use uplatile_pla__*

# Ties
hilomap -hicell ${prefix}conb_1 HI -locell ${prefix}conb_1 LO
opt_clean -purge

# Check and report
# Refuse any cell that the library does not hold.
check -assert -mapped
tee -o $block/synth_stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $block/wrapper_synth.v
