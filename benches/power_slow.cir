* Supply power, slow mode: the analog run

* The analog channel with the controller co-simulated in Icarus, as in the
* fast analog run, with SPEED low from reset. The controller's first slot after
* the reset runs in slow mode: the bias drops to the slow currents at 2.5 us and
* the converter tracks X for the slot's first 390 clocks (244 us). This run
* covers the first 25 us of that track phase, and its power is the mean from
* the supply pin over clocks 16 to 35 of the slot, after the slow bias and the
* outputs have settled. The energy of a conversion comes from the fast analog
* run, and power.py composes the slow slot from both. The same 50 nA spot on
* pixel (2, 1) as in the fast run, the top of the slow range, lets the run check
* both amplifier outputs against the spot's codes. power.py includes the
* models, the core and the other cells before this text, and fills in ROOT.

.model sar_ctrl_cosim d_cosim simulation="ivlng" sim_args=["ROOT/build/sim/sar_ctrl_cosim.vvp"]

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

* photodiode nodes, pixel (2, 1) lit
ICOL0 COL0 0 3n
ICOL1 COL1 0 3n
ICOL2 COL2 0 52n
IROW0 ROW0 0 3n
IROW1 ROW1 0 52n
IROW2 ROW2 0 3n
CCOL0 COL0 0 0.15p
CCOL1 COL1 0 0.15p
CCOL2 COL2 0 0.15p
CROW0 ROW0 0 0.15p
CROW1 ROW1 0 0.15p
CROW2 ROW2 0 0.15p

* logic pins as the pin buffers deliver them, 0.2 ns edges, slow mode
VCLK CLK 0 PULSE(0 {vdd} 1n 0.2n 0.2n 312.3n 625n)
VRST RST_N 0 PWL(0 0 1.001u 0 1.0012u {vdd})
VSPEED SPEED 0 0

XANALOG VDD 0 COL0 COL1 COL2 ROW0 ROW1 ROW2 VLADL VLADH VREF VREFP VREFN IBIAS
+ SELX SELY RSTTOP TRK PARK CONV BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0
+ STROBE SPEEDI COMP CX CY AX AY VIN TOP channel_analog

* controller in Icarus, bridged as in the channel's top level
XCTRL CLK RST_N SPEED COMP SELX SELY RSTTOP TRK PARK CONV
+ BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 STROBE SPEEDI
+ CODE_X7 CODE_X6 CODE_X5 CODE_X4 CODE_X3 CODE_X2 CODE_X1 CODE_X0
+ CODE_Y7 CODE_Y6 CODE_Y5 CODE_Y4 CODE_Y3 CODE_Y2 CODE_Y1 CODE_Y0 VALID controller_cosim

.control
save i(VDD) VDD SELX SELY STROBE SPEEDI AX AY

* reset, then the first 36 clocks of a slow slot
tran 10n 25u
let supply = v(vdd)[0]

* slow mode, tracking X, no strobe
meas tran slow_speedi_max max v(speedi) from=12.5u to=25u
meas tran slow_selx_min min v(selx) from=12.5u to=25u
meas tran slow_sely_max max v(sely) from=12.5u to=25u
meas tran slow_strobe_max max v(strobe) from=12.5u to=25u
echo "slow_speedi_max = $&slow_speedi_max"
echo "slow_selx_min = $&slow_selx_min"
echo "slow_sely_max = $&slow_sely_max"
echo "slow_strobe_max = $&slow_strobe_max"

* amplifier outputs at the end of the window
meas tran slow_ax find v(ax) at=25u
meas tran slow_ay find v(ay) at=25u
echo "slow_ax = $&slow_ax"
echo "slow_ay = $&slow_ay"

* mean power over the window and over each half of it
meas tran track_current avg i(VDD) from=12.5u to=25u
meas tran first_current avg i(VDD) from=12.5u to=18.75u
meas tran last_current avg i(VDD) from=18.75u to=25u
let slow_track_uw = -1e6 * supply * track_current
let slow_first_uw = -1e6 * supply * first_current
let slow_last_uw = -1e6 * supply * last_current
echo "slow_track_uw = $&slow_track_uw"
echo "slow_first_uw = $&slow_first_uw"
echo "slow_last_uw = $&slow_last_uw"
.endc
.end
