* Supply power: the logic runs

* The controller is the Yosys netlist of the RTL in sky130_fd_sc_hd cells,
* simulated with the kit's cell SPICE behind the channel's three pin buffers,
* all on their own supply VDDL. Each control output carries 5 fF, an estimate
* of the minimum inverter that each block puts on it and its wire; each code
* and VALID output carries the 10 fF of the channel testbench. power.py
* follows this circuit with the control of the fast run (power_logic_fast.cir)
* or of the slow run (power_logic_slow.cir), which set the SPEED pin.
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
VSPEED SPEED_S 0 {speed_pin}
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
