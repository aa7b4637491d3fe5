* Three-pair aggregation network

.subckt agg3 V0 V1 V2 S0 S1 S2 OUT FB DRIVE GATE VCN VCP VBD VDD VSS

* input pairs
* 61 um2 gives 0.43 mV Vth sigma a device. W/L 12, the least that keeps the lit pair below IC 0.1
* at 580 nA, gives the most Vgs to a dark pair and so the most headroom to its cascodes at 70 C.
XP0 DP0 V0 S0 VSS sky130_fd_pr__nfet_01v8 w=27 l=2.25 ad=7.83 as=7.83 pd=54.58 ps=54.58
XM0 DM0 FB S0 VSS sky130_fd_pr__nfet_01v8 w=27 l=2.25 ad=7.83 as=7.83 pd=54.58 ps=54.58
XP1 DP1 V1 S1 VSS sky130_fd_pr__nfet_01v8 w=27 l=2.25 ad=7.83 as=7.83 pd=54.58 ps=54.58
XM1 DM1 FB S1 VSS sky130_fd_pr__nfet_01v8 w=27 l=2.25 ad=7.83 as=7.83 pd=54.58 ps=54.58
XP2 DP2 V2 S2 VSS sky130_fd_pr__nfet_01v8 w=27 l=2.25 ad=7.83 as=7.83 pd=54.58 ps=54.58
XM2 DM2 FB S2 VSS sky130_fd_pr__nfet_01v8 w=27 l=2.25 ad=7.83 as=7.83 pd=54.58 ps=54.58

* drain cascodes
* W/L 10 stays in weak inversion, so its Vgs tracks the pair's and the pair Vds holds steady from 50 pA to 300 nA
XCP0 MIR VCN DP0 VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCM0 OUT VCN DM0 VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCP1 MIR VCN DP1 VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCM1 OUT VCN DM1 VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCP2 MIR VCN DP2 VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCM2 OUT VCN DM2 VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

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

* output capacitor
* The bootstrapped amplifier input turns into a negative conductance near its own closed-loop
* bandwidth (0.6 MHz fast), just under this loop's crossover. 0.51 pF brings the crossover
* down to 0.7 MHz and holds 53.6 degrees at 500 nA on the drawn core (ff), where 0.39 pF gave
* 51.3 degrees. The fast step then settles in 9.5 us (ff, drawn), against 8.8 us with 0.39 pF.
XCO OUT VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

.ends agg3
