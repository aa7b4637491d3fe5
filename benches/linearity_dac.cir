
* The DAC's capacitor weights at the run's mismatch sample. TOP is held at
* VREF by the bench, the bottom plates track 1.2 V and are then moved to
* VREFN one group at a time, and the charge that each move draws through the
* holding source is that group's capacitance times 0.6 V. An AC run with TOP
* floating gives its whole capacitance, the comparator's input included.

.param rhold=1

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

* input at full scale, 50 ohm closed-loop output resistance of the amplifier
VVIN VIN_SRC 0 1.2
RVIN VIN_SRC VIN 50

* top plate held at VREF for the charge, floating for the AC run
VTOPH TOPH 0 0.9
RHOLD TOP TOPH {rhold}
ITOP 0 TOP dc 0 ac 0

* charge meter: QM carries the charge drawn through VTOPH, 1 V a pC
* The simulator's own integration of the current into CQ tracks the charge
* exactly, where a measured integral of the current spikes lost 1 %.
* The meter starts from zero. Left to its operating point, 0.18 pA of leakage into
* TOP held it near -180 V on the extracted DAC at ss, where the simulator resolves
* it only to about 0.02 pC, four units' charge.
FQ 0 QM VTOPH 1
CQ QM 0 1p
RQ QM 0 1e15
.ic v(qm)=0

* control levels through 1 kohm: track until 0.5 us, every bit to VREFP at 0.6 us,
* the dummy to VREFN with CONV at 0.8 us, then bit 0 up to bit 7 to VREFN
* every 0.2 us from 1.0 us, BN 5 ns after BP
* The smallest charges come first, while the meter still reads near zero,
* because the simulator resolves a node to a share of its own value.
VTRK TRK_SRC 0 PWL(0 {vdd} 0.5u {vdd} 0.502u 0)
RTRK TRK_SRC TRK 1k
VRST RST 0 0
VPARK PARK 0 0
VSTR STROBE 0 0
VCONV CONV_SRC 0 PWL(0 0 0.8u 0 0.802u {vdd})
RCONV CONV_SRC CONV 1k
VBP7 BP7_SRC 0 PWL(0 0 0.6u 0 0.602u {vdd} 2.4u {vdd} 2.402u 0)
VBP6 BP6_SRC 0 PWL(0 0 0.6u 0 0.602u {vdd} 2.2u {vdd} 2.202u 0)
VBP5 BP5_SRC 0 PWL(0 0 0.6u 0 0.602u {vdd} 2.0u {vdd} 2.002u 0)
VBP4 BP4_SRC 0 PWL(0 0 0.6u 0 0.602u {vdd} 1.8u {vdd} 1.802u 0)
VBP3 BP3_SRC 0 PWL(0 0 0.6u 0 0.602u {vdd} 1.6u {vdd} 1.602u 0)
VBP2 BP2_SRC 0 PWL(0 0 0.6u 0 0.602u {vdd} 1.4u {vdd} 1.402u 0)
VBP1 BP1_SRC 0 PWL(0 0 0.6u 0 0.602u {vdd} 1.2u {vdd} 1.202u 0)
VBP0 BP0_SRC 0 PWL(0 0 0.6u 0 0.602u {vdd} 1.0u {vdd} 1.002u 0)
VBN7 BN7_SRC 0 PWL(0 0 2.405u 0 2.407u {vdd})
VBN6 BN6_SRC 0 PWL(0 0 2.205u 0 2.207u {vdd})
VBN5 BN5_SRC 0 PWL(0 0 2.005u 0 2.007u {vdd})
VBN4 BN4_SRC 0 PWL(0 0 1.805u 0 1.807u {vdd})
VBN3 BN3_SRC 0 PWL(0 0 1.605u 0 1.607u {vdd})
VBN2 BN2_SRC 0 PWL(0 0 1.405u 0 1.407u {vdd})
VBN1 BN1_SRC 0 PWL(0 0 1.205u 0 1.207u {vdd})
VBN0 BN0_SRC 0 PWL(0 0 1.005u 0 1.007u {vdd})
RBP7 BP7_SRC BP7 1k
RBP6 BP6_SRC BP6 1k
RBP5 BP5_SRC BP5 1k
RBP4 BP4_SRC BP4 1k
RBP3 BP3_SRC BP3 1k
RBP2 BP2_SRC BP2 1k
RBP1 BP1_SRC BP1 1k
RBP0 BP0_SRC BP0 1k
RBN7 BN7_SRC BN7 1k
RBN6 BN6_SRC BN6 1k
RBN5 BN5_SRC BN5 1k
RBN4 BN4_SRC BN4 1k
RBN3 BN3_SRC BN3 1k
RBN2 BN2_SRC BN2 1k
RBN1 BN1_SRC BN1 1k
RBN0 BN0_SRC BN0 1k

XDAC VIN TOP VREF VREFP VREFN RST TRK PARK CONV BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0
+ BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 VDD 0 sar_dac
XCMP TOP VREF STROBE COMPOUT VDD 0 comp
COUT COMPOUT 0 5f

.options method=gear reltol=1e-4

.control
set noaskquit

* charge of each group, dummy first, then bit 0 to bit 7
tran 10n 2.6u
meas tran q_start find v(qm) at=0.79u
meas tran q_dummy find v(qm) at=0.99u
meas tran q_0 find v(qm) at=1.19u
meas tran q_1 find v(qm) at=1.39u
meas tran q_2 find v(qm) at=1.59u
meas tran q_3 find v(qm) at=1.79u
meas tran q_4 find v(qm) at=1.99u
meas tran q_5 find v(qm) at=2.19u
meas tran q_6 find v(qm) at=2.39u
meas tran q_7 find v(qm) at=2.59u
let dac_charge_dummy_pc = q_dummy - q_start
let dac_charge_0_pc = q_0 - q_dummy
let dac_charge_1_pc = q_1 - q_0
let dac_charge_2_pc = q_2 - q_1
let dac_charge_3_pc = q_3 - q_2
let dac_charge_4_pc = q_4 - q_3
let dac_charge_5_pc = q_5 - q_4
let dac_charge_6_pc = q_6 - q_5
let dac_charge_7_pc = q_7 - q_6
* the bottom plates must have reached VREFN by the end of each window
meas tran bottom_dummy find v(xdac.bd) at=0.98u
meas tran bottom_0 find v(xdac.b0) at=1.18u
meas tran bottom_7 find v(xdac.b7) at=2.58u
print dac_charge_dummy_pc dac_charge_0_pc dac_charge_1_pc dac_charge_2_pc dac_charge_3_pc
print dac_charge_4_pc dac_charge_5_pc dac_charge_6_pc dac_charge_7_pc
echo "dac_bottom_dummy = $&bottom_dummy"
echo "dac_bottom_7 = $&bottom_7"
echo "dac_bottom_0 = $&bottom_0"

* top-plate capacitance with TOP floating, at 1 MHz
alterparam rhold=1e12
reset
alter ITOP acmag = 1
ac lin 1 1meg 1meg
let top_f = 1 / (2 * 3.14159265 * 1e6 * mag(v(top)))
let top_deg = 180 / 3.14159265 * cph(v(top))
echo "dac_top_f = $&top_f"
echo "dac_top_deg = $&top_deg"
.endc
.end
