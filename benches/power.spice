* Supply power, fast and slow, with the controller in kit cells

* The controller is the Yosys netlist of the RTL in sky130_fd_sc_hd cells,
* simulated with the kit's cell SPICE. The spot is 50 nA on the centre pixel.
* Power is the mean from the supply pin over the first X and Y slots in fast
* mode. The bench's 1 uA bias current is drawn from the supply too. Slow mode
* is left out: its two slots last 500 us, about an hour of simulation with
* the controller in transistors.

.include cells/core.spice
.include cells/channel.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/logic/sar_ctrl_cells.spice

* KLU cuts this large netlist's transient time by about 40 %
.option klu

* supply and references, each through 100 ohm and 100 nF
VDD VDD 0 {vdd}
VLADL LADL_S 0 0.885
RLADL LADL_S VLADL 100
CLADL VLADL 0 100n
VLADH LADH_S 0 0.915
RLADH LADH_S VLADH 100
CLADH VLADH 0 100n
VREF REF_S 0 0.9
RREF REF_S VREF 100
CREF VREF 0 100n
VREFP REFP_S 0 1.2
RREFP REFP_S VREFP 100
CREFP VREFP 0 100n
VREFN REFN_S 0 0.6
RREFN REFN_S VREFN 100
CREFN VREFN 0 100n
IBIAS VDD IBIAS 1u

* photodiode nodes, centre pixel lit
ICOL0 COL0 0 3n
ICOL1 COL1 0 52n
ICOL2 COL2 0 3n
IROW0 ROW0 0 3n
IROW1 ROW1 0 52n
IROW2 ROW2 0 3n
CCOL0 COL0 0 0.15p
CCOL1 COL1 0 0.15p
CCOL2 COL2 0 0.15p
CROW0 ROW0 0 0.15p
CROW1 ROW1 0 0.15p
CROW2 ROW2 0 0.15p

* logic pins, 2 ns edges through 1 kohm
VCLK CLK_S 0 PULSE(0 {vdd} 0 2n 2n 310.5n 625n)
RCLK CLK_S CLK 1k
VRST RST_S 0 PWL(0 0 1u 0 1.002u {vdd})
RRST RST_S RST_N 1k
VSPEED SPEED_S 0 {vdd}
RSPEED SPEED_S SPEED 1k

XBCLK CLK CLK_B VDD 0 pin_buffer
XBRST RST_N RST_B VDD 0 pin_buffer
XBSPD SPEED SPEED_B VDD 0 pin_buffer

XANALOG VDD 0 COL0 COL1 COL2 ROW0 ROW1 ROW2 VLADL VLADH VREF VREFP VREFN IBIAS
+ SELX SELY RSTTOP TRK PARK CONV BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0
+ STROBE SPEEDI COMP CX CY AX AY VIN TOP channel_analog

XLOGIC CLK_B RST_B SPEED_B COMP SELX SELY RSTTOP TRK PARK CONV
+ BP0 BP1 BP2 BP3 BP4 BP5 BP6 BP7 BN0 BN1 BN2 BN3 BN4 BN5 BN6 BN7 STROBE SPEEDI
+ CODE_X0 CODE_X1 CODE_X2 CODE_X3 CODE_X4 CODE_X5 CODE_X6 CODE_X7
+ CODE_Y0 CODE_Y1 CODE_Y2 CODE_Y3 CODE_Y4 CODE_Y5 CODE_Y6 CODE_Y7 VALID VDD 0 sar_ctrl_cells

.control
save i(VDD) VDD

* fast mode, first X and Y slots
tran 10n 22.6u
let supply = v(vdd)[0]
meas tran fast_current avg i(VDD) from=2.5u to=22.5u
let fast_uw = -1e6 * supply * fast_current
echo "fast_uw = $&fast_uw"
.endc
.end
