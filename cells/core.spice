* Aggregation core: ladder, X and Y networks, cascode bias

.subckt core VLADL VLADH COL0 COL1 COL2 ROW0 ROW1 ROW2 CX FBX CY FBY IBC IBD VDD VSS

* tap ladder
XLAD VLADL VMID VLADH VSS ladder

* X and Y networks
XAGX VLADL VMID VLADH COL0 COL1 COL2 CX FBX GX GX VCN IBC IBD VDD VSS agg3
XAGY VLADL VMID VLADH ROW0 ROW1 ROW2 CY FBY GY GY VCN IBC IBD VDD VSS agg3

* cascode bias, shared by both networks
XBIAS VLADL VCN IBC VDD VSS cascode_bias

* active diode bias
* one twelfth of each buffer's tail
XDB IBD IBD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends core

* Cascode bias of the core

.subckt cascode_bias VLADL VCN IBC VDD VSS

* mirror cascode gate
* IBC is drawn through this diode, so its gate is VCP directly. W/L 1 sets VCP high enough
* for the mirror cascodes at 2 nA and 70 C, and still leaves XMA and XMB saturated at 500 nA.
XBP0 IBC IBC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* replica currents, 0.25 uA each
XBP1 VCN IBC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP2 NB IBC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN0 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBN1 SR NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* input cascode gate
* XR1 copies a pair device on the low tap, so SR sits where a pair source sits at the same density.
* XR2 runs in moderate inversion, and its extra Vgs over a weak-inversion cascode sets the pair Vds.
* W 1.4 balances the pairs at 0 C against the dark pairs' minus cascodes at 70 C, where a 40 pA
* device has only 0.2 V of Vgs for itself and its cascode.
XR1 VDD VLADL SR VSS sky130_fd_pr__nfet_01v8 w=27 l=2.25 ad=7.83 as=7.83 pd=54.58 ps=54.58
XR2 VCN VCN SR VSS sky130_fd_pr__nfet_01v8 w=1.4 l=4 ad=0.41 as=0.41 pd=3.38 ps=3.38

.ends cascode_bias
