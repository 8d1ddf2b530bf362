# rukeep routing tracks: the cells' pin grid (rukeep.row TRACK_X_PITCH / TRACK_Y_PITCH,
# half a pitch in from the site and row edges) on Metal1..Metal5, so that every pin
# of a cell placed on the rukeep_site grid lies on a vertical and a horizontal track.
# TopMetal1/TopMetal2 (power only) as in the ihp-sg13g2 platform.
make_tracks Metal1 -x_offset @TX_OFF@ -x_pitch @TX@ -y_offset @TY_OFF@ -y_pitch @TY@
make_tracks Metal2 -x_offset @TX_OFF@ -x_pitch @TX@ -y_offset @TY_OFF@ -y_pitch @TY@
make_tracks Metal3 -x_offset @TX_OFF@ -x_pitch @TX@ -y_offset @TY_OFF@ -y_pitch @TY@
make_tracks Metal4 -x_offset @TX_OFF@ -x_pitch @TX@ -y_offset @TY_OFF@ -y_pitch @TY@
make_tracks Metal5 -x_offset @TX_OFF@ -x_pitch @TX@ -y_offset @TY_OFF@ -y_pitch @TY@
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
