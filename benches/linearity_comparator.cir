
* The comparator's input noise, an estimate as in the comp_noise block
* testbench: one strobe on a +20 mV input gives the integration window, and
* .noise at the balanced point, with P and Q held where they sit while the
* pair integrates, gives the white floor over that window's bandwidth. The
* kT/C sampled onto INNI at every strobe is added at 70 C.

.param rhold=1T

VDD VDD 0 {vdd}
VVREF VREF_SRC 0 0.9
RVREF VREF_SRC VREF 100
CVREF VREF 0 100n

* input, the DAC's top plate reset to VREF and then floating, its bottom plate stepped
* The top plate is built as in sar_dac (256 units of 1.85 um MIM, the drawn array's 113 fF
* of wiring to ground at tt and its lvt transmission gate), so that it follows the MIM
* corner as the array does.
VDRV DRV_SRC 0 dc 0 ac 1 PWL(0 0 10n 0 12n 0.02)
RDRV DRV_SRC DRV 50 noisy=0
XCINP INP DRV sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=256
CWINP INP 0 113f
VRSTI RSTI 0 PWL(0 {vdd} 5n {vdd} 7n 0)
VRSTB RSTB 0 PWL(0 0 5n 0 7n {vdd})
XRSTN INP RSTI VREF 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRSTP INP RSTB VREF VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* one strobe at 40 ns, 1 kohm source
VSTR STROBE_SRC 0 dc 0 PWL(0 0 40n 0 42n {vdd})
RSTR STROBE_SRC STROBE 1k

XCMP INP VREF STROBE OUT VDD 0 comp
COUT OUT 0 5f

* common level of P and Q, whose fall times the integration window
* The input is far above any sample's offset, so every sample decides, and
* the common level hardly moves with the input.
BPQ PQ 0 V=(v(xcmp.p) + v(xcmp.q)) / 2

* integration-phase hold for .noise, open during the transient
RHP XCMP.P VDD {rhold} noisy=0
RHQ XCMP.Q VDD {rhold} noisy=0
RHI XCMP.INNI VREF {rhold} noisy=0

.control
set noaskquit

* integration window, strobe edge until P and Q have fallen by one threshold
tran 0.05n 80n
meas tran decided find v(out) at=79n
meas tran window when v(pq)=1.3 fall=1 from=40n
if decided < 0.9
  echo "comparator: a +20 mV input read low"
  quit 1
end
let window_s = window - 41n
echo "comp_window_s = $&window_s"
set window = "$&window_s"
let supply = v(vdd)[length(v(vdd)) - 1]
set supply = "$&supply"

* white floor at the balanced point, strobe held high
alterparam rhold=12k
reset
alter VSTR dc = $supply
op
noise v(xcmp.a,xcmp.b) VDRV dec 10 1k 10g
setplot noise1
let floor = vecmin(inoise_spectrum)
let sigma = floor * sqrt(1 / (2 * $window))
let sampled = sqrt(1.380649e-23 * 343.15 / 2.16e-12)
let comp_noise_v = sqrt(sigma^2 + sampled^2)
print comp_noise_v
.endc
.end
