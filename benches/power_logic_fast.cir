* Supply power, fast mode: control of the logic run
* The mean over the first X and the first Y slot after reset is the fast-mode
* figure. The mean of each slot's clocks 6 to 15 with the next slot's clock 0 is
* the draw of a clock that converts or starts a slot, for the slow-mode figure.

.param speed_pin={vdd}

.control
save i(VDDL) VDDL SELX SELY VALID
+ CODE_X7 CODE_X6 CODE_X5 CODE_X4 CODE_X3 CODE_X2 CODE_X1 CODE_X0
+ CODE_Y7 CODE_Y6 CODE_Y5 CODE_Y4 CODE_Y3 CODE_Y2 CODE_Y1 CODE_Y0

* reset, one X and one Y slot, and the next slot's first clock
tran 10n 23.2u 0 100n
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
meas tran valid_peak max v(valid) from=2.5u to=23.2u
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
.endc
.end
