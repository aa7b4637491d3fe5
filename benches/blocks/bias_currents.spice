Bias output currents in both modes
* cells: bias amp16

* supply and bench current
VDD VDD 0 {vdd}
IBIAS VDD IBIAS 1u
VREFS REFS 0 0.9
RREF REFS VREF 100
CREF VREF 0 100n

* speed pin toggled with 2 ns edges through 1 kOhm
VSPEED SPEEDS 0 pulse(0 {vdd} 5u 2n 2n 20u 40u)
RSPEED SPEEDS SPEED 1k

XBIAS IBIAS SPEED IBXO IBYO IBC IBD VDD 0 bias

* amplifiers as loads, ammeters in the bias lines
VAMX IBXO IBX 0
VAMY IBYO IBY 0
VINP INPS 0 0.9
RINP INPS INP 1meg
CINP INP 0 0.75p
XAMPX INP NX NX OUTX VREF IBX VDD 0 amp16
XAMPY INP NY NY OUTY VREF IBY VDD 0 amp16

* core cascode and active diode bias loads
VAMC IBCS IBC 0
VIBC IBCS 0 0.9
VAMD IBDS IBD 0
VIBD IBDS 0 0.9

.control
set noaskquit

* operating point currents, slow then fast
op
let ibx = i(vamx)*1e6
let iby = i(vamy)*1e6
let ibc = i(vamc)*1e6
let ibd = i(vamd)*1e6
echo "bias_currents: slow ibx_ua $&ibx iby_ua $&iby ibc_ua $&ibc ibd_ua $&ibd"
tran 10n 45u
let ibxt = i(vamx)*1e6
let settle = -1
let slowx = -1
let fastx = -1
meas tran fastx find ibxt at=24u
meas tran fastib find i(vamy) at=24u
meas tran fastic find i(vamc) at=24u
meas tran fastid find i(vamd) at=24u
meas tran slowx find ibxt at=44u
let fasty = fastib*1e6
let fastc = fastic*1e6
let fastd = fastid*1e6
echo "bias_currents: fast ibx_ua $&fastx iby_ua $&fasty ibc_ua $&fastc ibd_ua $&fastd (transient at 24 us)"
echo "bias_currents: slow ibx_ua $&slowx (transient at 44 us)"

* time for IBX to settle within 2 % after SPEED rises, then its drift
let tset = -1
let band = 0.02*fastx
let err = abs(ibxt - fastx)
meas tran tset when err=band cross=last from=5u to=24u
meas tran early find ibxt at=7u
let tsetus = (tset - 5u)*1e6
let drift = (fastx - early)/fastx*100
echo "bias_currents: fast_switch_settle_2pct_us $&tsetus drift_7us_to_24us_pct $&drift"
.endc
.end
