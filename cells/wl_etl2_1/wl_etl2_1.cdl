* wl_etl2_1 -- low-swing static edge-triggered latch "type 2" (Su, Chiueh, Huang, Hwang, Fig. 4(c))
* Hand-written reference netlist for LVS and pre-layout simulation; never derived from the layout.
* Captures D in the window after the rising edge of CLK while CLK and CKD are both high.
* Nodes: C1, C2 clock chain; CKD delayed inverted clock (the low-swing node); VG virtual ground of
* the chain, reaching VSS only through the diode-connected footer MNF1-9; P, N2 evaluation stack;
* DB inverted data; X/XB static storage pair; NU the node between MPUD and MPUX; Q = not XB.
.SUBCKT wl_etl2_1 CLK D Q VDD VSS
* clock inverter chain on the virtual ground VG
MP1  C1  CLK VDD VDD sg13_lv_pmos W=0.30u L=0.13u
MN1  C1  CLK VG  VSS sg13_lv_nmos W=0.90u L=0.13u
MP2  C2  C1  VDD VDD sg13_lv_pmos W=0.30u L=0.13u
MN2  C2  C1  VG  VSS sg13_lv_nmos W=0.90u L=0.13u
MP3  CKD C2  VDD VDD sg13_lv_pmos W=0.30u L=0.13u
MN3  CKD C2  VG  VSS sg13_lv_nmos W=0.90u L=0.13u
* diode-connected NMOS footer (M3 of the paper), nine parallel fingers (8.1 um in all). The chain
* NMOS and the footer are sized for hold: after extraction the first cut (0.3 um chain, 0.74 um
* footer) closed the window 1.5 ns after the edge at typ, 4 x 0.9 um still held for 1.2 ns at
* slow, and the sr8 block could not meet hold at a 2 ns clock; this one holds for about 0.8 ns.
MNF1 VG  VG  VSS VSS sg13_lv_nmos W=0.90u L=0.13u
MNF2 VG  VG  VSS VSS sg13_lv_nmos W=0.90u L=0.13u
MNF3 VG  VG  VSS VSS sg13_lv_nmos W=0.90u L=0.13u
MNF4 VG  VG  VSS VSS sg13_lv_nmos W=0.90u L=0.13u
MNF5 VG  VG  VSS VSS sg13_lv_nmos W=0.90u L=0.13u
MNF6 VG  VG  VSS VSS sg13_lv_nmos W=0.90u L=0.13u
MNF7 VG  VG  VSS VSS sg13_lv_nmos W=0.90u L=0.13u
MNF8 VG  VG  VSS VSS sg13_lv_nmos W=0.90u L=0.13u
MNF9 VG  VG  VSS VSS sg13_lv_nmos W=0.90u L=0.13u
* evaluation stack: M1 on CLK over M2 on CKD
MNM1 P   CLK N2  VSS sg13_lv_nmos W=0.74u L=0.13u
MNM2 N2  CKD VSS VSS sg13_lv_nmos W=0.74u L=0.13u
* data NMOS writing the storage pair
MND  XB  D   P   VSS sg13_lv_nmos W=0.74u L=0.13u
MNDB X   DB  P   VSS sg13_lv_nmos W=0.74u L=0.13u
* data inverter
MPI  DB  D   VDD VDD sg13_lv_pmos W=0.30u L=0.13u
MNI  DB  D   VSS VSS sg13_lv_nmos W=0.30u L=0.13u
* static storage pair, weak PMOS so the stack can overwrite it
MPX  X   XB  VDD VDD sg13_lv_pmos W=0.22u L=0.13u
MNX  X   XB  VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MPXB XB  X   VDD VDD sg13_lv_pmos W=0.22u L=0.13u
MNXB XB  X   VSS VSS sg13_lv_nmos W=0.30u L=0.13u
* data-gated pull-up of XB: when a 0 is written (D low) and X falls, XB rises through MPUX and MPUD
* as well as the weak keeper, so Q falls about as fast as it rises; when a 1 is written (D high)
* MPUD is off and the stack only fights the weak keeper.
MPUD NU  D   VDD VDD sg13_lv_pmos W=0.50u L=0.13u
MPUX XB  X   NU  VDD sg13_lv_pmos W=0.50u L=0.13u
* output inverter (kit _1 drive)
MPO  Q   XB  VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MNO  Q   XB  VSS VSS sg13_lv_nmos W=0.74u L=0.13u
.ENDS
