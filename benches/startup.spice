* Start-up from a supply ramp, controller in reset

* The supply, the references and the ladder ends ramp from 0 to their values
* in 10 us together, as they would from one regulator, while the controller is
* held in reset, so the mux is off and the DAC is parked. The controller's
* reset-state levels follow the supply: the top-plate reset and the park are
* tied to VDD, every other control to ground. The fast channel's mode input is
* high, as the controller holds it in reset. The slow channel's is low, as it
* is once the reset is released with SPEED low, before the first slot tracks.
* The fast channel has a 50 nA spot on pixel (0,0) and the slow one 2 nA on
* pixel (2,2). Corner spots keep every output about 0.2 V from VREF, where a
* dead amplifier would sit.

.include cells/core.spice
.include cells/channel.spice

* supply, references and ladder ends ramping together
VDD VDD 0 PWL(0 0 10u {vdd})
VLADL LADL_S 0 PWL(0 0 10u 0.885)
RLADL LADL_S VLADL 100
CLADL VLADL 0 100n
VLADH LADH_S 0 PWL(0 0 10u 0.915)
RLADH LADH_S VLADH 100
CLADH VLADH 0 100n
VREF REF_S 0 PWL(0 0 10u 0.9)
RREF REF_S VREF 100
CREF VREF 0 100n
VREFP REFP_S 0 PWL(0 0 10u 1.2)
RREFP REFP_S VREFP 100
CREFP VREFP 0 100n
VREFN REFN_S 0 PWL(0 0 10u 0.6)
RREFN REFN_S VREFN 100
CREFN VREFN 0 100n
VLOW LOW 0 0

* fast, 50 nA on pixel (0,0)
IBIASF VDD IBIASF 1u
CCOL0F COL0F 0 0.15p
CCOL1F COL1F 0 0.15p
CCOL2F COL2F 0 0.15p
CROW0F ROW0F 0 0.15p
CROW1F ROW1F 0 0.15p
CROW2F ROW2F 0 0.15p
ICOL0F COL0F 0 52n
ICOL1F COL1F 0 3n
ICOL2F COL2F 0 3n
IROW0F ROW0F 0 52n
IROW1F ROW1F 0 3n
IROW2F ROW2F 0 3n
XF VDD 0 COL0F COL1F COL2F ROW0F ROW1F ROW2F VLADL VLADH VREF VREFP VREFN IBIASF
+ LOW LOW VDD LOW VDD LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW
+ LOW VDD COMPF CXF CYF AXF AYF VINF TOPF channel_analog

* slow, 2 nA on pixel (2,2)
IBIASS VDD IBIASS 1u
CCOL0S COL0S 0 0.15p
CCOL1S COL1S 0 0.15p
CCOL2S COL2S 0 0.15p
CROW0S ROW0S 0 0.15p
CROW1S ROW1S 0 0.15p
CROW2S ROW2S 0 0.15p
ICOL0S COL0S 0 0.12n
ICOL1S COL1S 0 0.12n
ICOL2S COL2S 0 2.08n
IROW0S ROW0S 0 0.12n
IROW1S ROW1S 0 0.12n
IROW2S ROW2S 0 2.08n
XS VDD 0 COL0S COL1S COL2S ROW0S ROW1S ROW2S VLADL VLADH VREF VREFP VREFN IBIASS
+ LOW LOW VDD LOW VDD LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW
+ LOW LOW COMPS CXS CYS AXS AYS VINS TOPS channel_analog

.control
save AXF AYF AXS AYS
save @ICOL0F[current] @ICOL1F[current] @ICOL2F[current] @IROW0F[current] @IROW1F[current] @IROW2F[current] @ICOL0S[current] @ICOL1S[current] @ICOL2S[current] @IROW0S[current] @IROW1S[current] @IROW2S[current]
tran 200n 1000u
linearize
set wr_singlescale
set wr_vecnames
wrdata startup.dat AXF AYF AXS AYS @ICOL0F[current] @ICOL1F[current] @ICOL2F[current] @IROW0F[current] @IROW1F[current] @IROW2F[current] @ICOL0S[current] @ICOL1S[current] @ICOL2S[current] @IROW0S[current] @IROW1S[current] @IROW2S[current]
.endc
.end
