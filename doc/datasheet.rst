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
with no division. A two-stage Miller amplifier with a gain of 16 lifts each centroid to
the converter's range, and one 8-bit SAR with a binary MIM DAC and a StrongARM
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
is the tt figure. Unless a row says otherwise, every figure comes from run G, a
clean-clone ``.ci/run`` of commit 3efeff9, with the aggregation core extracted by Magic
(capacitance only) and the other blocks simulated from their schematics, all on
transistors and with nominal devices except the offset rows. The sign-off tool's own
table calls this netlist "schematic", because not every block is drawn. The testbench is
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
     - 2.44
     - 2.67
     - 4.62
     - % of pitch
     - at most 8
     - channel, run G, extracted core
   * - Code against the ideal quantisation of the sampled amplifier output
     - 0.49
     - 0.49
     - 0.57
     - LSB
     - at most 1
     - channel, run G, extracted core
   * - Centroid error, slow mode, 2 nA, static
     - 0.52
     - 1.50
     - 3.85
     - % of pitch
     - none set
     - stability, run G, extracted core
   * - Settling to 2 % of a step to the next pixel, fast mode, 50 nA
     - 8.45
     - 8.80
     - 9.56
     - us
     - at most 10
     - settle, run G, extracted core
   * - Settling to 2 %, slow mode, 2 nA
     - 157.3
     - 165.8
     - 179.3
     - us
     - at most 200
     - settle, run G, extracted core
   * - Centroid loop phase margin, 2 to 500 nA, both axes
     - 52.4
     - 52.4
     - 53.0
     - deg
     - at least 50
     - stability, run G, extracted core
   * - Amplifier phase margin at a gain of 16, with and without the converter load
     - 74.4
     - 74.8
     - 75.1
     - deg
     - at least 50
     - stability, run G, schematic amplifier
   * - Start-up from the supply ramp, fast mode, 50 nA
     - 56.1
     - 56.1
     - 56.3
     - us
     - at most 100
     - startup, run G, extracted core
   * - Start-up from the supply ramp, slow mode, 2 nA
     - 301.5
     - 320.7
     - 343.0
     - us
     - at most 2000
     - startup, run G, extracted core
   * - Systematic offset at the ladder, centred spot, 50 nA
     - -0.028
     - 0.024
     - 0.081
     - mV
     - none set
     - stability, run G, extracted core
   * - Loop noise at the network output, 50 nA, 1 Hz to 100 MHz (an estimate from .noise)
     - 130
     - 145
     - 166
     - uV rms
     - none set
     - stability, run G, extracted core
   * - Offset sigma before trim, largest of the six single-pixel positions, 30 samples
     - 2.03
     - 2.09
     - 2.14
     - mV
     - at most 2, missed
     - offset, run G, extracted core
   * - Offset 3 sigma after a zero calibration, worst edge position, 30 samples
     - 2.56
     - 2.57
     - 2.57
     - mV
     - none set
     - offset, run G, extracted core
   * - Supply power, fast mode, logic included
     -
     - 75.4
     -
     - uW
     - below 170
     - power, run G, extracted core
   * - Supply power, slow mode, logic included (composed, see the note)
     -
     - 23.2
     -
     - uW
     - below 25 (stretch)
     - power, run G, extracted core
   * - DNL, worst of 5 mismatch samples
     - 0.156
     - 0.156
     - 0.188
     - LSB
     - at most 0.5
     - linearity, run G, model
   * - SNDR, +-0.9 pitch at 1 kHz, 50 nA, worst of 5 mismatch samples
     - 33.5
     - 35.0
     - 35.5
     - dB
     - at least 44 (stretch), missed
     - linearity, run G, model
   * - SNDR as above, 500 nA
     - 37.0
     - 38.3
     - 39.2
     - dB
     - none set
     - linearity, run G, model
   * - Comparator input noise (an estimate from .noise), worst sample
     - 139
     - 139
     - 259
     - uV rms
     - none set
     - linearity, run G, schematic comparator
   * - Model against the transistors on fast settling time
     - 3.4
     - 4.0
     - 4.1
     - %
     - at most 15
     - model, run G, model and extracted core

Power is given at tt alone,
as the specification asks. Of the fast-mode power, the analog channel draws 71.9 uW
and the controller with its pin buffers 3.5 uW, and the references and ladder ends
deliver a net -0.05 uW.

A slow slot is 250 us, too long to simulate whole at transistor level, so the slow-mode
figure is composed from short runs. The analog channel, started from reset in
slow mode, draws 20.28 uW in track once its bias has settled (36 clocks simulated). The
energy that a fast slot draws above its own track power, which is the conversion, the
mux kick and the park, adds 0.08 uW when spread over a slow slot. The controller in kit
cells draws 2.85 uW in a clock of slow track and 3.71 uW in a clock that converts or
starts a slot. Weighted by their counts in a slow slot (389 and 11), they add 2.77 and
0.10 uW. The composition leaves out any change of the track power over the remaining
354 clocks of a slow track phase, which the run saw flat to within 0.01 % over its last
20 clocks.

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
power-up, wait the start-up time in the table (56 us in fast mode at 50 nA, 343 us in
slow mode at 2 nA) before you use a code. After the spot moves, a code taken within the
settling time reflects a position still on its way. In fast mode the settling time
(under 10 us) is shorter than the 20 us between two conversions of one axis, so the
second code of an axis after a move is settled.

Choosing the speed
^^^^^^^^^^^^^^^^^^

Set SPEED high for spot currents of 50 to 500 nA and low for 2 to 50 nA. SPEED switches
the amplifier bias (about 18 uA an amplifier in fast mode and 4 uA in slow mode) and the
slot length together. Set SPEED before you release RST_N to start in that mode, because
the controller loads the pin while it synchronises the reset and the first slot runs
in the pin's mode. A change of SPEED while the channel runs is synchronised by two
flip-flops and takes effect at the next slot boundary, which in slow mode can be up to
250 us later. The bias switches at that boundary, and the first code of each axis in the
new mode is not flagged VALID.

Offset and zero calibration
---------------------------

Mismatch shifts the centroid that the channel reports. The offset testbench solves both
networks and both amplifiers with a 50 nA spot on each diagonal pixel and adds the
comparator's trip point divided by the amplifier gain, so it gives each of the six
single-pixel positions an offset referred to the ladder (15 mV a pitch, so 1 mV is
6.7 % of pitch). The table gives 3 sigma of each position over the 30 mismatch samples
of run G, before any calibration and after a zero calibration.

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
     - 4.16
     - 4.72
     - 4.40
     - 3.43
     - 3.41
     - 3.75
   * - before trim, ss
     - 4.04
     - 4.60
     - 4.28
     - 3.32
     - 3.31
     - 3.65
   * - before trim, ff
     - 4.32
     - 4.89
     - 4.57
     - 3.57
     - 3.52
     - 3.87
   * - after the zero calibration, tt
     - 2.10
     - 0
     - 2.57
     - 2.39
     - 0
     - 2.01
   * - after the zero calibration, ss
     - 2.10
     - 0
     - 2.57
     - 2.39
     - 0
     - 2.01
   * - after the zero calibration, ff
     - 2.09
     - 0
     - 2.56
     - 2.38
     - 0
     - 2.00

Before trim, the sign-off figure is the signed offset of largest magnitude among the six
positions of each sample, and its 3 sigma is 6.26 mV at tt, 6.11 mV at ss and 6.42 mV at
ff (sigma 2.09, 2.04 and 2.14 mV, above the 2 mV limit, so the row stays open). Most
of the offset is common to the three positions of an axis, from the summing mirror and
the amplifier, which is why the zero calibration removes about half of it. What remains
at an edge, 2.57 mV (17 % of pitch) at 3 sigma, is each pair's own mismatch weighted by
its share of the current. If your system needs less, calibrate each axis at all three
single-pixel positions and correct each reading by the offset interpolated at its code.
Sample n of the offset testbench uses the same seed at every corner, which is why the
calibrated figures barely change between corners.

Plots
-----

Every plot below was written by ``doc/plots.py`` from the finished build folder of run
G (``python3 doc/plots.py build/signoff/channel --run "run G"``), and each names its run
in its title. The PNG files are generated and committed with that script.

.. figure:: plot_codes.png
   :alt: code against spot position at tt, ss and ff

   Code against the intensity-weighted spot position for the eleven spots of the channel
   testbench, both axes, 50 nA, at tt, ss and ff, and the distance of each code from the
   ideal in % of pitch (run G, extracted core).

.. figure:: plot_settle.png
   :alt: fast and slow settling waveforms

   Amplifier output after the spot steps from an edge pixel to the centre, fast mode at
   50 nA and slow mode at 2 nA, with the converter held in track on the axis, at each
   corner. The legend gives each 2 % settling time (settle testbench, run G, extracted
   core).

.. figure:: plot_loop_margin.png
   :alt: loop phase margin against spot current

   Worst phase margin of the two centroid loops at each end of each range, with the
   spot on an edge or the centre pixel, fast bias (filled) and slow bias (open). Each
   loop is loaded by its amplifier, and the X loop also by the converter in track
   (stability testbench, run G, extracted core).

.. figure:: plot_offset.png
   :alt: offset histograms before and after a zero calibration

   Offsets of the six single-pixel positions over 30 mismatch samples at each corner,
   before trim, and of the four edge positions after a zero calibration with the spot
   centred (offset testbench, run G, extracted core).

.. figure:: plot_dnl.png
   :alt: DNL against code on the model

   DNL of codes 1 to 254 on the model, with the DAC weights and comparator noise of each
   of the 5 mismatch samples at each corner (linearity testbench, run G, model).

Layout of the core
------------------

.. figure:: core_layout.png
   :alt: layout of the aggregation core

   The aggregation core, both networks and the ladder in common centroid, 89.7 by
   214.2 um (written by ``layout/picture.py`` from the GDS of ``make layout``).

Open items
----------

The offset sigma before trim misses its 2 mV limit by up to 0.14 mV, and the row is
listed with its reason in ``signoff/pending``. The SNDR on the model misses its stretch
target of 44 dB (33.5 dB at ff and 50 nA), because the loop noise at the network output
is about 1 LSB at the converter. The core's devices keep 32.8 mV over saturation at 2 nA
and 70 C against the 50 mV aimed (block testbench core_headroom, schematic core,
``make crossings``).
