#!/usr/bin/env tclsh
# Classes of the kit's findings on sky130_fd_sc_hd

set root [file dirname [file dirname [file normalize [info script]]]]
set database [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build reports sky130_fd_sc_hd.lyrdb]}]
set shown 5

# Give each class of the kit, as check/class, the comparison that KLayout makes on its samples
# and the pattern whose groups are the comparison's arguments. The kit sorts its findings into
# these classes itself and writes each to the marker database under its check, severity and class.
set cell {(sky130_\w+)}
set box {\(([-\d.]+), ([-\d.]+)\)-\(([-\d.]+), ([-\d.]+)\)}
set number {([-\d.]+)}
set classes [list \
    pins/past_outline pin_below \
        "^$cell: pin shape on 122/16 \\(pwell\\.pin\\) at $box reaches past the cell's outline" \
    pins/vnb_astride_edge pin_astride \
        "^$cell: pin shape on 122/16 \\(pwell\\.pin\\) at $box reaches past the cell's outline" \
    lef_pins/label_off_pin_shape label_off \
        "^$cell: label (\\w+) on (\\d+/\\d+) at \\($number, $number\\) has no \\w+ pin shape under it" \
    lef_pins/pin_lost no_pin "^magic: $cell: label (\\w+) of the GDS has no pin in the LEF" \
    lef_pins/no_macro no_macro "^shipped: $cell: no macro in the LEF" \
    lef_pins/size_differs size_off "^magic: $cell: SIZE $number BY $number at ORIGIN $number $number differs from the outline" \
    lef_pins/lef_not_drawn lef_not_drawn "^shipped: $cell: pin (\\w+) on (met\\d): the LEF holds $box" \
    lef_pins/shape_not_held shape_not_held "^(?:shipped|magic): $cell: pin (\\w+) does not hold its (\\w+) pin shape $box" \
    lef_pins/drawn_as_obs drawn_as_obs "^(?:shipped|magic): $cell: pin (\\w+) on (\\w+): the drawing holds $box" \
    lef_pins/shape_as_obs shape_as_obs "^(?:shipped|magic): $cell: pin (\\w+) does not hold its (\\w+) pin shape $box" \
    lef_pins/shipped_li1_obs drawn_as_obs "^shipped: $cell: pin (\\w+) on (li1): the drawing holds $box" \
    lef_pins/shipped_li1_shape_obs shape_as_obs "^shipped: $cell: pin (\\w+) does not hold its (li1) pin shape $box" \
    lef_obs/no_macro no_macro "^shipped: $cell: no macro in the LEF" \
    lef_obs/met1_extra obs_pin_metal "^shipped: $cell: OBS on met1: the LEF holds $box" \
    template/no_macro no_macro "^$cell: abstract shipped has no macro, so its SIZE can't be held" \
    template/size_differs size_off "^$cell: abstract magic gives SIZE $number BY $number at ORIGIN $number $number, not the outline" \
    template/boundary_differs outline_off \
        "^$cell: the 236/0 outline $box disagrees with 81/4 and the SIZE of abstract shipped and magic, which agree on $box" \
    template/outline_on_area no_boundary "^$cell: no 236/0 outline, so the cell is judged by $box" \
    template/height height "^$cell: height $number um, not the row height of 2\\.720 um; the rest is not held" \
    template/implant psdm_spans "^$cell: psdm at the (left|right) edge spans y = (.*), not 1\\.355 to 2\\.910$" \
    template/setback beyond_edge "^$cell: met1 within the 0\\.070 um setback of the edges at $box, $box" \
    template/pin_layer label_layer "^$cell: signal pin (\\w+) is labelled on (met\\d)(, not| as well as) on li1" \
    access/below_minimum one_track "^$cell: pin (\\w+) has 1 reachable crossing \\(track (\\d)\\), fewer than the minimum of 2" \
    abutment/approach abutment_overlap \
        "^$cell \\(N\\) then \\S+ \\(FN\\): met1 of \\S+ on the left at y = $number to $number .* overlap by $number um" \
]

set classes [dict create {*}[concat {*}[lmap {key kind pattern} $classes {list $key [list $kind $pattern]}]]]

# Read every finding of the marker database with its check, severity and class
set handle [open $database]
fconfigure $handle -encoding utf-8
set text [read $handle]
close $handle
set findings {}
foreach {all path value} [regexp -all -inline {<item>.*?<category>([^<]*)</category>.*?<value>text: '((?:[^'\\]|\\.)*)'</value>} $text] {
    set value [string map {&lt; < &gt; > &quot; \" &amp; &} $value]
    lassign [split $path .] check severity class
    lappend findings [list $check $severity $class] [regsub -all {\\(.)} $value {\1}]
}
puts "hd_classes: read [expr {[llength $findings] / 2}] findings from [file tail $database]"

# Keep each finding in its class, and stop on a class or a finding that this script can't compare
set members {}
set severities {}
set unmatched {}
foreach {item finding} $findings {
    lassign $item check severity class
    set key $check/$class
    if {![dict exists $classes $key] || ![regexp [lindex [dict get $classes $key] 1] $finding]} {
        lappend unmatched "$key: $finding"
        continue
    }
    dict lappend members $key $finding
    dict set severities $key $severity
}
if {[llength $unmatched]} {
    puts "hd_classes: [llength $unmatched] findings of no class that the script compares:"
    foreach line $unmatched {
        puts "  $line"
    }
    exit 1
}

# Take up to five samples of each class, spread over it, as the claims that KLayout compares
set claims {}
dict for {key list} $members {
    lassign [dict get $classes $key] kind pattern
    set count [llength $list]
    set picks [lsort -integer -unique [lmap i [lrange {0 1 2 3 4} 0 [expr {min($shown, $count) - 1}]] {
        expr {$count <= $shown ? $i : $i * ($count - 1) / ($shown - 1)}
    }]]
    foreach pick $picks {
        set finding [lindex $list $pick]
        set abstract shipped
        regexp {^(shipped|magic): } $finding -> abstract
        regexp {abstract (shipped|magic) (?:gives SIZE|has no macro)} $finding -> abstract
        lappend claims [list $key $kind $abstract {*}[lrange [regexp -inline $pattern $finding] 1 end]]
        dict lappend sampled $key [lindex $claims end]
    }
}
file mkdir [file join $root build reports]
set path [file join $root build reports hd_classes.claims]
set handle [open $path w]
puts $handle [join [lmap claim $claims {join $claim \t}] \n]
close $handle

# Compare each sample with KLayout's reading of the PDK's GDS and both LEF abstracts
set script {
import sys, glob, os
import klayout.db as db

claims_path, gds_path, shipped_folder, magic_folder = sys.argv[1:5]
layout = db.Layout()
layout.read(gds_path)
dbu = layout.dbu

def um(value):
    return int(round(float(value) / dbu))

def layer(number, datatype):
    return layout.layer(number, datatype)

def region(cell, number, datatype):
    return db.Region(layout.cell(cell).begin_shapes_rec(layer(number, datatype))).merged()

def texts(cell, number, datatype):
    found = []
    for shape in layout.cell(cell).shapes(layer(number, datatype)).each():
        if shape.is_text():
            found.append((shape.text.string, shape.text.x, shape.text.y))
    return found

def box(values):
    return db.Box(*[um(value) for value in values])

options = db.LoadLayoutOptions()
config = options.lefdef_config
config.pin_property_name = "pin"
options.lefdef_config = config
abstracts = {}

def macro(abstract, cell):
    key = (abstract, cell)
    if key not in abstracts:
        if abstract == "shipped":
            paths = glob.glob(os.path.join(shipped_folder, "*.lef"))
        else:
            paths = [os.path.join(magic_folder, cell + ".lef")]
        found = None
        for path in paths:
            if not os.path.exists(path):
                continue
            lef = db.Layout()
            lef.read(path, options)
            if lef.has_cell(cell):
                found = (lef, lef.cell(cell))
        abstracts[key] = found
    return abstracts[key]

def lef_region(abstract, cell, name, purpose, pin=None):
    lef, top = macro(abstract, cell)
    found = db.Region()
    for index in lef.layer_indexes():
        if lef.get_info(index).name != name + "." + purpose:
            continue
        for shape in top.shapes(index).each():
            if pin is None or shape.property("pin") == pin:
                found.insert(shape.polygon)
    return found.merged()

def lef_pins(abstract, cell):
    lef, top = macro(abstract, cell)
    pins = set()
    for index in lef.layer_indexes():
        if lef.get_info(index).name.endswith(".PIN"):
            for shape in top.shapes(index).each():
                pins.add(shape.property("pin"))
    return pins

def lef_outline(abstract, cell):
    lef, top = macro(abstract, cell)
    for index in lef.layer_indexes():
        if lef.get_info(index).name == "OUTLINE":
            for shape in top.shapes(index).each():
                return shape.bbox()
    return None

def extent(cell, number, datatype):
    found = region(cell, number, datatype)
    return found.bbox() if not found.is_empty() else None

def outline(cell):
    return extent(cell, 236, 0) or extent(cell, 81, 4)

def inside(small, big):
    return (db.Region(small) - big).is_empty()

drawing = {"li1": (67, 20), "met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "met4": (71, 20), "met5": (72, 20)}
pin_pair = {"li1": (67, 16), "met1": (68, 16), "met3": (70, 16), "pwell": (122, 16), "nwell": (64, 16)}

def check(kind, abstract, args):
    if kind == "pin_below":
        cell, shape = args[0], box(args[1:5])
        return inside(shape, region(cell, 122, 16)) and shape.bottom < outline(cell).bottom
    if kind == "pin_astride":
        cell, shape = args[0], box(args[1:5])
        edge = outline(cell).bottom
        return inside(shape, region(cell, 122, 16)) and shape.bottom == edge - 85 and shape.top == edge + 85
    if kind == "label_off":
        cell, name, pair, x, y = args
        number, datatype = [int(part) for part in pair.split("/")]
        at = (um(x), um(y))
        if not any(t[0] == name and (t[1], t[2]) == at for t in texts(cell, number, datatype)):
            return False
        pin = (122, 16) if (number, datatype) == (64, 59) else (number, 16)
        point = db.Box(at[0], at[1], at[0], at[1]).enlarged(1, 1)
        return region(cell, *pin).interacting(db.Region(point)).is_empty()
    if kind == "no_pin":
        cell, name = args
        labelled = any(t[0] == name for number, datatype in ((67, 5), (68, 5), (64, 5), (64, 59)) for t in texts(cell, number, datatype))
        return labelled and name not in lef_pins(abstract, cell)
    if kind == "shape_not_held":
        cell, pin, name = args[0:3]
        piece = box(args[3:7])
        return inside(piece, region(cell, *pin_pair[name])) and not inside(piece, lef_region(abstract, cell, name, "PIN", pin))
    if kind == "drawn_as_obs":
        cell, pin, name, piece = args[0], args[1], args[2], box(args[3:7])
        return inside(piece, region(cell, *drawing[name])) and \
            (db.Region(piece) & lef_region(abstract, cell, name, "PIN", pin)).is_empty() and \
            inside(piece, lef_region(abstract, cell, name, "OBS"))
    if kind == "shape_as_obs":
        cell, pin, name, piece = args[0], args[1], args[2], box(args[3:7])
        held = lef_region(abstract, cell, name, "PIN", pin)
        return inside(piece, region(cell, *pin_pair[name])) and not inside(piece, held) and \
            inside(piece, held + lef_region(abstract, cell, name, "OBS"))
    if kind == "obs_pin_metal":
        cell, piece = args[0], box(args[1:5])
        metal = region(cell, 68, 20)
        return inside(piece, lef_region(abstract, cell, "met1", "OBS")) and inside(piece, metal) and \
            not metal.interacting(db.Region(piece)).interacting(region(cell, 68, 16)).is_empty()
    if kind == "lef_not_drawn":
        cell, pin, name, piece = args[0], args[1], args[2], box(args[3:7])
        return inside(piece, lef_region(abstract, cell, name, "PIN", pin)) and not region(cell, 72, 15).is_empty()
    if kind == "no_macro":
        return macro(abstract, args[0]) is None and layout.has_cell(args[0])
    if kind == "size_off":
        cell = args[0]
        width, height, x, y = [um(value) for value in args[1:5]]
        return lef_outline(abstract, cell) == db.Box(-x, -y, width - x, height - y) != extent(cell, 236, 0)
    if kind == "psdm_spans":
        cell, side, spans = args
        frame = outline(cell)
        x = frame.left if side == "left" else frame.right - 1
        column = region(cell, 94, 20) & db.Region(db.Box(x, frame.bottom - frame.height(), x + 1, frame.top + frame.height()))
        found = ", ".join("%.3f to %.3f" % (b.bottom * dbu, b.top * dbu) for b in sorted(p.bbox() for p in column.merged().each()))
        return found == spans
    if kind == "no_boundary":
        cell, stated = args[0], box(args[1:5])
        sizes = [lef_outline(a, cell) for a in ("shipped", "magic") if macro(a, cell)]
        return extent(cell, 236, 0) is None and extent(cell, 81, 4) == stated and len(sizes) > 0 and all(s == stated for s in sizes)
    if kind == "outline_off":
        cell, bounded, marked = args[0], box(args[1:5]), box(args[5:9])
        return extent(cell, 236, 0) == bounded and extent(cell, 81, 4) == marked and \
            lef_outline("shipped", cell) == marked and lef_outline("magic", cell) == marked
    if kind == "height":
        cell, height = args
        return extent(cell, 81, 4).height() == um(height) == lef_outline("shipped", cell).height()
    if kind == "label_layer":
        cell, name, metal, also = args
        number = {"met1": 68, "met3": 70, "met5": 72}[metal]
        on_li1 = any(t[0] == name for t in texts(cell, 67, 5))
        return any(t[0] == name for t in texts(cell, number, 5)) and on_li1 == (also == " as well as")
    if kind == "beyond_edge":
        cell = args[0]
        pieces = [box(args[1:5]), box(args[5:9])]
        return all(inside(piece, region(cell, 68, 20)) and piece.left >= outline(cell).right for piece in pieces)
    if kind == "abutment_overlap":
        cell, y0, y1, overlap = args
        band = db.Region(db.Box(outline(cell).right, um(y0), outline(cell).right + um(overlap) // 2, um(y1)))
        return inside(band.bbox(), region(cell, 68, 20))
    if kind == "one_track":
        cell, name, track = args[0], args[1], int(args[2])
        labels = [t for t in texts(cell, 67, 5) if t[0] == name]
        li1 = region(cell, 67, 20)
        pins = region(cell, 67, 16)
        start = db.Region()
        for label in labels:
            start += pins.interacting(db.Region(db.Box(label[1], label[2], label[1], label[2]).enlarged(1, 1)))
        if start.is_empty():
            return False
        own = li1.interacting(start)
        fits = []
        for k in range(1, 7):
            y = um(0.17 + 0.34 * k)
            frame = own.bbox()
            for x in range(frame.left - frame.left % 5, frame.right, 5):
                if inside(db.Box(x, y - 85, x + 170, y + 85), own):
                    fits.append(k)
                    break
        return fits == [track]
    raise ValueError("no comparison " + kind)

for line in open(claims_path):
    fields = line.rstrip("\n").split("\t")
    if len(fields) < 3:
        continue
    index, kind, abstract = fields[0], fields[1], fields[2]
    try:
        result = "yes" if check(kind, abstract, fields[3:]) else "no"
    except Exception as error:
        result = "error " + str(error).replace("\n", " ")
    print("claim", index, kind, result)
print("klayout: done")
}
set python [expr {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne "" ? $env(PYTHON_EXE) : [auto_execok python3]}]
set library [file join $env(PDK_ROOT) $env(PDK) libs.ref sky130_fd_sc_hd]
puts "hd_classes: KLayout compares [llength $claims] samples through $python"
set output [exec $python - $path [file join $library gds sky130_fd_sc_hd.gds] [file join $library lef] \
    [file join $root build lef sky130_fd_sc_hd] << $script 2>@1]
if {[lindex [split $output \n] end] ne "klayout: done"} {
    puts $output
    exit 1
}
foreach line [split $output \n] {
    if {[lindex $line 0] eq "claim"} {
        lassign $line - index kind result
        dict lappend results $index $result
    }
}

# Print each class with its severity, count, comparisons and first example
set failed 0
dict for {key list} $members {
    lassign [dict get $classes $key] kind
    set agreed [llength [lsearch -all [dict get $results $key] yes]]
    set samples [llength [dict get $results $key]]
    incr failed [expr {$agreed != $samples}]
    puts "class [string map {/ " | "} $key] | [dict get $severities $key] | [llength $list] | $kind $agreed of $samples"
    puts "  example: [lindex $list 0]"
    foreach result [dict get $results $key] claim [dict get $sampled $key] {
        if {$result ne "yes"} {
            puts "  sample not confirmed ($result): [join [lrange $claim 3 end]]"
        }
    }
}
puts "hd_classes: [dict size $members] classes, [expr {[llength $findings] / 2}] findings, $failed classes with a sample KLayout does not confirm"
exit [expr {$failed > 0}]
