
* The comparator's trip point, as in the offset testbench: TOPN floats on
* the DAC's top-plate capacitance during each strobe, and a bisection on its
* static level finds where the decision flips. The top plate is built as in
* sar_dac (256 units of 1.85 um MIM to its stiff bottom plates and the drawn
* array's 113 fF of wiring to ground at tt), so that the kick on it follows the
* MIM corner as the array's does.

VDD VDD 0 {vdd}
VREF REF_S 0 0.9
RREF REF_S VREF 100
CREF VREF 0 100n

VSTROBE STROBE_S 0 PULSE(0 {vdd} 0.2u 2n 2n 310.5n 625n)
RSTROBE STROBE_S STROBE 1k
VTOP TOP_S 0 0.9
RTOP TOP_S TOPN 10meg
XCTOP TOPN 0 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=256
CWTOP TOPN 0 113f
XCOMP TOPN VREF STROBE COMPOUT VDD 0 comp

* breakpoints every 2 ns over the first 24 ns after each strobe edge
VSTEP0 STEP0 0 PULSE(0 1m 198n 2n 2n 1p 625n)
VSTEP1 STEP1 0 PULSE(0 1m 202n 2n 2n 1p 625n)
VSTEP2 STEP2 0 PULSE(0 1m 206n 2n 2n 1p 625n)
VSTEP3 STEP3 0 PULSE(0 1m 210n 2n 2n 1p 625n)
VSTEP4 STEP4 0 PULSE(0 1m 214n 2n 2n 1p 625n)
VSTEP5 STEP5 0 PULSE(0 1m 218n 2n 2n 1p 625n)
RSTEP0 STEP0 0 1k
RSTEP1 STEP1 0 1k
RSTEP2 STEP2 0 1k
RSTEP3 STEP3 0 1k
RSTEP4 STEP4 0 1k
RSTEP5 STEP5 0 1k

* decisions near the trip point need node voltages well under 0.1 mV
.options reltol=1e-4

.control
set noaskquit

* both ends of the search must decide
alter VTOP dc = 0.88
tran 10n 1.2u
let last = length(v(compout)) - 1
let flip = v(compout)[last] lt v(vdd)[last] / 2
set low_end = "$&flip"
alter VTOP dc = 0.92
tran 10n 1.2u
let last = length(v(compout)) - 1
let flip = v(compout)[last] gt v(vdd)[last] / 2
set high_end = "$&flip"
if $low_end = 0 | $high_end = 0
  echo "comparator: no flip between -20 and +20 mV"
  quit 1
end

* seven halvings of +-20 mV, each read at the second strobe
set low = -0.02
set high = 0.02
repeat 7
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alter VTOP dc = 0.9 + $middle
  tran 10n 1.2u
  let last = length(v(compout)) - 1
  if v(compout)[last] > v(vdd)[last] / 2
    set high = "$middle"
  else
    set low = "$middle"
  end
end
let trip_v = ($low + $high) / 2
echo "comp_trip_v = $&trip_v"
.endc
.end
