* Gain-of-16 centroid amplifier

* Two-stage amplifier without its gain network
.subckt amp16_core INP INN OUT VREF IB VDD VSS

* input pair
* 48 um2 a device keeps the pair's offset sigma near 0.69 mV
* W/L 12 holds it near weak inversion (gm/Id about 23 at 2.25 uA)
XM1 S1 INP TAIL VSS sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM2 S2 INN TAIL VSS sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58

* cascodes on VREF
* The gates sit on VREF, so the pair gets Vds = Vgs(pair) - Vgs(lvt) of about
* 0.15 V with no bias branch. The cascodes hide the stage-2 input level from the
* pair, which keeps the systematic offset low over corners and both modes.
* Wide lvt devices keep Vgs low; L = 1 for cascode gain.
XM1C X VREF S1 VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
XM2C D2 VREF S2 VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58

* mirror load
* Long L keeps gm/Id low, so the mirror adds an estimated 0.35 mV sigma to the
* input offset.
* lvt is needed for the cascode to fit under 1.62 V at the slow corner.
XM3 D2 D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=14 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 X D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=14 ad=1.16 as=1.16 pd=8.58 ps=8.58

* second stage
* W/L 1.5 puts Vsg within 0.1 V of the mirror diode's, so both mirror halves
* see nearly the same Vsd and the systematic offset stays under 0.15 mV
XM6 OUT X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* bias mirror from IB
* unit W/L 2 leaves the tail device saturated at 0.26 V (ss corner)
* tail 2 units, stage 2 five units: 8 x IB in all
XM8 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM5A TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM5B TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7A OUT IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7B OUT IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7C OUT IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7D OUT IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7E OUT IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* compensation capacitor
* Cc returns to the cascode source S1 rather than to X (indirect compensation).
* This removes the right-half-plane zero and lifts the output pole, which a
* 2.5 pF converter load on 46 uS of stage-2 gm would otherwise hold near 2.6 MHz.
* 0.65 pF sets GBW near 10 MHz with 2.25 uA in each input device.
XCC S1 OUT sky130_fd_pr__cap_mim_m3_1 w=18 l=18

* wire estimates
CWX X VSS 20f
CWO OUT VSS 30f
CWT TAIL VSS 10f
.ends amp16_core

* Gain network
* 16 identical 120 kOhm units (108 kOhm at ff, 70 C), 15 from OUT to INN and
* one to VREF, so the gain needs no trim and VREF carries under 0.14 uA
.subckt amp16_gain OUT INN VREF VSS
XR1 OUT F1 VSS sky130_fd_pr__res_high_po_0p35 l=120
XR2 F1 F2 VSS sky130_fd_pr__res_high_po_0p35 l=120
XR3 F2 F3 VSS sky130_fd_pr__res_high_po_0p35 l=120
XR4 F3 F4 VSS sky130_fd_pr__res_high_po_0p35 l=120
XR5 F4 F5 VSS sky130_fd_pr__res_high_po_0p35 l=120
XR6 F5 F6 VSS sky130_fd_pr__res_high_po_0p35 l=120
XR7 F6 F7 VSS sky130_fd_pr__res_high_po_0p35 l=120
XR8 F7 F8 VSS sky130_fd_pr__res_high_po_0p35 l=120
XR9 F8 F9 VSS sky130_fd_pr__res_high_po_0p35 l=120
XR10 F9 F10 VSS sky130_fd_pr__res_high_po_0p35 l=120
XR11 F10 F11 VSS sky130_fd_pr__res_high_po_0p35 l=120
XR12 F11 F12 VSS sky130_fd_pr__res_high_po_0p35 l=120
XR13 F12 F13 VSS sky130_fd_pr__res_high_po_0p35 l=120
XR14 F13 F14 VSS sky130_fd_pr__res_high_po_0p35 l=120
XR15 F14 INN VSS sky130_fd_pr__res_high_po_0p35 l=120
XR16 INN VREF VSS sky130_fd_pr__res_high_po_0p35 l=120

* lead capacitor
* 12.5 fF across the 15 feedback units cancels the pole that INN's gate and
* resistor capacitance make with the 112 kOhm divider (6 degrees at tt)
XCF OUT INN sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

* wire estimate
CWN INN VSS 10f
.ends amp16_gain

* Amplifier with its gain network
.subckt amp16 INP OUT VREF IB VDD VSS
XCORE INP INN OUT VREF IB VDD VSS amp16_core
XGAIN OUT INN VREF VSS amp16_gain
.ends amp16
