* Binary MIM capacitor DAC with bottom-plate sampling

.subckt sar_dac VIN TOP VREF VREFP VREFN RST TRK PARK CONV BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0
+ BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 VDD VSS

* control buffers, _B drives pfet gates and _E nfet gates
XBRSTN RST_B RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBRSTP RST_B RST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XERSTN RST_E RST_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XERSTP RST_E RST_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBTRKN TRK_B TRK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBTRKP TRK_B TRK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XETRKN TRK_E TRK_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XETRKP TRK_E TRK_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBPARKN PARK_B PARK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBPARKP PARK_B PARK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XEPARKN PARK_E PARK_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEPARKP PARK_E PARK_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBCONVN CONV_B CONV VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBCONVP CONV_B CONV VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XECONVN CONV_E CONV_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XECONVP CONV_E CONV_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bottom-plate drivers, one inverter for BP and two for BN
XDP7N GP7 BP7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP7P GP7 BP7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDNA7N BN7_B BN7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNA7P BN7_B BN7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDNB7N GN7 BN7_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNB7P GN7 BN7_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDP6N GP6 BP6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP6P GP6 BP6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDNA6N BN6_B BN6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNA6P BN6_B BN6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDNB6N GN6 BN6_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNB6P GN6 BN6_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDP5N GP5 BP5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP5P GP5 BP5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDNA5N BN5_B BN5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNA5P BN5_B BN5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDNB5N GN5 BN5_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNB5P GN5 BN5_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDP4N GP4 BP4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP4P GP4 BP4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDNA4N BN4_B BN4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNA4P BN4_B BN4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDNB4N GN4 BN4_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNB4P GN4 BN4_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDP3N GP3 BP3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP3P GP3 BP3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDNA3N BN3_B BN3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNA3P BN3_B BN3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDNB3N GN3 BN3_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNB3P GN3 BN3_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDP2N GP2 BP2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP2P GP2 BP2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDNA2N BN2_B BN2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNA2P BN2_B BN2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDNB2N GN2 BN2_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNB2P GN2 BN2_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDP1N GP1 BP1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP1P GP1 BP1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDNA1N BN1_B BN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNA1P BN1_B BN1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDNB1N GN1 BN1_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNB1P GN1 BN1_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDP0N GP0 BP0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP0P GP0 BP0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDNA0N BN0_B BN0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNA0P BN0_B BN0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDNB0N GN0 BN0_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNB0P GN0 BN0_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* top-plate reset
* lvt transmission gate, because a standard pair barely conducts at 0.9 V at ss, 1.62 V, 0 C.
* About 15 kohm there gives TOP 35 ns against the 2.3 pF drawn, and the small channel keeps the
* charge injected at the sampling instant near 0.1 mV.
XRSTN TOP RST_E VREF VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRSTP TOP RST_B VREF VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bottom-plate switches
* track: lvt transmission gates scaled down to minimum from 2 um on the MSB group (8 kohm, 8 ns at ss)
* park: minimum lvt transmission gates, MSB group 40 ns at ss
* VREFP and VREFN: binary-scaled from 16 um and 3 um on the MSB group, about 0.5 ns a group at tt.
* Settling alone would allow ten times less, but the comparator kick lands on TOP, and the bottom
* plates must hold it as a stiff ground within the integration window to match the kick on INN.
* The VREFN nfets are lvt. A standard 0.42 um device with its source at 0.6 V had a threshold
* of 1.05 V at ss in one mismatch sample, against 1.02 V of drive, and bit 4's plates took
* 0.3 us to fall.
XT7N B7 TRK_E VIN VSS sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT7P B7 TRK_B VIN VDD sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK7N B7 PARK_E VREF VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK7P B7 PARK_B VREF VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP7 B7 GP7 VREFP VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XN7 B7 GN7 VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XT6N B6 TRK_E VIN VSS sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT6P B6 TRK_B VIN VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK6N B6 PARK_E VREF VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK6P B6 PARK_B VREF VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP6 B6 GP6 VREFP VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN6 B6 GN6 VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XT5N B5 TRK_E VIN VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XT5P B5 TRK_B VIN VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XK5N B5 PARK_E VREF VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK5P B5 PARK_B VREF VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP5 B5 GP5 VREFP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN5 B5 GN5 VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XT4N B4 TRK_E VIN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT4P B4 TRK_B VIN VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK4N B4 PARK_E VREF VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK4P B4 PARK_B VREF VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP4 B4 GP4 VREFP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN4 B4 GN4 VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT3N B3 TRK_E VIN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT3P B3 TRK_B VIN VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK3N B3 PARK_E VREF VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK3P B3 PARK_B VREF VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3 B3 GP3 VREFP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN3 B3 GN3 VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT2N B2 TRK_E VIN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT2P B2 TRK_B VIN VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK2N B2 PARK_E VREF VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK2P B2 PARK_B VREF VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 B2 GP2 VREFP VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN2 B2 GN2 VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT1N B1 TRK_E VIN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT1P B1 TRK_B VIN VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK1N B1 PARK_E VREF VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK1P B1 PARK_B VREF VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1 B1 GP1 VREFP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1 B1 GN1 VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT0N B0 TRK_E VIN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT0P B0 TRK_B VIN VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK0N B0 PARK_E VREF VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK0P B0 PARK_B VREF VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP0 B0 GP0 VREFP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN0 B0 GN0 VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTDN BD TRK_E VIN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTDP BD TRK_B VIN VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKDN BD PARK_E VREF VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKDP BD PARK_B VREF VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND BD CONV_E VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* capacitor array
* 1.85 um square units give 8 fF each, and every unit is its own instance so that
* each group draws mismatch as 1/sqrt(units). Drawn, the top plate's straps and spines
* add about 0.6 fF a unit to the unit's own bottom plate, 8.6 fF in all at tt.
XC7_0 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_1 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_2 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_3 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_4 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_5 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_6 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_7 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_8 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_9 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_10 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_11 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_12 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_13 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_14 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_15 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_16 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_17 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_18 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_19 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_20 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_21 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_22 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_23 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_24 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_25 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_26 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_27 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_28 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_29 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_30 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_31 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_32 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_33 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_34 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_35 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_36 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_37 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_38 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_39 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_40 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_41 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_42 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_43 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_44 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_45 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_46 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_47 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_48 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_49 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_50 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_51 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_52 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_53 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_54 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_55 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_56 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_57 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_58 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_59 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_60 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_61 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_62 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_63 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_64 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_65 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_66 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_67 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_68 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_69 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_70 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_71 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_72 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_73 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_74 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_75 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_76 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_77 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_78 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_79 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_80 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_81 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_82 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_83 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_84 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_85 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_86 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_87 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_88 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_89 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_90 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_91 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_92 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_93 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_94 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_95 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_96 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_97 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_98 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_99 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_100 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_101 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_102 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_103 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_104 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_105 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_106 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_107 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_108 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_109 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_110 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_111 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_112 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_113 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_114 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_115 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_116 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_117 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_118 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_119 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_120 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_121 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_122 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_123 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_124 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_125 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_126 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7_127 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC6_0 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC6_1 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC6_2 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC6_3 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC6_4 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC6_5 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC6_6 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC6_7 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC6_8 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC6_9 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC6_10 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC6_11 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC6_12 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC6_13 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC6_14 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC6_15 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC6_16 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC6_17 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC6_18 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC6_19 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC6_20 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC6_21 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC6_22 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC6_23 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC6_24 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC6_25 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC6_26 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC6_27 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC6_28 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC6_29 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC6_30 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC6_31 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC6_32 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC6_33 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC6_34 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC6_35 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC6_36 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC6_37 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC6_38 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC6_39 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC6_40 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC6_41 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC6_42 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC6_43 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC6_44 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC6_45 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC6_46 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC6_47 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC6_48 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC6_49 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC6_50 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC6_51 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC6_52 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC6_53 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC6_54 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC6_55 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC6_56 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC6_57 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC6_58 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC6_59 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC6_60 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC6_61 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC6_62 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC6_63 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC5_0 TOP B5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC5_1 TOP B5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC5_2 TOP B5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC5_3 TOP B5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC5_4 TOP B5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC5_5 TOP B5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC5_6 TOP B5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC5_7 TOP B5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC5_8 TOP B5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC5_9 TOP B5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC5_10 TOP B5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC5_11 TOP B5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC5_12 TOP B5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC5_13 TOP B5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC5_14 TOP B5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC5_15 TOP B5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC5_16 TOP B5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC5_17 TOP B5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC5_18 TOP B5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC5_19 TOP B5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC5_20 TOP B5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC5_21 TOP B5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC5_22 TOP B5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC5_23 TOP B5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC5_24 TOP B5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC5_25 TOP B5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC5_26 TOP B5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC5_27 TOP B5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC5_28 TOP B5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC5_29 TOP B5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC5_30 TOP B5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC5_31 TOP B5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC4_0 TOP B4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC4_1 TOP B4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC4_2 TOP B4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC4_3 TOP B4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC4_4 TOP B4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC4_5 TOP B4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC4_6 TOP B4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC4_7 TOP B4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC4_8 TOP B4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC4_9 TOP B4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC4_10 TOP B4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC4_11 TOP B4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC4_12 TOP B4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC4_13 TOP B4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC4_14 TOP B4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC4_15 TOP B4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC3_0 TOP B3 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC3_1 TOP B3 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC3_2 TOP B3 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC3_3 TOP B3 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC3_4 TOP B3 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC3_5 TOP B3 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC3_6 TOP B3 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC3_7 TOP B3 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC2_0 TOP B2 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC2_1 TOP B2 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC2_2 TOP B2 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC2_3 TOP B2 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC1_0 TOP B1 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC1_1 TOP B1 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC0_0 TOP B0 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XCD TOP BD sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85

.ends sar_dac
