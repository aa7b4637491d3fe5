Design failures
===============

Each entry gives what failed, the cause and the fix. Figures name the testbench and corner that showed them.

Aggregation core
----------------

Mirror too large for the two-pole loop
   A 120 um2 mirror at W/L 7.5 gave C_m / C_out of 0.77 at 2 nA and about 0.9 at 500 nA (admittance at 5.5 MHz, tt). The mirror was made 102 um2 at W/L 35. The ratio is 0.66 at 2 nA and still 0.75 at 500 nA.

Loop phase margin near the limit at 500 nA
   The pfet mirror lags about 25 degrees more at 1 MHz than a single pole, from the gate charge of the large devices. The wider mirror and small mirror cascodes recovered 1.4 degrees. The margin is 50.5 degrees at ss (stability testbench), so the plan's target of 60 degrees is not met. Adding 0.15 pF at OUT gains about 3 degrees for 0.6 us of settling and was not done.

Dark-pair cascodes starved
   A pair drain voltage of 0.19 V left the minus-side cascodes of the dark pairs 16 mV of Vds at 70 C and 2 nA (core_headroom, ff). The replica diode XR2 was shortened from L 12 to L 4, which sets the pair Vds near 0.12 V. At 70 C with a 2 nA spot, those cascodes still keep only 3 to 33 mV above their own saturation margin of 50 mV.

Loop margin under the real amplifier
   The stability testbench loaded CX with an ideal 0.2 pF. With the real amplifier, bias, mux and DAC the margin at 500 nA was 47.2 degrees at tt, and 46.7 degrees once the wire estimates left agg3. A 0.51 pF MIM on each output gives 57.6 to 57.9 degrees (stability, tt, ss and ff). 0.29 pF gave 53.8 degrees and 0.39 pF 55.9 degrees at tt.

Larger drain cascodes for headroom
   20/2 drain cascodes cost 3.9 degrees of loop margin at ff from the added capacitance at the pair drains and gave no headroom back. They were returned to 10/1.

Dark-pair headroom at 70 C still short
   With the spot on column 0 the far dark pair's minus device carries about 40 pA, and at 70 C (ff) its Vgs of about 196 mV must hold its own Vds and its cascode's. The plus-side device limits from the other side at 0 C, because its cascode runs at about twice the current. Three attempts were made against the 50 mV margin aimed (core_headroom at tt, ss, ff and the five crossings):

   1. Pairs at W/L 12, a wider mirror-cascode diode and a rebalanced pair replica: 32.8 mV at worst (ff), from 3.4 mV. This is the design as built.
   2. Separate cascode gates for the plus and minus sides: the plus side reached 53 mV, but the minus side peaked at 34.7 mV, because its two worst cases (spot on column 2 at 0 C, spot on column 0 at 70 C) want opposite gate voltages. The drain difference raised the systematic offset to 0.6 mV against 0.3 mV. Rejected.
   3. Long lvt drain cascodes (W/L 10 at L 4) with an lvt replica: 41.4 mV at worst with the offset held, but the loop margin fell to 45 degrees at 500 nA from the slow pole at the pair drains. A shorter variant (20/2) kept 53.8 degrees at tt and reached 38.2 mV at ff. Rejected.

   4. A minus-cascode gate that follows OUT through a level shift, tried as its upper bound: an ideal shift of 0.13, 0.16 and 0.19 V above OUT on the three minus cascodes of a scratch copy, with the active diode in place. The worst margin was 29.1, 34.3 and 18.4 mV at ff and 28.1, 37.5 and 37.5 mV at ss (core_headroom). With the minus side relieved, the plus devices (XP2 at 0 C) and the minus device of the centre pair limit at 34 to 37 mV, so a real level shifter could gain about 2 mV at best. Not built.

   Keeping the drains equal and all three devices 50 mV over saturation needs about 210 mV of Vgs on the dark minus device, which has 196 mV. With the active diode the worst margin is 32.6 mV (ff, 1.98 V, 70 C, 2 nA, the minus cascode of pair 2). The margin stays open with its best figure in the README's results table. It is an aim of the architecture, not a row of the specification, so it is not in ``signoff/pending``.

Mirror node wiring
   The extracted mirror node carries about 83 fF (23 fF to VDD and 12 fF to the other network's mirror node) against the old 10 fF estimate. On the drawn core with 0.51 pF outputs the loop margin is 56.6 degrees at tt against 57.6 degrees on the schematic (stability). Quiet routes for the mirror and mirror-cascode nodes, with their spines nearest the array and a free pitch beside each track and spine, brought the mirror node to 69 fF and its cascode nodes from about 50 to 38 fF, and raised the margin by 0.4 degrees (stability, tt and ff, ``signoff sim``); they slowed fast settling (next entry) and were not kept.

Fast settling on the drawn core
   The fast step's response rises in about 4 us and overshoots by about 16 % of the step, and the overshoot decays with a time constant near 1.7 us; the 2 % band is reached on that decay (settle, ff). Three attempts were made against the 10 us limit (settle at ff, ``signoff sim``, on the drawn core):

   1. The output capacitor cut from 0.51 to 0.39 pF: 10.19 us, from 10.8 us, with 54.5 degrees of loop margin at tt.
   2. Quiet routes for the mirror and mirror-cascode nodes (previous entry), then for the photocurrent tails as well (tail wiring 45.6 to 39.3 fF): 10.47 us and 10.53 us. The response rose faster and overshot more. Not kept.
   3. The output capacitor cut to 0.29 pF (12 x 12 um): 9.59 us, with 52.4 degrees of loop margin at tt, 52.5 at ss and 53.0 at ff (stability). 0.34 pF gave 9.88 us and 53.4 degrees. This was the design until the entry below: the margin was above its 50 degree limit but under the 55 degrees aimed.

Settling and margins at the crossings
   The sign-off corners pair ss with 0 C and ff with low passives, so no sign-off run combined 70 C with high passives, or ss with low passives. At those crossings the drawn blocks missed three rows (probe decks of the settle and stability testbenches, ``signoff sim``): fast settling 10.4 to 10.8 us at ss, 1.62 V, 70 C and 10.4 us at ff, 1.98 V, 70 C (high passives), slow settling 203.8 us at ss, 1.62 V, 70 C, and at 500 nA the X loop 49.5 deg and the amplifier 46.4 to 46.7 deg at ss with low passives. The settle testbench had read 188.9 us for the slow step there, because its record ended 260 us after the step while the output still crept; its slow windows are now 450 us long, and the spot now moves both ways.

   Three causes were found. Each pair device's drain net ran on its own spine and tracks through the array and held about 55 fF. With about 50 pA on a dark device in slow mode and 1.5 nA in fast mode, its cascode's source made a pole near 50 us and 1.8 us, and the steps overshot by up to 7 % and 14 % and settled on its decay (40 fF added to each drain node of the schematic core moved the slow step from 142 to 180 us and the fast one by 0.8 us). The amplifier had been compensated on the amp16 testbench's 1 MOhm source, on which the pair's gate-to-tail charge takes 3 dB of loop gain off near crossover, while at 500 nA the network holds INP and the gain stays. The 0.51 pF output capacitor held the loop margin at 500 nA and slowed the step. Attempts (probe decks, drawn blocks):

   1. The output capacitor cut to 0.39 and 0.29 pF: fast 9.96 and 9.22 us at ss, 1.62 V, 70 C, slow 190 and 175 us, but the X loop fell to 47.3 and 45.5 deg and the amplifier to 45.4 and 44.2 deg. Not kept alone.
   2. The amplifier alone: Cc 0.65 pF raised its margin at 500 nA to 53.7 deg and the loop's to 53.2 deg; five fast bias units in place of eight gave 51.2 and 52.7 deg. Settling moved by under 0.2 us.
   3. A res_high_po resistor in series with the output capacitor (schematic core): 52, 105 and 157 kOhm raised the loop margin at 500 nA by 2.0, 3.7 and 5.1 deg and left settling unchanged.
   4. Each pair finger stacked with its own cascode finger beside it, so that the drain node stays inside the stack (1.4 fF of wiring): the rising steps took 9.4 and 9.6 us against 10.3 and 10.8 us and the slow steps 157 and 167 us, but the falling steps slowed to 10.2 us. Their overshoot had masked the lag of the tail that goes dark, whose recovery goes as C_t n U_T / I_dark.

   The combination is built: stacked fingers, 0.29 pF with about 160 kOhm in series, Cc 0.65 pF, and the lead capacitor raised from 50 to 72 fF, which gave the amplifier 5 deg at 500 nA for 0.13 us of fast settling (98 fF gave 10 deg for 0.27 us, and five fast bias units with the rest 6 deg for 0.27 us). Over the twenty crossings of ``signoff/crossings.toml`` (``make crossings``) fast settling is at most 9.55 us and slow settling 178.8 us (ss, 1.62 V, 70 C), the loop keeps 53.7 deg (ss with low passives, 1.98 V, 0 C) and the amplifier 57.1 deg (ss with low passives, 1.62 V, 70 C). The model's settling agreement fell from 6.0 to 14.2 %, within its 15 % limit, and its fit error is 15.6 to 18.4 % (model, tt, ss and ff). Stacked fingers with a plain 0.29 pF capacitor and the old amplifier gave 14.2 % at tt as well, so the change came with the stacks. Its cause was not found, and the model is unchanged.

Channel offset over six positions
   Taken as the signed largest of the six single-pixel positions, the offset sigma over 30 samples is 2.14 mV at ff on the drawn core with 0.29 pF outputs (offset, ``signoff sim``), against 2 mV. The part common to the three positions of an axis has a sigma of 1.46 mV (X) and 1.13 mV (Y), and each position's own part about 0.45 mV, so the summing mirror and the amplifier's input pair set the figure, and both load the loop when made larger. Three attempts were made:

   1. The amplifier's input pair at four times the area (48/4) in its own p-well, its body on the tail, so that its gate-to-body charge would not load CX: with no body effect the pair lost its Vds under the VREF cascodes, and the gain fell to 70.6 dB and the amplifier's margin to 55.4 degrees (amp_loop, tt). Not pursued.
   2. The amplifier's input pair at twice the area (34/2.83, body on VSS): 1.97 mV at ff, but its gate charge on CX slowed fast settling to 10.08 us at ff (offset and settle, ``signoff sim``). Not kept.
   3. The summing mirror at 1.5 times the area (72/2.1, W/L 35): the loop margin fell to 50.07 degrees at tt (stability), at the limit. Not kept.

   The figure trades against fast settling and the loop margin through the capacitance of the devices that set it. A pair body tied to its source with cascodes that keep its Vds has since been built (Amplifier and bias, "Centroid loop margin with the bootstrapped pair"): it meets the row on the schematic core but misses the loop margin. A trim of the common part has not been built. The row stays open in ``signoff/pending`` with its best figure.

Active diode margin set by the mirror's drain transcapacitance
   With the buffer driving the mirror gates, the local loop (gates, XMA, XA, XCA, MIR, buffer) kept only 26 to 35 degrees at 500 nA in fast mode with the mirror at twice its area (85/2.4 um) and 0.2 to 0.29 pF on MIR (core_diode, tt). Raising the buffer's tail from 8 to 32 uA moved it to 37 degrees only, and a larger mirror W/L (120/1.7, 160/1.28) to 30 degrees. The phase of the gate-to-XA transfer falls with rising gain above 2 MHz, the signature of a right-half-plane zero from the mirror device's drain transcapacitance, which lies near its f_T and so falls with its area. More capacitance on MIR moved the local crossover down toward the centroid loop's own crossover and cost the centroid loop its margin (0.39 pF: 52.1 degrees, 0.65 pF: 47.5 degrees, tt). A 130 kOhm res_high_po in series with the 0.29 pF MIM adds a zero near 4 MHz: the local margin at 500 nA went from 31 to 55 degrees (ff) and the worst case moved to 50 nA in slow mode (48 degrees, tt, ss, ff).

Active diode offset starved the mirror cascode
   With equal input devices the buffer's systematic offset put MIR 14 to 22 mV above the mirror gate (its two pfets see different Vsd), which left the diode-side mirror cascode XCA 4.5 mV over its saturation margin at ff, 1.98 V, 70 C, 2 nA, and the buffer's tail devices -6 mV at ss, 1.98 V, 70 C, 500 nA (core_headroom). The output-side input device is now two units, which shifts MIR 16 to 53 mV below the gate, where the plus cascodes have room, and the tail devices and their diode are twice as wide. XCA keeps 40 mV and the tail 131 mV at worst.

Output capacitor raised for the bootstrapped amplifier
   With the active diode in place, cutting the 0.29 pF MIM on OUT to 0.13 pF (8 x 8 um) lowered the centroid loop's margin at 500 nA from 57.5 to 53.1 degrees with the old mirror and from 55.7 to 50.2 degrees with the mirror at twice its area (stability, tt), so the MIM was not cut. The bootstrapped amplifier then took the margin to 52.1 degrees at tt and 50.9 degrees at ff with 0.29 pF, because its input turns into a negative conductance near its own closed-loop bandwidth. 0.39 pF gave 53.9 and 52.8 degrees, and 0.51 pF (16 x 16 um) 55.9 and 55.0 degrees with fast settling of 7.5 us at ff (stability and settle, schematic). The MIM is 0.51 pF. The loop noise at CX rose from 160 to 224 uV rms at tt, 50 nA, and to 261 uV at ff (.noise estimate), mostly from the amplifier's input.

Margin and settling aims on the drawn core
   On the redrawn core (area 41 600 um2, 2480 fF of wiring) the fast step overshoots 29 mV at the amplifier output against 16 mV on the schematic, and settles in 9.2 to 9.5 us at ff, where the schematic gave 7.5 us. Two output capacitors were tried on the drawn core (stability and settle, ``signoff sim``): 0.51 pF gives 53.6 degrees of loop margin (ff) and 9.5 us, 0.39 pF 51.3 degrees and 8.8 us. Both meet the 50 degree and 10 us limits, and neither meets the aims of 55 degrees and 8.5 us together. The 0.51 pF capacitor is kept, for the margin.

Active diode zero resistor at high resistance
   With 130 kOhm in series with the summing-node MIM the local loop kept only 11 degrees at 500 nA at the crossing ff_passives_high (core_diode), because the resistor runs high there and the mirror's gm times the resistor approaches 1, so the loop crosses over above the zero. About 105 kOhm (two units of l=55) gives 57.7 degrees there and at least 45.6 degrees at every corner and crossing (ss_passives_low, 50 nA, slow).

Mode change with the active diode
   A change of SPEED at 50 nA steps the buffer's tail and the amplifier's bias together. With the old amplifier CX moved by 15 and 19 mV, with the bootstrapped amplifier by 57 mV (fast to slow) and 69 mV (slow to fast), mostly through the amplifier's input pair, whose body and cascode replica follow its tail current. CX returns within 0.15 mV in 13 us and 8.6 us (core_diode, tt), and by 60 to 80 mV at the other corners and crossings. The first code of each axis after a change of SPEED is not flagged VALID, and the next one of that axis is sampled 20 us (fast) or 500 us (slow) later, so no flagged code carries the kick.

Amplifier and bias
------------------

Standard pfet mirror out of headroom
   At ss the input pair was left 0.12 V of Vds (Vsg 1.24 V at 1.62 V). A long-L lvt mirror fixed it.

Second stage sized for matched current density
   This put 1 to 2 pF on the first-stage output and pulled the output pole below 1 MHz with the 2.5 pF converter load. The pair was cascoded with gates on VREF, so the second stage is sized freely.

Pair cascode too small
   An lvt cascode of W 8 L 0.5 left the pair 84 mV of Vds and a static error of 10 mV. W 60 L 1 brought the error to 0.63 mV (amp_step, ss).

Miller compensation to the first-stage output
   Phase margin with the load was 59 degrees, and widening the second stage to recover it raised the static error to 4.4 mV. Indirect compensation to the cascode source gives 73 to 74 degrees (amp_loop, all corners).

Kit device copies with mult
   On the kit's FET subcircuits `mult` scales only the mismatch term, not the current. Every unit is a separate instance.

Kit's isolated p-well diode singular in ngspice
   With the kit's ``sky130_fd_pr__model__parasitic__diode_pw2dn`` from the pair's tail to VDD, every operating point failed with a singular matrix (amp_step, tt). Its series resistance is written for areas in um2 and comes out near 1e-12 ohm in ngspice, so the tail node is lost in rounding. With 100 ohm of well resistance in series the operating point solved, but the static error moved to 2.8 mV and the transient stopped. The cell repeats the junction as a level-3 diode with the kit's capacitance and current parameters, its cj following the corner through ``sw_pw_dnw_cj``, and without the resistance. It gives 265 fF at 1.3 V of reverse bias for 900 um2, as the kit's own diode does between two sources. The deep n-well's junction to the substrate stays the kit's ``diode_ps2dn``, because both its ends are supplies.

False static sweep after a transient
   With any diode on the tail, even one without saturation current, the second static sweep of the amplifier step testbench settled with the tail at VDD and the output at 8 mV, a static error of 1.1 V (tt, whichever mode ran second). An operating point at the same bias solved correctly, and so did the same sweep run before any transient. The testbench now runs both static sweeps before its transients.

Four-times pair: loop gain near crossover
   The pair at 48/4 with its body on the tail lowered the fast GBW from 10.5 to 7.4 MHz and the phase margin from 74 to 66 degrees (amp_loop, tt). Its gate-to-tail charge (0.62 pF a device) pulls INP along on the testbench's 0.75 pF source, about 3 dB of loop gain at 300 kHz, and INN's gate makes a pole with the 112 kOhm divider. Cc was cut from 0.65 to 0.45 pF and the lead capacitor raised from 12.5 to 50 fF: 10.1 MHz and 70 degrees fast, 3.0 MHz and 65 degrees slow with the final mirror (amp_loop, tt).

Cascode headroom with the body on the tail
   Without the body effect the tail sits about 0.1 V higher. At ss in fast mode with 1.14 V out, the output-side cascode keeps 0.06 V of Vds and the diode-side cascode is near triode, so A0 is 70.3 dB (78.3 dB before, limit 66 dB). A second stage of 2.5/1 raised A0 to 85.7 dB but the static error to 2.2 mV at ss and 3.7 mV at ff, from 0.81 and 1.30 mV; 3.5/1 was worse. A replica of 6/4 instead of 3/4 gave 72.0 dB and put the cascode gates only 45 mV above VREF. Neither was kept.

Load mirror longer than the lvt model
   The pfet_01v8_lvt bins end at L = 20.2 um, so 6/21 and 7/24 found no model. The mirror is 5.7/20.

Amplifier offset sizing
   Each figure is the sigma of the amplifier's own input offset, both amplifiers closed at gain 16 on VREF in fast mode, over fixed seeds; a term alone is read with the other devices' mismatch scaled away through ``mult``.

   1. Pair 24/2 on VSS, mirror 4/14: 0.68 mV (200 samples, tt); the pair alone 0.69 mV, the mirror alone 0.29 mV.
   2. Pair 48/4 on its tail, mirror 4/14: 0.41 mV (200 samples, tt); the pair alone 0.32 mV.
   3. Mirror 5/18: 0.21 mV alone. Mirror 4/18: 0.19 mV alone, but its Vsg rose 60 mV at ss and the diode-side cascode's drain fell under its source.
   4. Mirror 5.7/20: 0.19 mV alone, 0.38 mV for the amplifier (200 samples, tt), 0.39 mV at ss and 0.41 mV at ff (100 samples). This is the design as built. The channel offset row reads 1.48 mV at tt, 1.41 mV at ss and 1.56 mV at ff (offset, 30 samples, ``signoff sim`` on the schematic core).

Centroid loop margin with the bootstrapped pair
   With the pair at 48/4 on its tail, the centroid loop's margin at 500 nA fell from 53.2 to 45.3 degrees at tt, 46.8 at ss and 43.7 at ff, and at 50 nA in slow mode from 60.8 to 49.8 degrees at tt (stability, schematic core). The loop noise at CX rose from 150 to 263 uV. The gate charge is bootstrapped only inside the amplifier's closed-loop bandwidth (0.6 MHz fast, 0.19 MHz slow), which sits at the centroid loop's crossover (0.96 MHz at 500 nA, 0.12 MHz at 50 nA slow). There the amplifier's input is mostly a negative conductance. In fast mode it is -1.6 uS and 555 fF at 1 MHz, against -0.29 uS and 173 fF before, and 13 fF at 130 kHz against 94 fF; in slow mode it is -0.16 uS at 130 kHz against -0.03 uS (amp_step's closed loop, tt). Over seven variants the margin at 500 nA followed about 53.2 degrees plus 2.2 degrees for each 100 fF of input capacitance at 1 MHz and 12 degrees for each uS of input conductance. Fast settling improved, 7.33 us against 7.97 us (settle, ff, schematic core). Four attempts were made (stability at tt and settle at ff, schematic core):

   1. Smaller pairs on their tails: 34/2.83 gave 48.7 degrees, 24/2 gave 50.4 degrees.
   2. The body fed from the tail through 200 kOhm to 2 MOhm: 46.4 to 47.8 degrees. With 3 pF more on the body and 200 kOhm: 50.6 degrees, but 8.07 us of fast settling.
   3. A higher amplifier GBW (16.5 MHz with 0.29 pF of Cc, or 20 MHz with twice the tail current): 43 degrees, because the negative conductance grows.
   4. The 48/4 pair with its body on VSS: 52.1 degrees, but 8.71 us of fast settling, which on the drawn core would be near 10.3 us.

   Inside the amplifier, the offset that the larger pair gives is paid in loop margin or in fast settling. The row stays missed with this amplifier until the centroid loop has more margin, such as the buffer on the summing mirror's gates that the design review proposes for fast settling.

Open-loop gain of the bootstrapped amplifier at ss_hot
   At the crossing ss_hot (ss, 1.62 V, 70 C) the amplifier's open-loop gain falls to 59.1 dB in fast mode with its output at 1.14 V, against the 66 dB aimed, and its GBW to 5.8 MHz (amp_loop). The second stage's lvt pfet keeps little Vsd there at 18 uA, and a wider device, which would give it room, triples the static error. The older amplifier kept 71.8 dB there. The gain error at an edge spot is about 1.5 % of pitch, so the aim is left open.

Converter
---------

Switches sized 1000 times too large
   The first sizing took ohm times pF as ns. The switches were sized again from settling, with lvt transmission gates in place of bootstrapped gates (mux_settle, ss: 296 ns worst to 0.1 LSB).

Top-plate reset injection
   A 4 um bootstrapped nfet injected -0.97 mV at the sampling instant. A 1 um lvt transmission gate injects about -0.09 mV (dac_convert, tt).

Comparator kickback offset
   The floating top plate moved about 7 mV at the strobe edge while VREF did not, which gave 1 to 8 mV of offset. INN is now sampled onto a matched floating 2.16 pF and the tail is precharged to INN. A first fix with a 28 kOhm RC on INN leaked the kick and flipped decisions near 1 mV.

Bottom plates following the kick
   With small VREFP and VREFN switches the bottom plates followed the top plate's kick for about 2 ns (-3.9 mV). The reference switches were widened to a 0.5 ns time constant.

Comparator decisions at ff_passives_high
   The comp_noise block testbench made 2 wrong decisions at ff_passives_high (ff, 1.98 V, 70 C, passives high): both +0.6 mV cases read low. The waveforms showed the cause in the testbench. Its reset switch, a lone lvt nfet, injected -0.35 mV, so the +0.6 mV step reached the comparator as +0.25 mV. Its top plate was an ideal 2.16 pF, while the comparator's INNI capacitor is MIM and 12 % larger at the high MIM corner, so at the strobe edge INP fell 3.49 mV and INNI only 3.24 mV. The two cancelled the input: 11 ns into the integration, INP and INNI differed by 0.2 uV, and the latch went the wrong way. A 0.02 ns step gave the same decisions as 0.05 ns. The testbench's input is now built as the DAC's top plate (256 units of 1.85 um MIM, 100 fF of wiring and the DAC's lvt transmission gate), so its reset leaves -0.17 to +0.13 mV on the input over the corners and crossings, and a first -5 mV strobe sets the latch, since the operating point can leave OUT at either level. Every later decision must switch OUT within its strobe. The comparator decides all seven cases at tt, ss, ff and the five crossings (comp_noise, ``tools/run_block.sh``), with its noise estimate at most 345 uV rms (ff_low_supply). The model's trip-point deck and the linearity testbench's comparator deck had the same ideal top plate and now use the same one. dac_convert, which carries the real DAC, made no wrong code at ff_passives_high before or after.

Kick match over the MIM corner
   The DAC's 1.85 um units grow by 22 % at the high MIM corner and shrink by 19 % at the low one, because the corner also moves each unit's edge, while the comparator's single 32.7 um INNI capacitor moves by 12 %. The kick match therefore drifts with the corner. A bisection on a static input with the DAC's top plate put the trip point at -0.08 mV at tt, -0.24 mV at ss, +0.10 mV at ff and -0.38 mV at ff_passives_high. INNI built from 269 of the DAC's units gave -0.08, -0.03, -0.26 and -0.14 mV, a spread of 0.23 mV against 0.48 mV. It was not taken, because the gain is small against the comparator's 0.5 % of pitch (1.2 mV at the converter) in the centroid error budget, and the capacitor would be 269 separate units in place of one square.

Layout of the core
------------------

Implant notches between rows of fingers
   Fingers of different heights each had their own implant box, which left notches under 0.38 um (86 nsdm and 31 psdm spacing errors). Each row now has one implant box.

Ring vias at an inner corner
   The via1 that ties each guard ring to its rail sat at the ring's inner corner, where met1 enclosed it by only 0.055 um on two sides (KLayout via.5a, Magic via.4a and via.5a). It was moved 1 um along the ring.

Layout of the amplifier
-----------------------

Well junctions refused by LVS
   The amplifier's schematic carried the p-well to deep n-well junction as a diode with a local model and the deep n-well to substrate junction as the kit's ps2dn diode. LVS refuses the first as an ideal element, and Magic extracts no ps2dn device outside the photodiode layer. Both left the schematic. Magic keeps their zero-bias charge as wiring capacitance (160 fF from TAIL to VDD), so the extracted amplifier lacks only their bias dependence and leakage. Placed at the drawn areas, the junctions raised the schematic's margin at tt by 0.5 degrees (fast) and 0.2 degrees (slow), with the gain unchanged (amp16 testbench, schematic).

Gain read through the reference's source resistance
   The first amp16 testbench stepped both amplifiers' inputs and took the gain from the testbench input. Both gain networks' currents moved VREF through its 100 ohm, which read as -0.20 % at tt against -0.045 % for the amplifier itself. The Y amplifier now has its own fixed input, and the gain is taken from INP - VREF to OUT - VREF. It agrees with 1/T at 66.5 dB (-0.047 %).

Crossover floor above the slow bias
   The testbench's check for a live loop first asked for a crossover above 100 kHz. The slow bias crosses at 99 to 107 kHz, so the extracted amplifier at ss would have failed while working. The floor is now 10 kHz, and a dead amplifier (IBIAS at 0) still shows no crossover.

Offset aim missed after the amplifier was drawn
   The offset figure rose from 1.38 mV (run J) to 1.71 mV at ff (run M), above the 1.6 mV aimed and within the 2 mV limit. The amplifier's extraction is not the cause: with its schematic the same build gave 1.63 mV at tt. Its schematic lost the ps2dn junction instance, which draws random numbers of its own, so every later device drew other values. With only that instance put back the figure was 1.42 mV at tt. The six positions' own sigmas in run M spread from 0.78 to 1.09 mV between X and Y, which are the same circuit, so 30 samples place the figure only within about 13 % (one standard error). The aim is left open. The drawn amplifier also costs the centroid loop one degree (52.6 degrees at ff against 53.6 in run J).

Layout of the DAC
-----------------

Dummy ring too close to the units
   Magic requires a MIM to keep 1.34 um from other metal3 and its via2 0.1 um from the MIM, where KLayout's deck asks 0.5 um. At a 3.6 um pitch the via tab of the row above came 1.11 um from the next unit (1247 errors in Magic). The pitch is 3.8 um, with the tab's via 1.25 um below the unit's centre.

Shield drawn as one sheet with holes
   Magic's wide-metal2 spacing rule (0.28 um) flagged the narrow bridges between holes at different heights. The shield is now separate met2 strips, joined by a bar on the left and by strips under the spines.

Top-plate spines in three gaps only
   The groups in the columns next to a spine drew 0.05 fF more a unit, which cost 0.21 LSB of DNL at code 128 (sar_dac testbench, tt). A spine runs in every gap, with straps out to the outer spines, so every unit sees the same top-plate wiring on both sides.

Bottom-plate lines bare between the rows
   With shield strips only under the straps, the spines coupled to the bit lines between the rows. The small groups have the longest lines for their unit count, so their coupling a unit rose from 0.59 to 0.66 fF, and the DNL reached 0.34 LSB. The strips now cover all but the via rows, which gives 0.086 LSB at tt.

Top dummy row floating
   One shield strip stopped above the top dummy row's vias, so those dummies floated. LVS still matched, because both plates shared one net and were dropped as shorted dummies, but the small groups drew charge of the wrong sign and the testbench refused the run. The strip now reaches over the vias.

Dummy LSB riser between its two drivers' risers
   The dummy unit's riser ran between the BP0 and BN0 risers (2.2 fF to each), and its weight read 1.196 units. The bottom-plate risers now keep the slots beside them free, and the weight reads 1.08 units. The rest comes from BD floating between track and CONV, where the BP edges lift it by 40 mV. The weight moves no code's DNL.

VREFN switches in subthreshold at ss
   With the drawn DAC, two of the five ss mismatch samples of the linearity testbench stopped, because one group's charge spilled into the next group's window (bit 4 read 6.4 units and bit 5 38.8 units). The standard 0.42 um nfet that pulls bits 0 to 4 to VREFN has its source at 0.6 V, and in one sample its threshold was 1.05 V against 1.02 V of gate drive, so B4 fell with a time constant near 100 ns. The VREFN switches and the dummy's are lvt now, and the same sample reads 16.0 units for bit 4 (linearity, ss, 5 samples: DNL 0.157 LSB at worst). The schematic DAC had the same devices, and its samples happened to pass.

Charge meter resolution
   The linearity testbench's charge meter started from its operating point, where 0.18 pA of leakage into the held top plate through 1 POhm put it near -180 V. The simulator then resolved it only to about 0.02 pC, the charge of four units. The meter now starts from zero (``.ic``), and the same sample's groups read within 0.1 % of each other's binary ratios.

Real-number model
-----------------

Parameters taken silently at tt
   Each plusarg of the model had its tt value as a default, so a caller that left one out ran a corner with a typical value unnoticed. Every plusarg is now required, and a missing one stops the model with ``$fatal``. The logic testbench and the tests pass the former defaults, with the drain nodes at 0 and the nominal DAC weights, and the logic testbench's log is unchanged (0 failures in 1957 conversions).

Mirror capacitance pinned weakly by the network fit
   The fit of the model's network to the transistors' output admittance and tail transfer left 21.2 to 21.9 % rms error on the drawn core at tt, ss and ff. Over C_m from 1.0 to 1.35 pF the error moved by 2 % while the settling agreement moved from 11.7 to 0.4 %, and the model's fast step overshot by 11.3 to 12.9 mV against the transistors' 33.7 to 37.6 mV. Most of the error was in the tail transfer, which the model could not follow through its notch near 2 MHz (model testbench's AC records, ``signoff sim``, tt, ss and ff). Four attempts were made against the aim of 10 %:

   1. The band widened from 2 MHz to 10 and 100 MHz: C_gs rose from 44 to 72 and 88 fF, the agreement improved to 0.3 to 2.0 % and the overshoot to 14.4 to 17.8 mV, but the fit error rose to 23 to 26 %.
   2. The transfer weighted by its largest value instead of point by point: 4 to 5 % by that measure, but 24 to 37 % point by point, with agreement 1.9 to 10.4 %. Not kept, because it only moves the measure.
   3. Source slope, slope factor and tail capacitance freed within 10 to 20 %: 17 % at the grid's edge, with n_s and C_t pushed away from their own direct measurements. Not kept.
   4. The pair drain nodes, which the model lacked: each device's current reaches the mirror or CX through its cascode's source node, with the pole C_d U_T / i. The fit gives C_d 114 to 136 fF on the drawn core and 73 to 90 fF on the schematic, and the drawn drain node carries 58 fF of extracted wiring. The fit error is 9.3 to 9.5 % on the drawn core (7.8 to 7.9 % on the schematic), the model's overshoot 23.3 to 25.9 mV against 33.7 to 37.6 mV (20.3 to 22.4 against 22.3 to 24.3 mV on the schematic), and the agreement 8.8 to 9.2 % (9.5 to 9.8 % on the schematic), from 3.4 to 4.1 %. Kept. The model now settles later than the transistors, because its overshoot decays more slowly, and its centroid error on the channel testbench's spots at ff and 50 nA rose from 4.62 to 6.57 % of pitch, which is a Y code sampled 9.75 us after its spot moved.

Loop noise calibrated at CX
   The linearity testbench sized the model's loop noise so that CX held the .noise figure at CX, and fitted one period of 51 codes. The converter samples the amplifier output, whose noise also holds the amplifier's own, so the SNDR read 1.4 dB high at 50 nA and 4 dB high at 500 nA (tt, schematic core, two samples: 35.0 to 35.1 and 40.2 to 41.0 dB before, 33.6 to 33.9 and 36.2 to 36.4 dB after). The testbench now takes .noise at AX as well, and scales the noise argument so that the inputs held on the DAC over ten periods carry that figure against a noiseless run. The SNDR is fitted over the same ten periods. A run takes about 1 minute at tt against 9 s before (``signoff sim``, one thread).

Linearity testbench without a seed
   With ``--samples 0`` signoff gives an empty seed, and the testbench stopped on ``int('')``. A run on nominal devices now takes the model's seed 1 and says so; a seed that is not a whole number stops the run.

Controller and testbenches
--------------------------

Block testbench mode lost at a reset
   The core's block testbenches set the mode with ``alter`` on VSPEED. In core_settle the alter came before ``reset``, which restores every source, so its 2 nA case ran with the fast bias and settled in 77 us instead of 112 us (tt), and a PWL form of VSPEED would have ignored the alter in a transient too. The mode is now set after the reset, VSPEED is a dc source, and core_diode steps the mode through a PWL source in series with it.

Co-simulation stalled on a wide output vector
   With the controller's 41 outputs in one port, ngspice hung at the first time step whenever one of bits 15 to 31 changed. Ports of 32 bits or fewer work, so the wrapper has one 24-bit and one 17-bit output port.

One Icarus controller a process
   A second d_cosim instance of Icarus stops with "This VVP simulation has already run and can not be reused" and a crash. The settle and startup testbenches hold four and two channels, so they apply the controller's track and reset levels as DC sources instead.

Control-language vectors lost between analyses
   A worst-case vector made before an AC analysis is not visible after it, so the stability testbench read nothing. Every case now prints its own figure.

Comparator trip point from a ramp
   A measure on a ramp driven through 1 kOhm reported a trip at -13.8 mV, while the output sampled at each strobe first went high near +1.4 mV and flipped back on a few later strobes. The measure had caught a short glitch between strobes, and the driven input defeats the kickback match, which expects a floating top plate. The offset testbench now bisects a static input fed through 10 MOhm, so the input floats during each strobe (nominal trip point +0.76 mV at tt).

One offset figure a sample
   signoff computes a sigma from one value a sample, and the offset testbench printed six. The row takes the X network with the spot on the edge column 0, and the other five positions print under their own names.

Slow-mode power too long to simulate
   The controller in kit cells has 19 156 circuit equations, and 4 us took 51 s (30 s with KLU). Two slow slots (500 us) would take about an hour, so the power testbench composes the slow-mode figure from short runs: the analog channel over 36 clocks of slow track, the energy of the fast slots' conversions, and the kit cells over the first five clocks of a slow slot after reset. At tt the slow analog run took 23 s of CPU and the slow kit-cell run 124 s, both beside the fast kit-cell run of 505 s (power, ``signoff sim``). A first version ran the kit cells on into a slow slot after the fast ones, which made the longest run of the testbench longer still.

Channel testbench slower than its record implied
   With no step control the channel testbench still averaged about 5 ns a step, which is why steps landed inside the comparator window. A 2 ns maximum step costs about 2.8 times the time points. Breakpoints over each strobe with KLU give the same codes in about 5 minutes (channel, tt, 50 nA).

Comparisons read as redirections
   In an ngspice control section a ``let`` with ``>`` or ``<`` writes to a file. The benches use ``gt`` and ``lt``, and keep values across analyses with ``set``, because vectors made with ``let`` vanish at the next analysis.

Offset trip point scattered with the step
   At the default reltol the comparator trip point moved by 0.1 to 0.2 mV with the time step. The offset testbench runs at reltol 1e-4.

Lowercased co-simulation path
   ngspice lowercases the deck, the path in d_cosim's ``sim_args`` included. A folder name with capitals sent it to a path that does not exist, and the run hung. The CI check runs its d_cosim probe from a relative path.

First code after reset in the channel testbench
   The first code of each axis after reset is not flagged VALID, so the first spot is held until the X sample of the fourth slot.

Loop testbench control flags
   A string comparison ``if $range = fast`` was never true, so both ranges ran with slow bias. Numeric flags replaced it.

Controller in kit cells loses its count
   The power testbench now checks that VALID rises with the spot's codes, and at tt it never rose in 45 us. The controller alone in kit cells, clocked by an ideal source with 2 ns edges, ran its first slot correctly, but at 15.0 us its slot count went from 3 to 1 within one 0.62 ns time step on the clock edge, where every count bit fell to near 0 V for one time point. The synthesised netlist gives the right timing in Icarus with the kit's functional cell models (VALID at 32.2 and 42.2 us). Over 19.5 us of the controller alone, the count was kept at reltol 1e-4, with trtol 1 at the default reltol, and with a 0.1 ns clock edge at the default reltol; it was lost at reltol 3e-4, at 2e-4 (where it skipped several counts), through a clkbuf_16 at the default reltol, and with gear integration. In that test the comparator input also changed on the clock edges. The run depends on the numerical settings, so the kit-cell run of the power testbench keeps reltol 1e-4 and checks the codes it converts.

Power testbench too long for its rows
   The whole channel with the controller in kit cells at reltol 1e-4 did not finish 45 us within signoff's 30 minutes, and the architecture gives each testbench 5 minutes. The power testbench is now two transistor runs side by side: the analog channel with the extracted core and the controller co-simulated in Icarus over four slots (about 2 minutes), and the controller in kit cells with the pin buffers over reset and one X and one Y slot. fast_uw is the sum of their means; each run checks its codes.

Kit cells set up for 3.5 minutes
   The controller in kit cells took 211 s before its first time point with ngspice's default settings, and 14 s with the kit's own ``set ngbehavior=hsa``. The power testbench's runs use the kit's settings.

Testbench times under a shared machine
   The machine's ``nproc`` gives 8, but seven offset samples side by side took 170 s each against 42 s for one alone, and its kind is given two cores. Testbench times measured while other runs share the machine read up to four times their time alone, so the design-review table says which. Two clean-clone ``.ci/run`` runs of the same testbenches took 26.0 and 31.5 minutes, with the power testbench running last in both.

CI over its 30 minutes once the model, logic and flow testbenches came
   The model, linearity, logic and flow testbenches and the slow-mode power add about 20 CPU minutes to a sign-off, on a CI that took 26 to 31.5 minutes without them. Three testbenches were made cheaper first, each checked against its earlier figures:

   1. Settle ran 290 us at a 20 ns maximum step, because ngspice takes the output step as the maximum when none is given. It now runs with a 200 ns maximum step on the same 20 ns output grid: 50 s against about 150 s at ff, with the fast settling time at 9.558 us against 9.586 us (9.531 us with a 100 ns maximum step) and the slow one at 179.29 against 179.37 us (settle, ff, ``signoff sim``).
   2. Offset spent two of its eight transient runs checking that the comparator flips at -20 and +20 mV. The bisection now fails unless it has moved both ends of its search, and its strobes come every 300 ns over 0.5 us rather than every 625 ns over 1.2 us. Three ff samples gave the same trip points and offsets as before (1.909, 1.672 and 1.197 mV) in 45 s against 82 s (offset, ff, 3 samples, ``signoff sim``).
   3. The power testbench ran the kit cells on into a slow slot after the fast ones. The slow kit-cell run is now a run of its own from reset, beside the fast one (power, tt: 505 s for the fast kit-cell run, 124 s for the slow one).

   Attempts that were not kept: the fast kit-cell run at reltol 3e-4 and 1e-3 lost the slot count again (Y code 0, and both codes 0), so it stays at 1e-4 and is the longest run of CI. One strobe a decision in the offset testbench moved the trip points by +0.6 to +1.25 mV at TOP, because the kick of the first strobe stays on the floating input, so the second strobe is kept. Removing the channel testbench's strobe breakpoints cut its time points by 16 % (13 568 to 11 356 over 60 us at tt, 500 nA) with no clear change of its time, because most of its steps are spent on the logic edges of every clock. Breakpoints over the first 12 ns of each strobe in place of 24 ns saved 5 % of the run but moved many codes by 1 LSB (conv_error_lsb 0.93 against 0.49 at tt, 500 nA), so the 24 ns window is kept. The fast kit-cell run at reltol 1e-3 with trtol 1 kept its codes (logic_uw 3.42 against 3.45 uW) but saved little time (437 s against about 500 s on a shared machine), so it was not taken, and reltol 1e-3 with chgtol 1e-16 lost the count again.

Channel runs past their time-out on a slower host
   The clean-clone ``.ci/run`` of commit d044923 stopped all six channel runs at the sign-off's 30-minute time-out, in CI and here, and ended red after 53 minutes in CI. The host was two to three times slower than that of run M: the channel testbench's two runs at tt took 16.5 minutes side by side for the core before its fingers were stacked and 17.1 for the stacked core (``signoff sim``), against 6.3 minutes in run M's time. With sixteen runs at once and the crossings beside them, each channel run got under half a core. The channel testbench now has an hour a run. The crossings were then run at the lowest priority so as not to slow the channel runs, and starved: none of their four runs ended within its own 30 minutes. They now run two at a time at normal priority and end in about 16 minutes (run N, 56.8 minutes in all, green). CI's 30 minutes are not met on such a host.

Start-up testbench passed a dead channel
   Both spots sat on the centre pixel, so every output's target was VREF, where the gain string holds a dead amplifier. With IBIAS at 0 the testbench read 49.8 us (fast) and 44.7 us (slow) at ff and met both rows (startup, ``signoff sim``, schematic core, a local copy of the deck). The fast spot is now on pixel (0,0) and the slow one on pixel (2,2), and ``post_startup.py`` computes each output's target from its spot (0.6972 V and 1.1028 V), checks the deck's currents against the spot and allows 10 mV. With IBIAS at 0 the outputs now end at 0.9043 V at ff (0.8999 V at tt), 0.2 V from their targets, and the post script fails. Alive, the channel starts up in 53.3 us (fast) and 265.4 us (slow) at ff, and 53.2 and 269.5 us at tt.

Logic testbench blind to four controller outputs
   The model reads only BP, so BN held at 0, PARK never asserted, CONV never asserted and a strobe on every clock each passed 1957 conversions with 0 failures. The testbench now checks every control output in the middle of each clock phase against the controller's slot timing, BN against the complement of BP while CONV is high, eight strobes inside each CONV window, PARK against BP, BN and TRK, and the instant at which the top-plate reset opens. Each of those controller faults now gives thousands of failures, and the clean controller none (logic, ``python3 benches/logic.py`` on copies).

Padded phase names in the logic testbench's messages
   A conditional between the string literals "high" and "low" is a bit vector as wide as the longer one, so Icarus printed "low" with a leading space. The phase name is assigned to a string in an if statement instead.

Repeated time point in a written start-up record
   The test records' time grid, joined from ``np.arange`` pieces in seconds, held one time twice, and ``post_startup.py`` refused the record because its time did not increase. The generator builds the grid in whole steps of microseconds.
