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

   Keeping the drains equal and all three devices 50 mV over saturation needs about 210 mV of Vgs on the dark minus device, which has 196 mV. A minus-cascode gate that follows OUT through a level shift would remove the spot-position conflict and has not been tried. The margin stays open with its best figure in the README's results table. It is an aim of the architecture, not a row of the specification, so it is not in ``signoff/pending``.

Mirror node wiring
   The extracted mirror node carries about 83 fF (23 fF to VDD and 12 fF to the other network's mirror node) against the old 10 fF estimate. On the drawn core with 0.51 pF outputs the loop margin is 56.6 degrees at tt against 57.6 degrees on the schematic (stability). Quiet routes for the mirror and mirror-cascode nodes, with their spines nearest the array and a free pitch beside each track and spine, brought the mirror node to 69 fF and its cascode nodes from about 50 to 38 fF, and raised the margin by 0.4 degrees (stability, tt and ff, ``signoff sim``); they slowed fast settling (next entry) and were not kept.

Fast settling on the drawn core
   The fast step's response rises in about 4 us and overshoots by about 16 % of the step, and the overshoot decays with a time constant near 1.7 us; the 2 % band is reached on that decay (settle, ff). Three attempts were made against the 10 us limit (settle at ff, ``signoff sim``, on the drawn core):

   1. The output capacitor cut from 0.51 to 0.39 pF: 10.19 us, from 10.8 us, with 54.5 degrees of loop margin at tt.
   2. Quiet routes for the mirror and mirror-cascode nodes (previous entry), then for the photocurrent tails as well (tail wiring 45.6 to 39.3 fF): 10.47 us and 10.53 us. The response rose faster and overshot more. Not kept.
   3. The output capacitor cut to 0.29 pF (12 x 12 um): 9.59 us, with 52.4 degrees of loop margin at tt, 52.5 at ss and 53.0 at ff (stability). 0.34 pF gave 9.88 us and 53.4 degrees. This is the design as built: the margin is above its 50 degree limit but under the 55 degrees aimed.

Channel offset over six positions
   Taken as the signed largest of the six single-pixel positions, the offset sigma over 30 samples is 2.14 mV at ff on the drawn core with 0.29 pF outputs (offset, ``signoff sim``), against 2 mV. The part common to the three positions of an axis has a sigma of 1.46 mV (X) and 1.13 mV (Y), and each position's own part about 0.45 mV, so the summing mirror and the amplifier's input pair set the figure, and both load the loop when made larger. Three attempts were made:

   1. The amplifier's input pair at four times the area (48/4) in its own p-well, its body on the tail, so that its gate-to-body charge would not load CX: with no body effect the pair lost its Vds under the VREF cascodes, and the gain fell to 70.6 dB and the amplifier's margin to 55.4 degrees (amp_loop, tt). Not pursued.
   2. The amplifier's input pair at twice the area (34/2.83, body on VSS): 1.97 mV at ff, but its gate charge on CX slowed fast settling to 10.08 us at ff (offset and settle, ``signoff sim``). Not kept.
   3. The summing mirror at 1.5 times the area (72/2.1, W/L 35): the loop margin fell to 50.07 degrees at tt (stability), at the limit. Not kept.

   The figure trades against fast settling and the loop margin through the capacitance of the devices that set it. A pair body tied to its source with cascodes that keep its Vds has since been built (Amplifier and bias, "Centroid loop margin with the bootstrapped pair"): it meets the row on the schematic core but misses the loop margin. A trim of the common part has not been built. The row stays open in ``signoff/pending`` with its best figure.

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

Layout of the core
------------------

Implant notches between rows of fingers
   Fingers of different heights each had their own implant box, which left notches under 0.38 um (86 nsdm and 31 psdm spacing errors). Each row now has one implant box.

Ring vias at an inner corner
   The via1 that ties each guard ring to its rail sat at the ring's inner corner, where met1 enclosed it by only 0.055 um on two sides (KLayout via.5a, Magic via.4a and via.5a). It was moved 1 um along the ring.

Controller and testbenches
--------------------------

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
