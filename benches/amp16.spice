Gain-of-16 amplifier alone: loop margin and closed-loop gain

.include cells/bias.spice
.include cells/mux2.spice
.include cells/sar_dac.spice

* The deck holds two copies of the bench, one for each Tian injection, so that one
* AC run gives the return ratio. The probe sits between the minus gate INN and the
* gain network's tap FB, which the channel joins; at DC the probe is a short and
* the loop is closed.
.subckt loop_half VDD SPEED REFS REFPS REFNS INPS INYS OUT vac=0 iac=0

* references, each through 100 ohm and 100 nF
RREF REFS VREF 100
CREF VREF 0 100n
RREFP REFPS VREFP 100
CREFP VREFP 0 100n
RREFN REFNS VREFN 100
CREFN VREFN 0 100n

* bias block, both amplifier outputs loaded
IBIAS VDD IBIAS 1u
CWIB IBIAS 0 20f
XBIAS IBIAS SPEED IBX IBY IBC IBD VDD 0 bias
VIBC IBC 0 0.9
VIBD IBD 0 0.9

* centroid node, 1 MOhm source and 0.75 pF
RINP INPS INP 1meg
CINP INP 0 0.75p

* amplifier X, loop broken between its minus gate and its gain network
XAMP INP INNG INNF OUT VREF IBX VDD 0 amp16
VPROBE INNG INNF dc 0 ac {vac}
IPROBE 0 INNF dc 0 ac {iac}

* amplifier Y, closed, on the bias block's other output
RINPY INYS INPY 1meg
CINPY INPY 0 0.75p
XAMPY INPY NY NY OUTY VREF IBY VDD 0 amp16

* converter in track through the X switch, wire estimates as in the channel
VHIGH HIGH 0 {vdd}
XMUX OUT OUTY HIGH 0 VIN VDD 0 mux2
XDAC VIN TOP VREF VREFP VREFN HIGH HIGH 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 VDD 0 sar_dac
CWAX OUT 0 40f
CWAY OUTY 0 40f
.ends loop_half

* supply, speed pin and references
VDD VDD 0 {vdd}
VSPEED SPEED 0 {speed*vdd}
VREFS REFS 0 0.9
VREFPS REFPS 0 1.2
VREFNS REFNS 0 0.6
VINP INPS 0 0.9
VINY INYS 0 0.9

XV VDD SPEED REFS REFPS REFNS INPS INYS OUTV loop_half vac=1 iac=0
XI VDD SPEED REFS REFPS REFNS INPS INYS OUTI loop_half vac=0 iac=1

.control
set noaskquit
let failures = 0

* closed-loop gain from a 10 mV input step about VREF
* Both sides are taken from VREF, whose 100 ohm source carries the network's current.
dc vinp 0.895 0.905 0.005
let out_low = v(outv)[0]
let out_mid = v(outv)[1]
let out_high = v(outv)[2]
let swing = (v(outv)[2] - v(xv.vref)[2]) - (v(outv)[0] - v(xv.vref)[0])
let gain = swing / ((v(xv.inp)[2] - v(xv.vref)[2]) - (v(xv.inp)[0] - v(xv.vref)[0]))
set step_run = $curplot
echo "amp16: out $&out_low $&out_mid $&out_high V for 0.895 0.9 0.905 V in, gain $&gain"
if abs(out_low - 0.82) > 0.02 | abs(out_mid - 0.9) > 0.02 | abs(out_high - 0.98) > 0.02
  echo "amp16: FAIL the output is not 16 times the input about VREF"
  let failures = failures + 1
end
if gain < 15 | gain > 17
  echo "amp16: FAIL closed-loop gain $&gain out of 15 to 17"
  let failures = failures + 1
end

* return ratio from the two injections (Middlebrook, Tian)
ac dec 40 1 1g
let tv = -v(xv.innf)/v(xv.inng)
let igate = -i(v.xi.vprobe)
let ti = (1 - igate)/igate
let loop = (tv*ti - 1)/(tv + ti + 2)
let loopdb = vdb(loop)
let loopph = 180/pi*cph(loop)

* low-frequency loop gain, crossover and margin
let t0 = -1000
let fc = -1
let phc = -1000
meas ac t0 find loopdb at=10
meas ac fc when loopdb=0 fall=1
meas ac phc find loopph when loopdb=0 fall=1
let a0 = t0 + 20*log10(16)
let fck = fc/1e3
echo "amp16: loop gain $&t0 dB at 10 Hz (a0 $&a0 dB), crossover $&fck kHz, phase $&phc deg"
if t0 < 40
  echo "amp16: FAIL loop gain under 40 dB at 10 Hz"
  let failures = failures + 1
end
if fc < 1e4 | fc > 1e8
  echo "amp16: FAIL no crossover between 10 kHz and 100 MHz"
  let failures = failures + 1
end
if phc < -360 | phc > 0
  echo "amp16: FAIL no phase read at the crossover"
  let failures = failures + 1
end

if failures = 0
  let pm = 180 + phc
  let gain_error = 100 * ({$step_run}.gain / 16 - 1)
  echo "pm_deg = $&pm"
  echo "gain_error_pct = $&gain_error"
else
  echo "amp16: FAIL $&failures checks failed, no figures"
end
.endc
.end
