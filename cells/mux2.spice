* Sampling multiplexer, two bootstrapped switches

* gate bootstrap
* Holds the switch gate at SRC plus the charge of CB, so Vgs stays near VDD over 0.6 to 1.2 V.
* A plain transmission gate at 0.9 V barely conducts at ss, 1.62 V, 0 C, even with lvt devices.
.subckt mux2_boost EN ENB SRC GATE VDD VSS cbw=15.66 wxs=6

* boost capacitor, X bottom and Y top
XCB Y X sky130_fd_pr__cap_mim_m3_1 w={cbw} l={cbw}

* precharge while off
XMX X ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMY Y GATE VDD Y sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* lift the capacitor onto SRC while on
* wxs sets how fast X follows SRC through CB
XMXS X GATE SRC VSS sky130_fd_pr__nfet_01v8 w={wxs} l=0.15 ad={wxs*0.29} as={wxs*0.29} pd={2*wxs+0.58} ps={2*wxs+0.58}
XMG GATE Z Y Y sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gate of XMG, X while on and VDD while off
XMZ1 Z EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMZ2 Z EN X VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMZ3 Z GATE X VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate pull-down
* XMC keeps XMD below VDD while GATE sits above it
XMC GATE VDD K VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD K ENB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nwell and wire estimates
CWY Y VSS 10f
CWX X VSS 10f

.ends mux2_boost


.subckt mux2 INX INY SELX SELY VIN VDD VSS

* select buffers
XBXN ENBX SELX VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBXP ENBX SELX VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XEXN ENX ENBX VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEXP ENX ENBX VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBYN ENBY SELY VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBYP ENBY SELY VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XEYN ENY ENBY VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEYP ENY ENBY VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate drivers
* 0.5 pF of CB against about 0.12 pF on GATE keeps Vgs above 1.3 V at 1.62 V
XGX ENX ENBX INX GX VDD VSS mux2_boost cbw=15.66 wxs=6
XGY ENY ENBY INY GY VDD VSS mux2_boost cbw=15.66 wxs=6

* switches
* 50 um gives about 20 ohm at ss, 0 C with the boosted gate, for 0.1 LSB within 0.5 us into the DAC
XSX VIN GX INX VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 ad=14.5 as=14.5 pd=100.58 ps=100.58
XSY VIN GY INY VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 ad=14.5 as=14.5 pd=100.58 ps=100.58

* wire estimate
CWVIN VIN VSS 30f

.ends mux2
