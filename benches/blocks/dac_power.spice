Converter supply current at 50 kS/s per axis
* cells: mux2 sar_dac comp

* fast-mode slot of 16 clocks, X then Y
* RST opens at ts, TRK half a clock later, trial j at tb+j*tclk, park and reset from te
.param tclk=625n thalf=312.5n tedge=2n tgap=5n tslot=10u
.param ts={6*tclk} tb={7*tclk} te={15*tclk}

* supply
VDD VDD 0 {vdd}

* references, each 100 ohm with 100 nF at the pin
VVREF VREF_SRC 0 0.9
RVREF VREF_SRC VREF 100
CVREF VREF 0 100n
VVREFP VREFP_SRC 0 1.2
RVREFP VREFP_SRC VREFP 100
CVREFP VREFP 0 100n
VVREFN VREFN_SRC 0 0.6
RVREFN VREFN_SRC VREFN 100
CVREFN VREFN 0 100n

* amplifier outputs, 50 ohm closed-loop output resistance
VINX INX_SRC 0 0.7
RINX INX_SRC INX 50
VINY INY_SRC 0 1.1
RINY INY_SRC INY 50

* control logic levels, each through 1 kohm
* The trial sequence keeps every bit (code 255), which switches every bottom plate once a slot.
VSELX SELX_SRC 0 PULSE(0 {vdd} {tgap} {tedge} {tedge} {ts+thalf-tgap} {2*tslot})
RSELX SELX_SRC SELX 1k
VSELY SELY_SRC 0 PULSE(0 {vdd} {tslot+tgap} {tedge} {tedge} {ts+thalf-tgap} {2*tslot})
RSELY SELY_SRC SELY 1k
VTRK TRK_SRC 0 PULSE(0 {vdd} {tgap} {tedge} {tedge} {ts+thalf-tgap} {tslot})
RTRK TRK_SRC TRK 1k
VPARK PARK_SRC 0 PULSE({vdd} 0 0 {tedge} {tedge} {te+tgap} {tslot})
RPARK PARK_SRC PARK 1k
VRST RST_SRC 0 PULSE({vdd} 0 {ts} {tedge} {tedge} {te+tgap-ts} {tslot})
RRST RST_SRC RST 1k
VCONV CONV_SRC 0 PULSE(0 {vdd} {tb+tgap} {tedge} {tedge} {te-tb-tgap} {tslot})
RCONV CONV_SRC CONV 1k
VBP7 BP7_SRC 0 PULSE(0 {vdd} {tb+0*tclk+tgap} {tedge} {tedge} {te-tb-0*tclk-tgap} {tslot})
RBP7 BP7_SRC BP7 1k
VBN7 BN7 0 0
VBP6 BP6_SRC 0 PULSE(0 {vdd} {tb+1*tclk+tgap} {tedge} {tedge} {te-tb-1*tclk-tgap} {tslot})
RBP6 BP6_SRC BP6 1k
VBN6 BN6_SRC 0 PULSE(0 {vdd} {tb+tgap} {tedge} {tedge} {1*tclk-tgap} {tslot})
RBN6 BN6_SRC BN6 1k
VBP5 BP5_SRC 0 PULSE(0 {vdd} {tb+2*tclk+tgap} {tedge} {tedge} {te-tb-2*tclk-tgap} {tslot})
RBP5 BP5_SRC BP5 1k
VBN5 BN5_SRC 0 PULSE(0 {vdd} {tb+tgap} {tedge} {tedge} {2*tclk-tgap} {tslot})
RBN5 BN5_SRC BN5 1k
VBP4 BP4_SRC 0 PULSE(0 {vdd} {tb+3*tclk+tgap} {tedge} {tedge} {te-tb-3*tclk-tgap} {tslot})
RBP4 BP4_SRC BP4 1k
VBN4 BN4_SRC 0 PULSE(0 {vdd} {tb+tgap} {tedge} {tedge} {3*tclk-tgap} {tslot})
RBN4 BN4_SRC BN4 1k
VBP3 BP3_SRC 0 PULSE(0 {vdd} {tb+4*tclk+tgap} {tedge} {tedge} {te-tb-4*tclk-tgap} {tslot})
RBP3 BP3_SRC BP3 1k
VBN3 BN3_SRC 0 PULSE(0 {vdd} {tb+tgap} {tedge} {tedge} {4*tclk-tgap} {tslot})
RBN3 BN3_SRC BN3 1k
VBP2 BP2_SRC 0 PULSE(0 {vdd} {tb+5*tclk+tgap} {tedge} {tedge} {te-tb-5*tclk-tgap} {tslot})
RBP2 BP2_SRC BP2 1k
VBN2 BN2_SRC 0 PULSE(0 {vdd} {tb+tgap} {tedge} {tedge} {5*tclk-tgap} {tslot})
RBN2 BN2_SRC BN2 1k
VBP1 BP1_SRC 0 PULSE(0 {vdd} {tb+6*tclk+tgap} {tedge} {tedge} {te-tb-6*tclk-tgap} {tslot})
RBP1 BP1_SRC BP1 1k
VBN1 BN1_SRC 0 PULSE(0 {vdd} {tb+tgap} {tedge} {tedge} {6*tclk-tgap} {tslot})
RBN1 BN1_SRC BN1 1k
VBP0 BP0_SRC 0 PULSE(0 {vdd} {tb+7*tclk+tgap} {tedge} {tedge} {te-tb-7*tclk-tgap} {tslot})
RBP0 BP0_SRC BP0 1k
VBN0 BN0_SRC 0 PULSE(0 {vdd} {tb+tgap} {tedge} {tedge} {7*tclk-tgap} {tslot})
RBN0 BN0_SRC BN0 1k

* strobe, second half of each trial
VSTROBE STROBE_SRC 0 PWL(0 0 {tb+0*tclk+thalf} 0 {tb+0*tclk+thalf+tedge} {vdd} {tb+1*tclk} {vdd} {tb+1*tclk+tedge} 0 {tb+1*tclk+thalf} 0 {tb+1*tclk+thalf+tedge} {vdd} {tb+2*tclk} {vdd} {tb+2*tclk+tedge} 0 {tb+2*tclk+thalf} 0 {tb+2*tclk+thalf+tedge} {vdd} {tb+3*tclk} {vdd} {tb+3*tclk+tedge} 0 {tb+3*tclk+thalf} 0 {tb+3*tclk+thalf+tedge} {vdd} {tb+4*tclk} {vdd} {tb+4*tclk+tedge} 0 {tb+4*tclk+thalf} 0 {tb+4*tclk+thalf+tedge} {vdd} {tb+5*tclk} {vdd} {tb+5*tclk+tedge} 0 {tb+5*tclk+thalf} 0 {tb+5*tclk+thalf+tedge} {vdd} {tb+6*tclk} {vdd} {tb+6*tclk+tedge} 0 {tb+6*tclk+thalf} 0 {tb+6*tclk+thalf+tedge} {vdd} {tb+7*tclk} {vdd} {tb+7*tclk+tedge} 0 {tb+7*tclk+thalf} 0 {tb+7*tclk+thalf+tedge} {vdd} {tb+8*tclk} {vdd} {tb+8*tclk+tedge} 0 {tslot} 0) r=0
RSTROBE STROBE_SRC STROBE 1k

* blocks
XMUX INX INY SELX SELY VIN VDD 0 mux2
XDAC VIN TOP VREF VREFP VREFN RST TRK PARK CONV BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0
+ BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 VDD 0 sar_dac
XCMP TOP VREF STROBE OUT VDD 0 comp
COUT OUT 0 5f

.options method=gear reltol=1e-4

.control
set noaskquit
echo "dac_power: two slots to settle, then one X and one Y slot"
tran 0.5n 40u
meas tran ivdd avg i(vdd) from=20u to=40u
meas tran ivref avg i(vvref) from=20u to=40u
meas tran ivrefp avg i(vvrefp) from=20u to=40u
meas tran ivrefn avg i(vvrefn) from=20u to=40u
let iuA = -ivdd * 1e6
meas tran vsupply find v(vdd) at=20u
let puW = iuA * vsupply
let refuA = -ivref * 1e6
let refpuA = -ivrefp * 1e6
let refnuA = -ivrefn * 1e6
echo "dac_power: VDD current $&iuA uA, $&puW uW"
echo "dac_power: reference currents VREF $&refuA uA, VREFP $&refpuA uA, VREFN $&refnuA uA"
.endc

.end
