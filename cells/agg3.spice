* Three-pair aggregation network

.subckt agg3 V0 V1 V2 S0 S1 S2 OUT FB VCN VCP VDD VSS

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
* 102 um2 holds the Vth sigma to 0.58 mV a device. W/L 35 keeps it in weak inversion up to 290 nA,
* where its gate load on MIR and its drain transcapacitance stay small enough for the loop phase margin.
XMA XA MIR VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=1.7 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMB XB MIR VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=1.7 ad=17.4 as=17.4 pd=120.58 ps=120.58

* mirror cascodes
* the same gate on both sides sets equal Vsd on XMA and XMB, and a small gate keeps the XA pole far out
XCA MIR VCP XA VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCB OUT VCP XB VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output capacitor
* The amplifier's bootstrapped input adds almost nothing near the 1 MHz crossover,
* so the MIM sets the crossover below the mirror doublet. On the drawn core 0.29 pF
* settles the fast step in 9.6 us at ff and keeps 52.4 degrees of loop margin at tt;
* 0.39 pF gave 54.5 degrees but 10.2 us, and 0.51 pF 57 degrees but 10.8 us.
XCO OUT VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12

.ends agg3
