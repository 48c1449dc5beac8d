# Layer map tests

source [file join $root pusheet layermap.tcl]

namespace eval ::layermap_test {
    variable root $::root
    variable cases [file join $root tests cases]
    variable folder [file join $root build tests layermap]
}

# Read the installed map once
proc ::layermap_test::installed {} {
    variable map
    if {![info exists map]} {
        set map [::pusheet::layermap::read [::pusheet::layermap::locate]]
    }
    return $map
}

proc ::layermap_test::original {} {
    set handle [open [::pusheet::layermap::locate]]
    fconfigure $handle -encoding utf-8
    set text [read $handle]
    close $handle
    return $text
}

# Write a modified copy of the installed map and return its path
proc ::layermap_test::copy {name text} {
    variable folder
    file mkdir $folder
    set path [file join $folder $name.lyp]
    set handle [open $path w]
    fconfigure $handle -encoding utf-8
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Remove the one entry whose source is a pair
proc ::layermap_test::without {text pair} {
    set source "<source>$pair@1</source>"
    set at [string first $source $text]
    if {$at < 0 || [string first $source $text [expr {$at + 1}]] >= 0} {
        error "the map does not hold exactly one entry with $source"
    }
    set from [string last " <properties>" $text $at]
    set to [string first "</properties>\n" $text $at]
    return [string replace $text $from [expr {$to + [string length "</properties>\n"] - 1}] ""]
}

# Replace one exact string that must occur once
proc ::layermap_test::replace_once {text old new} {
    set at [string first $old $text]
    if {$at < 0 || [string first $old $text [expr {$at + 1}]] >= 0} {
        error "the map does not hold '$old' exactly once"
    }
    return [string replace $text $at [expr {$at + [string length $old] - 1}] $new]
}

# Read a map and return the error that stopped it
proc ::layermap_test::failure {path} {
    if {![catch {::pusheet::layermap::read $path} message]} {
        error "$path was read without an error"
    }
    puts "layermap: stopped with: $message"
    return $message
}

# Look up a kit and return the error that stopped it
proc ::layermap_test::located {args} {
    if {![catch {::pusheet::layermap::locate {*}$args} message]} {
        error "locate found $message"
    }
    puts "layermap: stopped with: $message"
    return $message
}

# Installed map

test layermap-locate "the installed kit's map is found from PDK_ROOT and PDK" {
    puts "layermap: locating the map of $::env(PDK) under $::env(PDK_ROOT)"
    set map_path [::pusheet::layermap::locate]
    list [file isfile $map_path] [lrange [file split $map_path] end-4 end] \
        [expr {$map_path eq [::pusheet::layermap::locate $::env(PDK_ROOT) $::env(PDK)]}]
} [list 1 [list $::env(PDK) libs.tech klayout tech $::env(PDK).lyp] 1]

test layermap-counts "the installed map reads with its checksum, pairs and mask-level pairs" {
    set map [::layermap_test::installed]
    set pairs [dict get $map pairs]
    set bare [dict filter $pairs script {key entry} {expr {[dict get $entry purpose] eq ""}}]
    set masks [::pusheet::layermap::masks $map]
    puts "layermap: [dict size $pairs] pairs, [dict size $bare] without a purpose ([join [dict keys $bare] {, }]),\
        [llength $masks] mask-level, sha256 [dict get $map checksum]"
    set entries [regexp -all {<source>} [::layermap_test::original]]
    list [expr {$entries == [dict size $pairs]}] [expr {[llength $masks] > 0}] \
        [regexp {^[0-9a-f]{64}$} [dict get $map checksum]]
} {1 1 1}

test layermap-checksum "the checksum is the sha256 of the file, as tcllib computes it" {
    puts "layermap: checksum against tcllib's sha256"
    package require sha256
    set map [::layermap_test::installed]
    set handle [open [dict get $map path] rb]
    set bytes [read $handle]
    close $handle
    expr {[::sha2::sha256 -hex -- $bytes] eq [dict get $map checksum]}
} 1

test layermap-relied "the map holds all 14 relied-on pairs with their purpose" {
    set map [::layermap_test::installed]
    set found {}
    foreach pair [::pusheet::layermap::relied] {
        lassign $pair layer datatype purpose
        set entry [::pusheet::layermap::lookup $map $layer $datatype]
        if {$entry ne "" && [dict get $entry purpose] eq $purpose} {
            lappend found $layer/$datatype
        }
    }
    puts "layermap: [llength $found] of [llength [::pusheet::layermap::relied]] relied-on pairs found with their purpose"
    list [llength [lsort -unique $found]] [::pusheet::layermap::check $map]
} {14 {}}

test layermap-licon1 "66/44 is reported as licon1.drawing" {
    set map [::layermap_test::installed]
    set names [::pusheet::layermap::names $map]
    puts "layermap: [join $names {, }]"
    list [expr {"66/44 licon1.drawing" in $names}] [llength $names] [::pusheet::layermap::lookup $map 66 44]
} {1 14 {name licon1 purpose drawing}}

test layermap-no-purpose "235/0 and 236/0 are pairs with an empty purpose" {
    puts "layermap: 235/0 and 236/0"
    set map [::layermap_test::installed]
    list [::pusheet::layermap::lookup $map 235 0] [::pusheet::layermap::lookup $map 236 0]
} {{name boundary purpose {}} {name boundary purpose {}}}

test layermap-absent "a pair that the map does not hold looks up as empty" {
    puts "layermap: 1/2"
    ::pusheet::layermap::lookup [::layermap_test::installed] 1 2
} {}

test layermap-masks "every pair of a layer with a mask purpose is mask-level" {
    set map [::layermap_test::installed]
    set masks [::pusheet::layermap::masks $map]
    puts "layermap: [llength $masks] mask-level pairs"
    set orphans {}
    foreach key $masks {
        lassign [split $key /] layer datatype
        set name [dict get [::pusheet::layermap::lookup $map $layer $datatype] name]
        if {![llength [dict keys [dict filter [dict get $map pairs] script {other entry} {
            expr {[dict get $entry name] eq $name && [dict get $entry purpose] eq "mask"}
        }]]]} {
            lappend orphans $key
        }
    }
    list [lmap key {36/0 36/28 23/0 22/21 68/20 66/44} {expr {$key in $masks}}] $orphans \
        [expr {$masks eq [lsort -dictionary $masks]}]
} {{1 1 1 1 0 0} {} 1}

test layermap-groups "entries inside groups are read and group headers are not pairs" {
    puts "layermap: a small map with two groups"
    set map [::pusheet::layermap::read [file join $::layermap_test::cases layermap_groups.lyp]]
    dict get $map pairs
} {64/20 {name nwell purpose drawing} 66/20 {name poly purpose drawing} 66/44 {name licon1 purpose drawing} 68/10 {name met1 purpose blockage} 235/0 {name boundary purpose {}}}

# Kit and map not found

test layermap-nokit "an unknown kit stops the lookup" {
    set message [::layermap_test::located $::env(PDK_ROOT) nokit]
    string match "*nokit is not installed*" $message
} 1

test layermap-unset-pdk "an unset PDK stops the lookup" {
    set saved $::env(PDK)
    unset ::env(PDK)
    try {
        set message [::layermap_test::located]
    } finally {
        set ::env(PDK) $saved
    }
    string match "*PDK is not set*" $message
} 1

test layermap-unset-root "an unset PDK_ROOT stops the lookup" {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    try {
        set message [::layermap_test::located]
    } finally {
        set ::env(PDK_ROOT) $saved
    }
    string match "*PDK_ROOT is not set*" $message
} 1

test layermap-missing-file "a kit without its map stops the lookup and the read" {
    set fake_root [file join $::layermap_test::folder root]
    file delete -force $fake_root
    file mkdir [file join $fake_root $::env(PDK) libs.tech klayout tech]
    set located [::layermap_test::located $fake_root $::env(PDK)]
    set read [::layermap_test::failure [file join $fake_root $::env(PDK) libs.tech klayout tech $::env(PDK).lyp]]
    list [string match "*has no layer map at*" $located] [string match "*no layer map at*" $read]
} {1 1}

# Relied-on pairs just inside and just past

test layermap-copy-unchanged "an unchanged copy gives no map finding" {
    puts "layermap: unchanged copy"
    set map [::pusheet::layermap::read [::layermap_test::copy unchanged [::layermap_test::original]]]
    list [::pusheet::layermap::check $map] \
        [expr {[dict get $map pairs] eq [dict get [::layermap_test::installed] pairs]}] \
        [expr {[dict get $map checksum] eq [dict get [::layermap_test::installed] checksum]}]
} {{} 1 1}

test layermap-copy-no-mcon "a copy without 67/44 gives one map finding naming 67/44" {
    puts "layermap: copy with the 67/44 entry deleted"
    set text [::layermap_test::without [::layermap_test::original] 67/44]
    set map [::pusheet::layermap::read [::layermap_test::copy no_mcon $text]]
    set findings [::pusheet::layermap::check $map]
    puts "layermap: [join $findings {; }]"
    list [llength $findings] [string match "map: 67/44*" [lindex $findings 0]] \
        [expr {"67/44 not in the map" in [::pusheet::layermap::names $map]}] \
        [expr {[dict size [dict get $map pairs]] == [dict size [dict get [::layermap_test::installed] pairs]] - 1}]
} {1 1 1 1}

test layermap-copy-licon-label "a copy that calls 66/44 licon1.label gives one map finding naming 66/44" {
    puts "layermap: copy with 66/44 renamed licon1.label"
    set text [::layermap_test::replace_once [::layermap_test::original] \
        "<name>licon1.drawing - 66/44</name>" "<name>licon1.label - 66/44</name>"]
    set findings [::pusheet::layermap::check [::pusheet::layermap::read [::layermap_test::copy licon_label $text]]]
    puts "layermap: [join $findings {; }]"
    list [llength $findings] [string match "map: 66/44*licon1.label*" [lindex $findings 0]]
} {1 1}

# Display settings

test layermap-display-ignored "a copy with every entry hidden and recoloured reads to the same pairs" {
    set text [::layermap_test::original]
    set entries [regexp -all {<source>} $text]
    set changes {
        {<visible>[^<]*</visible>} {<visible>false</visible>}
        {<frame-color>[^<]*</frame-color>|<frame-color/>} {<frame-color>#123456</frame-color>}
        {<fill-color>[^<]*</fill-color>|<fill-color/>} {<fill-color>#fedcba</fill-color>}
        {<dither-pattern>[^<]*</dither-pattern>|<dither-pattern/>} {<dither-pattern>I9</dither-pattern>}
    }
    set counts [lmap {pattern replacement} $changes {regsub -all $pattern $text $replacement text}]
    puts "layermap: $entries entries, changed visible, frame, fill and dither [join $counts {, }] times"
    set map [::pusheet::layermap::read [::layermap_test::copy hidden $text]]
    set installed [::layermap_test::installed]
    list [expr {[lsort -unique $counts] eq $entries}] [regexp -all {<visible>true} $text] \
        [expr {[dict get $map pairs] eq [dict get $installed pairs]}] \
        [expr {[dict get $map checksum] ne [dict get $installed checksum]}]
} {1 0 1 1}

# Garbled copies

test layermap-name-disagrees "an entry named 66/45 with the source 66/44 stops the read" {
    set text [::layermap_test::replace_once [::layermap_test::original] \
        "<name>licon1.drawing - 66/44</name>" "<name>licon1.drawing - 66/45</name>"]
    set message [::layermap_test::failure [::layermap_test::copy name_disagrees $text]]
    list [string match "*licon1.drawing - 66/45*" $message] [string match "*66/44@1*" $message] \
        [regexp {line \d+} $message]
} {1 1 1}

test layermap-bad-source "an entry whose source is no layer/datatype stops the read" {
    set text [::layermap_test::replace_once [::layermap_test::original] \
        "<source>66/44@1</source>" "<source>66/x@1</source>"]
    set message [::layermap_test::failure [::layermap_test::copy bad_source $text]]
    list [string match "*licon1.drawing - 66/44*" $message] [string match "*66/x@1*" $message]
} {1 1}

test layermap-no-source "an entry without a source stops the read" {
    set text [::layermap_test::replace_once [::layermap_test::original] "<source>66/44@1</source>" ""]
    set message [::layermap_test::failure [::layermap_test::copy no_source $text]]
    list [string match "*licon1.drawing - 66/44*" $message] [string match "*no source*" $message]
} {1 1}

test layermap-repeated "two entries with one source stop the read" {
    set text [::layermap_test::replace_once [::layermap_test::original] \
        "<source>67/44@1</source>" "<source>66/44@1</source>"]
    set text [::layermap_test::replace_once $text "<name>mcon.drawing - 67/44</name>" "<name>mcon.drawing - 66/44</name>"]
    set message [::layermap_test::failure [::layermap_test::copy repeated $text]]
    list [string match "*mcon.drawing - 66/44*" $message] [string match "*repeats 66/44*" $message]
} {1 1}

test layermap-unmatched "a closing tag that does not match its opening stops the read" {
    set text [::layermap_test::replace_once [::layermap_test::original] \
        "<source>66/44@1</source>" "<source>66/44@1</sauce>"]
    set message [::layermap_test::failure [::layermap_test::copy unmatched $text]]
    list [string match "*</sauce> closes <source>*" $message] [string match "*licon1.drawing - 66/44*" $message]
} {1 1}

test layermap-truncated "a map cut off halfway stops the read" {
    set text [::layermap_test::original]
    set half [string first "<name>licon1.drawing - 66/44</name>" $text]
    set message [::layermap_test::failure [::layermap_test::copy truncated [string range $text 0 $half-1]]]
    list [string match "*still open*" $message] [string match "*properties*" $message]
} {1 1}

test layermap-truncated-tag "a map cut off inside a tag stops the read" {
    set text [::layermap_test::original]
    set cut [string last "<fill-color>" $text [expr {[string length $text] / 2}]]
    set message [::layermap_test::failure [::layermap_test::copy truncated_tag [string range $text 0 $cut+5]]]
    string match "*line *never closes*" $message
} 1
