* Channel offset before trim, one mismatch sample

* Both networks and both amplifiers are solved at an operating point for a
* 50 nA spot on each diagonal pixel, which puts X and Y on the same column and
* row number. The comparator's trip point comes from a bisection on a static input.
* Each position prints its offset referred to the ladder: the amplifier output
* against the ideal, plus the comparator trip point divided by the gain of 16.
* The row takes one figure a sample, the signed offset of largest magnitude
* among the six positions, so it bounds every one of them.
* The comparator term takes the DAC's charge-sharing ratio as 1. The DAC's
* block testbench gives 0.947 at tt, so this term reads about 5 % low.

.include cells/core.spice

VDD VDD 0 {vdd}
VLADL LADL_S 0 0.885
RLADL LADL_S VLADL 100
CLADL VLADL 0 100n
VLADH LADH_S 0 0.915
RLADH LADH_S VLADH 100
CLADH VLADH 0 100n
VREF REF_S 0 0.9
RREF REF_S VREF 100
CREF VREF 0 100n
IBIAS VDD IBIAS 1u
VSPEED SPEED 0 {vdd}

* photodiode nodes
ICOL0 COL0 0 52n
ICOL1 COL1 0 3n
ICOL2 COL2 0 3n
IROW0 ROW0 0 52n
IROW1 ROW1 0 3n
IROW2 ROW2 0 3n
CCOL0 COL0 0 0.15p
CCOL1 COL1 0 0.15p
CCOL2 COL2 0 0.15p
CROW0 ROW0 0 0.15p
CROW1 ROW1 0 0.15p
CROW2 ROW2 0 0.15p

XCORE VLADL VLADH COL0 COL1 COL2 ROW0 ROW1 ROW2 CX CX CY CY IBC IBD VDD 0 core
XBIAS IBIAS SPEED IBX IBY IBC IBD VDD 0 bias
XAMPX CX NX NX AX VREF IBX VDD 0 amp16
XAMPY CY NY NY AY VREF IBY VDD 0 amp16

* converter load at the sampling switch
CLAX AX 0 0.1p
CLAY AY 0 0.1p

* comparator trip point by bisection on a static input
* TOP floats during each strobe in the converter, and the comparator matches
* its kickback on INN to that. A 10 Mohm feed keeps TOPN floating for the
* strobe while the operating point still sets it.
* Strobes come every 300 ns rather than every 625 ns as in the converter, to
* halve each run. The reset half of 148 ns is still many times the latch's
* precharge time.
VSTROBE STROBE_S 0 PULSE(0 {vdd} 0.1u 2n 2n 148n 300n)
RSTROBE STROBE_S STROBE 1k
VTOP TOP_S 0 0.9
RTOP TOP_S TOPN 10meg
CTOP TOPN 0 2.1p
XCOMP TOPN VREF STROBE COMPOUT VDD 0 comp

* step control over each strobe
* Breakpoints every 2 ns over the first 24 ns after each strobe edge hold the
* time step inside the comparator's integration window.
VSTEP0 STEP0 0 PULSE(0 1m 98n 2n 2n 1p 300n)
VSTEP1 STEP1 0 PULSE(0 1m 102n 2n 2n 1p 300n)
VSTEP2 STEP2 0 PULSE(0 1m 106n 2n 2n 1p 300n)
VSTEP3 STEP3 0 PULSE(0 1m 110n 2n 2n 1p 300n)
VSTEP4 STEP4 0 PULSE(0 1m 114n 2n 2n 1p 300n)
VSTEP5 STEP5 0 PULSE(0 1m 118n 2n 2n 1p 300n)
RSTEP0 STEP0 0 1k
RSTEP1 STEP1 0 1k
RSTEP2 STEP2 0 1k
RSTEP3 STEP3 0 1k
RSTEP4 STEP4 0 1k
RSTEP5 STEP5 0 1k

* Decisions near the trip point need node voltages resolved to well under
* 0.1 mV, which the default reltol of 1e-3 does not give at 0.9 V.
.options reltol=1e-4

* KLU solves this netlist of the extracted core faster than the default solver
.option klu

.control
set noaskquit

* comparator trip point, 6 halvings of +-20 mV, each read at the second strobe
* The last interval is 0.63 mV wide at TOP, 0.04 mV referred to the ladder. Against
* four strobes a run, two moved the trip point by 0.16 and 0.31 mV at TOP in two
* samples at ff, 0.02 mV referred to the ladder.
set low = -0.02
set high = 0.02
set low_moved = 0
set high_moved = 0
repeat 6
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alter VTOP dc = 0.9 + $middle
  tran 10n 0.5u
  let last = length(v(compout)) - 1
  if v(compout)[last] > v(vdd)[last] / 2
    set high = "$middle"
    set high_moved = 1
  else
    set low = "$middle"
    set low_moved = 1
  end
end

* A comparator that never flips moves only one end of the search.
if $low_moved = 0 | $high_moved = 0
  echo "offset: the comparator does not flip between -20 and +20 mV, no figure"
  quit
end
let trip_mv = 1000 * ($low + $high) / 2
echo "comparator trip point $&trip_mv mV (TOP above VREF)"
set trip = "$&trip_mv"

* spot on pixel (0, 0), (1, 1) and (2, 2)
set worst = 0
foreach position 0 1 2
  if $position = 0
    alter ICOL0 dc = 52n
    alter ICOL1 dc = 3n
    alter ICOL2 dc = 3n
    alter IROW0 dc = 52n
    alter IROW1 dc = 3n
    alter IROW2 dc = 3n
  end
  if $position = 1
    alter ICOL0 dc = 3n
    alter ICOL1 dc = 52n
    alter IROW0 dc = 3n
    alter IROW1 dc = 52n
  end
  if $position = 2
    alter ICOL1 dc = 3n
    alter ICOL2 dc = 52n
    alter IROW1 dc = 3n
    alter IROW2 dc = 52n
  end
  op
  let ideal = 0.9 + 0.015 * ($position - 1) * 0.98 / 1.16
  let offset_x = 1000 * ((v(ax) - 0.9) / 16 + 0.9 - ideal) + $trip / 16
  let offset_y = 1000 * ((v(ay) - 0.9) / 16 + 0.9 - ideal) + $trip / 16
  echo "offset_mv_x$position = $&offset_x"
  echo "offset_mv_y$position = $&offset_y"
  if abs(offset_x) > abs($worst)
    set worst = "$&offset_x"
  end
  if abs(offset_y) > abs($worst)
    set worst = "$&offset_y"
  end
end

* one figure a sample: the largest of the six
echo "offset_mv = $worst"

.endc
.end
