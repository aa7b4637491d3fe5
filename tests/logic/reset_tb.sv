// Controller outputs after reset

`timescale 1ns / 1ps

module reset_tb;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       speed = 1'b0;
  logic       comp = 1'b0;
  logic       sel_x, sel_y, rst_top, trk, park, conv, strobe, speed_int, valid;
  logic [7:0] bp, bn, code_x, code_y;
  logic       running = 1'b0;
  int         unknown = 0;

  sar_ctrl control_logic (.*);

  always #312.5 if (running) clk = ~clk;

  task automatic check(input string label);
    logic [40:0] outputs;
    outputs = {sel_x, sel_y, rst_top, trk, park, conv, bp, bn, strobe, speed_int,
               code_x, code_y, valid};
    for (int bit_index = 0; bit_index < 41; bit_index++)
      if ($isunknown(outputs[bit_index])) unknown++;
    $display("reset_tb: %s: outputs %b", label, outputs);
  endtask

  initial begin
    // reset from power-up, with the clock stopped
    #1 rst_n = 1'b0;
    #100 check("in reset, clock stopped");

    // reset with the clock running
    running = 1'b1;
    #2000 check("in reset, clock running");

    // release in slow mode and run 25 us
    rst_n = 1'b1;
    #2000 check("after release");
    #25000 check("25 us after release");

    // stop the clock high in a strobe, reset and release with it stopped
    wait (strobe === 1'b1);
    running = 1'b0;
    #100 rst_n = 1'b0;
    #100 check("in reset, clock stopped high");
    rst_n = 1'b1;
    #1000 check("released, clock stopped high");

    // restart the clock, then stop it low and reset again
    running = 1'b1;
    #5000 check("clock restarted");
    wait (clk === 1'b0);
    running = 1'b0;
    #100 rst_n = 1'b0;
    #100 check("in reset, clock stopped low");
    rst_n = 1'b1;
    #1000 check("released, clock stopped low");
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
