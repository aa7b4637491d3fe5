* Loop gain of both centroid loops and of the gain-of-16 amplifier

.include cells/core.spice

.param ispot=50n

* centroid loops
* The core is drawn out so that each loop breaks between OUT and FB. The core's
* cascode bias does not follow SPEED, so 2, 50 and 500 nA cover both ranges.
VDD VDD 0 {vdd}
VLL LL 0 0.885 ac 0
RLL LL VLADL 100
CLL VLADL 0 100n
VLH LH 0 0.915
RLH LH VLADH 100
CLH VLADH 0 100n
IBC IBC 0 0.5u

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

* amplifier input loads, closed-loop input capacitance at 1 MHz and wiring
CLX CX 0 0.2p
CLY CY 0 0.2p

XLAD VLADL VMID VLADH 0 ladder
XCB VLADL VCN IBC VDD 0 cascode_bias
XAGX VLADL VMID VLADH COL0 COL1 COL2 CX FBX VCN IBC VDD 0 agg3
XAGY VLADL VMID VLADH ROW0 ROW1 ROW2 CY FBY VCN IBC VDD 0 agg3

* Tian probes, one loop injected at a time
VPX CX FBX dc 0 ac 0
IPX 0 CX dc 0 ac 0
VPY CY FBY dc 0 ac 0
IPY 0 CY dc 0 ac 0

* amplifier loops
* Two copies of the amplifier, one for each Tian injection, give the return
* ratio from one AC run.
.subckt amp_half VDD SPEEDS REFS INPS OUT vac=0 iac=0
RREF REFS VREF 100
CREF VREF 0 100n
IBIAS VDD IBIAS 1u
RSPEED SPEEDS SPEED 1k
XBIAS IBIAS SPEED IBX IBY IBC VDD 0 bias
VIBC IBC 0 0.9
RINP INPS INP 1meg
CINP INP 0 0.75p
XCORE INP INNG OUT VREF IBX VDD 0 amp16_core
XGAIN OUT INNF VREF 0 amp16_gain
VPROBE INNG INNF dc 0 ac {vac}
IPROBE 0 INNF dc 0 ac {iac}
RINPY INPS INPY 1meg
CINPY INPY 0 0.75p
XAMPY INPY OUTY VREF IBY VDD 0 amp16
.ends amp_half

VREFS REFS 0 0.9
VSPEED SPEEDS 0 {vdd}
VINP INPS 0 0.9
XAV VDD SPEEDS REFS INPS OUTV amp_half vac=1 iac=0
XAI VDD SPEEDS REFS INPS OUTI amp_half vac=0 iac=1

* converter load through the sampling switch
RDACV OUTV DACV 500
CDACV DACV 0 2.5p
RDACI OUTI DACI 500
CDACI DACI 0 2.5p

.control
set noaskquit

* systematic offset, centred spot, nominal devices
op
let offset_mv = 1000*(v(cx) - 0.9)
echo "systematic_offset_mv = $&offset_mv"
let supply = v(vdd)
set supply = "$&supply"

* loop noise at CX, 50 nA on the centre pixel, 1 Hz to 100 MHz
* This is an estimate from .noise: the sampled noise of the clocked channel
* is not simulated.
noise v(cx) VLL dec 20 1 100meg
setplot noise2
let cx_noise_uv = onoise_total * 1e6
echo "cx_noise_uv = $&cx_noise_uv"

* centroid loops at both ends of both ranges
foreach current 2e-9 50e-9 500e-9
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
      echo "loop (0 = X, 1 = Y) $axis at $current A, spot on column or row $column"
      echo "loop_pm_deg = $&pm"
    end
  end
end

* amplifiers at beta 1/16, both speeds, converter load on and off
foreach speed 1 0
  foreach load 1 0
    foreach vin 0.8875 0.9 0.9125
      if $speed = 1
        alter vspeed dc = $supply
      else
        alter vspeed dc = 0
      end
      if $load = 1
        alter cdacv c = 2.5p
        alter cdaci c = 2.5p
      else
        alter cdacv c = 1e-18
        alter cdaci c = 1e-18
      end
      alter vinp dc = $vin
      ac dec 40 1 1g

      * return ratio from the two injections
      let tv = -v(xav.innf)/v(xav.inng)
      let igate = -i(v.xai.vprobe)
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
      echo "amplifier speed $speed, converter load $load, input $vin V"
      echo "amp_pm_deg = $&pm"
    end
  end
end
.endc
.end
