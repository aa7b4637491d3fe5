* Step settling, fast and slow, converter held in track on the axis measured

* Each channel is held in the track phase of its measured axis: the mux is on
* and the DAC hangs on that amplifier as a static load. The controller's
* track-state levels are applied as DC sources, because one process can run
* only one Icarus controller. Four channels run side by side: fast X, fast Y,
* slow X and slow Y.

.include cells/core.spice
.include cells/channel.spice

* supply and references, each through 100 ohm and 100 nF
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
VREFP REFP_S 0 1.2
RREFP REFP_S VREFP 100
CREFP VREFP 0 100n
VREFN REFN_S 0 0.6
RREFN REFN_S VREFN 100
CREFN VREFN 0 100n

* track-state control levels
VHIGH HIGH 0 {vdd}
VLOW LOW 0 0

* spot moving diagonally from pixel (0,0) to (2,2) and back, 100 ns edges
* Fast channels step every 60 us from 20 us with 50 nA, slow channels every
* 450 us from 30 us with 2 nA. The slow output still creeps 250 us after its
* step, so a shorter slow window reads the final value short.

* fast X
IBIASFX VDD IBIASFX 1u
CCOL0FX COL0FX 0 0.15p
CCOL1FX COL1FX 0 0.15p
CCOL2FX COL2FX 0 0.15p
CROW0FX ROW0FX 0 0.15p
CROW1FX ROW1FX 0 0.15p
CROW2FX ROW2FX 0 0.15p
ICOL0FX COL0FX 0 PWL(0 52n 20u 52n 20.1u 3n 80u 3n 80.1u 3n 140u 3n 140.1u 3n 200u 3n 200.1u 52n)
ICOL1FX COL1FX 0 PWL(0 3n 20u 3n 20.1u 52n 80u 52n 80.1u 3n 140u 3n 140.1u 52n 200u 52n 200.1u 3n)
ICOL2FX COL2FX 0 PWL(0 3n 20u 3n 20.1u 3n 80u 3n 80.1u 52n 140u 52n 140.1u 3n 200u 3n 200.1u 3n)
IROW0FX ROW0FX 0 PWL(0 52n 20u 52n 20.1u 3n 80u 3n 80.1u 3n 140u 3n 140.1u 3n 200u 3n 200.1u 52n)
IROW1FX ROW1FX 0 PWL(0 3n 20u 3n 20.1u 52n 80u 52n 80.1u 3n 140u 3n 140.1u 52n 200u 52n 200.1u 3n)
IROW2FX ROW2FX 0 PWL(0 3n 20u 3n 20.1u 3n 80u 3n 80.1u 52n 140u 52n 140.1u 3n 200u 3n 200.1u 3n)
XFX VDD 0 COL0FX COL1FX COL2FX ROW0FX ROW1FX ROW2FX VLADL VLADH VREF VREFP VREFN IBIASFX
+ HIGH LOW HIGH HIGH LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW
+ LOW HIGH COMPFX CXFX CYFX AXFX AYFX VINFX TOPFX channel_analog

* fast Y
IBIASFY VDD IBIASFY 1u
CCOL0FY COL0FY 0 0.15p
CCOL1FY COL1FY 0 0.15p
CCOL2FY COL2FY 0 0.15p
CROW0FY ROW0FY 0 0.15p
CROW1FY ROW1FY 0 0.15p
CROW2FY ROW2FY 0 0.15p
ICOL0FY COL0FY 0 PWL(0 52n 20u 52n 20.1u 3n 80u 3n 80.1u 3n 140u 3n 140.1u 3n 200u 3n 200.1u 52n)
ICOL1FY COL1FY 0 PWL(0 3n 20u 3n 20.1u 52n 80u 52n 80.1u 3n 140u 3n 140.1u 52n 200u 52n 200.1u 3n)
ICOL2FY COL2FY 0 PWL(0 3n 20u 3n 20.1u 3n 80u 3n 80.1u 52n 140u 52n 140.1u 3n 200u 3n 200.1u 3n)
IROW0FY ROW0FY 0 PWL(0 52n 20u 52n 20.1u 3n 80u 3n 80.1u 3n 140u 3n 140.1u 3n 200u 3n 200.1u 52n)
IROW1FY ROW1FY 0 PWL(0 3n 20u 3n 20.1u 52n 80u 52n 80.1u 3n 140u 3n 140.1u 52n 200u 52n 200.1u 3n)
IROW2FY ROW2FY 0 PWL(0 3n 20u 3n 20.1u 3n 80u 3n 80.1u 52n 140u 52n 140.1u 3n 200u 3n 200.1u 3n)
XFY VDD 0 COL0FY COL1FY COL2FY ROW0FY ROW1FY ROW2FY VLADL VLADH VREF VREFP VREFN IBIASFY
+ LOW HIGH HIGH HIGH LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW
+ LOW HIGH COMPFY CXFY CYFY AXFY AYFY VINFY TOPFY channel_analog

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
save AXFX AYFY AXSX AYSY
set wr_singlescale
set wr_vecnames

* fast record with a maximum step of 200 ns
* A longer maximum step moved a fast settling time by 1.5 %.
tran 20n 260u 0 200n
linearize AXFX AYFY
wrdata settle_fast.dat AXFX AYFY

* slow record, run again from the start with a maximum step of 1 us
* A fast record as long as the slow one would take three times the time
* points, and 1 us moves no slow settling time by more than 0.3 %.
tran 20n 1830u 0 1u
linearize AXSX AYSY
wrdata settle_slow.dat AXSX AYSY
.endc
.end
