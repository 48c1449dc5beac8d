# Block study cases: a VCD, a measurement, a worst path and a Liberty header

namespace eval ::compare_block_cases {
    # Under tb/dut, n1 and the cell's X share one code and change x, 1, 0, z (2 transitions), A changes 0, 1, 0
    # (2), and the vector and the testbench's own wire are left out; the span is 4000 ps
    variable vcd {$date
	Sun Dec 20 19:19:13 2026
$end
$version
	Icarus Verilog
$end
$timescale
	1ps
$end
$scope module tb $end
$var wire 1 ! outside $end
$scope module dut $end
$var wire 2 " codeword [1:0] $end
$var wire 1 # n1 $end
$scope module u[3].cell $end
$var wire 1 $ A $end
$var wire 1 # X $end
$upscope $end
$upscope $end
$upscope $end
$enddefinitions $end
#0
$dumpvars
bx "
x#
0$
0!
$end
#1000
b01 "
1#
1$
1!
#2000
0#
0$
0!
#3000
z#
#4000
1!
}

    # What block/compare_measure.tcl prints, among OpenROAD's own lines
    variable measure {OpenROAD banner
measure: master buf_2 CORE 3 2.4000 3.3300 7.992000
measure: master fill_1 CORE_SPACER 10 0.4800 3.3300 1.598400
measure: master inv_1 CORE 2 1.4400 3.3300 4.795200
measure: master tap CORE_WELLTAP 4 0.4800 3.3300 none
measure: master xor2_1 CORE 1 3.8400 3.3300 12.787200
measure: core 4.3200 6.6600 24.3200 26.6600
[INFO] a line of the tool's own
measure: design_area Design area 53 um^2 13% utilization.
measure: power vectorless 1.0e-04 5.0e-05 1.0e-08 1.5001e-04
measure: annotated 12
measure: power vcd 2.0e-05 1.0e-05 1.0e-08 3.001e-05
measure: load u1/X 1.000000e-14
measure: load u2/Y 5.000000e-15
measure: done
}

    # The start of a JSON timing report with a path through two cells
    variable path {{"checks": [
{
  "type": "output_delay",
  "path_group": "vclk",
  "path_type": "max",
  "startpoint": "codeword[3]",
  "endpoint": "data_out[4]",
  "source_clock": "vclk",
  "source_path": [
    {"instance": "", "cell": "secded_decoder", "verilog_src": "", "pin": "codeword[3]", "arrival": 1.000e-09, "capacitance": 3.0e-15, "slew": 1.0e-10},
    {"instance": "input33", "cell": "buf_2", "verilog_src": "", "pin": "input33/A", "net": "codeword[3]", "arrival": 1.001e-09, "slew": 1.0e-10},
    {"instance": "input33", "cell": "buf_2", "verilog_src": "", "pin": "input33/X", "net": "net33", "arrival": 1.201e-09, "capacitance": 2.0e-14, "slew": 7.0e-11},
    {"instance": "_191_", "cell": "xnor2_1", "verilog_src": "", "pin": "_191_/B", "net": "net33", "arrival": 1.202e-09, "slew": 7.0e-11},
    {"instance": "_191_", "cell": "xnor2_1", "verilog_src": "", "pin": "_191_/Y", "net": "_165_", "arrival": 1.502e-09, "capacitance": 1.0e-14, "slew": 2.0e-10},
    {"instance": "", "cell": "secded_decoder", "verilog_src": "", "pin": "data_out[4]", "net": "_165_", "arrival": 1.503e-09, "slew": 2.0e-10}
  ],
  "target_clock": "vclk",
  "data_arrival_time": 1.503e-09,
  "required_time": 4.000e-09,
  "slack": 2.497e-09
}
]
}
}

    # The header of a Liberty file up to its supplies
    variable liberty {library ("pusheet__tt_025C_1v80") {
    nom_voltage : 1.8000000000;
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VPWR", 1.8000000000);
}
}
}
