Design review
=============

The plan was reviewed once before any circuit was drawn, by reading and hand arithmetic.
Each finding below gives the failing case, its severity, the fix and the testbench or run
that covers it. Figures are from ``signoff run signoff/channel.toml`` on the schematic at
tt, ss and ff unless a block testbench is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The mirror pole scales with current like the loop, so C_m / C_out fixes settling at every current. C_m 0.85 pF against C_out 0.9 pF gives 200 to 211 us at 2 nA, 70 C.
     - serious
     - Mirror 102 um2 at W/L 35 with separately biased cascodes. C_m / C_out is 0.66 at 2 nA and 0.75 at 500 nA (block admittance, tt), above the 0.7 target at the top of the range.
     - settle testbench at every corner: fast 6.62 us, slow 124 us at worst (ff). The model testbench repeats the fast step on the real-number model and agrees within 4.1 % at tt, ss and ff (``signoff sim``).
   * - R2
     - With the controller running, the mux moves 2.5 pF of another voltage onto the amplifier every 20 us, so a settling band never closes.
     - serious
     - The settle testbench holds each channel in the track phase of its axis, and the startup testbench holds the controller's reset levels. Both apply those levels as DC sources, because one process runs only one Icarus controller.
     - The settle and startup decks say so in their heads. Start-up is 38.8 us fast and 150 us slow at worst (ff).
   * - R3
     - Gain networks of 10 kOhm units shift both axes by 1.6 % of pitch through VREF's 100 Ohm, and the ladder current drops at its ends.
     - moderate
     - Gain units of about 120 kOhm (VREF carries at most 0.14 uA an axis). Ladder segments of 101 kOhm (0.15 uA).
     - channel testbench spots 1 (X and Y at an edge), 2 (X at an edge, Y centred), 10 and 11. Worst error 3.92 % of pitch, at an edge.
   * - R4
     - The mirror's diode and output sit at different Vsd, which needs an Early voltage near 80 V to hold 0.3 mV.
     - serious
     - Cascodes on both nfet drains and on both mirror devices.
     - stability testbench prints ``systematic_offset_mv`` at every corner (0.016 mV at tt). The block testbench core_transfer gives 0.15 mV at ff and 2 nA.
   * - R5
     - Each pair's mismatch counts with its current share, so an edge pixel keeps about 0.9 mV after a zero calibration.
     - moderate
     - The offset testbench measures every single-pixel position of both axes in each sample.
     - offset testbench, 30 samples at tt, ss and ff. The row's figure is X on the edge column (sigma 1.08 mV at ff), and the other five positions print under their own names. The datasheet gives each position's 3 sigma before and after a zero calibration with the spot centred (worst edge 2.57 mV at tt, run E).
   * - R6
     - The DAC still holds the other axis when the mux closes, so up to 0.6 V kicks CX through the amplifier's input.
     - serious
     - The controller parks every bottom plate on VREF at the end of each conversion, so the kick is at most 0.24 V whatever the other axis held.
     - channel testbench spots 10 and 11 hold X at an edge while Y moves from one edge to the other (X error 1.94 % and 2.92 % at tt, 500 nA). The block testbench amp_kick leaves under 8 uV at INP after 3.75 us.
   * - R7
     - At W/L 4 the lit pair reaches IC 0.3 at 500 nA and edge spots read 1.5 to 1.8 % of pitch inward.
     - moderate
     - Pair devices W 30 L 2 (W/L 15, 60 um2).
     - channel testbench at ispot = 500n, every corner.
   * - R8
     - The loop's kT/C noise gives about 0.9 LSB rms a sample, so the 44 dB SNDR stretch row is out of reach.
     - moderate
     - Noise is budgeted. The model injects the loop noise at CX.
     - stability testbench prints ``cx_noise_uv``, an estimate from .noise: 162 uV rms at tt and 50 nA, about 1.1 LSB at the converter. The linearity testbench sets the model's loop noise so that the inputs held on the DAC carry the .noise figure at the amplifier output (2.48 mV rms at tt and 50 nA) and gives 32.5 dB SNDR at worst (ff, 50 nA, drawn core, ``signoff sim``), against the 44 dB stretch row.
   * - R9
     - At ss, 1.62 V, 0 C standard switches barely conduct at mid-rail.
     - serious
     - lvt transmission gates for the mux and the top-plate reset, sized by settling at ss.
     - channel testbench at ss (every code within the centroid limit). The block testbench mux_settle gives 296 ns to 0.1 LSB at ss.
   * - R10
     - 36 spot conditions and a long slow power run would put CI near 35 minutes.
     - moderate
     - Eleven spots cover every column- and row-sum vector. Power is one X and one Y slot in fast mode only.
     - One run at tt on one thread: channel 5.7 minutes, over the 5-minute aim. settle 2.1 minutes, power 4.0 minutes, startup 16 s, offset 9 s a sample, stability 8 s.

Review of the first landing and of the drawn core
-------------------------------------------------

The landed channel was run again with its benches loaded and stepped as the channel
runs, and the plan for the drawn core was reviewed before layout. Figures in this table
name their run. "stability at X" is ``signoff sim signoff/channel.toml stability --corner X``
on the schematic core, and "core.toml" is ``signoff run signoff/core.toml`` on the
extracted core.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R11
     - With the real amplifier on CX in place of an ideal 0.2 pF, the loop margin at 500 nA, fast bias, centred spot, was 47.2 degrees at tt, under the 50 degree limit at every corner.
     - serious
     - A cap_mim_m3_1 on each network output. The stability testbench places the whole core, breaks each loop outside it between CX and FBX (CY and FBY), and loads it with the real amplifiers, bias, mux, DAC in track and comparator. 0.51 pF (16 x 16 um) gave 57.6 to 57.9 degrees on the schematic but 10.8 us of fast settling at ff on the drawn core, and 0.39 pF gave 10.19 us, so the capacitor is 0.29 pF (12 x 12 um).
     - stability on the drawn core with 0.29 pF: 52.4 degrees at tt, 52.5 at ss and 53.0 at ff (``signoff sim``), above the 50 degree limit and under the 55 aimed. Fast settling on the drawn core: 9.59 us at ff (settle, ``signoff sim``). At the crossings with 0.29 pF the worst is 51.6 degrees (ss_passives_low, loop testbench on the schematic core through ``tools/run_block.sh``).
   * - R12
     - ``.tran 50n`` with no maximum step let ngspice step across the comparator's 8.5 ns integration window, and the same sampled input gave codes 217, 214 and 211.
     - serious
     - A breakpoint every 2 ns over the first 24 ns of each comparator strobe, with KLU, in every bench that converts. It gave the same 23 codes as a 2 ns maximum step at tt, 50 nA, in about a third of the time. The offset bench also runs at reltol 1e-4, which removed a 0.1 to 0.2 mV scatter of its trip point.
     - ``post_channel.py`` compares every code with the ideal quantisation of the amplifier output when the top-plate reset opens, prints ``conv_error_lsb`` and fails above 1 LSB: 0.51 LSB at tt, 50 nA (schematic core). The offset trip point moved by less than the 0.01 mV bisection step from 2 ns breakpoints to a 0.25 ns maximum step (tt, sample 1).
   * - R13
     - The references were held at full value while VDD ramped, so the start-up figure timed VREF's recovery.
     - moderate
     - VREF, VREFP, VREFN and the ladder ends ramp with the supply over 10 us.
     - startup at tt: fast 52.5 us, slow 124.9 us (schematic core).
   * - R14
     - The start-up, settling, channel and offset measurements passed records of dead circuits.
     - serious
     - The settling time needs the expected step and fails on a wrong sign or a size more than 25 % off. The start-up time fails when the final value is more than 50 mV from its target. The channel script fails when a scheduled spot has no valid X or Y code. The offset bench prints no figure unless its bisection moves both ends of the -20 to +20 mV search, so the comparator decided each way at least once. The bit and segment readers are in ``measure/conversion.py``.
     - pytest: ``tests/test_post.py`` runs each post script on written records in ``tests/cases/`` with a known answer and on dead ones (a 2 uV step, a wrong-sign step, outputs stuck at 1.257 V, a record cut to 2 spots, codes 3 LSB off). ``tests/test_conversion.py`` reads the bits 1000 0000 as 128.
   * - R15
     - ``speed_int`` and its synchroniser had no reset, so SPEEDI was unknown for three clocks after reset and while the clock was stopped.
     - moderate
     - The synchroniser and ``speed_int`` reset to fast mode. The pin is loaded at the first slot boundary after reset.
     - pytest: ``tests/test_logic_reset.py`` runs an Icarus reset bench that counts outputs still x or z, with the clock stopped and running (1 with the old RTL, 0 now). The locked logic_reset row waits for the logic command bench.
   * - R16
     - At 2 nA and 70 C the dark pair's minus-side cascode kept 3.4 mV over its 50 mV saturation margin at ff.
     - moderate
     - Pairs at W/L 12 (the least that keeps the lit pair below IC 0.1), a wider mirror-cascode diode and a rebalanced pair replica. The worst margin is now 32.8 mV, still under 50 mV. The limit is set by a 40 pA dark pair whose device and cascode share about 0.19 V at 70 C, against the plus-side device at 0 C. Two further attempts (split cascode gates, long lvt cascodes) lost the offset or the loop margin and are recorded in the design failures.
     - ``core_headroom`` at every corner and crossing (``make crossings``, ``doc/crossings.rst``). An aim of the architecture rather than a row of the specification, so it is kept open in the README's results table and the design failures with its best figure, not in ``signoff/pending``. The slow-mode error at 2 nA is printed as ``slow_error_pct`` by the stability testbench: 0.88 % at tt, 2.81 % at ff (schematic).
   * - R17
     - The offset row judged only the X network with the spot on column 0.
     - moderate
     - ``offset_mv`` is the signed offset of largest magnitude among the six single-pixel positions, and each position still prints under its own name.
     - offset row, 30 samples at tt, ss and ff. With the largest of six positions the sigma was 1.97 mV at tt (clean-clone run), 1.91 mV at ss and 2.02 mV at ff, and on the drawn core with 0.29 pF outputs 2.09 mV at tt, 2.03 mV at ss and 2.14 mV at ff (clean-clone run D), against the 2 mV limit, so the row stays open in ``signoff/pending``. At ff the part common to the three positions of an axis has a sigma of 1.46 mV (X) and 1.13 mV (Y), and each position's own part about 0.45 mV: the mirror and the amplifier dominate, not the pairs.
   * - R18
     - The power figure did not check that the controller converted.
     - moderate
     - The power bench is two transistor runs side by side (``benches/power.py``): the analog channel with the controller co-simulated, whose VALID must rise after the second slot with codes within 8 codes of the spot's ideal, and the controller in kit cells at reltol 1e-4, which must convert the same codes exactly, X first, both unflagged. It prints ``analog_uw``, ``logic_uw``, their sum ``fast_uw``, and the reference and ladder power as ``ref_uw``.
     - power at tt (``signoff sim``): 75.4 uW, of which the controller and pin buffers draw 3.5 uW, 7.4 minutes. With the slow-mode parts (a slow analog run from reset, and a slow kit-cell run from reset, whose slot count must read 5 at clock 5, beside the fast runs) the slow figure is 23.2 uW at tt (``signoff sim``, 8.5 minutes with other simulations on the machine). pytest: ``tests/test_power.py`` (the comparator stand-in's edges, codes in the wrong register, VALID on the first slot, a lost bit, a dead or reversed supply, a missing figure, the slow slot's known answer and each part doubled, a bias held fast, a track ended at clock 6, a lost slot count, an unsettled window).
   * - R19
     - ``.ci/run`` installed no apt package and only tested that the tools existed.
     - minor
     - ``.ci/run`` installs make, Icarus, Netgen and pip with apt, and checks ngspice with an Icarus d_cosim deck, Yosys with ``read_slang``, Icarus with -g2012, Magic with the kit's tech file, Netgen, KLayout's Python module and signoff, each with a clear error.
     - ``.ci/run`` on a clean clone.
   * - R20, R25
     - With a fine step the channel bench would take about 11 minutes, and CI would pass 90 CPU minutes before the drawn core.
     - moderate
     - The channel bench reads one settled conversion of each axis a spot (253 us in place of 463 us). The ladder-tap fault moved to the DC core bench.
     - Bench times in the table below.
   * - R21
     - Once the core is a drawn block, a bench cannot break its loop inside it.
     - serious
     - FBX and FBY are ports of the core, joined to CX and CY in ``channel.spice``.
     - stability placed on the extracted core (tt: 56.6 degrees).
   * - R22
     - With ``core`` listed alone, signoff finds no subcircuit for its children, and LVS refuses the wire-estimate capacitors.
     - moderate
     - A schematic list on the core cell in both configurations. The wire estimates left agg3, and the extraction carries the wires.
     - core.toml: DRC zero errors in KLayout and Magic, LVS matched, 45 devices.
   * - R23
     - A fault that changes the layout script would run on the old GDS.
     - moderate
     - Both core faults rebuild the layout (``build = "make layout"``).
     - core.toml: ladder_taps_swapped caught by core_centroid_error (84 % of pitch), cc_unit_wrong_tail caught by LVS.
   * - R24
     - The layout would chase a netlist still changing for the loop margin and the cascode bias.
     - minor
     - The netlist was settled first, and the device primitives were drawn from one size table meanwhile.
     - core.toml after the settled netlist.

Review of the built channel and of the active-diode plan
--------------------------------------------------------

The built channel was run again on a clean clone and its benches were tried on dead and
wrong circuits, then the plan that adds the active diode and the bootstrapped amplifier
pair was reviewed. "schematic" figures are ``signoff sim ... --schematic`` at the corner
named, and "run J" is the final clean-clone ``.ci/run`` on the drawn core.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R26
     - The start-up spot sat on the centre pixel, whose target is VREF, where a dead amplifier also sits: IBIAS at 0 read 51.8 us and 45.3 us, met.
     - serious
     - The fast channel starts with its spot on pixel (0,0) and the slow one on pixel (2,2), and each output must end within 10 mV of the ideal centroid of its spot. ``post_startup.py`` refuses a target within 0.1 V of VREF.
     - pytest: ``tests/test_post.py`` gives ``post_startup.py`` records with the outputs at VREF, stuck at 1.257 V, mirrored, of a centred spot, garbled, with only the slow channel dead, and missing, and each fails. The deck run once with IBIAS at 0 (a local copy, at ff and tt) ends every output at 0.90 V, 0.2 V from its target, and the post script fails with no figure.
   * - R27
     - Fast settling was held by the summing mirror's gate node, and the MIM credited with the crossover was a third of CX.
     - serious
     - An active diode in each network: an lvt-input OTA drives the mirror gates from the summing node, with its tail current scaled by SPEED through a new bias output and core port IBD. The summing node carries 0.29 pF with a 105 kOhm zero. The mirror's comment was corrected. The MIM on OUT could not be cut (design failures).
     - settle at ff: 7.5 us fast and 81 us slow (schematic), against 8.9 and 179 us before. Loop margin at 500 nA: 55.7, 56.3 and 54.9 degrees at tt, ss and ff (stability, schematic), against 53.2 before. On the drawn core (run J): 9.48 us fast and 175.3 us slow at ff, and 53.6 degrees at worst (ff), under the 8.5 us and 55 degrees aimed.
   * - R28
     - The offset row was held by devices that load the loop: 2.14 mV at ff.
     - serious
     - The summing mirror at twice its area behind the active diode, and the amplifier's input pair at four times its area in an isolated p-well with its body on its common source, its cascode gates from a pair replica on the tail and its load mirror at 5.7/20.
     - offset, 30 samples: 1.62 mV at tt with the new mirror alone, 1.27 mV at ff with both (schematic). On the drawn core (run J): 1.38 mV at tt, 1.35 mV at ss and ff, so the row left the pending list.
   * - R29
     - The logic testbench read only BP, so BN held at 0, PARK or CONV never asserted and an ungated strobe each passed.
     - serious
     - ``tests/logic/channel_tb.sv`` checks every controller output in the middle of each clock phase against the RTL's slot timing: BN against BP while CONV is high, CONV's clocks, eight strobe pulses inside CONV, PARK only with BP, BN and CONV at 0 and released before TRK, and the top-plate reset against TRK and the slot.
     - logic: 0 failures in 1957 conversions on the RTL. Planted fault 5 (BN held at 0) gives 31 337 failures and is a ``[[fault]]`` of ``channel.toml``. Patches holding PARK or CONV low, strobing on every clock and opening RSTTOP one clock late each failed on scratch copies.
   * - R30
     - The X and Y networks coupled through facing spines, the shared VMID and straps across the mirror well.
     - moderate
     - The core is redrawn with the X spines on one side and the Y spines on the other, VSS shields between the spine groups, between CX and CY and beside VMID, and the MIM straps off the n-well.
     - ``benches/core.spice`` prints ``crosstalk_pct``, the peak move of CY for a step on X in % of pitch, and ``crosstalk_final_pct`` (core.toml, run J): 1.20 to 1.27 % for a 50 nA step, against 1.8 % (275 uV) before, 13.4 to 13.5 % for a 500 nA step, 0 once settled.
   * - R31
     - The core's block testbenches loaded CX with an ideal 0.25 pF, the model's fit was loose and unreported, a missing plusarg took a tt value, the SNDR's noise was calibrated at CX over one period, ``linearity.py`` crashed without a seed, and the comparator made two wrong decisions at ff_passives_high.
     - moderate
     - The core's block testbenches share ``benches/blocks/core_load.inc``, the amplifiers, bias and converter as in the channel. The model prints ``fit_error_pct`` (aim 10 %) and both overshoots, carries the pair drain nodes, and stops on a missing plusarg. The SNDR's loop noise is calibrated at the sampled amplifier output over ten periods. The comparator's wrong decisions came from its testbench (design failures), whose input is now built like the DAC's top plate.
     - model at ff (schematic): fit error 14.2 %, over its aim, agreement 5.5 %. linearity at tt with ``--samples 0`` runs. comp_noise: 0 wrong decisions at tt, ss, ff and the five crossings.
   * - R32
     - The active diode has a window of tens of mV and can start stuck with the gate at 0 V.
     - serious
     - A pfet-input OTA with lvt devices whose body is on their tail, and an output side twice the input side, so that MIR sits 16 to 53 mV below the gate, inside the -80 to +30 mV window, from 0.67 V to 1.47 V of gate. A gate at 0 V pulls MIR past the range and the whole tail then lifts the gate.
     - core_headroom at tt, ss, ff and the five crossings prints the window and the buffer's devices (worst margin 32.6 mV at ff, the dark pair's minus cascode, as before). startup at tt, ss and ff starts every output from the ramp.
   * - R33
     - The buffer's loop was checked at the easy ends, and slow power had no room.
     - moderate
     - core_diode breaks the buffer's loop at its output at slow 2 and 50 nA and fast 50 and 500 nA, and steps SPEED at 50 nA. Each amplifier's slow bias is one unit (2 uA in the amplifier), which pays for the buffers.
     - core_diode: worst margin 45.6 degrees (ss_passives_low, 50 nA slow), 50.5 at ff, 52.0 at tt. A SPEED change moves CX by 57 to 80 mV, which returns within 0.15 mV in 13 us. Slow power 18.8 uW at tt (power, schematic).
   * - R34
     - The drawn amplifier's loop could not be broken.
     - serious
     - The minus gate INN and the gain network's tap FB are separate ports of ``amp16``, each labelled in the drawn top cell, and ``channel.spice`` joins them. The amp16 and stability testbenches place a Tian probe between them.
     - amp16.toml on the extracted amplifier with the converter in track: pm_deg at tt, ss and ff, fast and slow bias, 65.1 to 69.6 degrees (run M). stability on the extracted core, amplifier and DAC: amplifier 62.6 degrees and centroid loop 52.6 degrees at worst (ff, run M).
   * - R35
     - Fault 2 would stop being caught once the DAC is drawn, and the linearity testbench probes B7, B0 and BD inside it.
     - serious
     - The fault's patch leaves one MSB unit out of ``layout/sar_dac.py`` as well as the schematic, and the fault rebuilds the layout. B7 to B0 and BD are labelled on metal in the DAC's top cell, and the extracted netlist keeps their names.
     - channel.toml: dac_msb_unit_short caught by dnl on the extracted DAC (run M). The sar_dac testbench read 1.09 LSB at tt on a patched copy, and its probes read the bottom plates at VREFN on the extracted netlist.
   * - R36
     - The offset budget left out the amplifier's 4/14 load mirror (0.35 mV).
     - moderate
     - The load mirror is 5.7/20, the longest the lvt model covers.
     - Amplifier offset sigma 0.38 mV at tt over 200 samples (pair 0.32, mirror 0.19, a scratch copy of amp_step), against 0.77 mV before.
   * - R37
     - The amplifier's well junctions (a local pw2dn diode model and the kit's ps2dn) are refused by LVS, and Magic extracts neither.
     - minor
     - Both left the schematic. Magic keeps their zero-bias charge as wiring capacitance (160 fF from TAIL to VDD).
     - amp16 testbench on the schematic at tt: the junctions at the drawn areas raised the margin by 0.5 degrees (fast) and 0.2 degrees (slow), gain unchanged.
   * - R38
     - A wiring slip in the drawn amplifier's gain row or in the DAC's array leaves the schematic unchanged, so only LVS can see it.
     - moderate
     - Fault 6 joins one gain unit's terminal to its neighbour's node in ``layout/amp16.py``, and fault 7 joins one unit of bit 6 to bit 5's bottom-plate line in ``layout/sar_dac.py``. Both rebuild the layout.
     - amp16.toml: gain_unit_joined caught by LVS. sar_dac.toml: bit6_unit_on_bit5 caught by LVS (run M).
   * - R39
     - Settling and 500 nA margins missed at crossings outside the sign-off corners.
     - moderate
     - Pair fingers stacked on cascodes, damped 0.29 pF output capacitor, Cc 0.65 pF, 72 fF lead.
     - crossings.toml rows. make crossings: 9.55 us, 178.8 us, 53.7, 57.1 deg.

Testbench times
---------------

Each testbench's time alone is one run at one corner on one thread with little else on
the machine. The channel, stability and settle times were taken on the host of run N,
and the others on the earlier host of runs G to M, which was two to three times as fast
(the channel testbench's two runs at tt took 6.3 minutes there). Its
time in run N is the median wall time of its runs in that clean-clone ``.ci/run``, where
the sign-off ran sixteen runs at once and the crossings two more beside them. CPU minutes
are runs times the time alone.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Minutes a run alone
     - Minutes a run in run N
     - Runs
     - CPU minutes
   * - channel
     - 16.5 (tt, 50 and 500 nA side by side)
     - 42.5
     - 6
     - 99
   * - stability
     - 3.9 (tt)
     - 11.6
     - 3, and 2 in crossings.toml
     - 19.5
   * - settle (two decks)
     - 1.8 (tt)
     - 5.1
     - 3, and 2 in crossings.toml
     - 9
   * - startup
     - 1.4 (tt, beside two other runs, earlier host)
     - 6.5
     - 3
     - at most 4
   * - offset
     - 0.35 a sample (ff, earlier host)
     - 2.1
     - 90
     - 32
   * - linearity
     - 1.0 a sample (tt, beside one other run, earlier host)
     - 6.3
     - 15, and 15 more for the planted DAC fault
     - 30
   * - power
     - 8.5 (four runs side by side, earlier host)
     - 13.8
     - 1
     - 13
   * - model
     - 0.25 (beside one other run, earlier host)
     - 2.3
     - 3
     - 0.75
   * - logic
     - 0.7 (earlier host)
     - 2.6
     - 1, and 1 more for the planted logic fault
     - 1.4
   * - flow
     - 4.7 (earlier host)
     - 8.5
     - 1
     - 4.7
   * - core.toml (DRC, LVS, extraction, core bench, faults)
     - 0.5 in all (earlier host)
     - 0.5
     - 1
     - 0.5
   * - amp16.toml (DRC, LVS, extraction, six AC runs, fault 6)
     - 0.2 in all (earlier host)
     - 0.3
     - 1
     - 0.2
   * - sar_dac.toml (DRC, LVS, extraction, three charge runs, fault 7)
     - 0.2 in all (earlier host)
     - 0.3
     - 1
     - 0.2

Run N, the clean-clone ``.ci/run`` of commit dd931f4, took 56.8 minutes: 46.3 for the
specification rows of ``channel.toml``, 8.9 for its three faults, under half a minute for
each of ``amp16.toml``, ``core.toml`` and ``sar_dac.toml``, and under a minute for the
build and pytest. ``crossings.toml`` ran beside them and took 16.3 minutes. The six
channel runs set the time, and on this host they alone need about 100 CPU minutes of the
roughly 290 that CI asks. Run M, of the core before its fingers were stacked, took 25.2
minutes on the earlier host. On the host of run N a channel run of that core took 16.5
minutes at tt and one of the stacked core 17.1 (two ``signoff sim`` runs side by side,
each of two runs), so CI's time has grown with the host rather than with the design. The
channel testbench exceeds the 5 minutes a run that the plan allows, and CI exceeds its
30 minutes on a host as slow as this one.
