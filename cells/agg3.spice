* Three-pair aggregation network

.subckt agg3 V0 V1 V2 S0 S1 S2 OUT FB DRIVE GATE VCN VCP VBD VDD VSS

* input pairs, each finger stacked with its own drain cascode
* 61 um2 gives 0.43 mV Vth sigma a device. W/L 12, the least that keeps the lit pair below IC 0.1
* at 580 nA, gives the most Vgs to a dark pair and so the most headroom to its cascodes at 70 C.
* Each device is four 6.75/2.25 fingers, and each finger drives a 2.5/1 cascode drawn beside it.
* The drain node then stays inside its stack: a shared drain net routed through the array
* held about 55 fF, and with 50 pA a dark device it made a slow pole that the fast and slow
* steps overshot on. The cascodes together are W/L 10, which stays in weak inversion, so
* their Vgs tracks the pair's and the pair Vds holds steady from 50 pA to 300 nA.
XP0A DP0A V0 S0 VSS sky130_fd_pr__nfet_01v8 w=6.75 l=2.25 ad=1.96 as=1.96 pd=14.08 ps=14.08
XCP0A MIR VCN DP0A VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
XP0B DP0B V0 S0 VSS sky130_fd_pr__nfet_01v8 w=6.75 l=2.25 ad=1.96 as=1.96 pd=14.08 ps=14.08
XCP0B MIR VCN DP0B VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
XP0C DP0C V0 S0 VSS sky130_fd_pr__nfet_01v8 w=6.75 l=2.25 ad=1.96 as=1.96 pd=14.08 ps=14.08
XCP0C MIR VCN DP0C VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
XP0D DP0D V0 S0 VSS sky130_fd_pr__nfet_01v8 w=6.75 l=2.25 ad=1.96 as=1.96 pd=14.08 ps=14.08
XCP0D MIR VCN DP0D VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
XM0A DM0A FB S0 VSS sky130_fd_pr__nfet_01v8 w=6.75 l=2.25 ad=1.96 as=1.96 pd=14.08 ps=14.08
XCM0A OUT VCN DM0A VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
XM0B DM0B FB S0 VSS sky130_fd_pr__nfet_01v8 w=6.75 l=2.25 ad=1.96 as=1.96 pd=14.08 ps=14.08
XCM0B OUT VCN DM0B VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
XM0C DM0C FB S0 VSS sky130_fd_pr__nfet_01v8 w=6.75 l=2.25 ad=1.96 as=1.96 pd=14.08 ps=14.08
XCM0C OUT VCN DM0C VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
XM0D DM0D FB S0 VSS sky130_fd_pr__nfet_01v8 w=6.75 l=2.25 ad=1.96 as=1.96 pd=14.08 ps=14.08
XCM0D OUT VCN DM0D VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
XP1A DP1A V1 S1 VSS sky130_fd_pr__nfet_01v8 w=6.75 l=2.25 ad=1.96 as=1.96 pd=14.08 ps=14.08
XCP1A MIR VCN DP1A VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
XP1B DP1B V1 S1 VSS sky130_fd_pr__nfet_01v8 w=6.75 l=2.25 ad=1.96 as=1.96 pd=14.08 ps=14.08
XCP1B MIR VCN DP1B VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
XP1C DP1C V1 S1 VSS sky130_fd_pr__nfet_01v8 w=6.75 l=2.25 ad=1.96 as=1.96 pd=14.08 ps=14.08
XCP1C MIR VCN DP1C VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
XP1D DP1D V1 S1 VSS sky130_fd_pr__nfet_01v8 w=6.75 l=2.25 ad=1.96 as=1.96 pd=14.08 ps=14.08
XCP1D MIR VCN DP1D VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
XM1A DM1A FB S1 VSS sky130_fd_pr__nfet_01v8 w=6.75 l=2.25 ad=1.96 as=1.96 pd=14.08 ps=14.08
XCM1A OUT VCN DM1A VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
XM1B DM1B FB S1 VSS sky130_fd_pr__nfet_01v8 w=6.75 l=2.25 ad=1.96 as=1.96 pd=14.08 ps=14.08
XCM1B OUT VCN DM1B VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
XM1C DM1C FB S1 VSS sky130_fd_pr__nfet_01v8 w=6.75 l=2.25 ad=1.96 as=1.96 pd=14.08 ps=14.08
XCM1C OUT VCN DM1C VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
XM1D DM1D FB S1 VSS sky130_fd_pr__nfet_01v8 w=6.75 l=2.25 ad=1.96 as=1.96 pd=14.08 ps=14.08
XCM1D OUT VCN DM1D VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
XP2A DP2A V2 S2 VSS sky130_fd_pr__nfet_01v8 w=6.75 l=2.25 ad=1.96 as=1.96 pd=14.08 ps=14.08
XCP2A MIR VCN DP2A VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
XP2B DP2B V2 S2 VSS sky130_fd_pr__nfet_01v8 w=6.75 l=2.25 ad=1.96 as=1.96 pd=14.08 ps=14.08
XCP2B MIR VCN DP2B VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
XP2C DP2C V2 S2 VSS sky130_fd_pr__nfet_01v8 w=6.75 l=2.25 ad=1.96 as=1.96 pd=14.08 ps=14.08
XCP2C MIR VCN DP2C VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
XP2D DP2D V2 S2 VSS sky130_fd_pr__nfet_01v8 w=6.75 l=2.25 ad=1.96 as=1.96 pd=14.08 ps=14.08
XCP2D MIR VCN DP2D VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
XM2A DM2A FB S2 VSS sky130_fd_pr__nfet_01v8 w=6.75 l=2.25 ad=1.96 as=1.96 pd=14.08 ps=14.08
XCM2A OUT VCN DM2A VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
XM2B DM2B FB S2 VSS sky130_fd_pr__nfet_01v8 w=6.75 l=2.25 ad=1.96 as=1.96 pd=14.08 ps=14.08
XCM2B OUT VCN DM2B VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
XM2C DM2C FB S2 VSS sky130_fd_pr__nfet_01v8 w=6.75 l=2.25 ad=1.96 as=1.96 pd=14.08 ps=14.08
XCM2C OUT VCN DM2C VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
XM2D DM2D FB S2 VSS sky130_fd_pr__nfet_01v8 w=6.75 l=2.25 ad=1.96 as=1.96 pd=14.08 ps=14.08
XCM2D OUT VCN DM2D VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58

* summing mirror
* 204 um2 holds the Vth sigma to 0.41 mV a device, half the mismatch power of the old 102 um2
* mirror. W/L 70 keeps it in weak inversion over the whole range. Its drain transcapacitance
* puts a zero near its f_T, which falls with area and sets the active diode's margin at 500 nA.
* Eight fingers of 15 um share their drains.
XMA XA GATE VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=1.7 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMB XB GATE VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=1.7 ad=17.4 as=17.4 pd=120.58 ps=120.58

* mirror cascodes
* the same gate on both sides sets equal Vsd on XMA and XMB, and a small gate keeps the XA pole far out
XCA MIR VCP XA VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCB OUT VCP XB VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* active diode
* A unity-gain OTA drives the mirror gates from MIR, so the 1.2 pF of gate no longer makes a
* pole with the mirror's own gm. Its input pair is lvt pfet with the body on its tail, in its
* own n-well: the input range runs from about 0.3 V (the nfet load plus the pair's Vsd) to
* VDD - 0.45 V (tail Vsd plus lvt Vsg), which covers the gate's 0.67 V (ss, 1.62 V, 0 C,
* 500 nA) to 1.47 V (ff, 1.98 V, 70 C, 2 nA). Its offset only moves MIR against the gate.
* The output side is two input units, which sets MIR 16 to 53 mV below the gate (corners and
* crossings), inside the -80 to +30 mV that the cascodes allow and clear of XCA's limit.
* A gate at 0 V at power-up pulls MIR to VDD, past the range, and the pair then turns the
* whole tail into the gate, which lifts it until the mirror lets MIR fall.
XDP1 DL MIR TAILB TAILB sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDP2A DRIVE DRIVE TAILB TAILB sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDP2B DRIVE DRIVE TAILB TAILB sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* load mirror
* L 4 holds the Vds difference between DL and DRIVE to a few mV of offset
XDN1 DL DL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN2 DRIVE DL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail, twelve times the bias diode
* 12 uA in fast mode and 0.7 uA in slow mode give about 3 MHz and 0.3 MHz of local loop
* bandwidth, above the centroid loop's crossover at 500 nA and at 50 nA.
XDT1 TAILB VBD VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
XDT2 TAILB VBD VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
XDT3 TAILB VBD VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
XDT4 TAILB VBD VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58

* summing node capacitor with its zero
* 0.29 pF sets the local loop's crossover at gm / C, a third of the zero that XMA's drain
* transcapacitance puts in the loop. About 105 kOhm in series adds a zero near 5 MHz, which
* lifts the local margin at 500 nA from 31 to 57 degrees (ff). The mirror's gm times this
* resistor must stay well under 1: 130 kOhm left 11 degrees at ff with the resistor high.
XCD MIR MIRC sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XRZ1 MIRC MIRR VSS sky130_fd_pr__res_high_po_0p35 l=55
XRZ2 MIRR VDD VSS sky130_fd_pr__res_high_po_0p35 l=55

* output capacitor with its damping resistor
* 0.29 pF keeps the fast step quick. The bootstrapped amplifier input turns into a negative
* conductance near its own closed-loop bandwidth, under this loop's crossover at 500 nA. About
* 160 kOhm in series makes the capacitor a positive conductance there (about 1 uS at 0.8 MHz)
* and adds about 5 degrees at 500 nA, while at 50 nA it is still a plain capacitance.
XCO OUT OZ sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XRO1 OZ OZ1 VSS sky130_fd_pr__res_high_po_0p35 l=55
XRO2 OZ1 OZ2 VSS sky130_fd_pr__res_high_po_0p35 l=55
XRO3 OZ2 VSS VSS sky130_fd_pr__res_high_po_0p35 l=55

.ends agg3
