* Tap ladder for the aggregation core

.subckt ladder VLADL VMID VLADH VSS

* lower segment, two units
* l=50 gives 50.7 kOhm a unit at typical, so 0.15 uA flows and each 100 Ohm end pin drops only 15 uV
XRL1 VLADL NLOW VSS sky130_fd_pr__res_high_po_0p35 l=50
XRL2 NLOW VMID VSS sky130_fd_pr__res_high_po_0p35 l=50

* upper segment, two units
XRH1 VMID NHIGH VSS sky130_fd_pr__res_high_po_0p35 l=50
XRH2 NHIGH VLADH VSS sky130_fd_pr__res_high_po_0p35 l=50

.ends ladder
