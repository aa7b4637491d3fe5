Active diode loop of the X summing mirror
* cells: ladder agg3 core bias amp16 mux2 sar_dac comp

* supply and ladder ends, each through 100 ohm and 100 nF
VDD VDD 0 {vdd}
VLL LL 0 0.885
RLL LL VLADL 100
CLL VLADL 0 100n
VLH LH 0 0.915
RLH LH VLADH 100
CLH VLADH 0 100n

* photocurrents
ICOL0 COL0 0 0
ICOL1 COL1 0 0
ICOL2 COL2 0 0
IROW0 ROW0 0 3n
IROW1 ROW1 0 52n
IROW2 ROW2 0 3n
CCOL0 COL0 0 0.15p
CCOL1 COL1 0 0.15p
CCOL2 COL2 0 0.15p
CROW0 ROW0 0 0.15p
CROW1 ROW1 0 0.15p
CROW2 ROW2 0 0.15p

* core drawn out, the X buffer's loop broken between its output and the mirror gates
XLAD VLADL VMID VLADH 0 ladder
XCB VLADL VCN IBC VDD 0 cascode_bias
XDB IBD IBD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XAGX VLADL VMID VLADH COL0 COL1 COL2 CX CX DX GXM VCN IBC IBD VDD 0 agg3
XAGY VLADL VMID VLADH ROW0 ROW1 ROW2 CY CY GY GY VCN IBC IBD VDD 0 agg3

* amplifiers, bias and converter as in the channel
.include benches/blocks/core_load.inc

* Tian double injection at the break
VPROBE DX GXM dc 0 ac 0
IPROBE 0 DX dc 0 ac 0

.control
set noaskquit
op
let supply_v = v(vdd)
set supply = "$&supply_v"
setplot const
let worst = 180
let cases = 0
foreach fast 1 0
  if $fast = 1
    alter VSPEED dc = $supply
    set currents = ( 50e-9 500e-9 )
  else
    alter VSPEED dc = 0
    set currents = ( 2e-9 50e-9 )
  end
  foreach current $currents
    foreach column 0 1
      let lit = 1.04 * $current
      let dark = 0.06 * $current
      if $column = 0
        alter ICOL0 dc = lit
        alter ICOL1 dc = dark
      else
        alter ICOL0 dc = dark
        alter ICOL1 dc = lit
      end
      alter ICOL2 dc = dark
      op
      let window_mv = 1000 * (v(xagx.mir) - v(gxm))
      let gate_v = v(gxm)
      set window = "$&window_mv"
      set gate = "$&gate_v"

      * voltage injection, then current injection
      alter VPROBE acmag = 1
      alter IPROBE acmag = 0
      ac dec 20 100 1g
      set voltage_run = $curplot
      alter VPROBE acmag = 0
      alter IPROBE acmag = 1
      ac dec 20 100 1g
      let ip1 = {$voltage_run}.i(vprobe)
      let vx1 = {$voltage_run}.v(dx)
      let ip2 = i(vprobe)
      let vx2 = v(dx)

      * loop gain, positive for negative feedback
      let loop = -1/(1-1/(2*(ip1*vx2-vx1*ip2)+vx1+ip2))
      let loop_db = vdb(loop)
      let loop_deg = cph(loop)*180/pi
      let ugf = -1
      let phase_at_ugf = -1000
      meas ac ugf when loop_db=0 fall=1
      meas ac phase_at_ugf find loop_deg at=ugf
      let pm = 180 + phase_at_ugf
      if ugf < 0
        let pm = -1000
      end
      echo "diode fast=$fast ispot=$current column=$column gate=$gate window_mv=$window ugf_hz=$&ugf pm_deg=$&pm"
      if pm < worst
        let worst = pm
      end
      let cases = cases + 1
      destroy $voltage_run
    end
  end
end
echo "diode_cases = $&cases"
echo "diode_pm_deg = $&worst"

* mode change at 50 nA on column 0: fast to slow at 20 us, back at 120 us
alter VPROBE acmag = 0
alter IPROBE acmag = 0
alter ICOL0 dc = 52e-9
alter ICOL1 dc = 3e-9
alter ICOL2 dc = 3e-9
alter VSPEED dc = $supply
alter @VSPEED_STEP[pwl] = [ 0 0 20u 0 20.01u -$supply 120u -$supply 120.01u 0 ]
tran 20n 220u 0 100n
let window = 1000 * (v(xagx.mir) - v(gxm))
meas tran cx_fast find v(cx) at=19.9u
meas tran cx_slow find v(cx) at=119.9u
meas tran cx_end find v(cx) at=219.9u
meas tran dip_slow max v(cx) from=20u to=120u
meas tran low_slow min v(cx) from=20u to=120u
meas tran dip_fast max v(cx) from=120u to=220u
meas tran low_fast min v(cx) from=120u to=220u
meas tran window_high max window from=20u to=220u
meas tran window_low min window from=20u to=220u
let deviations = vector(4)
let deviations[0] = abs(dip_slow - cx_fast)
let deviations[1] = abs(low_slow - cx_fast)
let deviations[2] = abs(dip_fast - cx_slow)
let deviations[3] = abs(low_fast - cx_slow)
let step_mv = 1000 * maximum(deviations)
let return_mv = 1000 * abs(cx_end - cx_fast)
echo "speed_change_cx_peak_mv = $&step_mv"
echo "speed_change_cx_return_mv = $&return_mv"
echo "speed_change_window_mv low=$&window_low high=$&window_high"
wrdata speed_change.dat v(cx) v(gxm) v(xagx.mir) v(ax)
.endc
.end
