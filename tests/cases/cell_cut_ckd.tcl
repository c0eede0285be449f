# LVS case (d): an inner node cut in two. The CKD wire from the chain's output column to MNM2's gate
# (over the footer) loses 0.10 um of Metal1 between the VG and VSS columns right of MN3: MNM2's gate
# is no longer on CKD.
expect metal1 2.70 1.92 2.80 2.08
expect_none metal1 2.70 1.70 2.80 1.91
expect_none metal1 2.70 2.09 2.80 2.30
box values 2.70 1.92 2.80 2.08
erase metal1
