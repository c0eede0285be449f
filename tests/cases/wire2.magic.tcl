# A two-piece wire whose capacitance is known, for tests/t_17_extract.tcl (batch Magic, kit rc
# file, run in the case folder; writes wire2.mag there):
#   A  Metal1 20.75 x 0.20 um from port A to a poly contact on the gate of one sg13_lv_nmos:
#      extresist splits it into two pieces (A at the port, A.t0 at the gate) joined by a resistor
#   B  Metal1 20 x 0.20 um, 0.30 um beside A: the coupling capacitance A-B
#   W  Metal1 20 x 0.20 um, alone (10 um from anything): capacitance to substrate only, by hand
#      = area x defaultareacap + perimeter x defaultperimeter of metal1 in the kit's extract tech
#   VSS a substrate tie, the substrate node of both netlists
cellname rename (UNNAMED) wire2
proc rect {layer x0 y0 x1 y1} { box $x0 $y0 $x1 $y1; paint $layer }
proc pin {name n x0 y0 x1 y1} { box $x0 $y0 $x1 $y1; label $name FreeSans 0.1 0 0 0 center metal1; port make $n }
rect metal1 0 0 20.75 0.2
rect metal1 0 0.5 20 0.7
rect metal1 0 10.7 20 10.9
pin A 1 0 0 0.2 0.2
pin B 2 0 0.5 0.2 0.7
pin W 3 0 10.7 0.2 10.9
# the gate at A's far end
rect ndiff 20.3 -1.2 20.93 -0.46
rect nmos 20.55 -1.2 20.68 -0.46
rect poly 20.55 -0.46 20.68 0.1
rect pc 20.535 0.02 20.695 0.18
# substrate tie
rect psd 22 -1.2 22.5 -0.7
rect psc 22.17 -1.03 22.33 -0.87
rect metal1 22.1 -1.1 22.4 -0.8
pin VSS 4 22.1 -1.1 22.4 -0.8
save wire2
