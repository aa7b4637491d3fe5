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
   The controller in kit cells has 19 156 circuit equations, and 4 us took 51 s (30 s with KLU). Two slow slots (500 us) would take about an hour, so the power testbench covers fast mode only, with KLU.
