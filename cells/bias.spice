* Amplifier and core bias

.subckt bias IBIAS SPEED IBX IBY IBC IBD VDD VSS

* input diode
* two 0.5 uA nfet units, long L for matching at low current
XN0A IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN0B IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* core cascode bias sink
* one unit, 0.5 uA in both modes
XNC IBC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pfet bias branch
* one nfet unit pulls 0.5 uA from two 0.25 uA pfet units
XN1 PB IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP0A PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP0B PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* speed inverter
* SPEED_N low turns the fast-mode units on
XINVP SPEED_N SPEED VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XINVN SPEED_N SPEED VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* IBX slow unit
* one 0.25 uA unit: 2 uA in the amplifier, which keeps its slow GBW above 1.6 MHz
XPXSA IBX PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* IBX fast units
* eight more units through a source switch: 2.25 uA, 18 uA in the amplifier
* The switch sits in the sources, so an off unit leaks nothing and an on unit
* loses only a few mV of Vsg at 2 uA.
XSX SFX SPEED_N VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPXFA IBX PB SFX VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPXFB IBX PB SFX VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPXFC IBX PB SFX VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPXFD IBX PB SFX VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPXFE IBX PB SFX VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPXFF IBX PB SFX VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPXFG IBX PB SFX VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPXFH IBX PB SFX VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* IBY slow unit
* one 0.25 uA unit: 2 uA in the amplifier, which keeps its slow GBW above 1.6 MHz
XPYSA IBY PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* IBY fast units
* eight more units through a source switch: 2.25 uA, 18 uA in the amplifier
* The switch sits in the sources, so an off unit leaks nothing and an on unit
* loses only a few mV of Vsg at 2 uA.
XSY SFY SPEED_N VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPYFA IBY PB SFY VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPYFB IBY PB SFY VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPYFC IBY PB SFY VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPYFD IBY PB SFY VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPYFE IBY PB SFY VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPYFF IBY PB SFY VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPYFG IBY PB SFY VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPYFH IBY PB SFY VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* active diode bias sink
* The slow unit, about 0.06 uA, is always on. The fast unit adds 0.94 uA through a source
* switch on SPEED, so each buffer's tail carries about 12 uA fast and 0.7 uA slow.
XND IBD IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=7 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNDF IBD IBIAS SFD VSS sky130_fd_pr__nfet_01v8 w=3.76 l=4 ad=1.09 as=1.09 pd=8.1 ps=8.1
XSD SFD SPEED VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire estimates
CWX IBX VSS 50f
CWY IBY VSS 50f
CWC IBC VSS 50f
CWD IBD VSS 50f
CWP PB VSS 20f
.ends bias
