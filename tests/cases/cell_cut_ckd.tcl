# LVS case (d): an inner node cut in two. The CKD wire from the chain's output column to MNM2's gate
# (across the break after the chain) loses 0.10 um of Metal1 between the CKD column and MNM2's poly
# contact: MNM2's gate is no longer on CKD.
expect metal1 7.225 1.92 7.325 2.08
expect_none metal1 7.225 1.70 7.325 1.91
expect_none metal1 7.225 2.09 7.325 2.30
box values 7.225 1.92 7.325 2.08
erase metal1
