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
     - settle testbench at every corner: fast 6.62 us, slow 124 us at worst (ff). The model row is not run yet, because the model is not written.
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
     - offset testbench, 30 samples at tt, ss and ff. The row's figure is X on the edge column (sigma 1.08 mV at ff), and the other five positions print under their own names. The datasheet's 3-sigma residual after calibration is not written yet.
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
     - Noise is budgeted. The model will inject the loop noise at CX.
     - stability testbench prints ``cx_noise_uv``, an estimate from .noise: 162 uV rms at tt and 50 nA, about 1.1 LSB at the converter. The SNDR row waits for the model.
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
