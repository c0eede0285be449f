# LVS case (c): the D and CLK pin labels swapped (D on the Metal3 clock track, CLK on the Metal2 bar).
relabel metal2 7.82 1.95 8.02 3.30 TMP
relabel metal3 0.685 2.21 5.875 2.41 D
relabel metal2 7.82 1.95 8.02 3.30 CLK
