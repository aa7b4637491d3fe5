Crossings
=========

The three sign-off corners pair slow transistors with a cold, low supply and
high passives, and fast transistors with a hot, high supply and low passives.
The crossings below take the other combinations that the specification's
ranges allow. Each block's shortest testbench runs once at each crossing,
together with the channel's loop testbench, outside CI.

================  =======  ======  ===========  =========
Crossing          Process  Supply  Temperature  Res, cap
================  =======  ======  ===========  =========
ff_low_supply     ff       1.62 V  70 C         low
ss_high_supply    ss       1.98 V  0 C          high
ss_hot            ss       1.62 V  70 C         high
ff_passives_high  ff       1.98 V  70 C         high
ss_passives_low   ss       1.62 V  0 C          low
================  =======  ======  ===========  =========

Running them
------------

Run the whole set from the project's root::

    make crossings

Each testbench runs through ``tools/run_block.sh`` with the models of the
crossing, and its log is written to ``build/crossings/BENCH.CROSSING.log``.
The set took 18 minutes on one thread. Note that ``core_headroom``
sweeps the supply (1.62 and 1.98 V) and the temperature (0 and 70 C) itself,
so at a crossing only its process and passives are the crossing's.

Results with the active diode and the bootstrapped amplifier
------------------------------------------------------------

The core now has its active diodes and the amplifier its bootstrapped pair. The
testbenches that these changes bear on were run again at each crossing through
``tools/run_block.sh`` on the schematic: the active diode's loop (core_diode), the
core's headroom, the amplifier's loop and the channel's loop testbench. Their figures
below replace those of the older core and amplifier in the next section. After the DAC
was drawn, its VREFN switches became lvt and its wire estimates left the schematic, so
mux_settle and dac_convert were run again at each crossing, and their rows in the next
section are those figures. The bias and comparator rows were not run again.

================  ==================  ==============  ======================  ===============  ===============  ===============
Crossing          core_diode margin   mode-change     core_headroom margin    amp_loop margin  amp_loop A0      stability loop
                  (no limit)          kick at CX      (>= 50 mV aimed)        (>= 50 deg)      (>= 66 dB aimed) (>= 50 deg)
================  ==================  ==============  ======================  ===============  ===============  ===============
ff_low_supply     50.5 deg            79 mV           32.6 mV, missed         65.4 deg         72.6 dB          54.6 deg
ss_high_supply    52.8 deg            62 mV           37.5 mV, missed         69.6 deg         85.5 dB          56.9 deg
ss_hot            53.4 deg            70 mV           37.5 mV, missed         68.4 deg         59.1 dB, missed  57.2 deg
ff_passives_high  57.7 deg            72 mV           32.6 mV, missed         69.7 deg         76.4 dB          59.1 deg
ss_passives_low   45.6 deg            67 mV           37.6 mV, missed         63.5 deg         70.3 dB          51.8 deg
================  ==================  ==============  ======================  ===============  ===============  ===============

The stability column was run on the schematic core. On the drawn core the X centroid
loop misses 50 degrees at 500 nA at ss_passives_low (49.5 deg). The stability
testbench's worst amplifier margin at the crossings is 63.4 deg (ff_low_supply), with a
52 nA spot. At ss_hot the amplifier's open-loop gain falls to 59.1 dB in fast mode
with its output at 1.14 V, because its second stage leaves little Vsd at 1.62 V and
70 C, and its GBW there is 5.8 MHz against the 8 MHz aimed. At an edge spot this is a
gain error of about 1.8 %, 1.5 % of pitch, inside the centroid budget. It is listed in
the design failures and not mended.

Results of the older core and amplifier
---------------------------------------

The figures below were printed by ``make crossings`` on the schematic of the
core as first settled for layout (pairs at W/L 12 and a 0.51 pF MIM on each network
output). The output capacitor has since been cut to 0.29 pF for settling on the drawn
core, and the loop testbench (``stability``) was run again at each crossing with it,
through ``tools/run_block.sh benches/stability.spice CROSSING`` on the schematic core;
its rows below are those figures. The block testbenches do not see the capacitor and
were not run again, except comp_noise: its input was rebuilt as the DAC's top plate
after its wrong decisions at ff_passives_high, and its rows below are from
``tools/run_block.sh benches/blocks/comp_noise.spice CROSSING`` with that input.

========================  =============  ================  =====================================================================  ===============  ============================
Block                     Bench          Crossing          Figure                                                                 Value            Limit
========================  =============  ================  =====================================================================  ===============  ============================
core                      core_headroom  ff_low_supply     worst saturation margin, 2 nA and 500 nA, 0 and 70 C, 1.62 and 1.98 V  32.8 mV          >= 50 mV, missed
amp16                     amp_loop       ff_low_supply     worst phase margin at beta 1/16                                        73.1 deg         >= 50 deg
amp16                     amp_loop       ff_low_supply     worst open-loop gain, 0.66 to 1.14 V                                   71.0 dB          >= 66 dB
bias                      bias_currents  ff_low_supply     fast IBX                                                               2.22 uA          none set (2.25 uA by design)
bias                      bias_currents  ff_low_supply     IBC                                                                    0.51 uA          none set (0.5 uA by design)
mux2                      mux_settle     ff_low_supply     slowest settling to 0.1 LSB                                            80 ns            <= 500 ns
sar_dac                   dac_convert    ff_low_supply     wrong codes of 3                                                       0                0
comp                      comp_noise     ff_low_supply     wrong decisions of 7 (+-0.6, +-5 mV)                                   0                0
comp                      comp_noise     ff_low_supply     input noise with kT/C (estimate from .noise)                           345 uV rms       <= 500 uV rms
core with amplifiers      stability      ff_low_supply     worst loop phase margin (16 loops)                                     53.7 deg         >= 50 deg (55 aimed)
amp16 with mux2, sar_dac  stability      ff_low_supply     worst amplifier phase margin (12 cases)                                74.5 deg         >= 50 deg
core with amplifiers      stability      ff_low_supply     systematic offset                                                      0.008 mV         <= 0.3 mV in magnitude
core with amplifiers      stability      ff_low_supply     slow-mode error at 2 nA                                                2.13 % of pitch  none set
core                      core_headroom  ss_high_supply    worst saturation margin, 2 nA and 500 nA, 0 and 70 C, 1.62 and 1.98 V  37.8 mV          >= 50 mV, missed
amp16                     amp_loop       ss_high_supply    worst phase margin at beta 1/16                                        74.7 deg         >= 50 deg
amp16                     amp_loop       ss_high_supply    worst open-loop gain, 0.66 to 1.14 V                                   88.0 dB          >= 66 dB
bias                      bias_currents  ss_high_supply    fast IBX                                                               2.23 uA          none set (2.25 uA by design)
bias                      bias_currents  ss_high_supply    IBC                                                                    0.51 uA          none set (0.5 uA by design)
mux2                      mux_settle     ss_high_supply    slowest settling to 0.1 LSB                                            83 ns            <= 500 ns
sar_dac                   dac_convert    ss_high_supply    wrong codes of 3                                                       0                0
comp                      comp_noise     ss_high_supply    wrong decisions of 7 (+-0.6, +-5 mV)                                   0                0
comp                      comp_noise     ss_high_supply    input noise with kT/C (estimate from .noise)                           118 uV rms       <= 500 uV rms
core with amplifiers      stability      ss_high_supply    worst loop phase margin (16 loops)                                     53.3 deg         >= 50 deg (55 aimed)
amp16 with mux2, sar_dac  stability      ss_high_supply    worst amplifier phase margin (12 cases)                                75.5 deg         >= 50 deg
core with amplifiers      stability      ss_high_supply    systematic offset                                                      0.036 mV         <= 0.3 mV in magnitude
core with amplifiers      stability      ss_high_supply    slow-mode error at 2 nA                                                1.03 % of pitch  none set
core                      core_headroom  ss_hot            worst saturation margin, 2 nA and 500 nA, 0 and 70 C, 1.62 and 1.98 V  37.8 mV          >= 50 mV, missed
amp16                     amp_loop       ss_hot            worst phase margin at beta 1/16                                        74.8 deg         >= 50 deg
amp16                     amp_loop       ss_hot            worst open-loop gain, 0.66 to 1.14 V                                   71.8 dB          >= 66 dB
bias                      bias_currents  ss_hot            fast IBX                                                               2.21 uA          none set (2.25 uA by design)
bias                      bias_currents  ss_hot            IBC                                                                    0.51 uA          none set (0.5 uA by design)
mux2                      mux_settle     ss_hot            slowest settling to 0.1 LSB                                            251 ns           <= 500 ns
sar_dac                   dac_convert    ss_hot            wrong codes of 3                                                       0                0
comp                      comp_noise     ss_hot            wrong decisions of 7 (+-0.6, +-5 mV)                                   0                0
comp                      comp_noise     ss_hot            input noise with kT/C (estimate from .noise)                           189 uV rms       <= 500 uV rms
core with amplifiers      stability      ss_hot            worst loop phase margin (16 loops)                                     55.7 deg         >= 50 deg (55 aimed)
amp16 with mux2, sar_dac  stability      ss_hot            worst amplifier phase margin (12 cases)                                75.7 deg         >= 50 deg
core with amplifiers      stability      ss_hot            systematic offset                                                      0.003 mV         <= 0.3 mV in magnitude
core with amplifiers      stability      ss_hot            slow-mode error at 2 nA                                                1.49 % of pitch  none set
core                      core_headroom  ff_passives_high  worst saturation margin, 2 nA and 500 nA, 0 and 70 C, 1.62 and 1.98 V  32.8 mV          >= 50 mV, missed
amp16                     amp_loop       ff_passives_high  worst phase margin at beta 1/16                                        75.7 deg         >= 50 deg
amp16                     amp_loop       ff_passives_high  worst open-loop gain, 0.66 to 1.14 V                                   79.1 dB          >= 66 dB
bias                      bias_currents  ff_passives_high  fast IBX                                                               2.27 uA          none set (2.25 uA by design)
bias                      bias_currents  ff_passives_high  IBC                                                                    0.51 uA          none set (0.5 uA by design)
mux2                      mux_settle     ff_passives_high  slowest settling to 0.1 LSB                                            42 ns            <= 500 ns
sar_dac                   dac_convert    ff_passives_high  wrong codes of 3                                                       0                0
comp                      comp_noise     ff_passives_high  wrong decisions of 7 (+-0.6, +-5 mV)                                   0                0
comp                      comp_noise     ff_passives_high  input noise with kT/C (estimate from .noise)                           262 uV rms       <= 500 uV rms
core with amplifiers      stability      ff_passives_high  worst loop phase margin (16 loops)                                     55.6 deg         >= 50 deg (55 aimed)
amp16 with mux2, sar_dac  stability      ff_passives_high  worst amplifier phase margin (12 cases)                                76.6 deg         >= 50 deg
core with amplifiers      stability      ff_passives_high  systematic offset                                                      0.074 mV         <= 0.3 mV in magnitude
core with amplifiers      stability      ff_passives_high  slow-mode error at 2 nA                                                2.73 % of pitch  none set
core                      core_headroom  ss_passives_low   worst saturation margin, 2 nA and 500 nA, 0 and 70 C, 1.62 and 1.98 V  37.8 mV          >= 50 mV, missed
amp16                     amp_loop       ss_passives_low   worst phase margin at beta 1/16                                        71.3 deg         >= 50 deg
amp16                     amp_loop       ss_passives_low   worst open-loop gain, 0.66 to 1.14 V                                   78.0 dB          >= 66 dB
bias                      bias_currents  ss_passives_low   fast IBX                                                               2.18 uA          none set (2.25 uA by design)
bias                      bias_currents  ss_passives_low   IBC                                                                    0.51 uA          none set (0.5 uA by design)
mux2                      mux_settle     ss_passives_low   slowest settling to 0.1 LSB                                            192 ns           <= 500 ns
sar_dac                   dac_convert    ss_passives_low   wrong codes of 3                                                       0                0
comp                      comp_noise     ss_passives_low   wrong decisions of 7 (+-0.6, +-5 mV)                                   0                0
comp                      comp_noise     ss_passives_low   input noise with kT/C (estimate from .noise)                           156 uV rms       <= 500 uV rms
core with amplifiers      stability      ss_passives_low   worst loop phase margin (16 loops)                                     51.6 deg         >= 50 deg (55 aimed)
amp16 with mux2, sar_dac  stability      ss_passives_low   worst amplifier phase margin (12 cases)                                72.9 deg         >= 50 deg
core with amplifiers      stability      ss_passives_low   systematic offset                                                      -0.029 mV        <= 0.3 mV in magnitude
core with amplifiers      stability      ss_passives_low   slow-mode error at 2 nA                                                0.24 % of pitch  none set
========================  =============  ================  =====================================================================  ===============  ============================

Every testbench ran to its end at every crossing with no simulator error. The
phase margins of the centroid loops are lowest at ss_passives_low (51.6 deg with
0.29 pF), where the low MIM corner leaves the least capacitance on each network
output. The comparator's block testbench first made 2 wrong decisions at
ff_passives_high, both at +0.6 mV. The cause was the testbench: an ideal top plate
that did not follow the MIM corner as the comparator's own INNI capacitor does, and a
reset switch that left -0.35 mV on the input (design failures, Converter). With the
DAC's top plate as its input the comparator decides every case at every crossing.

Open: core saturation margin
----------------------------

The core misses its saturation margin of 50 mV at every crossing, as it does
at the sign-off corners (32.8 mV at ff, 37.8 mV at ss, 36.1 mV at tt). Two
devices limit it:

==========================  ===========================  =======================
Device                      Case                         Margin at ff, 1.98 V
==========================  ===========================  =======================
XCM2, minus-side cascode    2 nA spot on column 0, 70 C  33 mV
XP2, plus-side pair device  2 nA spot on column 0, 0 C   40 mV (37 mV at 1.62 V)
==========================  ===========================  =======================

With the spot on column 0 the far pair carries 120 pA, and its minus device
only about 40 pA, because OUT sits 27.5 mV below that pair's tap. At 70 C the
pair's Vgs at that current leaves about 0.19 V between OUT and the pair's
source for the minus device and its cascode together. Each needs 50 mV over a
Vdsat of about 48 mV, which is 0.2 V, so no single cascode gate can hold both
at their margin. The pairs are already at the least W/L (12) that keeps them
in weak inversion at 500 nA. The cascode bias is set so that the two limits
above are about equal.
