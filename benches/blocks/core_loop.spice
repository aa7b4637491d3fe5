Aggregation loop gain of the X network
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

* core, the X loop broken between OUT and FB
XCORE VLADL VLADH COL0 COL1 COL2 ROW0 ROW1 ROW2 CX FBX CY CY IBC IBD VDD 0 core

* Tian double injection at the break
VPROBE CX FBX dc 0 ac 0
IPROBE 0 CX dc 0 ac 0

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
let worst = 180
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
  while c < 2
    * c = 0 puts the spot on the edge column, c = 1 on the centre column
    let lit = 1.04 * ispot
    let dark = 0.06 * ispot
    let i0 = dark
    let i1 = dark
    if c = 0
      let i0 = lit
    else
      let i1 = lit
    end
    alter ICOL0 dc = i0
    alter ICOL1 dc = i1
    alter ICOL2 dc = dark
    alter IROW0 dc = dark
    alter IROW1 dc = lit
    alter IROW2 dc = dark

    * voltage injection, then current injection
    alter VPROBE acmag = 1
    alter IPROBE acmag = 0
    ac dec 20 10 1g
    set voltage_run = $curplot
    alter VPROBE acmag = 0
    alter IPROBE acmag = 1
    ac dec 20 10 1g
    let ip1 = {$voltage_run}.i(vprobe)
    let vx1 = {$voltage_run}.v(cx)
    let ip2 = i(vprobe)
    let vx2 = v(cx)

    * loop gain, positive for negative feedback
    let loop = -1/(1-1/(2*(ip1*vx2-vx1*ip2)+vx1+ip2))
    let loop_db = vdb(loop)
    let loop_deg = cph(loop)*180/pi
    let dc_db = loop_db[0]
    let ugf = -1
    let pm = -1
    meas ac ugf when loop_db=0 fall=1
    meas ac phase_at_ugf find loop_deg at=ugf
    if ugf > 0
      let pm = 180 + phase_at_ugf
      echo "loop ispot=$&ispot column=$&c dc_gain_db=$&dc_db ugf_hz=$&ugf pm_deg=$&pm"
      if pm < worst
        let worst = pm
      end
    else
      echo "loop ispot=$&ispot column=$&c: no unity-gain crossing found"
      let worst = -1
    end
    let c = c + 1
  end
  let k = k + 1
end
echo "worst_pm_deg=$&worst"
.endc

.end
