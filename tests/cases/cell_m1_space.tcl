# DRC case (a): a Metal1 space cut 0.01 um below M1.b. The pad of MN2's poly contact (C1) and the
# C2 drain column are 0.18 apart in wl_etl2_1; the pad grows 0.01 towards the column: 0.17.
expect metal1 1.09 1.49 1.25 1.75
expect metal1 1.43 1.49 1.59 1.75
expect_none metal1 1.255 1.49 1.425 1.75
box values 1.25 1.49 1.26 1.75
paint metal1
