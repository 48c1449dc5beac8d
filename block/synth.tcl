# Synthesis of the SECDED decoder onto the pusheet cells

yosys -import
set root [file dirname [file dirname [file normalize [info script]]]]
set corner ss_100C_1v60
if {[info exists ::env(BLOCK_SIZING_CORNER)]} {
    set corner $::env(BLOCK_SIZING_CORNER)
}
set folder [file join $root build block]
if {[info exists ::env(BLOCK_BUILD)]} {
    set folder [file normalize $::env(BLOCK_BUILD)]
}
set liberty [file join $root liberty pusheet__$corner.lib]
set sdc [file join $root block secded_decoder.sdc]
set output [file join $folder secded_decoder_synth.v]
set constraints [file join $folder abc.constr]
if {![file isfile $liberty]} {
    error "synth: no Liberty $liberty for the corner $corner"
}
file mkdir $folder

# Take the time left inside the block from the SDC
set handle [open $sdc]
set text [read $handle]
close $handle
if {![regexp -line {^set clk_period (\S+)$} $text -> period] || ![regexp -line {^set clk_io_pct (\S+)$} $text -> io_pct]} {
    error "synth: $sdc sets no clk_period and clk_io_pct"
}
set target [expr {round($period * (1 - 2 * $io_pct) * 1000)}]

# Drive the inputs from the flow's buffer and load the outputs as the SDC does
set handle [open $constraints w]
puts $handle "set_driving_cell buf_2\nset_load 0.005"
close $handle

# Read the design and the cells it instantiates
read_liberty -lib $liberty
read_verilog [file join $root block secded_decoder.v]
hierarchy -check -top secded_decoder
synth -top secded_decoder -flatten

# Map onto the sizing corner's Liberty with ABC, the slow one unless BLOCK_SIZING_CORNER names another
abc -liberty $liberty -constr $constraints -D $target
opt_clean -purge
hilomap -singleton -hicell conb_1 HI -locell conb_1 LO

# Report and write the netlist
tee -o [file join $folder synth_stat.txt] stat -liberty $liberty
check -assert -mapped
write_verilog -noattr -noexpr -nohex -nodec $output
puts "synth: wrote [string range $output [string length $root]+1 end], mapped by ABC on $corner for $target ps inside the block"
