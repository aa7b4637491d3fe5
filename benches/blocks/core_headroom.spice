Aggregation core saturation margins over current, supply and temperature
* cells: ladder agg3 core bias amp16 mux2 sar_dac comp

* supply
VDD VDD 0 {vdd}

* ladder ends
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
IROW0 ROW0 0 0
IROW1 ROW1 0 0
IROW2 ROW2 0 0
CCOL0 COL0 0 0.15p
CCOL1 COL1 0 0.15p
CCOL2 COL2 0 0.15p
CROW0 ROW0 0 0.15p
CROW1 ROW1 0 0.15p
CROW2 ROW2 0 0.15p

* amplifiers, bias and converter as in the channel
.include benches/blocks/core_load.inc

XCORE VLADL VLADH COL0 COL1 COL2 ROW0 ROW1 ROW2 CX CX CY CY IBC IBD VDD 0 core

.control
set noaskquit
* margin is |Vds| - |Vdsat| of each device in the X network, checked against 50 mV
* device_index counts xp0a xm0a xp1a xm1a xp2a xm2a xcp0a xcm0a xcp1a xcm1a xcp2a xcm2a (finger A
* of each pair device and its cascode) xma xmb xca xcb,
* then the active diode's xdp1 xdp2a xdn1 xdn2 xdt1, from 0
let supplies = vector(2)
let supplies[0] = 1.62
let supplies[1] = 1.98
let temps = vector(2)
let temps[0] = 0
let temps[1] = 70
let spots = vector(2)
let spots[0] = 2e-9
let spots[1] = 500e-9
let worst = 10
let device_worst = vector(21)
let device_worst = device_worst + 10
let failures = 0
let window_low = 1000
let window_high = -1000
let s = 0
while s < 2
  let supply = supplies[s]
  alter VDD dc = supply
  let t = 0
  while t < 2
    let temperature = temps[t]
    set temp = $&temperature
    let k = 0
    while k < 2
      let ispot = spots[k]
      * slow bias below the fast range
      if ispot < 10e-9
        alter VSPEED dc = 0
      else
        alter VSPEED dc = $&supply
      end
      let c = 0
      while c < 3
        let lit = 1.04 * ispot
        let dark = 0.06 * ispot
        let i0 = dark
        let i1 = dark
        let i2 = dark
        if c = 0
          let i0 = lit
        end
        if c = 1
          let i1 = lit
        end
        if c = 2
          let i2 = lit
        end
        alter ICOL0 dc = i0
        alter ICOL1 dc = i1
        alter ICOL2 dc = i2
        op
        * collect the margins of the X network
        let margins = vector(21)
        let margins[0] = @m.xcore.xagx.xp0a.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xagx.xp0a.msky130_fd_pr__nfet_01v8[vdsat]
        let margins[1] = @m.xcore.xagx.xm0a.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xagx.xm0a.msky130_fd_pr__nfet_01v8[vdsat]
        let margins[2] = @m.xcore.xagx.xp1a.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xagx.xp1a.msky130_fd_pr__nfet_01v8[vdsat]
        let margins[3] = @m.xcore.xagx.xm1a.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xagx.xm1a.msky130_fd_pr__nfet_01v8[vdsat]
        let margins[4] = @m.xcore.xagx.xp2a.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xagx.xp2a.msky130_fd_pr__nfet_01v8[vdsat]
        let margins[5] = @m.xcore.xagx.xm2a.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xagx.xm2a.msky130_fd_pr__nfet_01v8[vdsat]
        let margins[6] = @m.xcore.xagx.xcp0a.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xagx.xcp0a.msky130_fd_pr__nfet_01v8[vdsat]
        let margins[7] = @m.xcore.xagx.xcm0a.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xagx.xcm0a.msky130_fd_pr__nfet_01v8[vdsat]
        let margins[8] = @m.xcore.xagx.xcp1a.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xagx.xcp1a.msky130_fd_pr__nfet_01v8[vdsat]
        let margins[9] = @m.xcore.xagx.xcm1a.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xagx.xcm1a.msky130_fd_pr__nfet_01v8[vdsat]
        let margins[10] = @m.xcore.xagx.xcp2a.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xagx.xcp2a.msky130_fd_pr__nfet_01v8[vdsat]
        let margins[11] = @m.xcore.xagx.xcm2a.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xagx.xcm2a.msky130_fd_pr__nfet_01v8[vdsat]
        let margins[12] = abs(@m.xcore.xagx.xma.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xagx.xma.msky130_fd_pr__pfet_01v8[vdsat])
        let margins[13] = abs(@m.xcore.xagx.xmb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xagx.xmb.msky130_fd_pr__pfet_01v8[vdsat])
        let margins[14] = abs(@m.xcore.xagx.xca.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xagx.xca.msky130_fd_pr__pfet_01v8[vdsat])
        let margins[15] = abs(@m.xcore.xagx.xcb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xagx.xcb.msky130_fd_pr__pfet_01v8[vdsat])
        let margins[16] = abs(@m.xcore.xagx.xdp1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xagx.xdp1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
        let margins[17] = abs(@m.xcore.xagx.xdp2a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xagx.xdp2a.msky130_fd_pr__pfet_01v8_lvt[vdsat])
        let margins[18] = @m.xcore.xagx.xdn1.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xagx.xdn1.msky130_fd_pr__nfet_01v8[vdsat]
        let margins[19] = @m.xcore.xagx.xdn2.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xagx.xdn2.msky130_fd_pr__nfet_01v8[vdsat]
        let margins[20] = abs(@m.xcore.xagx.xdt1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xagx.xdt1.msky130_fd_pr__pfet_01v8[vdsat])
        let j = 0
        while j < 21
          if margins[j] < device_worst[j]
            let device_worst[j] = margins[j]
          end
          let j = j + 1
        end
        let low = minimum(margins)
        let lowest = 0
        let j = 0
        while j < length(margins)
          if margins[j] = low
            let lowest = j
          end
          let j = j + 1
        end
        let window_mv = 1000 * (v(xcore.xagx.mir) - v(xcore.gx))
        if window_mv < window_low
          let window_low = window_mv
        end
        if window_mv > window_high
          let window_high = window_mv
        end
        let low_mv = low * 1000
        let vcn_v = v(xcore.vcn)
        echo "headroom vcn=$&vcn_v vdd=$&supply temp=$&temperature ispot=$&ispot column=$&c cx=$&v(cx) gate=$&v(xcore.gx) window_mv=$&window_mv min_margin_mv=$&low_mv device_index=$&lowest"
        if low < worst
          let worst = low
        end
        if low < 0.05
          let failures = failures + 1
        end
        let c = c + 1
      end
      let k = k + 1
    end
    let t = t + 1
  end
  let s = s + 1
end
* worst margin of each device over every case
let device_worst_mv = device_worst * 1000
print device_worst_mv
let worst_mv = worst * 1000
echo "worst_margin_mv=$&worst_mv below_50mv=$&failures"
* MIR against the mirror gate, which the cascodes allow from -80 to +30 mV
echo "diode_window_mv low=$&window_low high=$&window_high"
.endc

.end
