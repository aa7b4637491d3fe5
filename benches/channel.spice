* Whole channel, fast mode, eleven spot positions

.param ispot=50n
.include cells/core.spice
.include cells/channel.spice
.include benches/channel_spots.inc
.model sar_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/sim/sar_ctrl_cosim.vvp"]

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
IBIAS VDD IBIAS 1u

* photodiode nodes
CCOL0 COL0 0 0.15p
CCOL1 COL1 0 0.15p
CCOL2 COL2 0 0.15p
CROW0 ROW0 0 0.15p
CROW1 ROW1 0 0.15p
CROW2 ROW2 0 0.15p

* logic pins, 2 ns edges through 1 kohm
VCLK CLK_S 0 PULSE(0 {vdd} 0 2n 2n 310.5n 625n)
RCLK CLK_S CLK 1k
VRST RST_S 0 PWL(0 0 1u 0 1.002u {vdd})
RRST RST_S RST_N 1k
VSPEED SPEED_S 0 {vdd}
RSPEED SPEED_S SPEED 1k

XDUT VDD 0 COL0 COL1 COL2 ROW0 ROW1 ROW2 VLADL VLADH VREF VREFP VREFN IBIAS
+ SPEED CLK RST_N CX7 CX6 CX5 CX4 CX3 CX2 CX1 CX0 CY7 CY6 CY5 CY4 CY3 CY2 CY1 CY0 VALID channel

* output loads
CLCX7 CX7 0 10f
CLCX6 CX6 0 10f
CLCX5 CX5 0 10f
CLCX4 CX4 0 10f
CLCX3 CX3 0 10f
CLCX2 CX2 0 10f
CLCX1 CX1 0 10f
CLCX0 CX0 0 10f
CLCY7 CY7 0 10f
CLCY6 CY6 0 10f
CLCY5 CY5 0 10f
CLCY4 CY4 0 10f
CLCY3 CY3 0 10f
CLCY2 CY2 0 10f
CLCY1 CY1 0 10f
CLCY0 CY0 0 10f
CLVALID VALID 0 10f

* KLU cuts the transient time by about a fifth
.option klu

.control
save @ICOL0[current] @ICOL1[current] @ICOL2[current] @IROW0[current] @IROW1[current] @IROW2[current]
save CX7 CX6 CX5 CX4 CX3 CX2 CX1 CX0 CY7 CY6 CY5 CY4 CY3 CY2 CY1 CY0 VALID
save xdut.cx xdut.cy xdut.ax xdut.ay xdut.rsttop xdut.trk xdut.selx xdut.sely
run
linearize
set wr_singlescale
set wr_vecnames
wrdata channel.dat @ICOL0[current] @ICOL1[current] @ICOL2[current] @IROW0[current] @IROW1[current] @IROW2[current] CX7 CX6 CX5 CX4 CX3 CX2 CX1 CX0 CY7 CY6 CY5 CY4 CY3 CY2 CY1 CY0 VALID xdut.cx xdut.cy xdut.ax xdut.ay xdut.rsttop xdut.trk xdut.selx xdut.sely
.endc
.end
