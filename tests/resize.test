# Resize study tests

source [file join $root char resize.tcl]

namespace eval ::resize_test {
    variable text {* inv, extracted by Magic
.subckt inv A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1.2 as=0.2 ps=2.0 w=0.5 l=0.15
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.15
Cw0 A Y 1e-16
.ends inv}
}

test resize-widen "a wider device scales its areas and grows its perimeters by twice the change" {
    set device [::resize::widen [::resize::device "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.2 ps=2.0 w=0.5 l=0.15"] 1.0]
    ::resize::line $device
} {X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.2 pd=2.2 as=0.4 ps=3 w=1 l=0.15}

test resize-netlist "one change of width and one swap of model give the renamed netlist" {
    ::resize::netlist $::resize_test::text inv inv_wide {A:Y:p 1.2} {sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__nfet_01v8}
} {* inv, extracted by Magic
.subckt inv_wide A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.2 ps=2 w=0.5 l=0.15
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8 ad=0.36 pd=3 as=0.36 ps=3 w=1.2 l=0.15
Cw0 A Y 1e-16
.ends inv_wide}

test resize-no-device "a change that names no device fails" {
    list [catch {::resize::netlist $::resize_test::text inv inv_wide {A:X:p 1.2} {}} message] $message
} {1 {resize: A:X:p names no device}}

test resize-two-fingers "a change that names two fingers sets both" {
    set text [string map {"X1 VPWR A Y VPB" "X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15\nX1 VPWR A Y VPB"} $::resize_test::text]
    regexp -all -inline {w=\S+} [::resize::netlist $text inv inv_wide {A:Y:p 1.2} {}]
} {w=0.5 w=1.2 w=1.2}

test resize-other-cell "a netlist of another cell fails" {
    list [catch {::resize::netlist $::resize_test::text buf inv_wide {} {}} message] $message
} {1 {resize: the netlist holds inv, not buf}}

test resize-garbled "a garbled parameter fails" {
    set text [string map {w=0.5 w=wide} $::resize_test::text]
    list [catch {::resize::netlist $text inv inv_wide {} {}} message] $message
} {1 {resize: garbled parameter 'w=wide' in 'X0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1.2 as=0.2 ps=2.0 w=wide l=0.15'}}

test resize-continued "a device written over a continuation line is read whole and resized" {
    set text [string map {"as=0.3 ps=2.6 w=1 l=0.15" "as=0.3 ps=2.6\n+ w=1 l=0.15"} $::resize_test::text]
    regexp -all -inline {X1 [^\n]*} [::resize::netlist $text inv inv_wide {A:Y:p 1.2} {}]
} {{X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8 ad=0.36 pd=3 as=0.36 ps=3 w=1.2 l=0.15}}

test resize-bad-jobs "a count of workers that is not a positive count fails" {
    list [catch {::resize::main {inv_1 -jobs 0}} message] $message
} {1 {resize: -jobs must be a positive count}}
