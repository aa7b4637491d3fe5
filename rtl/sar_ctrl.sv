// SAR conversion control with X/Y alternation

`timescale 1ns / 1ps

module sar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       speed,
    input  logic       comp,
    output logic       sel_x,
    output logic       sel_y,
    output logic       rst_top,
    output logic       trk,
    output logic       park,
    output logic       conv,
    output logic [7:0] bp,
    output logic [7:0] bn,
    output logic       strobe,
    output logic       speed_int,
    output logic [7:0] code_x,
    output logic [7:0] code_y,
    output logic       valid
);

  localparam int unsigned FastSlot = 16;
  localparam int unsigned SlowSlot = 400;

  logic       reset_meta, reset_sync_n;
  logic       speed_meta, speed_sync;
  logic [8:0] count;
  logic [8:0] slot_last;
  logic       axis_y;
  logic [1:0] seen;
  logic [7:0] result;
  logic [7:0] trial;
  logic       strobe_window;
  logic       park_window;
  logic       park_hold;

  // synchronise reset release
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_meta   <= 1'b0;
      reset_sync_n <= 1'b0;
    end else begin
      reset_meta   <= 1'b1;
      reset_sync_n <= reset_meta;
    end
  end

  // synchronise the speed pin
  // Reset holds the mode at fast, so the bias input is defined while the
  // clock is stopped; the pin takes over once the reset is released.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      speed_meta <= 1'b1;
      speed_sync <= 1'b1;
    end else begin
      speed_meta <= speed;
      speed_sync <= speed_meta;
    end
  end

  assign slot_last = speed_int ? 9'(FastSlot - 1) : 9'(SlowSlot - 1);

  // Load the mode on every clock while the reset release is synchronised
  // and at each slot boundary, so that the first slot runs in the pin's mode.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) speed_int <= 1'b1;
    else if (!reset_sync_n || count >= slot_last) speed_int <= speed_sync;
  end

  // count slots and alternate axes
  always_ff @(posedge clk or negedge reset_sync_n) begin
    if (!reset_sync_n) begin
      count  <= 9'h1ff;
      axis_y <= 1'b1;
      seen   <= 2'b00;
      sel_x  <= 1'b0;
      sel_y  <= 1'b0;
      trk    <= 1'b0;
      code_x <= 8'd0;
      code_y <= 8'd0;
      valid  <= 1'b0;
    end else begin
      valid <= 1'b0;

      if (count >= slot_last) begin
        count  <= 9'd0;
        axis_y <= ~axis_y;
        sel_x  <= axis_y;
        sel_y  <= ~axis_y;
        trk    <= 1'b1;
        if (speed_int != speed_sync) seen <= 2'b00;
      end else begin
        count <= count + 9'd1;
      end

      // end the track phase
      if (count == slot_last - 9'd10) begin
        sel_x <= 1'b0;
        sel_y <= 1'b0;
        trk   <= 1'b0;
      end

      // load the finished code
      if (count == slot_last - 9'd1) begin
        if (axis_y) code_y <= result;
        else code_x <= result;
        valid          <= seen[axis_y];
        seen[axis_y]   <= 1'b1;
      end
    end
  end

  // Successive approximation runs on the falling edge: the trial is applied
  // half a clock before the strobe rises, and the decision is read when it
  // falls, while the comparator's latch still holds it.
  always_ff @(negedge clk or negedge reset_sync_n) begin
    if (!reset_sync_n) begin
      rst_top       <= 1'b1;
      park_hold     <= 1'b1;
      park_window   <= 1'b0;
      conv          <= 1'b0;
      result        <= 8'd0;
      trial         <= 8'd0;
      bp            <= 8'd0;
      bn            <= 8'd0;
      strobe_window <= 1'b0;
    end else begin
      // open the top-plate reset
      if (count == slot_last - 9'd10) rst_top <= 1'b0;

      // apply the first trial
      if (count == slot_last - 9'd9) begin
        conv          <= 1'b1;
        result        <= 8'b1000_0000;
        trial         <= 8'b1000_0000;
        bp            <= 8'b1000_0000;
        bn            <= 8'b0111_1111;
        strobe_window <= 1'b1;
      end

      // decide one bit and try the next
      if (count >= slot_last - 9'd8 && count <= slot_last - 9'd1) begin
        logic [7:0] decided;
        decided = comp ? (result & ~trial) : result;
        result <= decided | (trial >> 1);
        trial  <= trial >> 1;
        bp     <= decided | (trial >> 1);
        bn     <= ~(decided | (trial >> 1));
        if (count == slot_last - 9'd1) begin
          result        <= decided;
          conv          <= 1'b0;
          bp            <= 8'd0;
          bn            <= 8'd0;
          strobe_window <= 1'b0;
          park_window   <= 1'b1;
          rst_top       <= 1'b1;
        end
      end

      // release the park before each track
      if (count >= slot_last) begin
        park_window <= 1'b0;
        park_hold   <= 1'b0;
      end
    end
  end

  // Gate the strobe and park pulses with the clock: each then starts on a
  // rising edge after its window opened on a falling edge, which leaves half
  // a clock between a switch opening and the next one closing.
  assign strobe = clk & strobe_window;
  assign park   = park_hold | (clk & park_window);

endmodule
