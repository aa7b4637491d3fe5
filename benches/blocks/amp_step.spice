Amplifier step, static error and supply current
* cells: bias amp16

* supply and bench references
VDD VDD 0 {vdd}
VREFS REFS 0 0.9
RREF REFS VREF 100
CREF VREF 0 100n
IBIAS VDD IBIAS 1u

* speed select through the controller's output impedance
VSPEED SPEEDS 0 {vdd}
RSPEED SPEEDS SPEED 1k

XBIAS IBIAS SPEED IBXA IBY IBC IBD VDD 0 bias
VIBC IBC 0 0.9
VIBD IBD 0 0.9

* centroid node stepped through 100 kOhm and 0.75 pF
* VAMPIN and VAMPSUP read the input and supply currents of amplifier X
VINP INPS 0 dc 0.9 ac 0 pwl(0 0.9 1u 0.9 1.002u 0.9125)
RINP INPS INP 100k
CINP INP 0 0.75p
VAMPIN INP INPX 0
VAMPSUP VDD VDDX 0
VAMPIB IBXA IBX 0
XAMPX INPX NX NX OUT VREF IBX VDDX 0 amp16

* converter load through the sampling switch
RDAC OUT DAC 500
CDAC DAC 0 2.5p

* amplifier Y, closed, as the second bias load
VINPY INPYS 0 0.9
RINPY INPYS INPY 1meg
CINPY INPY 0 0.75p
XAMPY INPY NY NY OUTY VREF IBY VDD 0 amp16

.control
set noaskquit
let failures = 0

* read the corner's supply for the speed pin
op
let supply = v(vdd)
set supply = "$&supply"

* static figures of both modes first
* A DC sweep run after a transient lands on a false state once the well
* diode of the pair is in the netlist (TAIL at VDD), so both sweeps run first.
foreach speed 1 0
  if $speed = 1
    alter vspeed dc = $supply
    set mode = fast
    set stop = 11u
    set final = 10.9u
    set step = 2n
  else
    alter vspeed dc = 0
    set mode = slow
    set stop = 41u
    set final = 40.9u
    set step = 10n
  end

  * supply current at the operating point
  op
  let iamp = i(vampsup)*1e6
  let iib = i(vampib)*1e6
  let itotal = -i(vdd)*1e6
  let power = itotal*v(vdd)
  echo "amp_step: $mode supply_op amp_vdd_ua $&iamp amp_ib_ua $&iib bench_total_ua $&itotal bench_total_uw $&power"

  * static error against 16 (INP - VREF) + VREF
  dc vinp 0.887 0.913 0.001
  let err = v(out) - (16*(v(inpx) - v(vref)) + v(vref))
  let errmax = vecmax(abs(err))*1e3
  let errin = errmax/16*1e3
  let errmid = err[13]*1e3
  echo "amp_step: $mode static_error_mv max $&errmax at_0.9V $&errmid input_referred_uv $&errin"
end

* input capacitance and step of both modes
foreach speed 1 0
  if $speed = 1
    alter vspeed dc = $supply
    set mode = fast
    set stop = 11u
    set final = 10.9u
    set step = 2n
  else
    alter vspeed dc = 0
    set mode = slow
    set stop = 41u
    set final = 40.9u
    set step = 10n
  end

  * input capacitance in closed loop
  alter vinp acmag = 1
  ac dec 10 1k 10meg
  let cin = imag(i(vampin))/(2*pi*frequency*real(v(inpx)))
  let cin_ff = real(cin)*1e15
  meas ac cin10k find cin_ff at=10k
  meas ac cin1m find cin_ff at=1meg
  echo "amp_step: $mode input_capacitance_ff at_10kHz $&cin10k at_1MHz $&cin1m"
  alter vinp acmag = 0

  * step of 12.5 mV at INP, 2 % settling at OUT
  tran $step $stop
  let vstart = -1
  let vfinal = -1
  let ts = -1
  let tsin = -1
  meas tran vstart find v(out) at=0.9u
  meas tran vfinal find v(out) at=$final
  meas tran vinfinal find v(inpx) at=$final
  let band = 0.02*abs(vfinal - vstart)
  let bandin = 0.02*0.0125
  let outerr = abs(v(out) - vfinal)
  let inerr = abs(v(inpx) - vinfinal)
  meas tran ts when outerr=band cross=last
  meas tran tsin when inerr=bandin cross=last
  if ts < 0 | tsin < 0 | vfinal < 0
    echo "amp_step: FAIL a settling measure did not run ($mode)"
    let failures = failures + 1
  end
  let settle = (ts - 1u)*1e6
  let settlein = (tsin - 1u)*1e6
  let outstep = (vfinal - vstart)*1e3
  echo "amp_step: $mode step_mv $&outstep settle_2pct_us $&settle inp_settle_2pct_us $&settlein"
end

echo "amp_step: measure_failures $&failures"
.endc
.end
