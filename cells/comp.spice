* StrongARM comparator with SR latch

.subckt comp INP INN STROBE OUT VDD VSS

* strobe buffers
XSBN SB STROBE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSBP SB STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCKN CK SB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCKP CK SB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* tail
* a long tail keeps the current low, so P and Q integrate for longer and the pair sees less noise
XTAIL TAIL CK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* kickback match on INN
* INP sees the floating DAC top plate, so the pair's gate charge moves it by several mV at the
* strobe edge, while a stiff INN would not move. INN is therefore sampled onto 2.16 pF, the DAC's
* top-plate capacitance, and left floating while STROBE is high, so both inputs take the same kick
* and both get it back at reset.
XSIN INN SB INNI VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCIN INNI VSS sky130_fd_pr__cap_mim_m3_1 w=32.68 l=32.68

* tail precharge
* TAIL is set to INN (0.9 V) in every reset, so the pair is off and the kick it sends into both
* inputs at the strobe edge is the same each time. Left floating, TAIL creeps up by subthreshold
* current and the kick depends on how long ago the last strobe was.
XPT TAIL CK INN VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input pair
* 4.5 um2 a device gives 2.2 mV Vth sigma for the pair, and the area keeps kT/C noise at P and Q low
XIP P INP TAIL VSS sky130_fd_pr__nfet_01v8 w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
XIN Q INNI TAIL VSS sky130_fd_pr__nfet_01v8 w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58

* integration capacitors
* 300 fF on P and Q lengthens the integration window to several ns, which sets the input-referred noise
XCP P VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCQ Q VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* cross-coupled latch
* L 0.3 halves the latch mismatch against minimum length while the pair gain divides it further
XLNA A B P VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLNB B A Q VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPA A B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPB B A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset to VDD while STROBE is low
XRA A CK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRB B CK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRP P CK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRQ Q CK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SR latch, A sets and B resets
* both inputs idle high during reset, so the last decision is held
XS1N1 S1 A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1N2 SET QB S1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1P1 SET A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1P2 SET QB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2N1 S2 B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2N2 QB SET S2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2P1 QB B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2P2 QB SET VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output driver
XON OUT QB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOP OUT QB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire estimates
CWA A VSS 2f
CWB B VSS 2f
CWOUT OUT VSS 10f

.ends comp
