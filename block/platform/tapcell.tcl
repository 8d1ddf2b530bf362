# rukeep cells are tapless: a rk_tap at each row end and every @TAP_PITCH@ um
# (rukeep.row.TAP_PITCH; LU.a/LU.b allow 20 um from any diffusion to a tie).
cut_rows
tapcell -distance @TAP_PITCH@ -tapcell_master rk_tap
