
* The fast X axis of the channel, held in its track phase as in the settle
* testbench, so its amplifier carries the DAC as a static load. The AC runs
* give the model its parameters as in the model testbench, and .noise gives
* the noise at CX and at the amplifier output AX for a centred spot at 50 and
* 500 nA, an estimate: the sampled noise of the clocked channel is not simulated.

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

* track-state control levels
VHIGH HIGH 0 {vdd}
VLOW LOW 0 0
VSPEEDI SPEEDI 0 {vdd}

* 50 nA spot on column 0 for the AC runs
CCOL0 COL0 0 0.15p
CCOL1 COL1 0 0.15p
CCOL2 COL2 0 0.15p
CROW0 ROW0 0 0.15p
CROW1 ROW1 0 0.15p
CROW2 ROW2 0 0.15p
ICOL0 COL0 0 52n
ICOL1 COL1 0 3n
ICOL2 COL2 0 3n
IROW0 ROW0 0 3n
IROW1 ROW1 0 52n
IROW2 ROW2 0 3n

XFX VDD 0 COL0 COL1 COL2 ROW0 ROW1 ROW2 VLADL VLADH VREF VREFP VREFN IBIAS
+ HIGH LOW HIGH HIGH LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW
+ LOW SPEEDI COMP CX CY AX AY VIN TOP channel_analog

* AC injection into the network output and into the lit column's tail
IOUT 0 CX dc 0 ac 0
ITAIL 0 COL0 dc 0 ac 0

.control
set noaskquit
set wr_singlescale
set wr_vecnames

* operating point before the step
op
let supply = v(vdd)
set supply = "$&supply"
echo "op_v_cx = $&v(cx)"
echo "op_v_ax = $&v(ax)"
echo "op_v_ladl = $&v(vladl)"
echo "op_v_ladh = $&v(vladh)"
echo "op_v_ref = $&v(vref)"
echo "op_v_refp = $&v(vrefp)"
echo "op_v_refn = $&v(vrefn)"

* network output impedance and the amplifier's closed-loop gain, fast bias
alter IOUT acmag = 1
ac dec 10 100 100meg
let out_re = real(v(cx))
let out_im = imag(v(cx))
let amp_re = real(v(ax))
let amp_im = imag(v(ax))
let minus_re = real(v(xfx.nx))
let minus_im = imag(v(xfx.nx))
wrdata model_out.dat out_re out_im amp_re amp_im minus_re minus_im

* the same with the slow amplifier bias
alter VSPEEDI dc = 0
ac dec 10 100 100meg
let out_re = real(v(cx))
let out_im = imag(v(cx))
let amp_re = real(v(ax))
let amp_im = imag(v(ax))
let minus_re = real(v(xfx.nx))
let minus_im = imag(v(xfx.nx))
wrdata model_slow.dat out_re out_im amp_re amp_im minus_re minus_im
alter VSPEEDI dc = $supply
alter IOUT acmag = 0

* tail impedance of the lit column and its transfer to the network output
alter ITAIL acmag = 1
ac dec 10 100 100meg
let tail_re = real(v(col0))
let tail_im = imag(v(col0))
let cx_re = real(v(cx))
let cx_im = imag(v(cx))
wrdata model_tail.dat tail_re tail_im cx_re cx_im
alter ITAIL acmag = 0

* noise at CX and at the amplifier output AX, centred spot, 100 Hz to 100 MHz
* Each noise run leaves its integrated noise as the current plot.
alter ICOL0 dc = 3n
alter ICOL1 dc = 52n
noise v(cx) VLADL dec 10 100 100meg
let loop_noise_50n_v = onoise_total
print loop_noise_50n_v
noise v(ax) VLADL dec 10 100 100meg
let amp_noise_50n_v = onoise_total
print amp_noise_50n_v
alter ICOL0 dc = 30n
alter ICOL1 dc = 520n
alter ICOL2 dc = 30n
noise v(cx) VLADL dec 10 100 100meg
let loop_noise_500n_v = onoise_total
print loop_noise_500n_v
noise v(ax) VLADL dec 10 100 100meg
let amp_noise_500n_v = onoise_total
print amp_noise_500n_v
.endc
.end
