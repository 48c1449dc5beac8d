# pusheet cell template

namespace eval ::pusheet {}

# Lengths are in um. Magic and GDS snap them to the 5 nm grid.
set ::pusheet::template [dict create \
    site                pusheet_unit \
    site_width          0.48 \
    row_height          3.33 \
    met1_pitch          0.37 \
    track_first         0.185 \
    track_count         9 \
    track_reachable     {1 7} \
    min_crossings       2 \
    rail_width          0.48 \
    strap_width         0.17 \
    cut_size            0.17 \
    well_edge           1.665 \
    nwell_overhang      0.19 \
    gate_length         0.15 \
    pin_layer           li1 \
    setback             {diff 0.135 poly 0.105 npc 0.135 li1 0.085 met1 0.07 implant 0.19} \
    side_joins          {} \
    implant_spacing     0.38 \
    implants            {logic {nsdm {0.19 1.665} psdm {1.665 3.14}} \
                         tap   {psdm {0.19 1.285} nsdm {2.045 3.14}} \
                         fill  {}} \
]

# Return one template value
proc ::pusheet::tval {key} {
    return [dict get $::pusheet::template $key]
}

# Return the y of met1 track k
proc ::pusheet::track_y {k} {
    return [expr {[tval track_first] + $k * [tval met1_pitch]}]
}
