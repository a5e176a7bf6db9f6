# ==============================================================================
# make_tracks.tcl        routing tracks on the standard cell grid
# ==============================================================================

# The platform's tracks miss the cells' pin grid, so every layer up to Metal5
# gets the cell pitches of 0.48 um across and 0.42 um up.
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
