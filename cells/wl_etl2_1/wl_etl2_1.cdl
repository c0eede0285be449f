* wl_etl2_1 -- low-swing static edge-triggered latch "type 2" (Su, Chiueh, Huang, Hwang, Fig. 4(c))
* Hand-written reference netlist for LVS and pre-layout simulation; never derived from the layout.
* Captures D in the window after the rising edge of CLK while CLK and CKD are both high.
* Nodes: C1, C2 clock chain; CKD delayed inverted clock (the low-swing node); VG virtual ground of
* the chain, reaching VSS only through the diode-connected footer MNF1-9; P, N2 evaluation stack;
* DB, DI the data after one and two inverters; X/XB static storage pair; NU the node between MPUD
* and MPUX; Q = not XB.
* What sets the hold time: the window from CLK rising until CKD has fallen far enough to turn MNM2
* off, against the data's own delay through the two data inverters. C1's low level is VG (0.3-0.4 V,
* the footer's diode drop), so MP2 pulls C2 up with a reduced gate drive: at 0.30 um C2 took 0.7 ns
* to rise at slow and the window stayed open about 1 ns, longer than CLK->Q plus one sg13g2_mux4_1,
* so a register fed through one mux captured the next cycle's data. At 1.00 um the window closes
* about 0.4 ns sooner at slow.
.SUBCKT wl_etl2_1 CLK D Q VDD VSS
* clock inverter chain on the virtual ground VG; the first stage small (CLK load), MP2 wide (above)
MP1  C1  CLK VDD VDD sg13_lv_pmos W=0.22u L=0.13u
MN1  C1  CLK VG  VSS sg13_lv_nmos W=0.40u L=0.13u
MP2  C2  C1  VDD VDD sg13_lv_pmos W=1.00u L=0.13u
MN2  C2  C1  VG  VSS sg13_lv_nmos W=0.60u L=0.13u
MP3  CKD C2  VDD VDD sg13_lv_pmos W=0.30u L=0.13u
MN3  CKD C2  VG  VSS sg13_lv_nmos W=0.60u L=0.13u
* diode-connected NMOS footer (M3 of the type-2 ETL paper, Fig. 4(c)), nine parallel fingers (8.1 um in all): VG's level,
* and with it the chain's speed, follows the footer's strength; seven fingers cost about 70 ps of
* the register -> mux -> register hold margin at slow.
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
MND  XB  DI  P   VSS sg13_lv_nmos W=0.90u L=0.13u
MNDB X   DB  P   VSS sg13_lv_nmos W=0.90u L=0.13u
* data inverters: D drives one small inverter only (a light D pin), and the stack and the pull-up
* see the data two inverters later, which adds their delay to the hold margin
MPI  DB  D   VDD VDD sg13_lv_pmos W=0.22u L=0.13u
MNI  DB  D   VSS VSS sg13_lv_nmos W=0.22u L=0.13u
MPI2 DI  DB  VDD VDD sg13_lv_pmos W=0.30u L=0.13u
MNI2 DI  DB  VSS VSS sg13_lv_nmos W=0.30u L=0.13u
* static storage pair, weak PMOS so the stack can overwrite it
MPX  X   XB  VDD VDD sg13_lv_pmos W=0.22u L=0.13u
MNX  X   XB  VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MPXB XB  X   VDD VDD sg13_lv_pmos W=0.22u L=0.13u
MNXB XB  X   VSS VSS sg13_lv_nmos W=0.30u L=0.13u
* data-gated pull-up of XB: when a 0 is written (DI low) and X falls, XB rises through MPUX and MPUD
* as well as the weak keeper, so Q falls about as fast as it rises; when a 1 is written (D high)
* MPUD is off and the stack only fights the weak keeper. 0.70 um: Q falls within 1.1 x the kit
* register's CLK->Q; wider also speeds the writing of a late 0 and costs hold margin.
MPUD NU  DI  VDD VDD sg13_lv_pmos W=0.70u L=0.13u
MPUX XB  X   NU  VDD sg13_lv_pmos W=0.70u L=0.13u
* output inverter (kit _1 drive)
MPO  Q   XB  VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MNO  Q   XB  VSS VSS sg13_lv_nmos W=0.74u L=0.13u
.ENDS
