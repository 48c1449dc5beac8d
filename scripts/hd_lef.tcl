# LEF abstracts of sky130_fd_sc_hd from the PDK's GDS

set library sky130_fd_sc_hd
set root [pwd]
set gds [file join $env(PDK_ROOT) $env(PDK) libs.ref $library gds $library.gds]
set folder [file join $root build lef $library]
set listing [file join $root build lef $library.cells]
set errors [file join $root build hd_lef_gds_errors.txt]

# List the structures of a GDS file from its STRNAME records
proc structures {path} {
    set handle [open $path rb]
    set data [read $handle]
    close $handle
    set names {}
    set offset 0
    set end [string length $data]
    while {$offset + 4 <= $end} {
        binary scan $data @${offset}Sucu length type
        if {$length < 4 || $offset + $length > $end} {
            error "broken GDS record at byte $offset of $path"
        }
        if {$type == 0x06} {
            set last [expr {$offset + $length - 1}]
            lappend names [string trimright [string range $data [expr {$offset + 4}] $last] "\0"]
        } elseif {$type == 0x04} {
            return $names
        }
        incr offset $length
    }
    error "no ENDLIB record in $path"
}

# Count the cells of the GDS
file delete -force $folder $listing
if {![file readable $gds]} {
    error "cannot read $gds"
}
set cells [structures $gds]
if {[llength $cells] == 0} {
    error "no structure in $gds"
}
if {[llength [lsort -unique $cells]] != [llength $cells]} {
    error "$gds holds a structure name twice"
}
puts "hd_lef: $gds holds [llength $cells] cells"

# Read the GDS
# Magic skips a record it cannot read and goes on, so its read errors are sent to a file, which must stay empty.
# A text label becomes a port only where the GDS draws a pin shape (purpose 16) under it, so a label without one gets no PIN.
file mkdir $folder
file delete $errors
gds warning redirect $errors
gds read $gds
gds warning default
if {[file exists $errors] && [file size $errors] > 0} {
    set handle [open $errors r]
    set text [read $handle]
    close $handle
    error "Magic could not read all of $gds:\n$text"
}
file delete $errors
set read [cellname list allcells]
foreach cell $cells {
    if {[lsearch -exact $read $cell] < 0} {
        error "Magic did not read $cell from $gds"
    }
}
puts "hd_lef: read [llength $cells] cells into Magic"

# Write one abstract for each cell
# Every cell is in memory now, so load never falls back on the PDK's own .mag, which the startup file puts on the search path.
set count 0
set pins 0
foreach cell $cells {
    set lef [file join $folder $cell.lef]
    load $cell -silent
    lef write $lef
    if {![file exists $lef] || [file size $lef] == 0} {
        error "Magic wrote no LEF for $cell"
    }
    set handle [open $lef r]
    set text [read $handle]
    close $handle
    if {![regexp -line "^MACRO $cell\$" $text] || ![regexp -line "^END $cell\$" $text]} {
        error "the LEF of $cell holds no MACRO $cell"
    }
    incr pins [regexp -all -line {^\s*PIN } $text]
    incr count
    if {$count % 100 == 0} {
        puts "hd_lef: $count of [llength $cells] cells written"
    }
}

# Check the written files against the GDS
set written [lsort [glob -nocomplain -directory $folder -tails *.lef]]
set expected [lsort [lmap cell $cells {string cat $cell .lef}]]
if {$written ne $expected} {
    error "[llength $written] LEF files written for [llength $cells] cells of $gds"
}
set handle [open $listing w]
puts $handle [join $cells \n]
close $handle
puts "hd_lef: wrote [llength $written] LEF abstracts with $pins pins in build/lef/$library"
quit -noprompt
