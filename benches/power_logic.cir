* Supply power, fast and slow mode: the logic run

* The controller is the Yosys netlist of the RTL in sky130_fd_sc_hd cells,
* simulated with the kit's cell SPICE behind the channel's three pin buffers,
* all on their own supply VDDL. Each control output carries 5 fF, an estimate
* of the minimum inverter that each block puts on it and its wire; each code
* and VALID output carries the 10 fF of the channel testbench. Power is the
* mean from VDDL over the first X and the first Y slot after reset.
*
* The SPEED pin falls during the Y slot, so the third slot runs in slow mode.
* The run goes on over its first clocks for the slow-mode figure: the mean
* power of clocks 1 to 5 of that slot is the draw of a clock in track, and the
* mean of the fast slots' clocks 6 to 15 with the next slot's clock 0 is the
* draw of a clock that converts or starts a slot. power.py composes the slow
* slot from both. The slot count that the kit cells hold at clock 5 shows that
* they counted every clock of the slow slot; power.py fills in its nodes.
*
* The comparator is a stand-in: a source that gives, a few ns after each
* strobe rises, the decision for the spot's code, 214 in the X slot and 128 in
* the Y slot, and holds it to the next strobe, as the comparator's SR latch
* does. power.py writes its waveform from the slot timing of the RTL. Its drive
* adds nothing to VDDL; the comparator's own draw is in the analog run.
* power.py includes the models before this text and fills in ROOT, PDK and the
* waveform.

.include PDK/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ROOT/build/logic/sar_ctrl_cells.spice

* The kit cells lost the slot count at the default reltol (a count of 3 went to
* 1 within one time step on a clock edge); 1e-4 counts every clock.
.options reltol=1e-4
.option klu

VDDL VDDL 0 {vdd}

* logic pins, 2 ns edges through 1 kohm, as in the channel testbench
VCLK CLK_S 0 PULSE(0 {vdd} 0 2n 2n 310.5n 625n)
RCLK CLK_S CLK 1k
VRST RST_S 0 PWL(0 0 1u 0 1.002u {vdd})
RRST RST_S RST_N 1k
VSPEED SPEED_S 0 PWL(0 {vdd} 20u {vdd} 20.002u 0)
RSPEED SPEED_S SPEED 1k
XBCLK CLK CLK_B VDDL 0 pin_buffer
XBRST RST_N RST_B VDDL 0 pin_buffer
XBSPD SPEED SPEED_B VDDL 0 pin_buffer

* comparator stand-in
* The first slot (X) runs from 2.5 to 12.5 us, the second (Y) from 12.5 to 22.5 us.
VCOMP COMP 0 PWL(COMP_PWL)

XLOGIC CLK_B RST_B SPEED_B COMP SELX SELY RSTTOP TRK PARK CONV
+ BP0 BP1 BP2 BP3 BP4 BP5 BP6 BP7 BN0 BN1 BN2 BN3 BN4 BN5 BN6 BN7 STROBE SPEEDI
+ CODE_X0 CODE_X1 CODE_X2 CODE_X3 CODE_X4 CODE_X5 CODE_X6 CODE_X7
+ CODE_Y0 CODE_Y1 CODE_Y2 CODE_Y3 CODE_Y4 CODE_Y5 CODE_Y6 CODE_Y7 VALID VDDL 0 sar_ctrl_cells

* control outputs into the blocks' inverters
CSELX SELX 0 5f
CSELY SELY 0 5f
CRSTTOP RSTTOP 0 5f
CTRK TRK 0 5f
CPARK PARK 0 5f
CCONV CONV 0 5f
CBP0 BP0 0 5f
CBP1 BP1 0 5f
CBP2 BP2 0 5f
CBP3 BP3 0 5f
CBP4 BP4 0 5f
CBP5 BP5 0 5f
CBP6 BP6 0 5f
CBP7 BP7 0 5f
CBN0 BN0 0 5f
CBN1 BN1 0 5f
CBN2 BN2 0 5f
CBN3 BN3 0 5f
CBN4 BN4 0 5f
CBN5 BN5 0 5f
CBN6 BN6 0 5f
CBN7 BN7 0 5f
CSTROBE STROBE 0 5f
CSPEEDI SPEEDI 0 5f

* code and VALID outputs
CCX0 CODE_X0 0 10f
CCX1 CODE_X1 0 10f
CCX2 CODE_X2 0 10f
CCX3 CODE_X3 0 10f
CCX4 CODE_X4 0 10f
CCX5 CODE_X5 0 10f
CCX6 CODE_X6 0 10f
CCX7 CODE_X7 0 10f
CCY0 CODE_Y0 0 10f
CCY1 CODE_Y1 0 10f
CCY2 CODE_Y2 0 10f
CCY3 CODE_Y3 0 10f
CCY4 CODE_Y4 0 10f
CCY5 CODE_Y5 0 10f
CCY6 CODE_Y6 0 10f
CCY7 CODE_Y7 0 10f
CVALID VALID 0 10f

.control
save i(VDDL) VDDL SELX SELY VALID STROBE SPEEDI COUNT_NODES
+ CODE_X7 CODE_X6 CODE_X5 CODE_X4 CODE_X3 CODE_X2 CODE_X1 CODE_X0
+ CODE_Y7 CODE_Y6 CODE_Y5 CODE_Y4 CODE_Y3 CODE_Y2 CODE_Y1 CODE_Y0

* reset, one X and one Y slot, then clocks 0 to 5 of a slow slot
tran 10n 26.3u 0 100n
let supply = v(vddl)[0]
let half = supply / 2

* the codes just after each slot's code is loaded, and the axis order
let code_x = 0
let code_y = 0
foreach bit 7 6 5 4 3 2 1 0
  meas tran level_x find v(code_x$bit) at=12.45u
  meas tran level_y find v(code_y$bit) at=22.45u
  let code_x = code_x + (level_x gt half) * 2^$bit
  let code_y = code_y + (level_y gt half) * 2^$bit
end
meas tran selx_first find v(selx) at=4u
meas tran sely_second find v(sely) at=14u
meas tran valid_peak max v(valid) from=2.5u to=26.3u
let x_first = (selx_first gt half) & (sely_second gt half)
let unflagged = valid_peak lt half
echo "logic_code_x = $&code_x"
echo "logic_code_y = $&code_y"
echo "logic_x_first = $&x_first"
echo "logic_unflagged = $&unflagged"

* mean power over the two slots
meas tran logic_current avg i(VDDL) from=2.5u to=22.5u
let logic_uw = -1e6 * supply * logic_current
echo "logic_uw = $&logic_uw"

* clocks that convert or start a slot
meas tran conversion_x avg i(VDDL) from=6.25u to=13.125u
meas tran conversion_y avg i(VDDL) from=16.25u to=23.125u
let logic_conversion_uw = -1e6 * supply * (conversion_x + conversion_y) / 2
echo "logic_conversion_uw = $&logic_conversion_uw"

* clocks in slow track
meas tran slow_current avg i(VDDL) from=23.125u to=26.25u
let logic_slow_track_uw = -1e6 * supply * slow_current
echo "logic_slow_track_uw = $&logic_slow_track_uw"

* slow mode: still tracking X after clock 6, no strobe, slot count 5 at clock 5
meas tran slow_selx find v(selx) at=26.3u
meas tran slow_speedi find v(speedi) at=26.3u
meas tran slow_strobe max v(strobe) from=22.5u to=26.3u
echo "logic_slow_selx = $&slow_selx"
echo "logic_slow_speedi = $&slow_speedi"
echo "logic_slow_strobe_max = $&slow_strobe"
let slow_count = 0
let weight = 1
foreach node COUNT_NODES
  meas tran level find v($node) at=26.2u
  let slow_count = slow_count + (level gt half) * weight
  let weight = 2 * weight
end
echo "logic_slow_count = $&slow_count"
.endc
.end
