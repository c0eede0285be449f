# LVS case (c): the D and CLK pin labels swapped (D on the Metal3 clock track, CLK on the Metal2 bar).
relabel metal2 5.42 1.95 5.62 3.30 TMP
relabel metal3 0.505 2.21 3.655 2.41 D
relabel metal2 5.42 1.95 5.62 3.30 CLK
