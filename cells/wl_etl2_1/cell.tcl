# wl_etl2_1: what the cell is, for every stage that reads it (export, LVS, benches, Liberty, LEF).
set cell [dict create \
  name      wl_etl2_1 \
  kind      pulsed_latch \
  title     "Low-swing static edge-triggered latch, type 2 (diode-footed clock chain)" \
  reference {A Low Power Pulsed Edge-Triggered Latch for Survivor Memory Unit of Viterbi Decoder (the type-2 ETL paper), section III-B, Fig. 4(c), Table I} \
  pins {
    D   {direction input  use signal layer Metal2}
    CLK {direction input  use clock  layer Metal3 clock true}
    Q   {direction output use signal layer Metal2 function IQ}
    VDD {direction inout  use power  layer Metal1}
    VSS {direction inout  use ground layer Metal1}
  } \
  ff {state IQ istate IQN clocked_on CLK next_state D} \
  arcs {
    {from CLK to Q type rising_edge}
    {from CLK to D type setup_rising}
    {from CLK to D type hold_rising}
    {from CLK to CLK type min_pulse_width}
  } \
  swing_node CKD \
  footer {MNF1 MNF2 MNF3 MNF4 MNF5 MNF6 MNF7 MNF8 MNF9} \
  keeper {MPX MPXB} \
  swing_bound {typ 1.00 slow 0.88 fast 1.12} \
  hold_note {the window from the rising CLK edge until the delayed clock CKD, three inverters on the
    footed virtual ground VG, has fallen far enough to turn the lower stack transistor MNM2 off,
    less the data's own delay through the cell's two data inverters (D -> DB -> DI), which the stack
    sees. The chain's second PMOS (1.0 um) is wide because its gate swings only down to VG; nine
    footer fingers keep VG low. Behind one sg13g2_mux4_1 on one clock (the register-exchange path)
    the next register keeps its data with margin at typ, slow and fast: tests/t_43_repath.tcl
    measures it (flow/repath.tcl), and STA from this Liberty is never more optimistic than that
    simulation (flow/repath_sta.tcl).} \
]
# swing_node: the delayed inverted clock, low level held about a threshold above VSS by the footer.
# footer: the diode-connected NMOS fingers whose bridging (drain-source short) the swing test must catch.
# keeper: the storage pair's PMOS, which the stack (MND/MNDB over MNM1, MNM2) overpowers to write;
#         the function test widens them in a copy of the parasitic netlist until the cell no longer
#         captures (tests/t_20_func.tcl).
# swing_bound: volts per corner, the most CKD may swing at 250 MHz (flow/swing.tcl): VDD - 0.20 V,
#              i.e. the footer keeps the low level at least 0.20 V above VSS (a bridged footer swings
#              the full VDD and fails by 0.2 V). Measured on the 29-site layout (nine footer
#              fingers, issue 6 chain): typ 0.921 V (low 0.279 V), slow 0.809 V (low 0.270 V),
#              fast 1.055 V (low 0.265 V).
