Mux settling into the DAC at the start of track
* cells: mux2 sar_dac

.param vin=0.6

* supply
VDD VDD 0 {vdd}

* references, each 100 ohm with 100 nF at the pin
VVREF VREF_SRC 0 0.9
RVREF VREF_SRC VREF 100
CVREF VREF 0 100n
VVREFP VREFP_SRC 0 1.2
RVREFP VREFP_SRC VREFP 100
CVREFP VREFP 0 100n
VVREFN VREFN_SRC 0 0.6
RVREFN VREFN_SRC VREFN 100
CVREFN VREFN 0 100n

* amplifier outputs, 50 ohm closed-loop output resistance
VINX INX_SRC 0 {vin}
RINX INX_SRC INX 50
VINY INY_SRC 0 0.9
RINY INY_SRC INY 50

* control, each through 1 kohm
* The DAC ends a conversion (PARK and RST low) and parks for two clocks before track starts
* at 2 us, so the bottom plates start from VREF as in steady operation.
VPARK PARK_SRC 0 PWL(0 0 0.5u 0 0.502u {vdd} 2u {vdd} 2.002u 0)
RPARK PARK_SRC PARK 1k
VRST RST_SRC 0 PWL(0 0 0.5u 0 0.502u {vdd})
RRST RST_SRC RST 1k
VTRK TRK_SRC 0 PWL(0 0 2.005u 0 2.007u {vdd})
RTRK TRK_SRC TRK 1k
VSELX SELX_SRC 0 PWL(0 0 2.005u 0 2.007u {vdd})
RSELX SELX_SRC SELX 1k
VSELY SELY 0 0
VCONV CONV 0 0
VBP7 BP7 0 0
VBP6 BP6 0 0
VBP5 BP5 0 0
VBP4 BP4 0 0
VBP3 BP3 0 0
VBP2 BP2 0 0
VBP1 BP1 0 0
VBP0 BP0 0 0
VBN7 BN7 0 0
VBN6 BN6 0 0
VBN5 BN5 0 0
VBN4 BN4 0 0
VBN3 BN3 0 0
VBN2 BN2 0 0
VBN1 BN1 0 0
VBN0 BN0 0 0

* blocks, with the comparator input as a 20 fF estimate on TOP
XMUX INX INY SELX SELY VIN VDD 0 mux2
XDAC VIN TOP VREF VREFP VREFN RST TRK PARK CONV BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0
+ BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 VDD 0 sar_dac
CTOP TOP 0 20f

.options method=gear reltol=1e-4

.control
set noaskquit
let worst = 0
foreach v 0.6 0.75 0.9 1.05 1.2
  alterparam vin = $v
  reset
  tran 0.5n 4.5u
  * time to 0.1 LSB (0.234 mV) from the select edge, for VIN and the MSB and LSB bottom plates
  let evin = abs(v(vin) - $v)
  let eb7 = abs(v(xdac.b7) - $v)
  let eb0 = abs(v(xdac.b0) - $v)
  meas tran tvin when evin=0.234m cross=last
  meas tran tb7 when eb7=0.234m cross=last
  meas tran tb0 when eb0=0.234m cross=last
  meas tran vend find v(xdac.b7) at=4.5u
  let nvin = (tvin - 2.006u) * 1e9
  let nb7 = (tb7 - 2.006u) * 1e9
  let nb0 = (tb0 - 2.006u) * 1e9
  let endmv = (vend - $v) * 1000
  echo "mux_settle: input $v V, 0.1 LSB after $&nvin ns (VIN), $&nb7 ns (MSB plate), $&nb0 ns (LSB plate), MSB plate error 2.5 us into track $&endmv mV"
  if nvin gt worst
    let worst = nvin
  end
  if nb7 gt worst
    let worst = nb7
  end
end
echo "mux_settle: slowest 0.1 LSB settling $&worst ns, limit 500 ns"
.endc

.end
