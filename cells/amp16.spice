* Gain-of-16 centroid amplifier

* Two-stage amplifier without its gain network
.subckt amp16_core INP INN OUT VREF IB VDD VSS

* input pair
* 192 um2 a device keeps the pair's offset sigma near 0.32 mV (0.69 mV at 48 um2).
* W/L 12 holds it near weak inversion (gm/Id about 24).
* Each body is the common source, so gate-to-body charge follows the input
* with the gate-to-source charge and the pair has no body effect.
XM1 S1 INP TAIL TAIL sky130_fd_pr__nfet_01v8 w=48 l=4 ad=14.4 as=14.4 pd=98.4 ps=98.4
XM2 S2 INN TAIL TAIL sky130_fd_pr__nfet_01v8 w=48 l=4 ad=14.4 as=14.4 pd=98.4 ps=98.4

* isolated p-well
* The pair (eight 12/4 fingers between two dummies) sits in a p-well of 52.5 x 22.7 um
* over deep n-well, its tap ring on TAIL. The deep n-well (dnwell 64/18), 54.7 x 24.9 um,
* is tied to VDD through an nwell ring that overlaps it 0.5 um outside and 1.1 um
* inside (nwell.5a, nwell.6). Other nwells stay 4.5 um away (nwell.7), other deep
* n-wells 6.3 um (dnwell.3); no p+ diff straddles its edge (dnwell.5).
* The well junctions are not instanced here. LVS refuses the pw2dn junction as a
* local diode model, and Magic extracts neither junction as a device. Its netlist
* holds their zero-bias charge as wiring capacitance (160 fF from TAIL to VDD).
* Instanced at the drawn areas, they raised the loop margin at tt by 0.5 degrees
* (fast) and 0.2 degrees (slow) and left the closed-loop gain unchanged.

* cascodes
* Wide lvt devices keep Vgs low; L = 1 for cascode gain.
* Each is four 15/1 fingers, ABBA twice with the other between dummies.
XM1C X VC S1 VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=1 ad=18 as=18 pd=122.4 ps=122.4
XM2C D2 VC S2 VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=1 ad=18 as=18 pd=122.4 ps=122.4

* cascode gate replica
* XMRD copies a pair device at the pair's current density with its body on VSS,
* so VC sits one body-affected Vgs above TAIL, 0.08 to 0.13 V above VREF. The
* pair then keeps the 0.13 to 0.17 V of Vds that VREF gave it before its body
* was tied to TAIL, and its drains follow the input common mode.
* IB / 16 through a pfet mirror feeds it, and XM5C returns that current from TAIL.
XMRN PR IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMRP PR PR VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.3 as=0.3 pd=2.6 ps=2.6
XMRS VC PR VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.3 as=0.3 pd=2.6 ps=2.6
XMRD VC VC TAIL VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.9 as=0.9 pd=6.6 ps=6.6
XM5C TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.15 as=0.15 pd=1.6 ps=1.6

* mirror load
* At a fixed current the mirror's input-referred term falls as 1/L whatever
* its W, so L is the longest the lvt model covers (20.2 um) and W/L stays 0.29
* to hold Vsg.
* It adds 0.19 mV sigma (0.28 mV at 4/14).
* lvt is needed for the cascode to fit under 1.62 V at the slow corner.
XM3 D2 D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.7 l=20 ad=1.71 as=1.71 pd=12 ps=12
XM4 X D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.7 l=20 ad=1.71 as=1.71 pd=12 ps=12

* second stage
* W/L 1.5 puts Vsg within 0.1 V of the mirror diode's, so both mirror halves
* see nearly the same Vsd. A wider device raises X for the cascode at ss but
* triples the static error.
XM6 OUT X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6

* bias mirror from IB
* unit W/L 2 leaves the tail device saturated at 0.32 V (ss corner)
* tail 2 units, stage 2 five units, replica IB / 8: 8.1 x IB in all
XM8 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
XM5A TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
XM5B TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
XM7A OUT IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
XM7B OUT IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
XM7C OUT IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
XM7D OUT IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
XM7E OUT IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6

* compensation capacitor
* Cc returns to the cascode source S1 rather than to X (indirect compensation).
* This removes the right-half-plane zero and lifts the output pole, which a
* 2.5 pF converter load on 46 uS of stage-2 gm would otherwise hold near 2.6 MHz.
* 0.65 pF sets GBW near 7 MHz with 2.25 uA in each input device. On a 1 MOhm
* source the pair's gate-to-tail charge pulls INP along and takes about 3 dB of
* loop gain off near crossover, but at 500 nA the network holds INP and the
* gain stays: 0.45 pF left 46 degrees there (ss, 1.62 V, low passives).
XCC S1 OUT sky130_fd_pr__cap_mim_m3_1 w=18 l=18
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
* 72 fF across the 15 feedback units cancels the pole that INN's gate and
* resistor capacitance make with the 112 kOhm divider. With INP held by the
* network at 500 nA, INN carries more of the pair's gate-to-tail charge, and
* 50 fF gave 5 degrees less margin there.
* Its top plate is the tap, so the bottom plate's charge to the substrate loads OUT.
XCF INN OUT sky130_fd_pr__cap_mim_m3_1 w=6 l=6
.ends amp16_gain

* Amplifier with its gain network
* The minus gate INN and the network's tap FB are separate ports, joined by the
* level above, so that a testbench can break the amplifier's own loop there.
.subckt amp16 INP INN FB OUT VREF IB VDD VSS
XCORE INP INN OUT VREF IB VDD VSS amp16_core
XGAIN OUT FB VREF VSS amp16_gain
.ends amp16
