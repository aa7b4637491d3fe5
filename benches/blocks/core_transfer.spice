Aggregation core transfer at single-pixel spots
* cells: ladder agg3 core bias amp16 mux2 sar_dac comp

* supply
VDD VDD 0 {vdd}

* ladder ends
VLL LL 0 0.885
RLL LL VLADL 100
CLL VLADL 0 100n
VLH LH 0 0.915
RLH LH VLADH 100
CLH VLADH 0 100n

* photocurrents
ICOL0 COL0 0 0
ICOL1 COL1 0 0
ICOL2 COL2 0 0
IROW0 ROW0 0 0
IROW1 ROW1 0 0
IROW2 ROW2 0 0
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
let spots = vector(3)
let spots[0] = 2e-9
let spots[1] = 50e-9
let spots[2] = 500e-9
let worst = 0
let k = 0
while k < 3
  let ispot = spots[k]
  * slow bias below the fast range
  if ispot < 10e-9
    alter VSPEED dc = 0
  else
    alter VSPEED dc = $supply
  end
  let c = 0
  while c < 3
    * the lit column (and row) gets I plus two background diodes, the others three background diodes
    let lit = 1.04 * ispot
    let dark = 0.06 * ispot
    let i0 = dark
    let i1 = dark
    let i2 = dark
    if c = 0
      let i0 = lit
    end
    if c = 1
      let i1 = lit
    end
    if c = 2
      let i2 = lit
    end
    alter ICOL0 dc = i0
    alter ICOL1 dc = i1
    alter ICOL2 dc = i2
    alter IROW0 dc = i0
    alter IROW1 dc = i1
    alter IROW2 dc = i2
    op
    let ideal = 0.9 + 0.015 * (i2 - i0) / (i0 + i1 + i2)
    let errx = (v(CX) - ideal) * 1000
    let erry = (v(CY) - ideal) * 1000
    let pitchx = errx / 15 * 100
    let pitchy = erry / 15 * 100
    echo "spot ispot=$&ispot column=$&c ideal_v=$&ideal cx_err_mv=$&errx cy_err_mv=$&erry cx_err_pitch_pct=$&pitchx cy_err_pitch_pct=$&pitchy"
    if abs(pitchx) > worst
      let worst = abs(pitchx)
    end
    if abs(pitchy) > worst
      let worst = abs(pitchy)
    end
    let c = c + 1
  end
  let k = k + 1
end
echo "worst_err_pitch_pct=$&worst"
.endc

.end
