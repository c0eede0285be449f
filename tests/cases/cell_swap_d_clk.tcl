# LVS case (c): the D and CLK pin labels swapped (D on the Metal3 clock track, CLK on the Metal2 bar).
relabel metal2 12.62 0.50 12.82 1.30 TMP
relabel metal3 4.95 2.21 8.36 2.41 D
relabel metal2 12.62 0.50 12.82 1.30 CLK
