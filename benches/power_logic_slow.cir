* Supply power, slow mode: control of the logic run
* With SPEED low from reset, the first slot is a slow one. The mean power of its
* clocks 1 to 5 is the draw of a clock in track. The slot count that the kit
* cells hold at clock 5 shows that they counted every clock; power.py fills in
* its nodes. No strobe comes in this run, so the comparator stand-in stays low.

.param speed_pin=0

.control
save i(VDDL) VDDL SELX STROBE SPEEDI COUNT_NODES

* reset and clocks 0 to 6 of the first slot
tran 10n 6.3u 0 100n
let supply = v(vddl)[0]
let half = supply / 2

* clocks in slow track
meas tran slow_current avg i(VDDL) from=3.125u to=6.25u
let logic_slow_track_uw = -1e6 * supply * slow_current
echo "logic_slow_track_uw = $&logic_slow_track_uw"

* slow mode: still tracking X after clock 6, no strobe, slot count 5 at clock 5
meas tran slow_selx find v(selx) at=6.3u
meas tran slow_speedi find v(speedi) at=6.3u
meas tran slow_strobe max v(strobe) from=2.5u to=6.3u
echo "logic_slow_selx = $&slow_selx"
echo "logic_slow_speedi = $&slow_speedi"
echo "logic_slow_strobe_max = $&slow_strobe"
let slow_count = 0
let weight = 1
foreach node COUNT_NODES
  meas tran level find v($node) at=6.2u
  let slow_count = slow_count + (level gt half) * weight
  let weight = 2 * weight
end
echo "logic_slow_count = $&slow_count"
.endc
.end
