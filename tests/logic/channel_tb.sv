// Controller in the channel model, self-checking

`timescale 1ns / 1ps

module channel_tb;

  localparam real ClockPeriod = 625.0;
  localparam real ScaleLow = 0.6;
  localparam real Lsb = 0.6 / 256.0;
  localparam real CodesPerPitch = 102.4;
  localparam real Background = 0.02;
  localparam int  FastSlot = 16;
  localparam int  SlowSlot = 400;
  localparam int  ReportLimit = 20;

  // spot holds and the settling allowed before its codes are compared with the spot
  localparam int  FastPairs = 5;
  localparam int  SlowPairs = 3;
  localparam real FastSettle = 50e3;
  localparam real SlowSettle = 1000e3;

  // least conversions of each axis at each speed, and the least code span
  localparam int  LeastFast = 600;
  localparam int  LeastSlow = 150;
  localparam int  LowestCode = 64;
  localparam int  HighestCode = 192;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       speed = 1'b1;
  real        i_col0, i_col1, i_col2, i_row0, i_row1, i_row2;
  logic [7:0] code_x, code_y;
  logic       valid;
  real        v_sampled;

  channel_model channel (.*);

  always #(ClockPeriod / 2.0) clk = ~clk;

  // results
  int failures = 0;
  int checked = 0;
  int conversions [2][2];   // [fast][axis Y]
  int unflagged = 0;
  int order_checks = 0;
  int resets = 0;
  int speed_changes = 0;
  int lowest [2] = '{255, 255};
  int highest [2] = '{0, 0};

  task automatic fail(input string message);
    failures++;
    if (failures <= ReportLimit)
      $display("channel_tb: FAIL at %0.3f us: %s", $realtime / 1e3, message);
    if (failures == ReportLimit)
      $display("channel_tb: further failures are counted, not printed");
  endtask

  function automatic int slot_length(input logic fast);
    return fast ? FastSlot : SlowSlot;
  endfunction

  function automatic int quantise(input real volts);
    real steps;
    steps = $floor((volts - ScaleLow) / Lsb);
    if (steps < 0.0) return 0;
    if (steps > 255.0) return 255;
    return int'(steps);
  endfunction

  // follow the slot sequence
  // The reset release passes a two-flop synchroniser, so the first slot (X, in
  // the mode of the pin) starts on the third rising edge after it.
  logic       running = 1'b0;
  int         release_edges = 0;
  int         slot = 0;
  int         slot_clock = 0;
  logic       slot_fast = 1'b1;
  logic       slot_y = 1'b0;
  logic [1:0] seen = 2'b00;
  real        quiet_since = 0.0;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running       = 1'b0;
      release_edges = 0;
      seen          = 2'b00;
    end else if (!running) begin
      release_edges++;
      if (release_edges == 3) begin
        running    = 1'b1;
        slot       = 0;
        slot_clock = 0;
        slot_y     = 1'b0;
        slot_fast  = speed;
      end
    end else if (slot_clock == slot_length(slot_fast) - 1) begin
      slot++;
      slot_clock = 0;
      slot_y     = ~slot_y;
      if (speed != slot_fast) seen = 2'b00;
      slot_fast = speed;
    end else begin
      slot_clock++;
    end
  end

  // spot on the cell
  real spot_x = 0.0, spot_y = 0.0, spot_amps = 100e-9;

  function automatic real share(input real position, input int pixel);
    real place, distance;
    place    = position < -1.0 ? -1.0 : position > 1.0 ? 1.0 : position;
    distance = place > pixel ? place - pixel : pixel - place;
    return distance < 1.0 ? 1.0 - distance : 0.0;
  endfunction

  function automatic real pixel_current(input int column, input int row);
    real lit;
    lit = spot_amps * share(spot_x, column) * share(spot_y, row);
    return lit > 0.0 ? lit : Background * spot_amps;
  endfunction

  function automatic real column_current(input int column);
    return pixel_current(column, -1) + pixel_current(column, 0) + pixel_current(column, 1);
  endfunction

  function automatic real row_current(input int row);
    return pixel_current(-1, row) + pixel_current(0, row) + pixel_current(1, row);
  endfunction

  function automatic real ideal_code(input real left, input real middle, input real right);
    return 127.5 + CodesPerPitch * (right - left) / (left + middle + right);
  endfunction

  task automatic apply_spot;
    i_col0 = column_current(-1);
    i_col1 = column_current(0);
    i_col2 = column_current(1);
    i_row0 = row_current(-1);
    i_row1 = row_current(0);
    i_row2 = row_current(1);
    quiet_since = $realtime;
  endtask

  // compare the outputs at every falling edge
  logic [7:0] last_x = 8'd0, last_y = 8'd0;

  task automatic check_idle;
    if (valid !== 1'b0) fail($sformatf("VALID is %b before the first code", valid));
    if (code_x !== 8'd0 || code_y !== 8'd0)
      fail($sformatf("codes %h %h before the first load, expected 00 00", code_x, code_y));
  endtask

  task automatic check_hold;
    if (valid !== 1'b0)
      fail($sformatf("VALID is %b in clock %0d of slot %0d", valid, slot_clock, slot));
    if (code_x !== last_x || code_y !== last_y)
      fail($sformatf("codes changed to %h %h in clock %0d of slot %0d", code_x, code_y,
                     slot_clock, slot));
  endtask

  task automatic check_load;
    int         expected, axis, fast;
    logic [7:0] loaded, other, other_last;
    real        own, opposite, sampled_at;

    axis       = slot_y;
    fast       = slot_fast;
    loaded     = axis ? code_y : code_x;
    other      = axis ? code_x : code_y;
    other_last = axis ? last_x : last_y;
    checked++;
    conversions[fast][axis]++;

    // code against the sampled input
    if (v_sampled != v_sampled || v_sampled < 0.0 || v_sampled > 2.0) begin
      fail($sformatf("v_sampled is %g in slot %0d", v_sampled, slot));
      expected = -1;
    end else begin
      expected = quantise(v_sampled);
    end
    if (loaded !== expected[7:0] || expected < 0)
      fail($sformatf("slot %0d (%s, %s): CODE_%s %h, expected %h from %.5f V",
                     slot, axis ? "Y" : "X", fast ? "fast" : "slow", axis ? "Y" : "X",
                     loaded, expected[7:0], v_sampled));
    if (other !== other_last)
      fail($sformatf("slot %0d (%s): CODE_%s changed from %h to %h", slot, axis ? "Y" : "X",
                     axis ? "X" : "Y", other_last, other));

    // VALID on every code but the first of each axis after a reset or mode change
    if (valid !== seen[axis])
      fail($sformatf("slot %0d (%s): VALID %b at the load, expected %b", slot,
                     axis ? "Y" : "X", valid, seen[axis]));
    if (!seen[axis]) unflagged++;
    seen[axis] = 1'b1;

    // code against the spot, once settled: nearer its own axis's centroid
    own        = axis ? ideal_code(i_row0, i_row1, i_row2) : ideal_code(i_col0, i_col1, i_col2);
    opposite   = axis ? ideal_code(i_col0, i_col1, i_col2) : ideal_code(i_row0, i_row1, i_row2);
    sampled_at = $realtime - 9.5 * ClockPeriod;
    if (sampled_at - quiet_since >= (fast ? FastSettle : SlowSettle) &&
        (own - opposite > 24.0 || opposite - own > 24.0)) begin
      order_checks++;
      if ((loaded - own) ** 2 >= (loaded - opposite) ** 2)
        fail($sformatf("slot %0d: CODE_%s %0d lies nearer the other axis (%.1f) than its own (%.1f)",
                       slot, axis ? "Y" : "X", loaded, opposite, own));
    end

    if (loaded < lowest[axis]) lowest[axis] = loaded;
    if (loaded > highest[axis]) highest[axis] = loaded;
  endtask

  always @(negedge clk) begin
    if (!rst_n || !running) check_idle();
    else if (slot_clock == slot_length(slot_fast) - 1) check_load();
    else check_hold();
    last_x = code_x;
    last_y = code_y;
  end

  // the controller's outputs inside the model
  wire       trk       = channel.converter.trk;
  wire       sel_x     = channel.converter.sel_x;
  wire       sel_y     = channel.converter.sel_y;
  wire       rst_top   = channel.converter.rst_top;
  wire       park      = channel.converter.park;
  wire       conv      = channel.converter.conv;
  wire       strobe    = channel.converter.strobe;
  wire [7:0] bp        = channel.converter.bp;
  wire [7:0] bn        = channel.converter.bn;
  wire       speed_int = channel.converter.speed_int;

  int phases_checked = 0;
  int windows_checked = 0;
  int strobes = 0;

  task automatic expect_level(input string name, input logic actual, input logic expected,
                              input logic high);
    string phase, place;
    if (actual === expected) return;
    if (high) phase = "high";
    else phase = "low";
    if (rst_n && running) place = $sformatf("clock %0d of slot %0d", slot_clock, slot);
    else place = "reset";
    fail($sformatf("%s is %b in a %s phase of %s, expected %b", name, actual, phase, place,
                   expected));
  endtask

  // Check every control output in the middle of each clock phase, against the
  // slot timing of the controller: track in clocks 0 to L-10, the top-plate
  // reset open from the fall of clock L-10 to the fall of clock L-1, CONV one
  // clock later, strobes on the high phases of clocks L-8 to L-1, and the park
  // pulse on the high phase of clock L, where L is the slot's last clock.
  task automatic check_controls(input logic high);
    int   last;
    logic tracking, reset_open, converting;

    phases_checked++;
    if (conv === 1'b1) begin
      if (bn !== ~bp)
        fail($sformatf("BN %h is not the complement of BP %h in clock %0d of slot %0d", bn, bp,
                       slot_clock, slot));
    end else if (bp !== 8'd0 || bn !== 8'd0) begin
      fail($sformatf("BP %h and BN %h with CONV %b in clock %0d of slot %0d", bp, bn, conv,
                     slot_clock, slot));
    end

    // reset levels, with the park held until the release is synchronised
    if (!rst_n || !running) begin
      expect_level("TRK", trk, 1'b0, high);
      expect_level("SELX", sel_x, 1'b0, high);
      expect_level("SELY", sel_y, 1'b0, high);
      expect_level("RSTTOP", rst_top, 1'b1, high);
      expect_level("CONV", conv, 1'b0, high);
      expect_level("STROBE", strobe, 1'b0, high);
      expect_level("PARK", park, !(rst_n && release_edges == 2 && !high), high);
      strobes = 0;
      return;
    end

    last       = slot_length(slot_fast) - 1;
    tracking   = slot_clock <= last - 10;
    reset_open = (slot_clock == last - 10 && !high) ||
                 (slot_clock >= last - 9 && slot_clock <= last - 2) ||
                 (slot_clock == last - 1 && high);
    converting = (slot_clock == last - 9 && !high) ||
                 (slot_clock >= last - 8 && slot_clock <= last - 2) ||
                 (slot_clock == last - 1 && high);
    expect_level("TRK", trk, tracking, high);
    expect_level("SELX", sel_x, tracking && !slot_y, high);
    expect_level("SELY", sel_y, tracking && slot_y, high);
    expect_level("RSTTOP", rst_top, !reset_open, high);
    expect_level("CONV", conv, converting, high);
    expect_level("STROBE", strobe, high && slot_clock >= last - 8 && slot_clock <= last - 1,
                 high);
    expect_level("PARK", park, high && slot_clock == last, high);
    expect_level("SPEEDI", speed_int, slot_fast, high);

    // eight strobes in the window of each whole slot
    if (slot_clock == last && !high) begin
      windows_checked++;
      if (strobes != 8)
        fail($sformatf("%0d strobe pulses in slot %0d, expected 8", strobes, slot));
      strobes = 0;
    end
  endtask

  always begin
    @(clk);
    #(ClockPeriod / 4.0);
    check_controls(clk);
  end

  // every strobe inside CONV
  always @(posedge strobe) begin
    strobes++;
    if (conv !== 1'b1 || clk !== 1'b1)
      fail($sformatf("STROBE rose with CONV %b and CLK %b in clock %0d of slot %0d", conv, clk,
                     slot_clock, slot));
  end

  // the park only after the trial is removed, and released before each track
  always @(posedge park) begin
    if (rst_n && running && (bp !== 8'd0 || bn !== 8'd0 || conv !== 1'b0))
      fail($sformatf("PARK rose with BP %h, BN %h and CONV %b in slot %0d", bp, bn, conv, slot));
  end

  always @(posedge trk) begin
    if (park !== 1'b0)
      fail($sformatf("TRK rose with PARK %b in slot %0d", park, slot));
  end

  // Sample as the top-plate reset opens: in the low phase of clock L-10, half
  // a clock before the track ends, with the slot's own axis on the mux.
  always @(negedge rst_top) begin
    if (rst_n && running &&
        (slot_clock != slot_length(slot_fast) - 11 || clk !== 1'b0 || trk !== 1'b1 ||
         sel_x !== !slot_y || sel_y !== slot_y))
      fail($sformatf("RSTTOP opened in clock %0d of slot %0d with CLK %b, TRK %b, SELX %b, SELY %b",
                     slot_clock, slot, clk, trk, sel_x, sel_y));
  end

  always @(negedge trk) begin
    if (rst_n && running && rst_top !== 1'b0)
      fail($sformatf("TRK fell with RSTTOP %b in slot %0d", rst_top, slot));
  end

  // stimulus
  int seed = 1;

  function automatic real uniform;
    return ($random(seed) & 32'h7fff_ffff) / 2147483648.0;
  endfunction

  task automatic new_spot;
    spot_x    = -1.3 + 2.6 * uniform();
    spot_y    = -1.3 + 2.6 * uniform();
    spot_amps = speed ? 50e-9 * 10.0 ** uniform() : 2e-9 * 25.0 ** uniform();
    apply_spot();
  endtask

  task automatic wait_slot_clock(input int clock);
    do @(negedge clk); while (!(running && slot_clock == clock));
  endtask

  // Hold each spot from the start of an X slot for a number of slot pairs.
  task automatic run_spots(input int holds);
    repeat (holds) begin
      wait_slot_clock(0);
      while (slot_y) wait_slot_clock(0);
      new_spot();
      repeat (2 * (slot_fast ? FastPairs : SlowPairs) - 1) wait_slot_clock(0);
    end
  endtask

  task automatic change_speed;
    wait_slot_clock(2);
    speed = ~speed;
    speed_changes++;
    new_spot();
    $display("channel_tb: SPEED to %s at %0.3f us", speed ? "fast" : "slow", $realtime / 1e3);
  endtask

  // Assert the reset at a clock of the slot, in the middle of a strobe or of the
  // load clock's low phase, and release it with the pin in the given mode.
  task automatic reset_at(input int from_end, input logic release_speed);
    wait_slot_clock(slot_length(slot_fast) - from_end);
    if (from_end == 1) #(50.0);
    else #(ClockPeriod / 2.0 + 100.0);
    $display("channel_tb: reset in clock %0d of slot %0d (%s), VALID %b, at %0.3f us",
             slot_clock, slot, slot_y ? "Y" : "X", valid, $realtime / 1e3);
    rst_n = 1'b0;
    resets++;
    repeat (4) @(negedge clk);
    speed = release_speed;
    new_spot();
    #(100.0) rst_n = 1'b1;
  endtask

  initial begin
    $display("channel_tb: channel model around rtl/sar_ctrl.sv, CLK %.0f ns", ClockPeriod);
    new_spot();

    // reset with the clock running
    #(10.0) rst_n = 1'b0;
    resets++;
    repeat (4) @(negedge clk);
    #(100.0) rst_n = 1'b1;

    // fast, then slow through a SPEED change
    run_spots(40);
    change_speed();
    run_spots(15);

    // reset in a slow conversion, then back to fast
    reset_at(5, 1'b0);
    run_spots(15);
    change_speed();
    run_spots(40);

    // reset in a fast conversion, released slow, and in a slow one, released fast
    reset_at(5, 1'b0);
    run_spots(15);
    reset_at(7, 1'b1);
    run_spots(40);

    // reset while VALID is high, then fast and slow again
    reset_at(1, 1'b1);
    run_spots(40);
    change_speed();
    run_spots(15);
    wait_slot_clock(0);

    // every axis and speed converted, over the span of codes
    for (int fast = 0; fast < 2; fast++)
      for (int axis = 0; axis < 2; axis++)
        if (conversions[fast][axis] < (fast ? LeastFast : LeastSlow))
          fail($sformatf("%0d %s conversions of %s, expected at least %0d",
                         conversions[fast][axis], fast ? "fast" : "slow", axis ? "Y" : "X",
                         fast ? LeastFast : LeastSlow));
    for (int axis = 0; axis < 2; axis++)
      if (lowest[axis] > LowestCode || highest[axis] < HighestCode)
        fail($sformatf("codes of %s span %0d to %0d, expected %0d to %0d at least",
                       axis ? "Y" : "X", lowest[axis], highest[axis], LowestCode, HighestCode));
    if (unflagged != 2 * (resets + speed_changes))
      fail($sformatf("%0d unflagged codes after %0d resets and %0d mode changes", unflagged,
                     resets, speed_changes));
    if (order_checks < 100)
      fail($sformatf("only %0d codes were settled enough to compare with the spot", order_checks));
    if (windows_checked < checked - resets)
      fail($sformatf("only %0d strobe windows checked for %0d conversions", windows_checked,
                     checked));

    $display("channel_tb: conversions fast X %0d, fast Y %0d, slow X %0d, slow Y %0d",
             conversions[1][0], conversions[1][1], conversions[0][0], conversions[0][1]);
    $display("channel_tb: codes X %0d to %0d, Y %0d to %0d", lowest[0], highest[0], lowest[1],
             highest[1]);
    $display("channel_tb: %0d resets, %0d mode changes, %0d first codes unflagged", resets,
             speed_changes, unflagged);
    $display("channel_tb: %0d settled codes compared with the spot", order_checks);
    $display("channel_tb: control outputs checked in %0d clock phases, %0d strobe windows",
             phases_checked, windows_checked);
    $display("failures = %0d", failures);
    $display("checked = %0d", checked);
    $finish;
  end

endmodule
