StrongARM comparator noise estimate and decision time
* cells: comp

.param vdiff=0

* supply
VDD VDD 0 {vdd}

* reference, 100 ohm with 100 nF at the pin
VVREF VREF_SRC 0 0.9
RVREF VREF_SRC VREF 100
CVREF VREF 0 100n

* input, the DAC's top plate reset to VREF and then floating, with its bottom plate stepped
* The steps alternate in sign, so that OUT toggles on every strobe: -5 mV first, which sets the
* latch whatever state the operating point left it in, then +-0.6 mV (1/4 LSB) and +-5 mV.
* The top plate is built as in sar_dac: 256 units of 1.85 um MIM, the drawn array's 113 fF of
* wiring and its lvt transmission gate, so that its capacitance follows the MIM corner as the
* array does and its reset injects what the DAC's does. The units share one instance, as a nominal bench allows.
VDRV DRV_SRC 0 dc 0 ac 1 PWL(0 0 10n {vdiff} 0.51u {vdiff} 0.52u -0.005 1u -0.005 1.01u 0.0006
+ 1.6u 0.0006 1.61u -0.0006
+ 2.225u -0.0006 2.235u 0.0006 2.85u 0.0006 2.86u -0.0006 3.475u -0.0006 3.485u 0.005 4.1u 0.005 4.11u -0.005)
RDRV DRV_SRC DRV 50 noisy=0
XCINP INP DRV sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=256
CWINP INP 0 113f
VRSTI RSTI 0 PWL(0 {vdd} 0.5u {vdd} 0.502u 0)
VRSTB RSTB 0 PWL(0 0 0.5u 0 0.502u {vdd})
XRSTN INP RSTI VREF 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRSTP INP RSTB VREF VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* strobe, 1 kohm source
VSTR STROBE_SRC 0 PULSE(0 {vdd} 0.6625u 2n 2n 310.5n 625n 7)
RSTR STROBE_SRC STROBE 1k

XCMP INP VREF STROBE OUT VDD 0 comp

* integration-phase hold for the noise estimate, open during the transient
* The loads sit on the comparator's internal P and Q nodes, noiseless, so the pair stays saturated,
* and INNI, which floats while STROBE is high, is held at VREF.
.param rhold=1T
RHP XCMP.P VDD {rhold} noisy=0
RHQ XCMP.Q VDD {rhold} noisy=0
RHI XCMP.INNI VREF {rhold} noisy=0
COUT OUT 0 5f

.control
set noaskquit
echo "comp_noise: decisions for +-0.6 mV and +-5 mV"
tran 0.05n 5.2u
let k = 0
let fails = 0
let tdmax = 0
while k < 7
  let tup = 0.6625u + 1n + k * 625n
  let tread = tup + 311n
  meas tran vin find v(inp) at=$&tup
  meas tran vrf find v(vref) at=$&tup
  meas tran vout find v(out) at=$&tread
  let dmv = (vin - vrf) * 1000
  let want = vin gt vrf
  let got = vout gt 0.9
  if got ne want
    let fails = fails + 1
  end
  * From the second strobe on, OUT must cross within the strobe's high phase: a
  * measure that finds no edge keeps its old value, and a later strobe's edge lies
  * beyond the high phase. The first strobe may find OUT already low.
  if k gt 0
    let tdec = 0
    if want eq 1
      meas tran tdec when v(out)=0.9 rise=1 from=$&tup
    else
      meas tran tdec when v(out)=0.9 fall=1 from=$&tup
    end
    let tdns = (tdec - tup) * 1e9
    if tdns gt tdmax
      let tdmax = tdns
    end
    echo "  strobe $&k: input $&dmv mV, OUT $&got, expected $&want, OUT valid $&tdns ns after STROBE"
    if got eq want & (tdns lt 0 | tdns gt 310)
      let fails = fails + 1
    end
  else
    echo "  strobe $&k: input $&dmv mV, OUT $&got, expected $&want"
  end
  let k = k + 1
end
echo "comp_noise: $&fails wrong decisions of 7, slowest OUT $&tdmax ns after STROBE"

* integration window, strobe edge until P has fallen by one threshold
meas tran tint when v(xcmp.p)=1.3 fall=1 from=1.2875u
let tintns = (tint - 1.2885u) * 1e9
echo "comp_noise: integration window $&tintns ns"
set tintv = $&tintns

* noise at the balanced point, strobe held high
* This is an estimate. P and Q are held near 1.4 V by noiseless loads so the pair is saturated as
* in the integration phase, and the white floor of the input-referred density is taken over the
* noise bandwidth 1/(2 tint) of the integration window.
alterparam rhold=12k
reset
alter vstr dc=1.8
op
print v(xcmp.a) v(xcmp.b) v(xcmp.p) v(xcmp.q) v(xcmp.tail)
noise v(xcmp.a,xcmp.b) vdrv dec 10 1k 10g
setplot noise1
let sfloor = vecmin(inoise_spectrum)
let sigma = sfloor * sqrt(1 / (2 * $tintv * 1e-9))
let sfloornv = sfloor * 1e9
let sigmauv = sigma * 1e6
echo "comp_noise: input-referred white floor $&sfloornv nV/rtHz"
echo "comp_noise: input-referred noise estimate $&sigmauv uV rms"
* add the kT/C that XSIN samples onto INNI at every strobe, taken at 70 C for every corner
let ktc = sqrt(1.38e-23 * 343.15 / 2.16e-12)
let total = sqrt(sigma^2 + ktc^2) * 1e6
echo "comp_noise: with kT/C sampled on INNI, estimate $&total uV rms"
.endc

.end
