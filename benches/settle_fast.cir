
* spot moving diagonally from pixel (0,0) to (2,2) and back every 60 us from
* 20 us, 50 nA, 100 ns edges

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

.control
save AXFX AYFY
set wr_singlescale
set wr_vecnames

* A longer maximum step moved a fast settling time by 1.5 %.
tran 20n 260u 0 200n
linearize AXFX AYFY
wrdata settle_fast.dat AXFX AYFY
.endc
.end
