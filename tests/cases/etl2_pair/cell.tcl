# wl_etl2_pair: a test register of two bits, two wl_etl2_1 on one CLK (tests/t_34_char_bits.tcl
# writes its netlist from the extracted wl_etl2_1). Not a library cell: it exists to show that the
# characterisation measures every bit of a multi-bit register in the same transients, each bit
# with its own search.
set cell [dict create \
  name      wl_etl2_pair \
  kind      pulsed_latch \
  title     "Two wl_etl2_1 on one clock (characterisation test)" \
  pins {
    CLK {direction input  use clock  layer Metal3 clock true}
    D0  {direction input  use signal layer Metal2}
    D1  {direction input  use signal layer Metal2}
    Q0  {direction output use signal layer Metal2 function IQ0}
    Q1  {direction output use signal layer Metal2 function IQ1}
    VDD {direction inout  use power  layer Metal1}
    VSS {direction inout  use ground layer Metal1}
  } \
  ff {state IQ0 istate IQN0 clocked_on CLK next_state D0} \
  bits {{D0 Q0} {D1 Q1}} \
]
