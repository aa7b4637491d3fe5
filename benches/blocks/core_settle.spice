Aggregation core settling for a spot moving across one pixel
* cells: ladder agg3 core bias amp16 mux2 sar_dac comp

.param ispot=50n tstep=2u tedge=20n

* supply
VDD VDD 0 {vdd}

* ladder ends
VLL LL 0 0.885
RLL LL VLADL 100
CLL VLADL 0 100n
VLH LH 0 0.915
RLH LH VLADH 100
CLH VLADH 0 100n

* photocurrents: the spot leaves column 0 for column 1 on row 1
ICOL0 COL0 0 PWL(0 {1.04*ispot} {tstep} {1.04*ispot} {tstep+tedge} {0.06*ispot})
ICOL1 COL1 0 PWL(0 {0.06*ispot} {tstep} {0.06*ispot} {tstep+tedge} {1.04*ispot})
ICOL2 COL2 0 {0.06*ispot}
IROW0 ROW0 0 {0.06*ispot}
IROW1 ROW1 0 {1.04*ispot}
IROW2 ROW2 0 {0.06*ispot}
CCOL0 COL0 0 0.15p
CCOL1 COL1 0 0.15p
CCOL2 COL2 0 0.15p
CROW0 ROW0 0 0.15p
CROW1 ROW1 0 0.15p
CROW2 ROW2 0 0.15p

* amplifiers, bias and converter as in the channel
.include benches/blocks/core_load.inc

XCORE VLADL VLADH COL0 COL1 COL2 ROW0 ROW1 ROW2 CX CX CY CY IBC IBD VDD 0 core

.control
set noaskquit
op
let supply_v = v(vdd)
set supply = "$&supply_v"
setplot const
let spots = vector(2)
let spots[0] = 50e-9
let spots[1] = 2e-9
let stops = vector(2)
let stops[0] = 30e-6
let stops[1] = 800e-6
let worst_fast = -1
let worst_slow = -1
let k = 0
while k < 2
  let ispot = spots[k]
  let tstop = stops[k]
  let tmax = tstop / 3000
  alterparam ispot = $&ispot
  reset

  * slow bias below the fast range, set after the reset, which restores every source
  if ispot < 10e-9
    alter VSPEED dc = 0
  else
    alter VSPEED dc = $supply
  end

  * the transient starts from the operating point before the step
  tran $&tmax $&tstop 0 $&tmax
  let v_start = v(cx)[0]
  let v_end = v(cx)[length(v(cx)) - 1]
  let band = 0.02 * abs(v_end - v_start)

  * last time CX is outside the 2 % band around its final value
  let outside = abs(v(cx) - v_end) - band
  let t_out = -1
  meas tran t_out when outside=0 cross=last
  let settle = t_out - 2e-6
  let step_mv = (v_end - v_start) * 1000
  let drift = abs(v(cx)[length(v(cx)) - 1] - v(cx)[length(v(cx)) - 11]) / band
  if t_out > 0
    echo "settle ispot=$&ispot step_mv=$&step_mv settle_s=$&settle end_drift_band=$&drift"
  else
    echo "settle ispot=$&ispot: no band crossing found"
    let settle = -1
  end
  if k = 0
    let worst_fast = settle
  else
    let worst_slow = settle
  end
  let k = k + 1
end
echo "settle_fast_s=$&worst_fast settle_slow_s=$&worst_slow"
.endc

.end
