# LVS case (d): an inner node cut in two. The CKD wire from the chain's output column to MNM2's gate
# loses 0.10 um of Metal1 between the columns: MNM2's gate is no longer on CKD.
expect metal1 2.60 1.80 2.70 1.96
box values 2.60 1.80 2.70 1.96
erase metal1
