wurfspot-centroid datasheet
===========================

wurfspot-centroid is the spot-position channel of one 3x3 Shack-Hartmann cell in SKY130.
It gives you the X and Y centroids of the laser spot on the cell as two 8-bit codes, so
your wavefront loop reads two numbers instead of a whole frame.

Each pixel has two interleaved photodiodes, one on its column and one on its row. For
each axis, three nfet differential pairs take the column (or row) photocurrents as their
tails, with their plus gates on a shared res_high_po ladder at -15, 0 and +15 mV around
0.9 V. Every plus branch is summed into one cascoded pfet mirror whose output drives the
minus gates, so the output settles at the intensity-weighted mean of the ladder taps
with no division. A unity-gain OTA drives the mirror's gates from its summing node, so
the mirror can be large for matching without slowing the loop. A two-stage Miller
amplifier with a gain of 16, its input pair in an isolated p-well with the body on its
common source, lifts each centroid to the converter's range, and one 8-bit SAR with a binary MIM DAC and a StrongARM
comparator converts X and Y in turn. The SPEED pin selects the current range, the
amplifier bias and the conversion rate together.

Block diagram
-------------

::

   COL0 COL1 COL2 (X)          ROW0 ROW1 ROW2 (Y)        photocurrent nodes
     |    |    |                 |    |    |
   +-v----v----v-+            +--v----v----v--+
   |  agg3  X    |            |   agg3  Y     |   3 nfet pairs, one cascoded
   +------+------+            +------+--------+   pfet mirror each
     VLADL -[ ladder: -15 | 0 | +15 mV ]- VLADH      res_high_po ladder (core)
          | CX                       | CY
     +----v----+                +----v----+
     | amp16 X |                | amp16 Y |     two-stage Miller, gain 16 to VREF
     +----+----+                +----+----+
          +-------- mux2 (SELX, SELY) -----+
                          | VIN
            +-------------v-----------+   +-----------+
            | sar_dac 8 bit MIM       |-->| comp      |--> sar_ctrl --> CODE_X, CODE_Y, VALID
            +-------------------------+   | StrongARM |
                                          +-----------+

The aggregation core (both networks and the ladder) is drawn in common centroid. Its
layout is shown at the end of this datasheet.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Pin
     - Kind
     - Use
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - COL0, COL1, COL2
     - analog input
     - column photodiode sums (X), current into the channel's sink, 0.15 pF each
   * - ROW0, ROW1, ROW2
     - analog input
     - row photodiode sums (Y), as the columns
   * - VLADL, VLADH
     - reference
     - ladder ends, 0.885 V and 0.915 V
   * - VREF
     - reference
     - 0.900 V, for the gain networks, the DAC reset and the comparator
   * - VREFP, VREFN
     - reference
     - 1.200 V and 0.600 V, the converter's full scale
   * - IBIAS
     - bias input
     - 1 uA pushed into the pin
   * - SPEED
     - logic input
     - high selects fast mode, low slow mode
   * - CLK
     - logic input
     - 1.6 MHz
   * - RST_N
     - logic input
     - low resets the controller
   * - CODE_X[7:0], CODE_Y[7:0]
     - logic output
     - registered codes of the two axes
   * - VALID
     - logic output
     - high for one CLK period when a new code is loaded

Operating conditions
--------------------

Every figure below was simulated at these conditions, with the references and the bias
applied through 100 Ohm and decoupled by 100 nF at the pin, and the logic inputs driven
through 1 kOhm with 2 ns edges. Other clock rates are not characterised.

.. list-table::
   :header-rows: 1
   :widths: 46 10 10 10 12

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.62
     - 1.80
     - 1.98
     - V
   * - Temperature (sensor board)
     - 0
     - 27
     - 70
     - C
   * - Spot current a photodiode, fast mode
     - 50
     -
     - 500
     - nA
   * - Spot current a photodiode, slow mode
     - 2
     -
     - 50
     - nA
   * - Background on every other pixel
     -
     - 2
     -
     - % of the spot
   * - Capacitance of each photodiode node
     -
     - 0.15
     -
     - pF
   * - CLK frequency
     -
     - 1.6
     -
     - MHz
   * - IBIAS
     -
     - 1.0
     -
     - uA
   * - Load on each logic output
     -
     - 10
     -
     - fF

Electrical characteristics
--------------------------

Each figure is the worst over the testbench's own cases at one corner, and Min, Typ and
Max are taken over the three sign-off corners: tt (1.8 V, 27 C), ss (1.62 V, 0 C,
resistors and capacitors high) and ff (1.98 V, 70 C, resistors and capacitors low). Typ
is the tt figure. For settling and both phase margins the worst column is taken over the
sign-off corners and the twenty crossings of ``signoff/crossings.toml`` (``make
crossings``), and the crossing is named. Unless a row says otherwise, every figure comes
from run N, the final clean-clone ``.ci/run``, with the aggregation core, the amplifiers and the DAC extracted
by Magic (capacitance only) and the bias block, mux and comparator simulated from their
schematics, all on transistors and with nominal devices except the offset rows. The
sign-off tool's own table calls this netlist "schematic", because not every block is drawn. The testbench is
named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 34 8 8 8 10 14 18

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Testbench, source
   * - Centroid error, fast mode, 50 and 500 nA, a spot on one pixel or split across two
     - 1.69
     - 2.67
     - 3.64
     - % of pitch
     - at most 8
     - channel, run N, extracted blocks
   * - Code against the ideal quantisation of the sampled amplifier output
     - 0.50
     - 0.50
     - 0.61
     - LSB
     - at most 1
     - channel, run N, extracted blocks
   * - Centroid error, slow mode, 2 nA, static
     - 0.59
     - 1.90
     - 4.83
     - % of pitch
     - none set
     - stability, run N, extracted blocks
   * - Settling to 2 % of a step to the next pixel, both directions, fast mode, 50 nA
     - 7.94
     - 7.95
     - 9.55
     - us
     - at most 10
     - settle, run N, extracted blocks; Max at ss, 1.62 V, 70 C, high passives (crossings)
   * - Settling to 2 %, both directions, slow mode, 2 nA
     - 146.2
     - 153.7
     - 178.8
     - us
     - at most 200
     - settle, run N, extracted blocks; Max at ss, 1.62 V, 70 C, high passives (crossings)
   * - Centroid loop phase margin, both ends of both ranges, both axes
     - 53.7
     - 56.3
     - 56.6
     - deg
     - at least 50
     - stability, run N, extracted blocks; Min at ss, 1.98 V, 0 C, low passives, 50 nA slow (crossings)
   * - Amplifier phase margin in the channel at a gain of 16, with and without the converter load, 50 and 500 nA in fast bias, 2 and 50 nA in slow
     - 57.1
     - 66.1
     - 66.5
     - deg
     - at least 50
     - stability, run N, extracted amplifier; Min at ss, 1.62 V, 70 C, low passives, 500 nA fast (crossings)
   * - Start-up from the supply ramp, fast mode, 50 nA
     - 53.5
     - 53.6
     - 53.8
     - us
     - at most 100
     - startup, run N, extracted blocks, spot on pixel (0,0)
   * - Start-up from the supply ramp, slow mode, 2 nA
     - 265.9
     - 357.8
     - 413.0
     - us
     - at most 2000
     - startup, run N, extracted blocks, spot on pixel (2,2)
   * - Systematic offset at the ladder, centred spot, 50 nA
     - -0.031
     - 0.021
     - 0.080
     - mV
     - none set
     - stability, run N, extracted blocks
   * - Loop noise at the network output, 50 nA, 1 Hz to 100 MHz (an estimate from .noise)
     - 247
     - 271
     - 301
     - uV rms
     - none set
     - stability, run N, extracted blocks
   * - Offset sigma before trim, largest of the six single-pixel positions, 30 samples
     - 1.44
     - 1.46
     - 1.48
     - mV
     - at most 2
     - offset, run N, extracted blocks
   * - Offset 3 sigma after a zero calibration, worst edge position, 30 samples
     - 2.34
     - 2.35
     - 2.35
     - mV
     - none set
     - offset, run N, extracted blocks
   * - Supply power, fast mode, logic included
     - 
     - 115.1
     - 
     - uW
     - below 170
     - power, run N, extracted blocks
   * - Supply power, slow mode, logic included (composed, see the note)
     - 
     - 18.1
     - 
     - uW
     - below 25 (stretch)
     - power, run N, extracted blocks
   * - DNL, worst of 5 mismatch samples
     - 0.157
     - 0.219
     - 0.251
     - LSB
     - at most 0.5
     - linearity, run N, model
   * - SNDR, +-0.9 pitch at 1 kHz, 50 nA, worst of 5 mismatch samples
     - 31.2
     - 32.4
     - 33.6
     - dB
     - at least 44 (stretch), missed
     - linearity, run N, model
   * - SNDR as above, 500 nA
     - 35.4
     - 36.9
     - 37.9
     - dB
     - none set
     - linearity, run N, model
   * - Comparator input noise (an estimate from .noise), worst sample
     - 143
     - 146
     - 280
     - uV rms
     - none set
     - linearity, run N, schematic comparator
   * - Model against the transistors on fast settling time
     - 13.3
     - 14.2
     - 14.2
     - %
     - at most 15
     - model, run N, model and extracted blocks

Power is given at tt alone, as the specification asks. Of the fast-mode power, the analog
channel draws 111.7 uW and the controller with its pin buffers 3.45 uW, and the references
and ladder ends deliver a net -0.01 uW. The two active diodes draw about 25 uA of it in
fast mode.

A slow slot is 250 us, too long to simulate whole at transistor level, so the slow-mode
figure is composed from short runs. The analog channel, started from reset in slow mode,
draws 15.12 uW in track once its bias has settled (36 clocks simulated). The energy that a
fast slot draws above its own track power, which is the conversion, the mux kick and the
park, adds 0.09 uW when spread over a slow slot. The controller in kit cells draws 2.85 uW
in a clock of slow track and 3.71 uW in a clock that converts or starts a slot. Weighted by
their counts in a slow slot (389 and 11), they add 2.77 and 0.10 uW. The composition leaves
out any change of the track power over the remaining 354 clocks of a slow track phase.

Slot timing
-----------

The controller converts one axis a slot, X first after a reset, and alternates X and Y.
Each axis is therefore converted every 20 us (50 kS/s) in fast mode and every 500 us
(2 kS/s) in slow mode. The table gives the events of a slot as the controller runs
them. CLK n is the clock period that begins with the slot's n-th rising edge, counted
from 0, and times are from the slot's first rising edge at 1.6 MHz.

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Event
     - Fast slot (16 CLK, 10 us)
     - Slow slot (400 CLK, 250 us)
   * - The mux connects the axis's amplifier, and the DAC's bottom plates track VIN with its top plate on VREF
     - CLK 0 rising, 0 us
     - CLK 0 rising, 0 us
   * - The top-plate reset opens (the sampling instant)
     - CLK 5 falling, 3.44 us
     - CLK 389 falling, 243.44 us
   * - The mux opens and the bottom plates leave VIN
     - CLK 6 rising, 3.75 us
     - CLK 390 rising, 243.75 us
   * - The first trial (MSB) is applied
     - CLK 6 falling, 4.06 us
     - CLK 390 falling, 244.06 us
   * - Comparator strobes, MSB first, each decided on the falling edge
     - CLK 7 to 14 rising, 4.38 to 8.75 us
     - CLK 391 to 398 rising, 244.38 to 248.75 us
   * - The code is loaded into CODE_X or CODE_Y, VALID is high for one CLK, and a park pulse returns every bottom plate to VREF
     - CLK 15 rising, 9.38 us
     - CLK 399 rising, 249.38 us
   * - The next slot starts on the other axis
     - 10 us
     - 250 us

A code is held until the same axis is loaded again, so you can read it at any time
from VALID until 20 us (fast) or 500 us (slow) later. Because the DAC is parked on VREF
after every conversion, the step that the mux puts on an amplifier at the start of a
slot is at most the distance of its own output from 0.9 V, whatever the other axis held.

Using the channel
-----------------

Reading a code
^^^^^^^^^^^^^^

A code k stands for the position (k + 0.5 - 128) / 102.4 pitch, where one pitch is the
distance between pixel centres. Code 128 holds the centre, and 102.4 codes span one
pitch. The channel reports the intensity-weighted centroid of all that the cell
receives, background included, so a lone spot on an edge pixel reads -0.845 or +0.845
pitch (codes 42 and 214) rather than -1 or +1.

Reset and the first codes
^^^^^^^^^^^^^^^^^^^^^^^^^

While RST_N is low the mux is open, the DAC's top plate and every bottom plate sit on
VREF, and the bias is held in fast mode. The release of RST_N is synchronised to CLK,
and the first slot (X) starts on the third rising edge of CLK after RST_N rises. The
first code of each axis after a reset is not flagged, so VALID first rises for X at
CLK 15 of the third slot (29.4 us after the first slot starts in fast mode, 749 us in
slow mode) and for Y one slot later.

VALID marks the order of the slots only, not the settling of the analog chain. After
power-up, wait the start-up time in the table (54 us in fast mode at 50 nA, 413 us in
slow mode at 2 nA) before you use a code. After the spot moves, a code taken within the
settling time reflects a position still on its way. In fast mode the settling time
(under 10 us) is shorter than the 20 us between two conversions of one axis, so the
second code of an axis after a move is settled.

Choosing the speed
^^^^^^^^^^^^^^^^^^

Set SPEED high for spot currents of 50 to 500 nA and low for 2 to 50 nA. SPEED switches
the amplifier bias (about 18 uA an amplifier in fast mode and 2 uA in slow mode), the
active diodes' bias (about 12 uA each in fast mode and 0.7 uA in slow mode) and the slot
length together. Set SPEED before you release RST_N to start in that mode, because
the controller loads the pin while it synchronises the reset and the first slot runs
in the pin's mode. A change of SPEED while the channel runs is synchronised by two
flip-flops and takes effect at the next slot boundary, which in slow mode can be up to
250 us later. The bias switches at that boundary, which kicks each network's output by
up to 92 mV at the ladder (block testbench core_diode, schematic, ff). It is back within
0.1 mV 100 us later, and the first code of each axis in the new mode is not flagged VALID.

Offset and zero calibration
---------------------------

Mismatch shifts the centroid that the channel reports. The offset testbench solves both
networks and both amplifiers with a 50 nA spot on each diagonal pixel and adds the
comparator's trip point divided by the amplifier gain, so it gives each of the six
single-pixel positions an offset referred to the ladder (15 mV a pitch, so 1 mV is
6.7 % of pitch). The table gives 3 sigma of each position over the 30 mismatch samples
of run N, before any calibration and after a zero calibration.

The zero calibration that the table assumes is the usual one at the system level. With
the spot on the centre pixel, you store each axis's reading as its zero and subtract it
from every later reading of that axis. The centre positions are then exactly zero, and
the edge positions keep what differs between their offset and the centre's.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - 3 sigma at the ladder (mV)
     - X col 0
     - X col 1
     - X col 2
     - Y row 0
     - Y row 1
     - Y row 2
   * - before trim, tt
     - 2.75
     - 2.07
     - 2.43
     - 2.97
     - 2.95
     - 2.52
   * - before trim, ss
     - 2.73
     - 2.05
     - 2.39
     - 2.91
     - 2.86
     - 2.45
   * - before trim, ff
     - 2.81
     - 2.12
     - 2.49
     - 3.03
     - 3.04
     - 2.59
   * - after the zero calibration, tt
     - 2.35
     - 0
     - 2.18
     - 2.32
     - 0
     - 2.11
   * - after the zero calibration, ss
     - 2.35
     - 0
     - 2.19
     - 2.33
     - 0
     - 2.11
   * - after the zero calibration, ff
     - 2.34
     - 0
     - 2.18
     - 2.31
     - 0
     - 2.10

Before trim, the sign-off figure is the signed offset of largest magnitude among the six
positions of each sample, and its 3 sigma is 4.37 mV at tt, 4.33 mV at ss and 4.43 mV at
ff (sigma 1.46, 1.44 and 1.48 mV, against the 2 mV limit). Most of what remains after the
zero calibration is each pair's own mismatch weighted by its share of the current, which
differs between positions, so the calibration removes the amplifier's and comparator's
share and little else: 2.35 mV (16 % of pitch) at 3 sigma remains at the worst edge. If
your system needs less, calibrate each axis at all three single-pixel positions and
correct each reading by the offset interpolated at its code. Sample n of the offset
testbench uses the same seed at every corner, which is why the calibrated figures barely
change between corners.

With 30 samples the figure's standard error is about 13 %, and it moves by that much
when the draws change. Run M gave 1.71 mV at ff on the core before its pair fingers were
stacked with their cascodes. The stacked core has more device instances, so every device
takes other draws, and the fall to 1.48 mV was not separated from that.

Plots
-----

Every plot below was written by ``doc/plots.py`` from the finished build folder of run
N (``python3 doc/plots.py build/signoff/channel --run "run N"``), and each names its run
in its title. The PNG files are generated and committed with that script.

.. figure:: plot_codes.png
   :alt: code against spot position at tt, ss and ff

   Code against the intensity-weighted spot position for the eleven spots of the channel
   testbench, both axes, 50 nA, at tt, ss and ff, and the distance of each code from the
   ideal in % of pitch (run N, extracted blocks).

.. figure:: plot_settle.png
   :alt: fast and slow settling waveforms

   Amplifier output after the spot steps from an edge pixel to the centre, fast mode at
   50 nA and slow mode at 2 nA, with the converter held in track on the axis, at each
   corner. The legend gives each 2 % settling time (settle testbench, run N, extracted
   blocks).

.. figure:: plot_loop_margin.png
   :alt: loop phase margin against spot current

   Worst phase margin of the two centroid loops at each end of each range, with the
   spot on an edge or the centre pixel, fast bias (filled) and slow bias (open). Each
   loop is loaded by its amplifier, and the X loop also by the converter in track
   (stability testbench, run N, extracted blocks).

.. figure:: plot_offset.png
   :alt: offset histograms before and after a zero calibration

   Offsets of the six single-pixel positions over 30 mismatch samples at each corner,
   before trim, and of the four edge positions after a zero calibration with the spot
   centred (offset testbench, run N, extracted blocks).

.. figure:: plot_dnl.png
   :alt: DNL against code on the model

   DNL of codes 1 to 254 on the model, with the DAC weights and comparator noise of each
   of the 5 mismatch samples at each corner (linearity testbench, run N, model).

Layout
------

Three blocks are drawn, each by its own short script under ``layout/`` on the device
primitives of ``layout/devices.py``, and ``make layout`` draws them all. Each passes DRC
with zero errors in KLayout's deck and Magic's full rules and matches its schematic in LVS.
Every channel figure above is simulated with the three drawn blocks extracted by Magic
(capacitance only), and the bias block, mux, comparator and controller as schematics.

.. list-table::
   :header-rows: 1
   :widths: 14 40 16 14 16

   * - Block
     - Drawing
     - Size (um)
     - Area (um2)
     - Wiring (fF)
   * - core
     - Both networks with their active diodes, input pairs ABBA in four rows with each finger stacked on its own cascode finger, the ladder in common centroid, spines shielded between X and Y
     - 144.4 x 251.6
     - 36 338
     - 2291
   * - amp16
     - Input pair ABBA with dummies in an isolated p-well over deep n-well, cascodes, mirror and second stage beside it, Cc and the lead capacitor as one MIM each, the 16 gain units interleaved in one row between dummies
     - 110.0 x 129.0
     - 14 181
     - 868
   * - sar_dac
     - 256 unit MIMs in a 16 x 16 common-centroid array inside a ring of dummy units, the top plate over the array above a grounded met2 shield, switches and drivers in bit slices below
     - 73.7 x 143.5
     - 10 574
     - 2169

Each drawn block has a row of its own, judged on its extracted netlist at tt, ss and ff
with nominal devices. The amplifier's loop is broken between its ports INN and FB, which
the channel joins, and it carries the bias block and the converter in track as in the
channel. INP is fed through 1 MOhm and 0.75 pF rather than by the network, so these rows
are the amplifier's own margin, not its margin in the channel. The DAC's DNL comes from the charge that each bit group draws from a held top
plate.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 10 20

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
   * - Amplifier loop phase margin, beta 1/16, converter in track, fast bias
     - 72.4
     - 75.6
     - 77.2
     - deg
     - at least 50
   * - The same, slow bias
     - 71.1
     - 72.6
     - 74.5
     - deg
     - at least 50
   * - Closed-loop DC gain against 16, fast bias
     - -0.070
     - -0.045
     - +0.026
     - %
     - none set
   * - The same, slow bias
     - -0.237
     - -0.101
     - -0.084
     - %
     - none set
   * - DAC DNL from the group charges, nominal devices
     - 0.072
     - 0.086
     - 0.103
     - LSB
     - at most 0.5
   * - Top plate's parasitic capacitance against the array's, the comparator's input included
     - 0.047
     - 0.058
     - 0.071
     -
     - none set

The amplifier figures come from ``signoff/amp16.toml`` and the DAC figures from
``signoff/sar_dac.toml`` in run N. The gain error follows the loop gain (about -1/T at
66.5 dB) and the input pair's offset moving with the common mode, which is why it turns
positive at ss in fast bias. The extracted amplifier carries no well junctions as devices,
because Magic extracts none. Their zero-bias charge is kept as wiring capacitance (160 fF
from the pair's tail to VDD), and on the schematic the junctions moved the margin by at
most 0.5 degrees.

.. figure:: core_layout.png
   :alt: layout of the aggregation core

   The aggregation core, 144.4 by 251.6 um (written by ``layout/picture.py`` from the GDS
   of ``make layout``).

.. figure:: amp16_layout.png
   :alt: layout of the amplifier

   The amplifier, 110.0 by 129.0 um: the gain row on the left, the Miller and lead
   capacitors at the top, the isolated p-well of the input pair below them.

.. figure:: sar_dac_layout.png
   :alt: layout of the DAC

   The DAC, 73.7 by 143.5 um: the array with its dummy ring at the top, the switch and
   driver slices below.

Open items
----------

Every row of the specification is met on the three drawn blocks at the sign-off corners,
and ``signoff/pending`` is empty. Settling and both phase margins are also met at the
twenty crossings of ``signoff/crossings.toml``. The SNDR on the model misses its stretch
target of 44 dB (31.2 dB at ff and 50 nA), because the noise at the amplifier output is
about 1 LSB at the converter. At the crossings the fast step settles in 9.55 us, the loop
keeps 53.7 degrees and the amplifier 57.1 degrees, which meet their limits but not the
8.5 us, 55 degrees and 60 degrees aimed. The model agrees with the transistors' fast
settling within 14.2 %, close to its 15 % limit. The core's devices keep 36.4 mV over
saturation at 2 nA and 70 C against the 50 mV aimed (block testbench core_headroom,
schematic core, ``make crossings``).
