* Aggregation core alone, centroid at DC for the channel testbench's spots

.param ispot=50n

* supply, ladder ends and core bias
* The core's cascode bias sinks 0.5 uA and its active diodes 1 uA in fast mode into the
* bias block in the channel. Here sources through 1 MOhm stand in for those nfets' outputs.
VDD VDD 0 {vdd}
VLADL LADL_S 0 0.885
RLADL LADL_S VLADL 100
CLADL VLADL 0 100n
VLADH LADH_S 0 0.915
RLADH LADH_S VLADH 100
CLADH VLADH 0 100n
IBC IBC 0 0.5u
RBC IBC 0 1meg
IBD IBD 0 1u
RBD IBD 0 1meg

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
.endc
.end
