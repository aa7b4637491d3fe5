# wurfspot-centroid

wurfspot-centroid is the spot-position channel of one 3x3 Shack-Hartmann cell for the
beam monitor of a laser-processing head, in SKY130. Two subthreshold aggregation networks
compute the X and Y centroids of the spot at the same time. Each network is three nfet
differential pairs whose tails are the column (or row) photocurrents, with every plus
branch summed into one cascoded pfet mirror and the output fed back to the minus gates, so
the output settles at the intensity-weighted mean of the ladder taps. The mirror's gates are
driven by a unity-gain OTA from the summing node (an active diode), so the large mirror
that the offset needs does not slow the loop. Two gain-of-16 Miller amplifiers, whose input
pairs sit in an isolated p-well with their body on their common source, lift the centroids
to the converter's range, and one 8-bit SAR with a
binary MIM DAC and a StrongARM comparator converts X and Y in turn. The wavefront loop
reads two codes every 20 us (fast) or 500 us (slow) instead of whole frames.

```
 COL0 COL1 COL2 (X)          ROW0 ROW1 ROW2 (Y)        photocurrent nodes, 0.15 pF each
   |    |    |                 |    |    |
 +-v----v----v-+            +--v----v----v--+
 |  agg3  X    |            |   agg3  Y     |   3 nfet pairs on the photocurrents,
 +------+------+            +------+--------+   one cascoded pfet mirror, active diode
   VLADL -[ ladder: -15 | 0 | +15 mV ]- VLADH      shared res_high_po ladder (core)
        | CX                       | CY
   +----v----+                +----v----+
   | amp16 X |                | amp16 Y |     two-stage Miller, gain 16 to VREF
   +----+----+                +----+----+
        +-------- mux2 (SELX, SELY) -----+
                        | VIN
          +-------------v-----------+   +-----------+
          | sar_dac 8 bit MIM       |-->| comp      |--> sar_ctrl.sv --> CODE_X, CODE_Y, VALID
          +-------------------------+   | StrongARM |
                                        +-----------+
```

## Results

The datasheet (`doc/datasheet.rst`) is the user guide: pins, operating conditions,
electrical characteristics over the corners, slot timing, offset and plots.

Three blocks are drawn: the aggregation core (`layout/core.py`), the amplifier
(`layout/amp16.py`) and the DAC (`layout/sar_dac.py`), with pictures in `doc/` written by
`layout/picture.py`. Every channel figure below is simulated with these three extracted by
Magic (capacitance only) and the bias block, mux and comparator as schematics, at the
corners tt (1.8 V, 27 C), ss (1.62 V, 0 C) and ff (1.98 V, 70 C), with nominal devices
except the offset and linearity rows. The worst corner is named. Settling and both
margins are the worst over these corners and the twenty crossings of
`signoff/crossings.toml` (`make crossings`), whose corner is then named in full. Each other
figure comes from run N, a clean-clone `.ci/run` with an empty HOME on 2026-12-24 (56.8
minutes on a host two to three times slower than that of run M), which ended SIGNOFF PASS
for `channel.toml` (every specification row, faults 2, 4 and 5 caught), `core.toml`
(faults 1 and 3), `amp16.toml` (fault 6), `sar_dac.toml` (fault 7) and `crossings.toml`.
Figures marked schematic come from block testbenches on the schematic at the corner named.

| Figure | Limit | Result | Testbench, worst corner |
|---|---|---|---|
| DRC (KLayout and Magic), LVS of the core, amplifier and DAC | 0 errors, match | 0, match | core.toml, amp16.toml, sar_dac.toml |
| Amplifier phase margin alone, extracted, converter in track, fast and slow bias | at least 50 deg | 71.1 deg | amp16, ff slow bias |
| Amplifier closed-loop gain against 16 (no limit) | | -0.24 % | amp16, ff slow bias |
| DAC DNL from its group charges, extracted, nominal devices | at most 0.5 LSB | 0.10 LSB | sar_dac, ff |
| DAC top plate's parasitic capacitance against the array's (no limit) | | 0.071 | sar_dac, ff |
| Core centroid error, DC, 50 and 500 nA | at most 8 % of pitch | 1.54 % | core, ss 500 nA |
| Core crosstalk, the other axis moved by a step on one axis (no limit) | | 1.21 % of pitch for 50 nA (ff), 15.8 % for 500 nA (ss), 0 once settled | core |
| Centroid error, 50 and 500 nA | at most 8 % of pitch | 3.64 % | channel, ff 50 nA |
| Centroid error at typical | at most 8 % of pitch | 2.67 % | channel, tt 50 nA |
| Converter error against the sampled input | at most 1 LSB | 0.61 LSB | channel, ff 50 nA |
| Fast settling, 50 nA step to the next pixel, both directions | at most 10 us (8.5 aimed) | 9.55 us, aim missed (8.64 us at the sign-off corners) | settle, ss, 1.62 V, 70 C, high passives |
| Slow settling, 2 nA, both directions | at most 200 us (180 aimed) | 178.8 us (167.6 us at the sign-off corners) | settle, ss, 1.62 V, 70 C, high passives |
| Centroid loop phase margin, both ends of both ranges | at least 50 deg (55 aimed) | 53.7 deg, aim missed (55.8 deg at the sign-off corners) | stability, ss, 1.98 V, 0 C, low passives, 50 nA slow |
| Amplifier phase margin in the channel, beta 1/16, 50 and 500 nA fast, 2 and 50 nA slow | at least 50 deg (60 aimed) | 57.1 deg, aim missed (61.8 deg at the sign-off corners) | stability, ss, 1.62 V, 70 C, low passives, 500 nA |
| Active diode loop margin, 2 to 500 nA (no limit) | | 43.7 deg | core_diode, ss_passives_low 50 nA slow, schematic |
| Fast start-up, 50 nA, corner pixel | at most 100 us | 53.8 us | startup, ff |
| Slow start-up, 2 nA, corner pixel | at most 2000 us | 413.0 us | startup, ss |
| Offset sigma before trim, largest of six positions, 30 samples | at most 2 mV (1.6 aimed) | 1.48 mV | offset, ff (1.46 mV at tt, 1.44 mV at ss) |
| Fast-mode supply power | below 170 uW | 115.1 uW | power, tt: analog channel 111.7 uW, controller and pin buffers 3.45 uW |
| Slow-mode power (stretch) | below 25 uW | 18.1 uW | power, tt, composed from short runs: analog track 15.1 uW, conversions 0.09 uW, controller and pin buffers 2.9 uW |
| Model against the transistors, fast settling time | within 15 % | 14.2 % (model 7.80 us, transistors 6.83 us) | model, tt; 13.6 % at ss, 13.3 % at ff |
| Model's AC fit error (aimed 10 %, no limit) | | 18.4 %, aim missed | model, ff |
| DNL on the model, 5 mismatch samples a corner | within 0.5 LSB | 0.25 LSB | linearity, ff |
| SNDR on the model, 50 and 500 nA (stretch) | above 44 dB | 31.2 dB, missed | linearity, ff 50 nA; 35.4 dB at 500 nA |
| Logic testbench: codes, order, VALID, control outputs, reset and SPEED | 0 failures, at least 1000 conversions | 0 failures in 1957 conversions | logic |
| Outputs unknown after reset (Icarus) | 0 | 0 | logic |
| Controller through the OpenROAD flow: violations | 0 | 0 | flow |
| Controller: worst setup and hold slack, 5 % derate | at least 0 ns | hold 0.20 ns at worst | flow |
| Slow-mode centroid error at 2 nA (no limit) | | 4.83 % | stability, ff |
| Loop noise at CX, 50 nA (estimate from .noise, no limit) | | 301 uV rms | stability, ff |
| Core saturation margin at 2 nA, 70 C (aimed, no limit) | at least 50 mV | 36.4 mV, missed | core_headroom, ff and the crossings, schematic core, `make crossings` |

Settling is slowest at 70 C with high passives, because each subthreshold device's gm at
a given current falls with U_T. Both margins are lowest with low passives, which leave
the least capacitance on each network output: the loop's at 50 nA in slow mode, the
amplifier's at 500 nA in fast mode. Each pair finger is stacked with its own cascode
finger, so the node between them carries almost no wiring and adds no slow pole, and the
0.29 pF output capacitor has about 160 kOhm of res_high_po in series, whose zero lifts
the loop's margin at 500 nA without slowing the step (design failures). The drawn channel
meets these four limits at all twenty crossings but misses the aims of 8.5 us, 55 degrees
and 60 degrees there. The offset sigma fell from 1.71 mV in run M to 1.48 mV with the
stacked core. Its pair and cascode fingers are separate instances now, so every device
takes other mismatch draws, and the cause of the fall was not separated. The SNDR misses
its stretch row as the design review predicted: the noise at the amplifier output is
about 1 LSB at the converter, and the loop noise at CX is 301 uV rms at ff.

The power testbench (`benches/power.py`) is four transistor runs side by side. The fast
figure is the sum of two: the analog channel with the extracted blocks and the controller
co-simulated in Icarus, over the first X and Y conversions flagged VALID, and the
synthesised controller in kit cells with the pin buffers, over reset and one X and one Y
slot, with a comparator stand-in that gives the same codes. Each run checks the codes it
converts. A slow slot (250 us) is too long for CI, so `slow_uw` is composed from short
runs. The analog channel in slow mode from reset, over 36 clocks of track, gives the
track power. What the fast slots draw above their own track power is the energy of their
conversions, which is spread over a slow slot of 400 clocks. The kit cells in slow mode
from reset give the power of a clock in track over five clocks of their first slot,
which counts 389 times, and the fast slots give that of a converting clock, which counts
11 times. Each part checks its mode, the track phase, the amplifier outputs or the kit
cells' slot count. The fast kit-cell run is the longest, about 8 minutes at reltol 1e-4,
and the others end within it.

Every row is met at the three sign-off corners, and `signoff/pending` is empty. Both
settling rows and both margin rows are also met at the twenty crossings of supply,
temperature, process and passives in `signoff/crossings.toml`. CI runs that file's four
rows at the corners that bound them (both settling rows at 70 C with high passives, both
margin rows at ss with low passives), and `make crossings` runs its testbenches at all
twenty corners. The design failures (`doc/failures.rst`) record every attempt, the aims
missed included. Bench times and CPU minutes are in the design-review table
(`doc/design_review.rst`). The crossings (`doc/crossings.rst`) give the settling and
margin figures at each of the twenty corners, and each block's shortest testbench at the
five crossings of the ranges.

## Getting started

On a fresh machine of the project's kind (SKY130A under `$PDK_ROOT`, ngspice with
d_cosim, Icarus Verilog, Yosys, Magic, Netgen, KLayout with a Python in `$PYTHON_EXE`
that has the klayout module, and `signoff` on the path), these two commands set up the
project and run the channel testbench at typical, then run the tests:

```
python3 -m pip install -r requirements.txt && make all && signoff sim signoff/channel.toml channel --corner tt
python3 -m pytest
```

`make all` writes the model headers for the block testbenches, compiles the controller
for ngspice's d_cosim, synthesises it into sky130_fd_sc_hd cells for the power testbench,
draws the core, the amplifier and the DAC into `build/gds/` (`make layout`, a few seconds),
and writes the testbenches' spot schedules. `.ci/run` installs what apt serves, checks
each tool's version and the feature the project uses, and does the whole check.

The project needs `signoff`, the sign-off tool installed on the machine. It runs every
testbench at the corners and holds each figure to the specification's limits in
`signoff/channel.limits.toml`. It checks each drawn block's DRC, LVS and its own row on
the extracted netlist with `signoff/core.toml` (centroid), `signoff/amp16.toml` (phase
margin) and `signoff/sar_dac.toml` (DNL), and the settling and margin rows at the
crossings with `signoff/crossings.toml`. Only its last line `SIGNOFF PASS` is a sign-off.
Until the whole specification is built it ends `SIGNOFF OPEN`, with the open items listed
in `signoff/pending`.

## Ports

| Port | Kind | Use |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, 0 to 70 C |
| COL0..2, ROW0..2 | photocurrent nodes | each column and row photodiode sum, 0.15 pF each |
| VLADL, VLADH | ladder ends | 0.885 V and 0.915 V |
| VREF | reference | 0.900 V, for the gain networks, the DAC reset and the comparator |
| VREFP, VREFN | references | 1.200 V and 0.600 V, the converter's full scale |
| IBIAS | bias | 1 uA pushed into the channel |
| SPEED | logic input | 1 selects fast mode (50 kS/s an axis), 0 slow (2 kS/s) |
| CLK, RST_N | logic inputs | 1.6 MHz clock, low resets |
| CODE_X[7:0], CODE_Y[7:0] | logic outputs | registered codes |
| VALID | logic output | high for one CLK when a code is new |

A code k stands for the position (k + 0.5 - 128) / 102.4 pitch. A lone spot on an edge
pixel reads -0.845 or +0.845 pitch, because the 2 % background of the other pixels pulls
the ideal centroid inward. The first code of each axis after a reset or a change of SPEED
is not flagged VALID. While RST_N is low the bias is held in fast mode, and SPEED takes
effect at the first slot boundary after the reset is released.

## Real-number model

`model/channel_model.sv` models the whole channel with real numbers, for records too long
for the transistors (the DNL histogram and the SNDR record) and for the logic testbench. It
runs in Icarus Verilog (`iverilog -g2012`, which carries `real` through module ports) with
the controller `rtl/sar_ctrl.sv` instanced unchanged, and it reads like the circuit's
equations:

- Each tail node follows C_t dv_s/dt = i_pair - I_column, where the pair current goes as
  exp(-v_s / n_s U_T) and splits between the plus and minus devices as
  exp(kappa (v_n - v) / U_T).
- Each device's current reaches the mirror or CX through its drain cascode, whose source
  node follows C_d dv_d/dt = i_cascode - i_device and so gives that current the pole
  C_d U_T / i.
- The summing mirror passes its current with one pole that scales with the current,
  C_m U_T / (kappa_p i), carried as one capacitance `c_mirror_f` = C_m / kappa_p. With the
  active diode C_m is the summing node's capacitance, not the mirror's gates, and the
  local loop's own peaking is left out.
- The output node follows (C_out + C_in) dv/dt = i_mirror - sum i_minus + (C_in / ratio)
  dv_AX/dt + C_gs sum dv_s/dt + i_noise. C_in is the amplifier's input pair, which its own
  loop bootstraps, and C_gs couples each tail into CX through its minus device. With every
  node settled this is sum I_n tanh(kappa (v_n - v) / 2 U_T) = 0.
- The amplifier has one pole at GBW / A0, its gain network's ratio, an input offset and
  a slew limit.
- The converter samples VIN as the top-plate reset opens, weighs the trial on the DAC's
  nine groups with TOP's charge share, and decides at each strobe against the
  comparator's trip point plus a seeded Gaussian draw of its noise.
- The loop noise enters CX as a white current, sized so that CX, taken as a first-order
  node, holds `loop_noise_v` rms. The linearity testbench sets the argument so that the
  inputs held on the DAC carry the noise that .noise gives at the amplifier output.

The model steps at a fixed interval (`+step_ns`). Each tail, drain node and the mirror
obey a logistic equation for a fixed gate drive, which is solved exactly over the step,
and the output node takes its minus devices' conductance into the step. The step can
therefore be longer than the fastest node (the lit tail at 520 nA, about 9 ns) and stay
stable. With the model testbench's tt parameters on the core as drawn before its fingers
were stacked, a 100 ns step gave a fast settling time of 9.48 us against 9.49 us at 5 ns. The model testbench steps at 5 ns,
the spots at 20 ns, and the SNDR records at 100 ns, where the held inputs of a noiseless
2 ms record lay within 0.05 LSB rms of a 10 ns run at 500 nA (C_out / g about 130 ns)
and within 0.03 LSB at 50 nA.

| Port | Kind | Use |
|---|---|---|
| clk, rst_n, speed | logic inputs | as CLK, RST_N and SPEED |
| i_col0..2, i_row0..2 | real inputs | the column and row photocurrents (A) |
| code_x[7:0], code_y[7:0], valid | logic outputs | as CODE_X, CODE_Y and VALID |
| v_sampled | real output | VIN held on the DAC for the last conversion, updated as TRK falls (V) |

The parameters are plusargs read at time 0, and every one must be given: a missing one
stops the model with `$fatal`. The logic testbench runs with the values below, which are
`TYPICAL` in `benches/model_runs.py` (the model testbench's extraction at tt on the drawn
core before the drain nodes entered the model) and its own quiet settings; the tests use
the same set at a 10 ns step. With the offsets and noise at zero and the nominal DAC,
every code is the ideal quantisation of `v_sampled`, ties on a code edge included.

| Plusarg | Meaning | Logic testbench |
|---|---|---|
| `kappa`, `source_slope` | the pairs' gate slope factor and source slope n_s | 0.696, 1.167 |
| `c_out_f`, `amp_c_in_f`, `c_tail_f`, `c_gate_f`, `c_mirror_f`, `c_drain_f` | C_out, C_in, C_t, C_gs, C_m / kappa_p, C_d (F) | 741, 242, 411, 44, 1213, 0 fF |
| `tap_low_v`, `tap_mid_v`, `tap_high_v`, `vref_v` | ladder taps and VREF (V) | 0.885, 0.900, 0.915, 0.900 |
| `temp_c` | temperature for U_T | 27 |
| `amp_a0`, `amp_ratio`, `amp_gbw_fast_hz`, `amp_gbw_slow_hz` | amplifier | 43400, 15.99, 12.2 MHz, 2.9 MHz |
| `amp_offset_v`, `amp_slew_v_per_us` | amplifier input offset, slew rate | 0.03 mV, 5 V/us |
| `comp_offset_v`, `comp_noise_v` | comparator trip point (TOP above VREF) and input noise rms (V) | 0, 0 |
| `loop_noise_v` | loop noise at CX, first-order sizing (V rms) | 0 |
| `dac_weights` | file of nine weights, bits 7..0 and the dummy (units) | nominal 128..1, 1 |
| `top_share`, `vrefp_v`, `vrefn_v` | the array's share of TOP's capacitance, full scale | 0.949, 1.2, 0.6 |
| `seed`, `step_ns` | seed of every draw, integration step | 1, 312.5 ns |

The model testbench (`benches/model.py`) extracts the parameters at its corner: an AC run of
the fast X axis of the channel, held in track as in the settle testbench, gives kappa from the
network's DC output conductance at the 50 nA edge spot, C_t from the lit tail's admittance
at 10 to 100 MHz, n_s from that tail's DC impedance, and C_out, C_in, C_gs, C_m and C_d from
a fit of the model's linearised network to the output impedance and the tail-to-output
transfer over 10 kHz to 2 MHz. It prints the fit's rms relative error over that band as
`fit_error_pct`, aimed at 10 %. The amplifier's A0, gain ratio and GBW come from its
closed-loop response, the GBW from the phase below the corner, so that the one-pole model
keeps the transistors' delay. The DAC's weights and share come from the linearity
testbench's DAC deck, and the comparator's trip point from a bisection on a static input
on a top plate built as the DAC's. The same deck then steps the 50 nA spot from column 0
to column 1, the model repeats the step, and `settle_agree_pct` is the distance of the
model's 2 % settling time from the transistors'. `transistor_overshoot_mv` and
`model_overshoot_mv` are how far each amplifier output passes its final value. The model
then converts the channel testbench's spots at 50 and 500 nA and prints its static
centroid error.

| Figure (model testbench, drawn core) | tt | ss | ff |
|---|---|---|---|
| `fit_error_pct` | 17.02 | 15.58 | 18.41 |
| C_d, C_m (fF) | 92, 693 | 101, 836 | 82, 579 |
| `transistor_fast_us`, `model_fast_us` | 6.83, 7.80 | 6.84, 7.77 | 7.25, 8.22 |
| `settle_agree_pct` | 14.21 | 13.62 | 13.30 |
| `transistor_overshoot_mv`, `model_overshoot_mv` | 31.3, 25.7 | 31.3, 26.0 | 31.7, 25.7 |

These are the model runs of run N on the drawn core, each about 2.3 minutes beside the
other runs of the sign-off. The agreement was 6.0 % at worst before the pair fingers were
stacked with their cascodes, and the change came with the stacks (design failures). Its
cause was not found, and the model is unchanged.

The linearity testbench (`benches/linearity.py`) takes, at its corner and mismatch sample,
the DAC's weights from the charge that each group draws from a held top plate, the top
plate's capacitance, the comparator's input noise and the noise at CX and at the amplifier
output AX (estimates from .noise), and the network's and amplifier's parameters as above.
The comparator's input in its deck is a top plate built as the DAC's. The converter then
converts a ramp from 4 LSB below to 4 LSB above the range with 32 conversions a code, and
the DNL of codes 1 to 254 comes from the code histogram (`dnl.csv` in the run folder holds
it per code). For the SNDR, a spot on the centre row shares its light between the centre
pixel and a neighbour so that its own centroid swings over +-0.9 pitch (+-0.78 with the
background) at 1 kHz, and the first 501 X codes flagged VALID (10 ms, ten periods) are
fitted with a sine of that frequency, at 50 and 500 nA. The loop noise argument is set in
each run: a noiseless run and a run with the .noise figure at CX give the rms difference of
their held inputs over the same ten periods, and the argument is scaled so that the held
inputs carry the .noise figure at AX, since the model is linear in its noise at this level.
A third run with that argument gives the codes. A run takes about 1 minute at tt on one
thread, against 9 s when the noise was set at CX and one period was fitted. With the loop
noise left out the model gives 41.9 dB at 50 nA and 44.9 dB at 500 nA (tt, schematic core,
nominal devices).

| Figure (linearity testbench, drawn core, 5 samples) | tt | ss | ff |
|---|---|---|---|
| `dnl_lsb`, worst | 0.219 | 0.157 | 0.251 |
| `sndr_50n_db`, worst | 32.44 | 33.61 | 31.16 |
| `sndr_500n_db`, worst | 36.85 | 37.94 | 35.41 |

These are the linearity runs of run N, each about 6.3 minutes beside the other runs of
the sign-off.

The slew rate is the design's estimate (the first stage's 4.5 uA into the 0.65 pF
compensation capacitor, the output's 11 uA sink into the 2.5 pF converter load) and is not
extracted, because no record comes near it: the model's steepest amplifier output in the
step is 0.11 V/us, as is the transistors'.

The model does not carry the DAC's kick on the amplifier when the mux closes, the mirror
cascodes' nodes or the amplifier's second pole. On the fast step its overshoot is about
four fifths of the transistors' on the drawn core, and its overshoot decays more slowly,
so it settles 13 to 14 % later. Before the drain nodes entered the model, the fit error was 21.2 to
21.9 %, the overshoot a third of the transistors' and the model settled 3 to 4 % early;
the design failures give the four attempts.

## Controller, its testbench and its flow

`rtl/sar_ctrl.sv` is the converter's control: slot counting with X and Y in turn, the
successive approximation on the falling clock edge, the code registers and VALID, the
SPEED synchroniser and the reset state. The channel testbenches run it in Icarus through
ngspice's d_cosim, and the power testbench runs its Yosys netlist in kit cells.

The logic testbench (`benches/logic.py`, `tests/logic/channel_tb.sv`) runs the controller
inside the real-number model in Icarus. It compares every code with the quantisation of the
model's sampled input and checks the X and Y order, VALID (one clock, only for a flagged
code), the first unflagged code of each axis after each reset and each change of SPEED,
and resets in the middle of a conversion, over random spots from 2 to 500 nA at both
speeds. It also checks every control output in the middle of each clock phase against the
RTL's slot timing: BN against BP while CONV is high and both at 0 otherwise, CONV's clocks,
eight strobe pulses inside CONV, PARK only with BP, BN and CONV at 0 and released before
TRK rises, and the top-plate reset against TRK and the slot. It prints `failures` and
`checked`, and planted fault 5 (BN held at 0) fails it. The reset testbench (`tests/logic/reset_tb.sv`)
counts the outputs still unknown after a reset, with the clock running and stopped high
and low, and prints `unknown_outputs`. Both take about 40 s.

The flow testbench (`benches/flow.py`) runs the stock OpenROAD-flow-scripts flow for
sky130hd on the controller, with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V)
Liberty corners, a 5 % derate and a 625 ns clock (`logic/flow.mk`, `logic/sar_ctrl.sdc`).
The gated strobe and park clocks are generated clocks, and their AND gates carry the
gating checks as data checks. The routed block is then timed alone at each corner
(`logic/flow_timing.tcl`), and the script prints the routing, antenna and DRC violations
and the worst setup and hold slack at each corner. Start it with `make flow` (or
`signoff sim signoff/channel.toml flow`). It runs on one thread in about 5 minutes (323 s and 273 CPU s in run G, beside
the other testbenches).

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a block, and the top level `channel.spice` |
| `rtl/` | the SAR controller in SystemVerilog |
| `sim/` | the controller's wrapper for ngspice d_cosim |
| `logic/` | the controller's Yosys script, and its OpenROAD flow configuration, constraints and timing script |
| `layout/` | the klayout.db scripts of the core, the amplifier and the DAC, their shared device primitives and the picture script |
| `model/` | the real-number model of the channel |
| `benches/` | the sign-off testbenches and the model's testbenches, with block testbenches in `benches/blocks/` |
| `measure/` | the Python measurements that the testbenches' post scripts use |
| `tools/` | generators and the block testbench runner |
| `tests/` | pytest tests, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet and its plot script, the design-review table, the design failures, the crossings and the layout pictures |

To run a block testbench outside signoff, use `tools/run_block.sh benches/blocks/NAME.spice tt`.
The core's block testbenches load it with the amplifiers, bias and converter as the
channel does (`benches/blocks/core_load.inc`). `core_diode` breaks the X active diode's
loop at 2, 50 and 500 nA in both modes, prints its margin and the window between the
summing node and the mirror gates, and steps SPEED at 50 nA.
`make crossings` runs the settle and stability testbenches on the drawn blocks at the
twenty corners of `signoff/crossings.toml`, on every core, and then each block's shortest
testbench at the five crossings of the ranges on one thread. `doc/crossings.rst` records
the figures.
