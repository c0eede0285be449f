# DRC case (a): a Metal1 space cut 0.01 um below M1.b. The pad of MN2's poly contact (C1) and the
# C2 drain column are 0.18 apart in wl_etl2_1; the pad grows 0.01 towards the column: 0.17.
expect metal1 0.88 1.37 1.04 1.63
expect metal1 1.22 1.37 1.38 1.63
box values 1.04 1.37 1.05 1.63
paint metal1
