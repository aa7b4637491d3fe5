Amplifier loop gain at beta 1/16
* cells: bias amp16

* One copy of the bench with a Tian probe at the inverting input. The deck holds
* two copies, one for each injection, so that one AC run gives both.
.subckt loop_half VDD SPEEDS REFS INPS OUT vac=0 iac=0

* references and bias current
RREF REFS VREF 100
CREF VREF 0 100n
IBIAS VDD IBIAS 1u
RSPEED SPEEDS SPEED 1k
XBIAS IBIAS SPEED IBX IBY IBC IBD VDD 0 bias
VIBC IBC 0 0.9
VIBD IBD 0 0.9

* centroid node, 1 MOhm source and 0.75 pF
RINP INPS INP 1meg
CINP INP 0 0.75p

* amplifier X, loop broken between the gain network and the gate
XAMP INP INNG INNF OUT VREF IBX VDD 0 amp16
VPROBE INNG INNF dc 0 ac {vac}
IPROBE 0 INNF dc 0 ac {iac}

* amplifier Y, closed, as the second bias load
RINPY INPS INPY 1meg
CINPY INPY 0 0.75p
XAMPY INPY NY NY OUTY VREF IBY VDD 0 amp16
.ends loop_half

* supply and bench sources
VDD VDD 0 {vdd}
VREFS REFS 0 0.9
VSPEED SPEEDS 0 {vdd}
VINP INPS 0 0.9

* voltage and current injection copies
XV VDD SPEEDS REFS INPS OUTV loop_half vac=1 iac=0
XI VDD SPEEDS REFS INPS OUTI loop_half vac=0 iac=1

* converter load through the sampling switch
RDACV OUTV DACV 500
CDACV DACV 0 2.5p
RDACI OUTI DACI 500
CDACI DACI 0 2.5p

.control
set noaskquit

* read the corner's supply for the speed pin
op
let supply = v(vdd)
set supply = "$&supply"
setplot const
let failures = 0
let worst_pm = 1000
let worst_a0 = 1000
echo "amp_loop: mode load vout a0_db gbw_mhz fc_khz pm_deg"

* sweep speed, converter load and output level
foreach speed 1 0
  foreach load 1 0
    foreach vin 0.885 0.9 0.915
      if $speed = 1
        alter vspeed dc = $supply
        set mode = fast
      else
        alter vspeed dc = 0
        set mode = slow
      end
      if $load = 1
        alter cdacv c = 2.5p
        alter cdaci c = 2.5p
        set loadname = dac
      else
        alter cdacv c = 1e-18
        alter cdaci c = 1e-18
        set loadname = none
      end
      alter vinp dc = $vin
      ac dec 40 1 1g

      * return ratio from the two injections (Middlebrook, Tian)
      let tv = -v(xv.innf)/v(xv.inng)
      let igate = -i(v.xi.vprobe)
      let ti = (1 - igate)/igate
      let loop = (tv*ti - 1)/(tv + ti + 2)
      let loopdb = vdb(loop)
      let loopph = 180/pi*cph(loop)

      * DC gain, crossover and margin
      let t0 = -1000
      let fc = -1
      let phc = -1000
      meas ac t0 find loopdb at=1
      meas ac fc when loopdb=0 fall=1
      meas ac phc find loopph when loopdb=0 fall=1
      if t0 = -1000 | fc = -1 | phc = -1000
        echo "amp_loop: FAIL a measure did not run ($mode $loadname $vin)"
        let failures = failures + 1
      end

      * gain of 16 sets beta; vout is the closed-loop level
      let a0 = t0 + 20*log10(16)
      let gbw = 16*fc/1e6
      let pm = 180 + phc
      let vout = 0.9 + 16*($vin - 0.9)
      let fck = fc/1e3
      echo "amp_loop: $mode $loadname $&vout $&a0 $&gbw $&fck $&pm"
      if pm < worst_pm
        let worst_pm = pm
      end
      if a0 < worst_a0
        let worst_a0 = a0
      end
    end
  end
end

echo "amp_loop: worst_pm_deg $&worst_pm"
echo "amp_loop: worst_a0_db $&worst_a0"
echo "amp_loop: measure_failures $&failures"
.endc
.end
