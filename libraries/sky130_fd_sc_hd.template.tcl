# sky130_fd_sc_hd cell template

namespace eval ::pusheet {}

# Lengths are in um, as the PDK's LEF and GDS give them.
# The implants of this library reach 0.19 past the top and bottom edges, where
# they join the same implant of the flipped row, so their setback is negative.
# Its npc is a band across the full width that joins the neighbour's, as the
# implants do, so it is held at the side edges by the abutment check.
set ::pusheet::template [dict create \
    site                unithd \
    site_width          0.46 \
    row_height          2.72 \
    met1_pitch          0.34 \
    track_first         0.17 \
    track_reachable     {1 6} \
    min_crossings       2 \
    rail_width          0.48 \
    strap_width         0.17 \
    cut_size            0.17 \
    well_edge           1.305 \
    nwell_overhang      0.19 \
    pin_layer           li1 \
    setback             {diff 0.135 poly 0.105 npc 0.135 li1 0.085 met1 0.07 implant -0.19} \
    side_joins          {npc} \
    implant_spacing     0.38 \
    implants            {logic {nsdm {-0.19 1.015} psdm {1.355 2.91}} \
                         tap   {nsdm {-0.19 0.19 1.395 2.53} psdm {0.19 0.975 2.53 2.91}} \
                         fill  {nsdm {-0.19 1.015} psdm {1.355 2.91}}} \
]
