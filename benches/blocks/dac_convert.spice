SAR conversion through mux2, sar_dac and comp
* cells: mux2 sar_dac comp

* input and trial code, set per case in the control block
.param vin=0.62
.param c7=0 c6=0 c5=0 c4=1 c3=0 c2=0 c1=0 c0=0

* timing
* RST falls at ts (sampling instant), TRK half a clock later, trial j at tb+j*tclk
.param tclk=625n thalf=312.5n tedge=2n tgap=5n
.param tpark=0.5u ts=4.25u
.param tb={ts+tclk} te={ts+9*tclk}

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

* amplifier output, 50 ohm closed-loop output resistance
VINX INX_SRC 0 {vin}
RINX INX_SRC INX 50
VINY INY_SRC 0 0.9
RINY INY_SRC INY 50

* control logic levels, each through 1 kohm
* track opens at tpark, bottoms park and TOP resets again at te

VSELX SELX_SRC 0 PWL(0 0 {tpark+tgap} 0 {tpark+tgap+tedge} {vdd} {ts+thalf} {vdd} {ts+thalf+tedge} 0)
RSELX SELX_SRC SELX 1k
VSELY SELY 0 0
VPARK PARK_SRC 0 PWL(0 {vdd} {tpark} {vdd} {tpark+tedge} 0 {te+tgap} 0 {te+tgap+tedge} {vdd})
RPARK PARK_SRC PARK 1k
VTRK TRK_SRC 0 PWL(0 0 {tpark+tgap} 0 {tpark+tgap+tedge} {vdd} {ts+thalf} {vdd} {ts+thalf+tedge} 0)
RTRK TRK_SRC TRK 1k
VRST RST_SRC 0 PWL(0 {vdd} {ts} {vdd} {ts+tedge} 0 {te+tgap} 0 {te+tgap+tedge} {vdd})
RRST RST_SRC RST 1k
VCONV CONV_SRC 0 PWL(0 0 {tb+tgap} 0 {tb+tgap+tedge} {vdd} {te} {vdd} {te+tedge} 0)
RCONV CONV_SRC CONV 1k

* trial codes of a binary search for the code c7..c0
* BPk rises at its own trial and keeps ck from the next one, BNk is its complement during the
* conversion; every rising edge trails the falling one by tgap
VBP7 BP7_SRC 0 PWL(0 0 {tb+0*tclk+tgap} 0 {tb+0*tclk+tgap+tedge} {vdd} {tb+1*tclk} {vdd} {tb+1*tclk+tedge} {vdd*c7} {te} {vdd*c7} {te+tedge} 0)
RBP7 BP7_SRC BP7 1k
VBN7 BN7_SRC 0 PWL(0 0 {tb+1*tclk+tgap} 0 {tb+1*tclk+tgap+tedge} {vdd*(1-c7)} {te} {vdd*(1-c7)} {te+tedge} 0)
RBN7 BN7_SRC BN7 1k
VBP6 BP6_SRC 0 PWL(0 0 {tb+1*tclk+tgap} 0 {tb+1*tclk+tgap+tedge} {vdd} {tb+2*tclk} {vdd} {tb+2*tclk+tedge} {vdd*c6} {te} {vdd*c6} {te+tedge} 0)
RBP6 BP6_SRC BP6 1k
VBN6 BN6_SRC 0 PWL(0 0 {tb+tgap} 0 {tb+tgap+tedge} {vdd} {tb+1*tclk} {vdd} {tb+1*tclk+tedge} 0 {tb+2*tclk+tgap} 0 {tb+2*tclk+tgap+tedge} {vdd*(1-c6)} {te} {vdd*(1-c6)} {te+tedge} 0)
RBN6 BN6_SRC BN6 1k
VBP5 BP5_SRC 0 PWL(0 0 {tb+2*tclk+tgap} 0 {tb+2*tclk+tgap+tedge} {vdd} {tb+3*tclk} {vdd} {tb+3*tclk+tedge} {vdd*c5} {te} {vdd*c5} {te+tedge} 0)
RBP5 BP5_SRC BP5 1k
VBN5 BN5_SRC 0 PWL(0 0 {tb+tgap} 0 {tb+tgap+tedge} {vdd} {tb+2*tclk} {vdd} {tb+2*tclk+tedge} 0 {tb+3*tclk+tgap} 0 {tb+3*tclk+tgap+tedge} {vdd*(1-c5)} {te} {vdd*(1-c5)} {te+tedge} 0)
RBN5 BN5_SRC BN5 1k
VBP4 BP4_SRC 0 PWL(0 0 {tb+3*tclk+tgap} 0 {tb+3*tclk+tgap+tedge} {vdd} {tb+4*tclk} {vdd} {tb+4*tclk+tedge} {vdd*c4} {te} {vdd*c4} {te+tedge} 0)
RBP4 BP4_SRC BP4 1k
VBN4 BN4_SRC 0 PWL(0 0 {tb+tgap} 0 {tb+tgap+tedge} {vdd} {tb+3*tclk} {vdd} {tb+3*tclk+tedge} 0 {tb+4*tclk+tgap} 0 {tb+4*tclk+tgap+tedge} {vdd*(1-c4)} {te} {vdd*(1-c4)} {te+tedge} 0)
RBN4 BN4_SRC BN4 1k
VBP3 BP3_SRC 0 PWL(0 0 {tb+4*tclk+tgap} 0 {tb+4*tclk+tgap+tedge} {vdd} {tb+5*tclk} {vdd} {tb+5*tclk+tedge} {vdd*c3} {te} {vdd*c3} {te+tedge} 0)
RBP3 BP3_SRC BP3 1k
VBN3 BN3_SRC 0 PWL(0 0 {tb+tgap} 0 {tb+tgap+tedge} {vdd} {tb+4*tclk} {vdd} {tb+4*tclk+tedge} 0 {tb+5*tclk+tgap} 0 {tb+5*tclk+tgap+tedge} {vdd*(1-c3)} {te} {vdd*(1-c3)} {te+tedge} 0)
RBN3 BN3_SRC BN3 1k
VBP2 BP2_SRC 0 PWL(0 0 {tb+5*tclk+tgap} 0 {tb+5*tclk+tgap+tedge} {vdd} {tb+6*tclk} {vdd} {tb+6*tclk+tedge} {vdd*c2} {te} {vdd*c2} {te+tedge} 0)
RBP2 BP2_SRC BP2 1k
VBN2 BN2_SRC 0 PWL(0 0 {tb+tgap} 0 {tb+tgap+tedge} {vdd} {tb+5*tclk} {vdd} {tb+5*tclk+tedge} 0 {tb+6*tclk+tgap} 0 {tb+6*tclk+tgap+tedge} {vdd*(1-c2)} {te} {vdd*(1-c2)} {te+tedge} 0)
RBN2 BN2_SRC BN2 1k
VBP1 BP1_SRC 0 PWL(0 0 {tb+6*tclk+tgap} 0 {tb+6*tclk+tgap+tedge} {vdd} {tb+7*tclk} {vdd} {tb+7*tclk+tedge} {vdd*c1} {te} {vdd*c1} {te+tedge} 0)
RBP1 BP1_SRC BP1 1k
VBN1 BN1_SRC 0 PWL(0 0 {tb+tgap} 0 {tb+tgap+tedge} {vdd} {tb+6*tclk} {vdd} {tb+6*tclk+tedge} 0 {tb+7*tclk+tgap} 0 {tb+7*tclk+tgap+tedge} {vdd*(1-c1)} {te} {vdd*(1-c1)} {te+tedge} 0)
RBN1 BN1_SRC BN1 1k
VBP0 BP0_SRC 0 PWL(0 0 {tb+7*tclk+tgap} 0 {tb+7*tclk+tgap+tedge} {vdd} {te} {vdd} {te+tedge} 0)
RBP0 BP0_SRC BP0 1k
VBN0 BN0_SRC 0 PWL(0 0 {tb+tgap} 0 {tb+tgap+tedge} {vdd} {tb+7*tclk} {vdd} {tb+7*tclk+tedge} 0)
RBN0 BN0_SRC BN0 1k

* strobe, high for the second half of every trial
VSTROBE STROBE_SRC 0 PULSE(0 {vdd} {tb+thalf} {tedge} {tedge} {thalf-tedge} {tclk} 8)
RSTROBE STROBE_SRC STROBE 1k

* blocks
XMUX INX INY SELX SELY VIN VDD 0 mux2
XDAC VIN TOP VREF VREFP VREFN RST TRK PARK CONV BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0
+ BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 VDD 0 sar_dac
XCMP TOP VREF STROBE OUT VDD 0 comp

* logic input load on OUT
COUT OUT 0 5f

.options method=gear reltol=1e-4

.control
set noaskquit
let cases = 3
let vins = vector(3)
let vins[0] = 0.62
let vins[1] = 0.9012
let vins[2] = 1.18
let gainsum = 0
let failures = 0
let n = 0
while n < cases
  let v = vins[n]
  * binary search result of an ideal converter
  let code = floor((v - 0.6) / 0.6 * 256)
  let bit = vector(8)
  let rest = code
  let b = 7
  while b >= 0
    let bit[b] = floor(rest / 2^b)
    let rest = rest - bit[b] * 2^b
    let b = b - 1
  end
  alterparam vin = $&v
  let cb = bit[0]
  alterparam c0 = $&cb
  let cb = bit[1]
  alterparam c1 = $&cb
  let cb = bit[2]
  alterparam c2 = $&cb
  let cb = bit[3]
  alterparam c3 = $&cb
  let cb = bit[4]
  alterparam c4 = $&cb
  let cb = bit[5]
  alterparam c5 = $&cb
  let cb = bit[6]
  alterparam c6 = $&cb
  let cb = bit[7]
  alterparam c7 = $&cb
  reset
  echo "dac_convert: vin $&v V, expected code $&code"
  tran 0.5n 10u
  * offset left on TOP by the reset switch, between RST and TRK opening
  meas tran topinj find v(top) at=4.55u
  meas tran refinj find v(vref) at=4.55u
  let inject = topinj - refinj
  let injmv = inject * 1000
  echo "  TOP - VREF after sampling: $&injmv mV"
  let decided = 0
  let j = 0
  while j < 8
    let b = 7 - j
    let trial = floor(code / 2^(b + 1)) * 2^(b + 1) + 2^b
    let ideal = 0.6 + 0.6 * trial / 256 - v
    let tstrobe = 4.25u + 625n * (j + 1) + 312.5n - 1n
    let tread = 4.25u + 625n * (j + 2) - 1n
    meas tran toptrial find v(top) at=$&tstrobe
    meas tran reftrial find v(vref) at=$&tstrobe
    let resid = toptrial - reftrial
    meas tran decision find v(out) at=$&tread
    let outbit = decision gt 0.9
    let decided = decided + (1 - outbit) * 2^b
    let rmv = resid * 1000
    let imv = ideal * 1000
    let ratio = resid / ideal
    echo "  bit $&b trial $&trial: TOP-VREF $&rmv mV, ideal $&imv mV, ratio $&ratio, OUT $&outbit"
    let j = j + 1
  end
  let err = decided - code
  echo "  code $&decided, expected $&code, error $&err"
  if decided ne code
    let failures = failures + 1
  end
  let n = n + 1
end
echo "dac_convert: $&failures of 3 codes wrong"
.endc

.end
