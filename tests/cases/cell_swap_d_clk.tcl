# LVS case (c): the D and CLK pin labels swapped (D on the Metal3 clock track, CLK on the Metal2 bar).
relabel metal2 10.22 1.95 10.42 3.30 TMP
relabel metal3 4.98 2.21 8.33 2.41 D
relabel metal2 10.22 1.95 10.42 3.30 CLK
