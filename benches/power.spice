* Supply power, fast mode, with the controller in kit cells

* The controller is the Yosys netlist of the RTL in sky130_fd_sc_hd cells,
* simulated with the kit's cell SPICE. A 50 nA spot on pixel (2, 1) gives X
* and Y codes far apart, so codes loaded into the wrong register show. Power
* is the mean from the supply pin over the third and fourth slots, the first
* X and Y conversions flagged valid; the bench's 1 uA bias current is drawn
* from the supply too. The reference and ladder power is the mean delivered
* by VREF, VREFP, VREFN, VLADL and VLADH. Slow mode is left out: its slots
* last 250 us each, about an hour of simulation with the controller in
* transistors.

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

* logic pins, 2 ns edges through 1 kohm
VCLK CLK_S 0 PULSE(0 {vdd} 0 2n 2n 310.5n 625n)
RCLK CLK_S CLK 1k
VRST RST_S 0 PWL(0 0 1u 0 1.002u {vdd})
RRST RST_S RST_N 1k
VSPEED SPEED_S 0 {vdd}
RSPEED SPEED_S SPEED 1k

* step control over each rising clock edge
* Breakpoints every 2 ns over the first 24 ns after each edge hold the time
* step inside the comparator's integration window.
VSTEP0 STEP0 0 PULSE(0 1m -2n 2n 2n 1p 625n)
VSTEP1 STEP1 0 PULSE(0 1m 2n 2n 2n 1p 625n)
VSTEP2 STEP2 0 PULSE(0 1m 6n 2n 2n 1p 625n)
VSTEP3 STEP3 0 PULSE(0 1m 10n 2n 2n 1p 625n)
VSTEP4 STEP4 0 PULSE(0 1m 14n 2n 2n 1p 625n)
VSTEP5 STEP5 0 PULSE(0 1m 18n 2n 2n 1p 625n)
RSTEP0 STEP0 0 1k
RSTEP1 STEP1 0 1k
RSTEP2 STEP2 0 1k
RSTEP3 STEP3 0 1k
RSTEP4 STEP4 0 1k
RSTEP5 STEP5 0 1k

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
echo "VALID at $&valid_x s (X) and $&valid_y s (Y): codes $&code_x and $&code_y"

* The spot's ideal positions are +0.845 and 0 pitch, codes 214 and 128. Each
* code must lie within the centroid limit of 8 % of pitch (8 codes).
let miss_x = abs(code_x - 214) gt 8
let miss_y = abs(code_y - 128) gt 8
let too_early = valid_x lt 30u
if miss_x | miss_y | too_early
  echo "power: no conversion with the expected codes, no figure"
  quit
end

* mean power over the third and fourth slots
meas tran fast_current avg i(VDD) from=22.5u to=42.5u
let fast_uw = -1e6 * supply * fast_current
echo "fast_uw = $&fast_uw"
meas tran ref_current avg i(VREF) from=22.5u to=42.5u
meas tran refp_current avg i(VREFP) from=22.5u to=42.5u
meas tran refn_current avg i(VREFN) from=22.5u to=42.5u
meas tran ladl_current avg i(VLADL) from=22.5u to=42.5u
meas tran ladh_current avg i(VLADH) from=22.5u to=42.5u
let ref_uw = -1e6 * (0.9 * ref_current + 1.2 * refp_current + 0.6 * refn_current + 0.885 * ladl_current + 0.915 * ladh_current)
echo "ref_uw = $&ref_uw"
.endc
.end
