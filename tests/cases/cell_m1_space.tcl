# DRC case (a): a Metal1 space cut 0.01 um below M1.b. The pad of MN3's poly contact (C2) and the
# CKD drain column are 0.18 apart in wl_etl2_1; the pad grows 0.01 towards the column: 0.17.
expect metal1 6.635 1.49 6.795 1.75
expect metal1 6.975 1.49 7.135 1.75
expect_none metal1 6.80 1.49 6.97 1.75
box values 6.795 1.49 6.805 1.75
paint metal1
