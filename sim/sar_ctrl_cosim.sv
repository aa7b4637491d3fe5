// SAR control flattened for ngspice d_cosim

`timescale 1ns / 1ps

// Icarus maps the instance's node lists onto the ports in order, most
// significant bit first. Each output port stays within 32 bits because
// ivlng stalls when bits 15 to 31 of a wider vector change.
module sar_ctrl_cosim (
    input  logic [3:0]  inputs,
    output logic [23:0] control,
    output logic [16:0] codes
);

  logic clk, rst_n, speed, comp;
  logic sel_x, sel_y, rst_top, trk, park, conv, strobe, speed_int, valid;
  logic [7:0] bp, bn, code_x, code_y;

  assign {clk, rst_n, speed, comp} = inputs;

  sar_ctrl control_logic (.*);

  assign control = {sel_x, sel_y, rst_top, trk, park, conv, bp, bn, strobe, speed_int};
  assign codes   = {code_x, code_y, valid};

endmodule
