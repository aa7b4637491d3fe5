* Supply power, fast mode: the analog run

* The analog channel with the controller co-simulated in Icarus, as in the
* channel testbench, but without the pin buffers: they and the controller's
* own draw are the logic run's. A 50 nA spot on pixel (2, 1) gives X and Y
* codes far apart, so codes loaded into the wrong register show. Power is
* the mean from the supply pin over the third and fourth slots, the first X
* and Y conversions flagged valid; the bench's 1 uA bias current is drawn from
* the supply too. The reference and ladder power is the mean delivered by
* VREF, VREFP, VREFN, VLADL and VLADH. The mean in track, without the
* conversions, is printed for the slow-mode figure. power.py includes the
* models, the core and the other cells before this text, and fills in ROOT.

.model sar_ctrl_cosim d_cosim simulation="ivlng" sim_args=["ROOT/build/sim/sar_ctrl_cosim.vvp"]

* KLU, as in the channel testbench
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

* logic pins as the pin buffers deliver them, 0.2 ns edges
VCLK CLK 0 PULSE(0 {vdd} 1n 0.2n 0.2n 312.3n 625n)
VRST RST_N 0 PWL(0 0 1.001u 0 1.0012u {vdd})
VSPEED SPEED 0 {vdd}

* step control over each rising clock edge
* Breakpoints every 2 ns over the first 24 ns after each edge hold the time
* step inside the comparator's integration window.
VSTEP0 STEP0 0 PULSE(0 1m -1n 2n 2n 1p 625n)
VSTEP1 STEP1 0 PULSE(0 1m 3n 2n 2n 1p 625n)
VSTEP2 STEP2 0 PULSE(0 1m 7n 2n 2n 1p 625n)
VSTEP3 STEP3 0 PULSE(0 1m 11n 2n 2n 1p 625n)
VSTEP4 STEP4 0 PULSE(0 1m 15n 2n 2n 1p 625n)
VSTEP5 STEP5 0 PULSE(0 1m 19n 2n 2n 1p 625n)
RSTEP0 STEP0 0 1k
RSTEP1 STEP1 0 1k
RSTEP2 STEP2 0 1k
RSTEP3 STEP3 0 1k
RSTEP4 STEP4 0 1k
RSTEP5 STEP5 0 1k

XANALOG VDD 0 COL0 COL1 COL2 ROW0 ROW1 ROW2 VLADL VLADH VREF VREFP VREFN IBIAS
+ SELX SELY RSTTOP TRK PARK CONV BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0
+ STROBE SPEEDI COMP CX CY AX AY VIN TOP channel_analog

* controller in Icarus, bridged as in the channel's top level
XCTRL CLK RST_N SPEED COMP SELX SELY RSTTOP TRK PARK CONV
+ BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 STROBE SPEEDI
+ CODE_X7 CODE_X6 CODE_X5 CODE_X4 CODE_X3 CODE_X2 CODE_X1 CODE_X0
+ CODE_Y7 CODE_Y6 CODE_Y5 CODE_Y4 CODE_Y3 CODE_Y2 CODE_Y1 CODE_Y0 VALID controller_cosim

.control
save i(VDD) i(VREF) i(VREFP) i(VREFN) i(VLADL) i(VLADH) VDD VALID
+ CODE_X7 CODE_X6 CODE_X5 CODE_X4 CODE_X3 CODE_X2 CODE_X1 CODE_X0
+ CODE_Y7 CODE_Y6 CODE_Y5 CODE_Y4 CODE_Y3 CODE_Y2 CODE_Y1 CODE_Y0

* fast mode, four slots
tran 10n 45u
let supply = v(vdd)[0]
let half = supply / 2

* first valid X and Y codes
meas tran valid_x when v(valid)=$&half rise=1
meas tran valid_y when v(valid)=$&half rise=2
let read_x = valid_x + 100n
let read_y = valid_y + 100n
let code_x = 0
let code_y = 0
foreach bit 7 6 5 4 3 2 1 0
  meas tran level_x find v(code_x$bit) at=$&read_x
  meas tran level_y find v(code_y$bit) at=$&read_y
  let code_x = code_x + (level_x gt half) * 2^$bit
  let code_y = code_y + (level_y gt half) * 2^$bit
end
let valid_x_us = 1e6 * valid_x
echo "analog_valid_x_us = $&valid_x_us"
echo "analog_code_x = $&code_x"
echo "analog_code_y = $&code_y"

* mean power over the third and fourth slots
meas tran analog_current avg i(VDD) from=22.5u to=42.5u
let analog_uw = -1e6 * supply * analog_current
echo "analog_uw = $&analog_uw"
meas tran ref_current avg i(VREF) from=22.5u to=42.5u
meas tran refp_current avg i(VREFP) from=22.5u to=42.5u
meas tran refn_current avg i(VREFN) from=22.5u to=42.5u
meas tran ladl_current avg i(VLADL) from=22.5u to=42.5u
meas tran ladh_current avg i(VLADH) from=22.5u to=42.5u
let ref_uw = -1e6 * (0.9 * ref_current + 1.2 * refp_current + 0.6 * refn_current + 0.885 * ladl_current + 0.915 * ladh_current)
echo "ref_uw = $&ref_uw"

* mean power in track, clocks 2 to 5 of the third and fourth slots
* Track holds no strobe and no switching, so what the slots draw above this is
* the energy of their conversions, which power.py scales to the slow rate.
meas tran track_x avg i(VDD) from=23.75u to=26.25u
meas tran track_y avg i(VDD) from=33.75u to=36.25u
let analog_track_uw = -1e6 * supply * (track_x + track_y) / 2
echo "analog_track_uw = $&analog_track_uw"
.endc
.end
