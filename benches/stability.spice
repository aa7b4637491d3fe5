* Loop gain of both centroid loops and of the gain-of-16 amplifier
* cells: ladder agg3 bias amp16 mux2 sar_dac comp

* The core is reached only through its ports, so the same deck judges the drawn
* core. Each centroid loop is broken outside the core between CX and FBX (CY and
* FBY) and carries the real amplifier, bias block and converter as in the
* channel. The converter tracks the X amplifier, so the X loop carries the DAC
* through the mux and the Y loop sees the open mux only. The X amplifier's own
* loop is broken between its ports INN and FB, which the channel joins.

.include cells/core.spice

.param ispot=50n

* supply and references, each through 100 ohm and 100 nF
VDD VDD 0 {vdd}
VLADL LADL_S 0 0.885 ac 0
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

* controller levels in the track phase of X
VHIGH HIGH 0 {vdd}
VLOW LOW 0 0
VSPEED SPEED 0 {vdd}
VSELX SELX 0 {vdd}

* photodiode nodes
ICOL0 COL0 0 {0.06*ispot}
ICOL1 COL1 0 {1.04*ispot}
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

* core, bias, amplifiers and converter as in the channel
XCORE VLADL VLADH COL0 COL1 COL2 ROW0 ROW1 ROW2 CX FBX CY FBY IBC IBD VDD 0 core
XBIAS IBIAS SPEED IBX IBY IBC IBD VDD 0 bias
XAMPX CX INNG INNF AX VREF IBX VDD 0 amp16
XAMPY CY NY NY AY VREF IBY VDD 0 amp16
XMUX AX AY SELX LOW VIN VDD 0 mux2
XDAC VIN TOP VREF VREFP VREFN HIGH HIGH LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW
+ LOW LOW LOW LOW LOW LOW LOW LOW VDD 0 sar_dac
XCOMP TOP VREF LOW COMP VDD 0 comp

* wire estimates as in the channel
CWAX AX 0 40f
CWAY AY 0 40f
CWIB IBIAS 0 20f

* Tian probes, one loop injected at a time
VPX CX FBX dc 0 ac 0
IPX 0 CX dc 0 ac 0
VPY CY FBY dc 0 ac 0
IPY 0 CY dc 0 ac 0

* Tian probe in the X amplifier's loop, between its minus gate and the gain network
VPA INNG INNF dc 0 ac 0
IPA 0 INNF dc 0 ac 0

.csparam ispot={ispot}

.control
set noaskquit

* systematic offset, centred spot, nominal devices
op
let supply = v(vdd)
set supply = "$&supply"
let offset_mv = 1000*(v(cx) - 0.9)
echo "systematic_offset_mv = $&offset_mv"

* loop noise at CX, 50 nA on the centre pixel, 1 Hz to 100 MHz
* This is an estimate from .noise: the sampled noise of the clocked channel
* is not simulated.
noise v(cx) VLADL dec 20 1 100meg
setplot noise2
let cx_noise_uv = onoise_total * 1e6
echo "cx_noise_uv = $&cx_noise_uv"

* centroid loops at both ends of both ranges
foreach fast 1 0
  if $fast = 1
    alter VSPEED dc = $supply
    set range = fast
    set currents = ( 50e-9 500e-9 )
  else
    alter VSPEED dc = 0
    set range = slow
    set currents = ( 2e-9 50e-9 )
  end
  foreach current $currents
    foreach axis 0 1
      foreach column 0 1
        let lit = 1.04 * $current
        let dark = 0.06 * $current
        if $column = 0
          alter ICOL0 dc = lit
          alter ICOL1 dc = dark
          alter IROW0 dc = lit
          alter IROW1 dc = dark
        else
          alter ICOL0 dc = dark
          alter ICOL1 dc = lit
          alter IROW0 dc = dark
          alter IROW1 dc = lit
        end
        alter ICOL2 dc = dark
        alter IROW2 dc = dark
        alter VPX acmag = 0
        alter IPX acmag = 0
        alter VPY acmag = 0
        alter IPY acmag = 0

        * voltage injection, then current injection
        if $axis = 0
          alter VPX acmag = 1
        else
          alter VPY acmag = 1
        end
        ac dec 20 10 1g
        set voltage_run = $curplot
        if $axis = 0
          alter VPX acmag = 0
          alter IPX acmag = 1
        else
          alter VPY acmag = 0
          alter IPY acmag = 1
        end
        ac dec 20 10 1g
        if $axis = 0
          let ip1 = {$voltage_run}.i(vpx)
          let vx1 = {$voltage_run}.v(cx)
          let ip2 = i(vpx)
          let vx2 = v(cx)
        else
          let ip1 = {$voltage_run}.i(vpy)
          let vx1 = {$voltage_run}.v(cy)
          let ip2 = i(vpy)
          let vx2 = v(cy)
        end

        * loop gain, positive for negative feedback
        let loop = -1/(1-1/(2*(ip1*vx2-vx1*ip2)+vx1+ip2))
        let loop_db = vdb(loop)
        let loop_deg = cph(loop)*180/pi
        let ugf = -1
        let phase_at_ugf = -1000
        meas ac ugf when loop_db=0 fall=1
        meas ac phase_at_ugf find loop_deg at=ugf
        let pm = 180 + phase_at_ugf
        if ugf < 0
          let pm = -1000
        end
        echo "loop (0 = X, 1 = Y) $axis, $range bias, $current A, spot on column or row $column"
        echo "loop_pm_deg = $&pm"
        destroy $voltage_run
      end
    end
  end
end

* slow-mode centroid at 2 nA at the amplifier outputs
* Every spot of the channel testbench is an operating point. The ideal output is
* 0.9 V plus 240 mV a pitch of the intensity-weighted centroid.
* The vectors live in the constant plot, so every op below can read them.
setplot const
alter VSPEED dc = 0
.include benches/core_spots.inc
let count = length(spot_col0)
let worst = -1
let solved = 0
let index = 0
while index < count
  alter ICOL0 dc = spot_col0[index] * 2e-9
  alter ICOL1 dc = spot_col1[index] * 2e-9
  alter ICOL2 dc = spot_col2[index] * 2e-9
  alter IROW0 dc = spot_row0[index] * 2e-9
  alter IROW1 dc = spot_row1[index] * 2e-9
  alter IROW2 dc = spot_row2[index] * 2e-9
  op
  let ideal_x = 0.9 + 0.24 * (spot_col2[index] - spot_col0[index]) / (spot_col0[index] + spot_col1[index] + spot_col2[index])
  let ideal_y = 0.9 + 0.24 * (spot_row2[index] - spot_row0[index]) / (spot_row0[index] + spot_row1[index] + spot_row2[index])
  let error_x = 100 * abs(v(ax) - ideal_x) / 0.24
  let error_y = 100 * abs(v(ay) - ideal_y) / 0.24
  let spot = index + 1
  echo "slow spot $&spot: ax $&v(ax) V against $&ideal_x V, ay $&v(ay) V against $&ideal_y V"
  if error_x > worst
    let worst = error_x
  end
  if error_y > worst
    let worst = error_y
  end
  let solved = solved + 1
  let index = index + 1
end
if solved = count
  echo "slow_error_pct = $&worst"
else
  echo "stability: $&solved of $&count slow spots solved"
end

* amplifiers at beta 1/16, both ends of both ranges
* The spot sets the amplifier input: column 0, centred, column 2. At the top of
* the fast range the network holds CX hardest near the amplifier's own crossover.
* The converter load is on and off at 50 nA, and on at the other ends, where
* it was the worse of the two at every corner and crossing tried. The sweep
* starts at 1 kHz, where the loop gain is still over 30 dB.
alter VPX acmag = 0
alter IPX acmag = 0
alter VPY acmag = 0
alter IPY acmag = 0
foreach speed 1 0
  if $speed = 1
    set currents = ( 50e-9 500e-9 )
  else
    set currents = ( 2e-9 50e-9 )
  end
  foreach current $currents
    if $current = 50e-9
      set loads = ( 1 0 )
    else
      set loads = ( 1 )
    end
    foreach load $loads
      foreach column 0 1 2
        if $speed = 1
          alter VSPEED dc = $supply
        else
          alter VSPEED dc = 0
        end
        if $load = 1
          alter VSELX dc = $supply
        else
          alter VSELX dc = 0
        end
        let lit = 1.04 * $current
        let dark = 0.06 * $current
        alter ICOL0 dc = dark
        alter ICOL1 dc = dark
        alter ICOL2 dc = dark
        if $column = 0
          alter ICOL0 dc = lit
        end
        if $column = 1
          alter ICOL1 dc = lit
        end
        if $column = 2
          alter ICOL2 dc = lit
        end

        * voltage injection, then current injection
        alter VPA acmag = 1
        alter IPA acmag = 0
        ac dec 40 1k 1g
        set voltage_run = $curplot
        alter VPA acmag = 0
        alter IPA acmag = 1
        ac dec 40 1k 1g

        * return ratio from the two injections
        let tv = -{$voltage_run}.v(innf)/{$voltage_run}.v(inng)
        let igate = -i(vpa)
        let ti = (1 - igate)/igate
        let loop = (tv*ti - 1)/(tv + ti + 2)
        let loopdb = vdb(loop)
        let loopph = 180/pi*cph(loop)
        let fc = -1
        let phc = -1000
        meas ac fc when loopdb=0 fall=1
        meas ac phc find loopph when loopdb=0 fall=1
        let pm = 180 + phc
        if fc < 0
          let pm = -1000
        end
        echo "amplifier speed $speed, $current A, converter load $load, spot on column $column"
        echo "amp_pm_deg = $&pm"
        destroy $voltage_run
      end
    end
  end
end
.endc
.end
