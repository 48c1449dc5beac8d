# Synthesis of the SECDED decoder onto the pusheet cells

yosys -import
set root [file dirname [file dirname [file normalize [info script]]]]
set liberty [file join $root liberty pusheet__tt_025C_1v80.lib]
set output [file join $root build block secded_decoder_synth.v]
file mkdir [file dirname $output]

# Read the design and the cells it instantiates
read_liberty -lib $liberty
read_verilog [file join $root block secded_decoder.v]
hierarchy -check -top secded_decoder
synth -top secded_decoder -flatten

# Map to plain gates with ABC, then the gates onto the cells
# ABC cannot map onto the Liberty itself, because a cell library without AND or OR gives its cut matcher no match.
abc -g AND,OR,XOR,XNOR,MUX
opt_clean
techmap -map [file join $root block cells_map.v]
opt_clean -purge
hilomap -singleton -hicell conb_1 HI -locell conb_1 LO

# Report and write the netlist
tee -o [file join $root build block synth_stat.txt] stat -liberty $liberty
check -assert -mapped
write_verilog -noattr -noexpr -nohex -nodec $output
puts "synth: wrote [string range $output [string length $root]+1 end]"
