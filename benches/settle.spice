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

* spot moving to the next pixel, 100 ns edge
* Fast channels step at 20 us with 50 nA, slow channels at 30 us with 2 nA.

* fast X
IBIASFX VDD IBIASFX 1u
CCOL0FX COL0FX 0 0.15p
CCOL1FX COL1FX 0 0.15p
CCOL2FX COL2FX 0 0.15p
CROW0FX ROW0FX 0 0.15p
CROW1FX ROW1FX 0 0.15p
CROW2FX ROW2FX 0 0.15p
ICOL0FX COL0FX 0 PWL(0 52n 20u 52n 20.1u 3n)
ICOL1FX COL1FX 0 PWL(0 3n 20u 3n 20.1u 52n)
ICOL2FX COL2FX 0 3n
IROW0FX ROW0FX 0 3n
IROW1FX ROW1FX 0 52n
IROW2FX ROW2FX 0 3n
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
ICOL0FY COL0FY 0 3n
ICOL1FY COL1FY 0 52n
ICOL2FY COL2FY 0 3n
IROW0FY ROW0FY 0 PWL(0 52n 20u 52n 20.1u 3n)
IROW1FY ROW1FY 0 PWL(0 3n 20u 3n 20.1u 52n)
IROW2FY ROW2FY 0 3n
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
ICOL0SX COL0SX 0 PWL(0 2.08n 30u 2.08n 30.1u 0.12n)
ICOL1SX COL1SX 0 PWL(0 0.12n 30u 0.12n 30.1u 2.08n)
ICOL2SX COL2SX 0 0.12n
IROW0SX ROW0SX 0 0.12n
IROW1SX ROW1SX 0 2.08n
IROW2SX ROW2SX 0 0.12n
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
ICOL0SY COL0SY 0 0.12n
ICOL1SY COL1SY 0 2.08n
ICOL2SY COL2SY 0 0.12n
IROW0SY ROW0SY 0 PWL(0 2.08n 30u 2.08n 30.1u 0.12n)
IROW1SY ROW1SY 0 PWL(0 0.12n 30u 0.12n 30.1u 2.08n)
IROW2SY ROW2SY 0 0.12n
XSY VDD 0 COL0SY COL1SY COL2SY ROW0SY ROW1SY ROW2SY VLADL VLADH VREF VREFP VREFN IBIASSY
+ LOW HIGH HIGH HIGH LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW
+ LOW LOW COMPSY CXSY CYSY AXSY AYSY VINSY TOPSY channel_analog

.control
save AXFX AYFY AXSX AYSY
set wr_singlescale
set wr_vecnames

* A maximum step of 200 ns, ten times the output grid, lets the slow channels
* run at their own pace. The fast steps are still resolved by the truncation
* error control.
tran 20n 290u 0 200n
linearize
wrdata settle_fast.dat AXFX AYFY
wrdata settle_slow.dat AXSX AYSY
.endc
.end
