
* spot moving diagonally from pixel (0,0) to (2,2) and back every 450 us from
* 30 us, 2 nA, 100 ns edges
* The slow output still creeps 250 us after its step, so a shorter window
* reads the final value short.

* slow X
IBIASSX VDD IBIASSX 1u
CCOL0SX COL0SX 0 0.15p
CCOL1SX COL1SX 0 0.15p
CCOL2SX COL2SX 0 0.15p
CROW0SX ROW0SX 0 0.15p
CROW1SX ROW1SX 0 0.15p
CROW2SX ROW2SX 0 0.15p
ICOL0SX COL0SX 0 PWL(0 2.08n 30u 2.08n 30.1u 0.12n 480u 0.12n 480.1u 0.12n 930u 0.12n 930.1u 0.12n 1380u 0.12n 1380.1u 2.08n)
ICOL1SX COL1SX 0 PWL(0 0.12n 30u 0.12n 30.1u 2.08n 480u 2.08n 480.1u 0.12n 930u 0.12n 930.1u 2.08n 1380u 2.08n 1380.1u 0.12n)
ICOL2SX COL2SX 0 PWL(0 0.12n 30u 0.12n 30.1u 0.12n 480u 0.12n 480.1u 2.08n 930u 2.08n 930.1u 0.12n 1380u 0.12n 1380.1u 0.12n)
IROW0SX ROW0SX 0 PWL(0 2.08n 30u 2.08n 30.1u 0.12n 480u 0.12n 480.1u 0.12n 930u 0.12n 930.1u 0.12n 1380u 0.12n 1380.1u 2.08n)
IROW1SX ROW1SX 0 PWL(0 0.12n 30u 0.12n 30.1u 2.08n 480u 2.08n 480.1u 0.12n 930u 0.12n 930.1u 2.08n 1380u 2.08n 1380.1u 0.12n)
IROW2SX ROW2SX 0 PWL(0 0.12n 30u 0.12n 30.1u 0.12n 480u 0.12n 480.1u 2.08n 930u 2.08n 930.1u 0.12n 1380u 0.12n 1380.1u 0.12n)
XSX VDD 0 COL0SX COL1SX COL2SX ROW0SX ROW1SX ROW2SX VLADL VLADH VREF VREFP VREFN IBIASSX
+ HIGH LOW HIGH HIGH LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW
+ LOW LOW COMPSX CXSX CYSX AXSX AYSX VINSX TOPSX channel_analog

* slow Y
IBIASSY VDD IBIASSY 1u
CCOL0SY COL0SY 0 0.15p
CCOL1SY COL1SY 0 0.15p
CCOL2SY COL2SY 0 0.15p
CROW0SY ROW0SY 0 0.15p
CROW1SY ROW1SY 0 0.15p
CROW2SY ROW2SY 0 0.15p
ICOL0SY COL0SY 0 PWL(0 2.08n 30u 2.08n 30.1u 0.12n 480u 0.12n 480.1u 0.12n 930u 0.12n 930.1u 0.12n 1380u 0.12n 1380.1u 2.08n)
ICOL1SY COL1SY 0 PWL(0 0.12n 30u 0.12n 30.1u 2.08n 480u 2.08n 480.1u 0.12n 930u 0.12n 930.1u 2.08n 1380u 2.08n 1380.1u 0.12n)
ICOL2SY COL2SY 0 PWL(0 0.12n 30u 0.12n 30.1u 0.12n 480u 0.12n 480.1u 2.08n 930u 2.08n 930.1u 0.12n 1380u 0.12n 1380.1u 0.12n)
IROW0SY ROW0SY 0 PWL(0 2.08n 30u 2.08n 30.1u 0.12n 480u 0.12n 480.1u 0.12n 930u 0.12n 930.1u 0.12n 1380u 0.12n 1380.1u 2.08n)
IROW1SY ROW1SY 0 PWL(0 0.12n 30u 0.12n 30.1u 2.08n 480u 2.08n 480.1u 0.12n 930u 0.12n 930.1u 2.08n 1380u 2.08n 1380.1u 0.12n)
IROW2SY ROW2SY 0 PWL(0 0.12n 30u 0.12n 30.1u 0.12n 480u 0.12n 480.1u 2.08n 930u 2.08n 930.1u 0.12n 1380u 0.12n 1380.1u 0.12n)
XSY VDD 0 COL0SY COL1SY COL2SY ROW0SY ROW1SY ROW2SY VLADL VLADH VREF VREFP VREFN IBIASSY
+ LOW HIGH HIGH HIGH LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW
+ LOW LOW COMPSY CXSY CYSY AXSY AYSY VINSY TOPSY channel_analog

.control
save AXSX AYSY
set wr_singlescale
set wr_vecnames

* A maximum step of 1 us moves no slow settling time by more than 0.3 %
* against 200 ns.
tran 20n 1830u 0 1u
linearize AXSX AYSY
wrdata settle_slow.dat AXSX AYSY
.endc
.end
