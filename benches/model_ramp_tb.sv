// Converter model on a slow ramp

`timescale 1ns / 1ps

module model_ramp_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic speed = 1'b1;
  real v_ramp;
  logic [7:0] code_x, code_y;
  logic valid, speed_int;
  real v_sampled;
  real start_v, stop_v, span_ns;
  integer codes;
  logic axis_y;

  // Both inputs carry the ramp, so every slot converts it.
  sar_converter converter (
      .clk, .rst_n, .speed, .v_x(v_ramp), .v_y(v_ramp), .code_x, .code_y, .valid, .speed_int,
      .v_sampled);

  // read the ramp
  initial begin
    string path;
    start_v = real_plusarg("start_v");
    stop_v  = real_plusarg("stop_v");
    span_ns = real_plusarg("span_us") * 1e3;
    v_ramp  = start_v;
    if (!$value$plusargs("codes=%s", path)) begin
      $display("model_ramp_tb: no +codes= file");
      $fatal(1);
    end
    codes = $fopen(path, "w");
  end

  // clock 1.6 MHz, reset released at 1 us
  always #312.5 clk = ~clk;
  initial #1000 rst_n = 1'b1;

  // Move the ramp on every clock, and stop at its end
  always @(posedge clk) begin
    v_ramp = start_v + (stop_v - start_v) * $realtime / span_ns;
    if ($realtime >= span_ns) begin
      $fclose(codes);
      $finish;
    end
  end

  // note the axis of each sample
  always @(negedge converter.rst_top) axis_y = converter.sel_y;

  // log every code flagged valid
  always @(negedge clk)
    if (valid) $fdisplay(codes, "%0d", axis_y ? code_y : code_x);

endmodule
