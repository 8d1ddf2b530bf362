# rukeep cells are tapless.  OpenROAD's tapcell with -distance d puts a tap every
# 2 d along a row and staggers neighbouring rows by d; rows that share a VDD rail
# share their NWell and rows that share a VSS rail share their substrate, so every
# diffusion sees a tap of its own row or of the neighbour it shares a well with
# within about d / 2.  The taps stop short of the row ends, so an rk_tap is also
# placed at both ends of every row (-endcap_master).  d = @TAP_PITCH@ um
# (rukeep.row.TAP_PITCH); LU.a / LU.b in the merged-GDS DRC ask 20 um to a tie.
cut_rows
tapcell -distance @TAP_PITCH@ -tapcell_master rk_tap -endcap_master rk_tap
