Crossings
=========

The three sign-off corners pair slow transistors with a cold, low supply and
high passives, and fast transistors with a hot, high supply and low passives.
The crossings below take the other combinations that the specification's
ranges allow. The settle and stability testbenches run on the drawn core,
amplifier and DAC at every crossing of ``signoff/crossings.toml``, and each
block's shortest testbench runs once at five crossings on the schematic.

Settling and margins on the drawn blocks
----------------------------------------

``signoff/crossings.toml`` crosses the supply (1.62 and 1.98 V) and the
temperature (0 and 70 C) with tt, ss and ff transistors and their sign-off
passives, and with ss against low and ff against high passives: twenty corners
in all. The core, the amplifier and the DAC are extracted (capacitance only),
and the bias, mux and comparator are schematics. Each figure below is the worst
of its testbench's cases at that corner: settling over X and Y and both
step directions, the loop margin over both axes at both ends of both ranges, and
the amplifier's margin at 50 and 500 nA in fast bias and 2 and 50 nA in slow,
with and without the converter load.

==================  =============  =============  ===========  ================
Corner              Fast settling  Slow settling  Loop margin  Amplifier margin
                    (<= 10 us)     (<= 200 us)    (>= 50 deg)  (>= 50 deg)
==================  =============  =============  ===========  ================
tt_1v62_0c          7.41 us        140.8 us       55.1 deg     65.3 deg
tt_1v62_70c         9.03 us        172.8 us       57.5 deg     64.5 deg
tt_1v98_0c          7.36 us        140.2 us       55.1 deg     66.3 deg
tt_1v98_70c         8.99 us        172.4 us       57.4 deg     66.2 deg
ss_1v62_0c          7.94 us        146.2 us       55.9 deg     66.5 deg
ss_1v62_70c         9.55 us        178.8 us       58.2 deg     64.9 deg
ss_1v98_0c          7.86 us        145.6 us       55.8 deg     70.5 deg
ss_1v98_70c         9.45 us        178.2 us       58.2 deg     70.3 deg
ff_1v62_0c          6.93 us        136.0 us       54.3 deg     61.2 deg
ff_1v62_70c         8.65 us        167.7 us       56.6 deg     61.3 deg
ff_1v98_0c          6.90 us        135.4 us       54.3 deg     61.6 deg
ff_1v98_70c         8.64 us        167.6 us       56.6 deg     61.8 deg
ss_low_1v62_0c      7.04 us        138.3 us       53.8 deg     57.1 deg
ss_low_1v62_70c     8.68 us        169.8 us       56.0 deg     57.1 deg
ss_low_1v98_0c      6.96 us        137.8 us       53.7 deg     60.5 deg
ss_low_1v98_70c     8.62 us        169.4 us       55.6 deg     60.7 deg
ff_high_1v62_0c     7.82 us        143.4 us       56.5 deg     70.3 deg
ff_high_1v62_70c    9.42 us        176.3 us       58.8 deg     71.0 deg
ff_high_1v98_0c     7.77 us        142.7 us       56.5 deg     70.2 deg
ff_high_1v98_70c    9.37 us        176.3 us       58.8 deg     70.8 deg
==================  =============  =============  ===========  ================

Settling is slowest at 70 C, where each subthreshold device's gm at a given
current falls with U_T, and slower again with high passives. The margins are
lowest with low passives, which leave the least capacitance on each network
output. The loop's worst case is a 50 nA spot in slow bias, and the amplifier's
a 500 nA spot in fast bias, where the network rather than a resistor drives its
input. The stability testbench's systematic offset stays within 0.08 mV of zero,
and its slow-mode error at 2 nA, which has no limit, is 0.6 to 4.8 % of pitch,
highest at 1.98 V and 70 C.

CI runs the four rows of ``signoff/crossings.toml`` at the corners that bound
them: both settling rows at ss_1v62_70c and ff_high_1v98_70c, and both margin
rows at ss_low_1v62_0c and ss_low_1v62_70c. In run N they passed with the
figures of the table above, beside the channel's sign-off.

Block testbenches
-----------------

The five crossings of the block testbenches are these:

================  =======  ======  ===========  =========
Crossing          Process  Supply  Temperature  Res, cap
================  =======  ======  ===========  =========
ff_low_supply     ff       1.62 V  70 C         low
ss_high_supply    ss       1.98 V  0 C          high
ss_hot            ss       1.62 V  70 C         high
ff_passives_high  ff       1.98 V  70 C         high
ss_passives_low   ss       1.62 V  0 C          low
================  =======  ======  ===========  =========

Each testbench runs through ``tools/run_block.sh`` with the models of the
crossing, and its log is written to ``build/crossings/BENCH.CROSSING.log``.
Note that ``core_headroom`` sweeps the supply (1.62 and 1.98 V) and the
temperature (0 and 70 C) itself, so at a crossing only its process and passives
are the crossing's. The core's and the amplifier's testbenches were run again on
the present schematic, with stacked pair fingers, the damped output capacitor
and Cc of 0.65 pF:

================  ==================  ==============  ======================  ===============  ================
Crossing          core_diode margin   mode-change     core_headroom margin    amp_loop margin  amp_loop A0
                  (no limit)          kick at CX      (>= 50 mV aimed)        (>= 50 deg)      (>= 66 dB aimed)
================  ==================  ==============  ======================  ===============  ================
ff_low_supply     49.0 deg            91 mV           36.4 mV, missed         71.6 deg         72.6 dB
ss_high_supply    50.3 deg            76 mV           37.9 mV, missed         75.1 deg         85.5 dB
ss_hot            51.3 deg            85 mV           37.9 mV, missed         75.9 deg         59.1 dB, missed
ff_passives_high  55.6 deg            90 mV           36.4 mV, missed         75.6 deg         76.4 dB
ss_passives_low   43.7 deg            77 mV           37.9 mV, missed         71.3 deg         70.3 dB
================  ==================  ==============  ======================  ===============  ================

The active diode's loop is least damped in slow mode at 50 nA, the top of that
range, and at ss_passives_low (43.7 deg). It has no limit of its own, and the
centroid loop around it keeps its margin there (table above). At ss_hot the
amplifier's open-loop gain falls to 59.1 dB in fast mode with its output at
1.14 V, because its second stage leaves little Vsd at 1.62 V and 70 C, and its
GBW there is 4.6 MHz with the converter load against the 8 MHz aimed. At an
edge spot this is a gain error of about 1.8 %, 1.5 % of pitch, inside the
centroid budget. It is listed in the design failures and not mended.

Running them
------------

Run both sets from the project's root::

    make crossings

The drawn set runs first, through ``signoff sim`` on every core, and writes
its runs to ``build/crossings/drawn`` and its figures to
``build/crossings/drawn.log``. Each of its corners costs about 1.8 CPU minutes of
settling and 3.9 of stability on this machine (tt, ``signoff sim``). The block set then runs on one
thread.

Bias, mux, DAC and comparator
-----------------------------

These testbenches do not load the core or the amplifier's compensation, so the
stacked core did not bring them to run again. The bias rows are from the core as
first settled for layout, the mux and DAC rows from the drawn DAC with its lvt
VREFN switches and its wire estimates, and the comparator rows from its testbench
with the DAC's top plate as its input.

========================  =============  ================  =====================================================================  ===============  ============================
Block                     Bench          Crossing          Figure                                                                 Value            Limit
========================  =============  ================  =====================================================================  ===============  ============================
bias                      bias_currents  ff_low_supply     fast IBX                                                               2.22 uA          none set (2.25 uA by design)
bias                      bias_currents  ff_low_supply     IBC                                                                    0.51 uA          none set (0.5 uA by design)
mux2                      mux_settle     ff_low_supply     slowest settling to 0.1 LSB                                            80 ns            <= 500 ns
sar_dac                   dac_convert    ff_low_supply     wrong codes of 3                                                       0                0
comp                      comp_noise     ff_low_supply     wrong decisions of 7 (+-0.6, +-5 mV)                                   0                0
comp                      comp_noise     ff_low_supply     input noise with kT/C (estimate from .noise)                           345 uV rms       <= 500 uV rms
bias                      bias_currents  ss_high_supply    fast IBX                                                               2.23 uA          none set (2.25 uA by design)
bias                      bias_currents  ss_high_supply    IBC                                                                    0.51 uA          none set (0.5 uA by design)
mux2                      mux_settle     ss_high_supply    slowest settling to 0.1 LSB                                            83 ns            <= 500 ns
sar_dac                   dac_convert    ss_high_supply    wrong codes of 3                                                       0                0
comp                      comp_noise     ss_high_supply    wrong decisions of 7 (+-0.6, +-5 mV)                                   0                0
comp                      comp_noise     ss_high_supply    input noise with kT/C (estimate from .noise)                           118 uV rms       <= 500 uV rms
bias                      bias_currents  ss_hot            fast IBX                                                               2.21 uA          none set (2.25 uA by design)
bias                      bias_currents  ss_hot            IBC                                                                    0.51 uA          none set (0.5 uA by design)
mux2                      mux_settle     ss_hot            slowest settling to 0.1 LSB                                            251 ns           <= 500 ns
sar_dac                   dac_convert    ss_hot            wrong codes of 3                                                       0                0
comp                      comp_noise     ss_hot            wrong decisions of 7 (+-0.6, +-5 mV)                                   0                0
comp                      comp_noise     ss_hot            input noise with kT/C (estimate from .noise)                           189 uV rms       <= 500 uV rms
bias                      bias_currents  ff_passives_high  fast IBX                                                               2.27 uA          none set (2.25 uA by design)
bias                      bias_currents  ff_passives_high  IBC                                                                    0.51 uA          none set (0.5 uA by design)
mux2                      mux_settle     ff_passives_high  slowest settling to 0.1 LSB                                            42 ns            <= 500 ns
sar_dac                   dac_convert    ff_passives_high  wrong codes of 3                                                       0                0
comp                      comp_noise     ff_passives_high  wrong decisions of 7 (+-0.6, +-5 mV)                                   0                0
comp                      comp_noise     ff_passives_high  input noise with kT/C (estimate from .noise)                           262 uV rms       <= 500 uV rms
bias                      bias_currents  ss_passives_low   fast IBX                                                               2.18 uA          none set (2.25 uA by design)
bias                      bias_currents  ss_passives_low   IBC                                                                    0.51 uA          none set (0.5 uA by design)
mux2                      mux_settle     ss_passives_low   slowest settling to 0.1 LSB                                            192 ns           <= 500 ns
sar_dac                   dac_convert    ss_passives_low   wrong codes of 3                                                       0                0
comp                      comp_noise     ss_passives_low   wrong decisions of 7 (+-0.6, +-5 mV)                                   0                0
comp                      comp_noise     ss_passives_low   input noise with kT/C (estimate from .noise)                           156 uV rms       <= 500 uV rms
========================  =============  ================  =====================================================================  ===============  ============================

Every testbench ran to its end at every crossing with no simulator error. The
comparator's block testbench first made 2 wrong decisions at ff_passives_high,
both at +0.6 mV. The cause was the testbench: an ideal top plate that did not
follow the MIM corner as the comparator's own INNI capacitor does, and a reset
switch that left -0.35 mV on the input (design failures, Converter). With the
DAC's top plate as its input the comparator decides every case at every crossing.

Open: core saturation margin
----------------------------

The core misses its saturation margin of 50 mV at every crossing, as it does
at the sign-off corners (36.4 mV at ff, 37.9 mV at ss, 37.3 mV at tt, block
testbench on the schematic). The pair devices limit it, with their cascodes
now a few millivolts clear:

===========================  ===========================  ==================
Device                       Case                         Margin at ff
===========================  ===========================  ==================
XM1, minus device of pair 1  2 nA spot on column 2, 70 C  36.4 mV at 1.62 V
XP2, plus device of pair 2   2 nA spot on column 1, 70 C  36.5 mV at 1.62 V
===========================  ===========================  ==================

With a 2 nA spot the dark pairs carry about 120 pA, and their minus devices only
about 40 pA. At 70 C the pair's Vgs at that current leaves about 0.19 V between
OUT and the pair's source for a pair device and its cascode together. Each needs
50 mV over a Vdsat of about 48 mV, which is 0.2 V, so no single cascode gate can
hold both at their margin. The pairs are already at the least W/L (12) that keeps
them in weak inversion at 500 nA.
