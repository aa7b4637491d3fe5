Converter kick into the amplifier and its input
* cells: bias amp16

* supply and bench references
VDD VDD 0 {vdd}
VREFS REFS 0 0.9
RREF REFS VREF 100
CREF VREF 0 100n
IBIAS VDD IBIAS 1u
VSPEED SPEEDS 0 {vdd}
RSPEED SPEEDS SPEED 1k
XBIAS IBIAS SPEED IBX IBY IBC IBD VDD 0 bias
VIBC IBC 0 0.9
VIBD IBD 0 0.9

* centroid node as the core leaves it at 50 nA: 1.4 MOhm and 0.75 pF
VINP INPS 0 0.915
RINP INPS INP 1.4meg
CINP INP 0 0.75p
XAMPX INP NX NX OUT VREF IBX VDD 0 amp16

* converter kick
* The DAC returns to VREF after each conversion and meets OUT (1.14 V) at the
* next track. Stepping the far plate by -0.24 V moves the same charge.
RDAC OUT DAC 500
CDAC DAC KICK 2.5p
VKICK KICK 0 pwl(0 0 1u 0 1.002u -0.24)

* amplifier Y as the second bias load
VINPY INPYS 0 0.9
RINPY INPYS INPY 1meg
CINPY INPY 0 0.75p
XAMPY INPY NY NY OUTY VREF IBY VDD 0 amp16

.control
set noaskquit
tran 2n 6u
let inpdev = (v(inp) - 0.915)*1e3
let outdev = v(out) - 1.14
let xdev = v(xampx.xcore.x)
meas tran inpmax max inpdev from=1u to=6u
meas tran inpmin min inpdev from=1u to=6u
meas tran inpend find inpdev at=4.75u
meas tran xmax max xdev from=1u to=6u
meas tran xmin min xdev from=1u to=6u
meas tran outmin min v(out) from=1u to=6u
meas tran outend find v(out) at=4.75u
meas tran outpre find v(out) at=0.9u
let xswing = (xmax - xmin)*1e3
let outdip = (outpre - outmin)*1e3
let outres = (outend - outpre)*1e3
echo "amp_kick: inp_peak_mv $&inpmax $&inpmin inp_after_3.75us_mv $&inpend"
echo "amp_kick: out_dip_mv $&outdip out_after_3.75us_mv $&outres stage1_swing_mv $&xswing"
.endc
.end
