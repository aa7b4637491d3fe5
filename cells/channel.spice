* Spot-position channel, top level

* logic input pin buffer
* Two small inverters square up the pin's RC edge before the logic samples it.
.subckt pin_buffer PIN OUT VDD VSS
XN1 MID PIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP1 MID PIN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN2 OUT MID VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP2 OUT MID VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends pin_buffer

* analog channel
* Every control input is a logic level from the controller. The blocks buffer
* each one with their own inverters.
.subckt channel_analog VDD VSS COL0 COL1 COL2 ROW0 ROW1 ROW2 VLADL VLADH VREF VREFP VREFN IBIAS
+ SELX SELY RSTTOP TRK PARK CONV BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0
+ STROBE SPEEDI COMP CX CY AX AY VIN TOP

XCORE VLADL VLADH COL0 COL1 COL2 ROW0 ROW1 ROW2 CX CX CY CY IBC IBD VDD VSS core
XBIAS IBIAS SPEEDI IBX IBY IBC IBD VDD VSS bias

XAMPX CX NX NX AX VREF IBX VDD VSS amp16
XAMPY CY NY NY AY VREF IBY VDD VSS amp16

XMUX AX AY SELX SELY VIN VDD VSS mux2
XDAC VIN TOP VREF VREFP VREFN RSTTOP TRK PARK CONV BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0
+ BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 VDD VSS sar_dac
XCOMP TOP VREF STROBE COMP VDD VSS comp

* wire estimates
* The amplifier outputs cross from the core to the converter.
CWAX AX VSS 40f
CWAY AY VSS 40f
CWIB IBIAS VSS 20f
.ends channel_analog

* whole channel with the controller
* The controller runs in Icarus through d_cosim. The bench defines the model
* sar_ctrl_cosim with the path of the compiled controller.
.subckt channel VDD VSS COL0 COL1 COL2 ROW0 ROW1 ROW2 VLADL VLADH VREF VREFP VREFN IBIAS
+ SPEED CLK RST_N CODE_X7 CODE_X6 CODE_X5 CODE_X4 CODE_X3 CODE_X2 CODE_X1 CODE_X0
+ CODE_Y7 CODE_Y6 CODE_Y5 CODE_Y4 CODE_Y3 CODE_Y2 CODE_Y1 CODE_Y0 VALID

XANALOG VDD VSS COL0 COL1 COL2 ROW0 ROW1 ROW2 VLADL VLADH VREF VREFP VREFN IBIAS
+ SELX SELY RSTTOP TRK PARK CONV BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0
+ STROBE SPEEDI COMP CX CY AX AY VIN TOP channel_analog

* input pins
XBCLK CLK CLK_B VDD VSS pin_buffer
XBRST RST_N RST_B VDD VSS pin_buffer
XBSPD SPEED SPEED_B VDD VSS pin_buffer

XCTRL CLK_B RST_B SPEED_B COMP SELX SELY RSTTOP TRK PARK CONV
+ BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 STROBE SPEEDI
+ CODE_X7 CODE_X6 CODE_X5 CODE_X4 CODE_X3 CODE_X2 CODE_X1 CODE_X0
+ CODE_Y7 CODE_Y6 CODE_Y5 CODE_Y4 CODE_Y3 CODE_Y2 CODE_Y1 CODE_Y0 VALID controller_cosim
.ends channel

* controller in Icarus through d_cosim, bridged to and from logic levels
* The bench defines the model sar_ctrl_cosim with the path of the compiled controller.
.subckt controller_cosim CLK RST_N SPEED COMP SELX SELY RSTTOP TRK PARK CONV
+ BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 STROBE SPEEDI
+ CODE_X7 CODE_X6 CODE_X5 CODE_X4 CODE_X3 CODE_X2 CODE_X1 CODE_X0
+ CODE_Y7 CODE_Y6 CODE_Y5 CODE_Y4 CODE_Y3 CODE_Y2 CODE_Y1 CODE_Y0 VALID
AIN [CLK RST_N SPEED COMP] [D_CLK D_RST D_SPEED D_COMP] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p

ACTRL [D_CLK D_RST D_SPEED D_COMP]
+ [D_SELX D_SELY D_RSTTOP D_TRK D_PARK D_CONV D_BP7 D_BP6 D_BP5 D_BP4 D_BP3 D_BP2 D_BP1 D_BP0
+  D_BN7 D_BN6 D_BN5 D_BN4 D_BN3 D_BN2 D_BN1 D_BN0 D_STROBE D_SPEEDI
+  D_CX7 D_CX6 D_CX5 D_CX4 D_CX3 D_CX2 D_CX1 D_CX0 D_CY7 D_CY6 D_CY5 D_CY4 D_CY3 D_CY2 D_CY1 D_CY0
+  D_VALID] sar_ctrl_cosim

AOUT [D_SELX D_SELY D_RSTTOP D_TRK D_PARK D_CONV D_BP7 D_BP6 D_BP5 D_BP4 D_BP3 D_BP2 D_BP1 D_BP0
+ D_BN7 D_BN6 D_BN5 D_BN4 D_BN3 D_BN2 D_BN1 D_BN0 D_STROBE D_SPEEDI
+ D_CX7 D_CX6 D_CX5 D_CX4 D_CX3 D_CX2 D_CX1 D_CX0 D_CY7 D_CY6 D_CY5 D_CY4 D_CY3 D_CY2 D_CY1 D_CY0
+ D_VALID]
+ [SELX SELY RSTTOP TRK PARK CONV BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0
+ STROBE SPEEDI CODE_X7 CODE_X6 CODE_X5 CODE_X4 CODE_X3 CODE_X2 CODE_X1 CODE_X0
+ CODE_Y7 CODE_Y6 CODE_Y5 CODE_Y4 CODE_Y3 CODE_Y2 CODE_Y1 CODE_Y0 VALID] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n
.ends controller_cosim
