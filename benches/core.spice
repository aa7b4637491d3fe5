* Aggregation core alone, centroid at DC for the channel testbench's spots, and crosstalk

.param ispot=50n

* supply, ladder ends and core bias
* The core's cascode bias sinks 0.5 uA and its active diodes 1 uA in fast mode into the
* bias block in the channel. Ideal sinks stand in for those nfets here. A 1 MOhm across each
* sink drew another 0.6 uA from the diodes, which put the 500 nA loops into a 10 MHz oscillation.
VDD VDD 0 {vdd}
VLADL LADL_S 0 0.885
RLADL LADL_S VLADL 100
CLADL VLADL 0 100n
VLADH LADH_S 0 0.915
RLADH LADH_S VLADH 100
CLADH VLADH 0 100n
IBC IBC 0 0.5u
IBD IBD 0 1u

* photodiode nodes
ICOL0 COL0 0 {1.04*ispot}
ICOL1 COL1 0 {0.06*ispot}
ICOL2 COL2 0 {0.06*ispot}
IROW0 ROW0 0 {1.04*ispot}
IROW1 ROW1 0 {0.06*ispot}
IROW2 ROW2 0 {0.06*ispot}
CCOL0 COL0 0 0.15p
CCOL1 COL1 0 0.15p
CCOL2 COL2 0 0.15p
CROW0 ROW0 0 0.15p
CROW1 ROW1 0 0.15p
CROW2 ROW2 0 0.15p

* X spot step from column 0 to column 1 at 1 us, zero at every operating point
ISTEP0 COL0 0 PWL(0 0 1u 0 1.1u {-0.98*ispot})
ISTEP1 COL1 0 PWL(0 0 1u 0 1.1u {0.98*ispot})

* each loop closed as in the channel
XCORE VLADL VLADH COL0 COL1 COL2 ROW0 ROW1 ROW2 CX CX CY CY IBC IBD VDD 0 core

.csparam ispot={ispot}

.control
set noaskquit
.include benches/core_spots.inc

* every spot as a DC point
let count = length(spot_col0)
let worst = -1
let solved = 0
let index = 0
while index < count
  alter ICOL0 dc = spot_col0[index] * ispot
  alter ICOL1 dc = spot_col1[index] * ispot
  alter ICOL2 dc = spot_col2[index] * ispot
  alter IROW0 dc = spot_row0[index] * ispot
  alter IROW1 dc = spot_row1[index] * ispot
  alter IROW2 dc = spot_row2[index] * ispot
  op

  * ideal tap voltage, 15 mV a pitch about the mid tap
  let ideal_x = 0.9 + 0.015 * (spot_col2[index] - spot_col0[index]) / (spot_col0[index] + spot_col1[index] + spot_col2[index])
  let ideal_y = 0.9 + 0.015 * (spot_row2[index] - spot_row0[index]) / (spot_row0[index] + spot_row1[index] + spot_row2[index])
  let error_x = 100 * abs(v(cx) - ideal_x) / 0.015
  let error_y = 100 * abs(v(cy) - ideal_y) / 0.015
  let spot = index + 1
  echo "spot $&spot: cx $&v(cx) V against $&ideal_x V, cy $&v(cy) V against $&ideal_y V"
  echo "error_x_pct_$&spot = $&error_x"
  echo "error_y_pct_$&spot = $&error_y"
  if error_x > worst
    let worst = error_x
  end
  if error_y > worst
    let worst = error_y
  end
  let solved = solved + 1
  let index = index + 1
end

* every spot solved, or no figure
if solved = count
  echo "error_pct = $&worst"
else
  echo "core: $&solved of $&count spots solved"
end

* crosstalk: X spot steps from column 0 to column 1, Y spot held across rows 0 and 1
alter ICOL0 dc = 1.04 * ispot
alter ICOL1 dc = 0.06 * ispot
alter ICOL2 dc = 0.06 * ispot
alter IROW0 dc = 0.54 * ispot
alter IROW1 dc = 0.54 * ispot
alter IROW2 dc = 0.06 * ispot
save cx cy
tran 20n 21u
meas tran cx_before find v(cx) at=0.95u
meas tran cy_before find v(cy) at=0.95u
meas tran cx_after find v(cx) at=21u
meas tran cy_after find v(cy) at=21u
meas tran cy_high max v(cy) from=1u to=21u
meas tran cy_low min v(cy) from=1u to=21u

* X must take its whole step up, and Y must hold its own target
let ideal_step = 0.015 * 0.98 / 1.16
let ideal_y = 0.9 + 0.015 * (0.06 - 0.54) / 1.14
let step = cx_after - cx_before
let y_error = 100 * abs(cy_before - ideal_y) / 0.015
echo "crosstalk: cx step $&step V against $&ideal_step V, cy $&cy_before V against $&ideal_y V"
if step > 0.9 * ideal_step & step < 1.1 * ideal_step & y_error < 10
  let peak = max(cy_high - cy_before, cy_before - cy_low)
  let crosstalk = 100 * peak / 0.015
  let crosstalk_final = 100 * (cy_after - cy_before) / 0.015
  echo "crosstalk_pct = $&crosstalk"
  echo "crosstalk_final_pct = $&crosstalk_final"
else
  echo "core: the X step or the held Y spot missed its target, so no crosstalk figure"
end
.endc
.end
