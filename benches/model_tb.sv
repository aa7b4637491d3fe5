// Channel model on a photocurrent schedule

`timescale 1ns / 1ps

module model_tb;

  localparam integer MaxRows = 20000;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic speed = 1'b1;
  real i_col0, i_col1, i_col2, i_row0, i_row1, i_row2;
  logic [7:0] code_x, code_y;
  logic valid;
  real v_sampled;

  real schedule_time[0:MaxRows-1];
  real schedule_current[0:MaxRows-1][0:5];
  integer rows;
  integer row = 0;
  real stop_ns, record_ns;
  integer record, codes;
  logic axis_y;
  real sample_time;

  channel_model dut (.*);

  // Read the schedule
  // Each row holds a time (s) and the six currents col0..2, row0..2 (A); the
  // currents are linear between rows and hold after the last.
  initial begin
    string path;
    integer file, count;
    real fields[0:6];
    if (!$value$plusargs("currents=%s", path)) begin
      $display("model_tb: no +currents= schedule");
      $fatal(1);
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("model_tb: cannot open %s", path);
      $fatal(1);
    end
    rows = 0;
    while (!$feof(file) && rows < MaxRows) begin
      count = $fscanf(file, "%f %f %f %f %f %f %f\n", fields[0], fields[1], fields[2],
                      fields[3], fields[4], fields[5], fields[6]);
      if (count == 7) begin
        schedule_time[rows] = fields[0] * 1e9;
        for (int k = 0; k < 6; k++) schedule_current[rows][k] = fields[k + 1];
        rows++;
      end else if (count > 0) begin
        $display("model_tb: %s row %0d has %0d fields, not 7", path, rows + 1, count);
        $fatal(1);
      end
    end
    $fclose(file);
    if (rows == 0) begin
      $display("model_tb: %s holds no rows", path);
      $fatal(1);
    end
    stop_ns   = real_plusarg("stop_us") * 1e3;
    record_ns = real_plusarg("record_ns");
    apply(0.0);
  end

  // Interpolate the schedule, which is read forward only
  task automatic apply(input real now);
    real share;
    real value[0:5];
    while (row + 1 < rows && schedule_time[row + 1] <= now) row++;
    for (int k = 0; k < 6; k++) begin
      if (row + 1 < rows && now > schedule_time[row]) begin
        share = (now - schedule_time[row]) / (schedule_time[row + 1] - schedule_time[row]);
        value[k] = schedule_current[row][k]
                 + share * (schedule_current[row + 1][k] - schedule_current[row][k]);
      end else begin
        value[k] = schedule_current[row][k];
      end
    end
    i_col0 = value[0];
    i_col1 = value[1];
    i_col2 = value[2];
    i_row0 = value[3];
    i_row1 = value[4];
    i_row2 = value[5];
  endtask

  // clock 1.6 MHz, reset released at 1 us
  always #312.5 clk = ~clk;
  initial #1000 rst_n = 1'b1;

  // Follow the schedule and record the outputs
  initial begin
    string path;
    real now;
    #0;
    record = 0;
    if ($value$plusargs("record=%s", path)) begin
      record = $fopen(path, "w");
      $fdisplay(record, "time v_cx v_cy v_ax v_ay");
    end
    codes = 0;
    if ($value$plusargs("codes=%s", path)) codes = $fopen(path, "w");
    now = 0.0;
    while (now < stop_ns) begin
      if (record != 0)
        $fdisplay(record, "%.6e %.9e %.9e %.9e %.9e", now * 1e-9, dut.v_cx, dut.v_cy,
                  dut.v_ax, dut.v_ay);
      #(record_ns);
      now += record_ns;
      apply(now);
    end
    if (record != 0) $fclose(record);
    if (codes != 0) $fclose(codes);
    $finish;
  end

  // note the instant and axis of each sample
  always @(negedge dut.converter.rst_top) begin
    sample_time = $realtime;
    axis_y = dut.converter.sel_y;
  end

  // log every code flagged valid, with the instant and the input it sampled
  always @(negedge clk)
    if (valid && codes != 0)
      $fdisplay(codes, "%.9e %s %0d %.17e", sample_time * 1e-9, axis_y ? "Y" : "X",
                axis_y ? code_y : code_x, v_sampled);

endmodule
