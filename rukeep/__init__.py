"""rukeep: a 3.3 V thick-oxide standard-cell library for IHP SG13G2 (sg13_hv_nmos / sg13_hv_pmos only)."""
