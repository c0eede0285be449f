# The written template of wordlatch cells. Every cell and every check reads its numbers from here.
# Units: um. Origin at the lower-left corner of the cell boundary (prBoundary).
# Geometry of rails, wells and ties follows sg13g2_stdcell, so our cells abut kit rows in both
# orientations (measured on sg13g2_inv_1 and sg13g2_dfrbpq_1).
set template [dict create \
    height            3.78 \
    site              CoreSite \
    site_width        0.48 \
    rail_layer        Metal1 \
    rail_width        0.44 \
    vss_rail_y        0.0 \
    vdd_rail_y        3.78 \
    tie_activ_width   0.30 \
    tie_cont_size     0.16 \
    tie_cont_x0       0.16 \
    tie_cont_pitch    0.48 \
    nwell_y0          1.75 \
    nwell_y1          4.17 \
    nwell_overhang_x  0.24 \
    psd_rail_y0      -0.18 \
    psd_rail_y1       0.18 \
    psd_overhang_x    0.07 \
    signal_pin_layer  Metal2 \
    signal_track_dir  vertical \
    signal_track_pitch 0.48 \
    signal_track_offset 0.24 \
    signal_pin_width  0.20 \
    clock_pin_layer   Metal3 \
    clock_track_dir   horizontal \
    clock_track_pitch 0.42 \
    clock_track_offset 0.21 \
    clock_pin_width   0.20 \
]
# Meaning of the less obvious entries:
#  rail_width        VDD and VSS are Metal1 rails this wide, centred on y=0 (VSS) and y=height (VDD),
#                    running the full cell width (the kit's 0.44 um rails).
#  tie_*             substrate (VSS) and well (VDD) ties are Activ strips tie_activ_width wide centred
#                    on the rail lines, with tie_cont_size contacts centred on the rail line whose
#                    left edges are at x = tie_cont_x0 + k*tie_cont_pitch, the kit's positions (see KIT-NOTES: any other
#                    position near the rail breaks Cnt.b against a kit neighbour).
#  nwell_*           NWell spans y nwell_y0..nwell_y1 and overhangs the boundary by nwell_overhang_x.
#  psd_rail_*        pSD over the substrate tie strip, overhanging the sides by psd_overhang_x.
#  signal_track_*    signal pins are Metal2 shapes centred on x = offset + k*pitch (cell coordinates);
#                    the block flow puts its Metal2 tracks on the same grid (core x origin on a site).
#  clock_track_*     the clock pin is Metal3, centred on y = offset + k*pitch; rows are 9 such pitches.
