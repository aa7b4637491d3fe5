// Real-number model of the spot-position channel

`timescale 1ns / 1ps

// Required plusargs
// Every parameter must be given. A missing one stops the run, so that no
// caller converts with a value that it did not choose.
function automatic real real_plusarg(input string name);
  real value;
  if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "channel_model: no +%s= given", name);
  return value;
endfunction

function automatic integer integer_plusarg(input string name);
  integer value;
  if (!$value$plusargs({name, "=%d"}, value)) $fatal(1, "channel_model: no +%s= given", name);
  return value;
endfunction

// Relaxation of a subthreshold node
// A node of capacitance C fed by a current I and drained by a weak-inversion
// device whose current is i = a exp(-v / UT) obeys C dv/dt = I - i, which is
// di/dt = i (I - i) / (C UT). For a fixed gate drive this is the logistic
// equation, solved here exactly over dt, so the step can be longer than the
// node's own time constant C UT / I.
function automatic real subthreshold_relax(input real current, input real target,
                                           input real c_ut, input real dt);
  real fed;
  fed = (target > 1e-18) ? target : 1e-18;
  return fed * current / (current + (fed - current) * $exp(-fed * dt / c_ut));
endfunction

// One centroid axis: aggregation network and gain-of-16 amplifier
module centroid_axis #(
    parameter integer Stream = 0
) (
    input  real  i_tail0,
    input  real  i_tail1,
    input  real  i_tail2,
    input  logic fast,
    output real  v_centroid,
    output real  v_amplified
);

  localparam real Boltzmann = 1.380649e-23;
  localparam real Charge = 1.602176634e-19;
  localparam real Pi = 3.14159265358979;
  // current of a pair device at the mid tap with its source at 0 V (scale only)
  localparam real IReference = 1e-9;

  real kappa, source_slope, c_out, c_tail, c_gate, c_mirror, c_drain, vref, ut;
  real tap[0:2];
  real plus_weight[0:2];
  real a0, ratio, gbw_fast, gbw_slow, amp_offset, slew, c_input;
  real loop_noise;
  integer seed;

  real i_tail[0:2];
  // Each tail node v_s is carried as exp(-v_s / n_s UT), the pair current per
  // unit of gate drive, which saves a logarithm and an exponential a step.
  real source_factor[0:2];
  real i_drain_plus[0:2];   // plus cascode currents into the mirror
  real i_drain_minus[0:2];  // minus cascode currents out of CX
  real i_mirror;        // summing mirror output current
  real v_cx;            // network output (CX)
  real v_ax;            // amplifier output (AX)
  real v_ax_change;     // amplifier output change over the last step

  assign v_centroid  = v_cx;
  assign v_amplified = v_ax;

  always @* begin
    i_tail[0] = i_tail0;
    i_tail[1] = i_tail1;
    i_tail[2] = i_tail2;
  end

  // read the parameters
  initial begin
    kappa      = real_plusarg("kappa");
    c_out      = real_plusarg("c_out_f");
    c_tail     = real_plusarg("c_tail_f");
    source_slope = real_plusarg("source_slope");
    c_gate     = real_plusarg("c_gate_f");
    c_mirror   = real_plusarg("c_mirror_f");
    c_drain    = real_plusarg("c_drain_f");
    tap[0]     = real_plusarg("tap_low_v");
    tap[1]     = real_plusarg("tap_mid_v");
    tap[2]     = real_plusarg("tap_high_v");
    vref       = real_plusarg("vref_v");
    ut         = Boltzmann * (real_plusarg("temp_c") + 273.15) / Charge;
    a0         = real_plusarg("amp_a0");
    ratio      = real_plusarg("amp_ratio");
    gbw_fast   = real_plusarg("amp_gbw_fast_hz");
    gbw_slow   = real_plusarg("amp_gbw_slow_hz");
    amp_offset = real_plusarg("amp_offset_v");
    slew       = real_plusarg("amp_slew_v_per_us") * 1e6;
    c_input    = real_plusarg("amp_c_in_f");
    loop_noise = real_plusarg("loop_noise_v");
    seed       = 2 * integer_plusarg("seed") + Stream;
    for (int n = 0; n < 3; n++) plus_weight[n] = $exp(kappa * (tap[n] - vref) / ut);
  end

  // network current into CX at a trial output, with every tail settled
  function automatic real settled_output_current(input real v);
    real sum;
    sum = 0.0;
    for (int n = 0; n < 3; n++) sum += i_tail[n] * $tanh(kappa * (tap[n] - v) / (2.0 * ut));
    return sum;
  endfunction

  // Solve the DC point
  // The output current falls monotonically with v, so a bisection finds the
  // centroid. Every node then starts at rest, as after an operating point.
  task automatic settle();
    real low, high, middle, i_plus, minus_weight;
    low  = tap[0] - 0.3;
    high = tap[2] + 0.3;
    if (i_tail[0] + i_tail[1] + i_tail[2] <= 0.0) begin
      v_cx = vref;
    end else begin
      repeat (60) begin
        middle = 0.5 * (low + high);
        if (settled_output_current(middle) > 0.0) low = middle;
        else high = middle;
      end
      v_cx = 0.5 * (low + high);
    end
    i_plus = 0.0;
    minus_weight = $exp(kappa * (v_cx - vref) / ut);
    for (int n = 0; n < 3; n++) begin
      source_factor[n] = ((i_tail[n] > 1e-18) ? i_tail[n] : 1e-18)
                       / (IReference * (plus_weight[n] + minus_weight));
      i_drain_plus[n]  = i_tail[n] * plus_weight[n] / (plus_weight[n] + minus_weight);
      i_drain_minus[n] = i_tail[n] * minus_weight / (plus_weight[n] + minus_weight);
      i_plus += i_drain_plus[n];
    end
    i_mirror = i_plus;
    v_ax = vref + a0 * (v_cx + amp_offset - vref) / (1.0 + a0 / ratio);
    v_ax_change = 0.0;
  endtask

  // Advance the network by dt
  // Each node is stepped with the newest values of the nodes before it (tails,
  // drains, mirror, output), which keeps the loop's delay within the step small.
  task automatic network_step(input real dt);
    real minus_weight, drive, i_pair, i_plus, i_minus, c_node, g_out, i_net, decay, sigma;
    real tail_change, device_plus, device_minus, device_minus_sum;
    i_plus  = 0.0;
    i_minus = 0.0;
    device_minus_sum = 0.0;
    tail_change = 0.0;
    minus_weight = $exp(kappa * (v_cx - vref) / ut);
    for (int n = 0; n < 3; n++) begin
      // tail node: C_t dv_s/dt = i_pair - I_column, i_pair ~ exp(-v_s / (n_s UT))
      drive  = IReference * (plus_weight[n] + minus_weight);
      i_pair = subthreshold_relax(drive * source_factor[n], i_tail[n],
                                  c_tail * source_slope * ut, dt);
      tail_change -= source_slope * ut * $ln(i_pair / drive / source_factor[n]);
      source_factor[n] = i_pair / drive;

      // pair currents: the tail sum splits by tanh(kappa (v_n - v) / 2 UT)
      device_plus  = i_pair * plus_weight[n] / (plus_weight[n] + minus_weight);
      device_minus = i_pair * minus_weight / (plus_weight[n] + minus_weight);
      device_minus_sum += device_minus;

      // drain nodes: C_d dv_d/dt = i_cascode - i_device, at the cascode's source slope
      if (c_drain > 0.0) begin
        i_drain_plus[n]  = subthreshold_relax(i_drain_plus[n], device_plus, c_drain * ut, dt);
        i_drain_minus[n] = subthreshold_relax(i_drain_minus[n], device_minus, c_drain * ut, dt);
      end else begin
        i_drain_plus[n]  = device_plus;
        i_drain_minus[n] = device_minus;
      end
      i_plus  += i_drain_plus[n];
      i_minus += i_drain_minus[n];
    end

    // summing mirror: C_m dv_m/dt = i_mirror - i_plus, at the mirror's own slope
    i_mirror = subthreshold_relax(i_mirror, i_plus, c_mirror * ut, dt);

    // Output node:
    //   C_out dv/dt = i_mirror - i_minus + noise - C_in de/dt + C_gs sum dv_s/dt
    // i_minus is what the minus cascodes deliver, and g the minus devices' own
    // conductance.
    // C_in is the amplifier's input pair, driven by its error
    // e = v - VREF - (v_ax - VREF) / ratio, so the amplifier bootstraps it below
    // its bandwidth. C_gs couples each tail into CX through its minus device,
    // and C_out holds all three. The minus devices' conductance is taken into
    // the step, which keeps it stable at 500 nA, where C_out / g is near the
    // step. The noise current is white over the step and sized so that this
    // node, taken as first order, holds loop_noise rms.
    c_node = c_out + c_input;
    g_out  = kappa * device_minus_sum / ut;
    decay  = $exp(-g_out * dt / c_node);
    i_net  = i_mirror - i_minus;
    if (loop_noise > 0.0) begin
      sigma = loop_noise * g_out / $sqrt($tanh(0.5 * g_out * dt / c_node));
      i_net += sigma * $dist_normal(seed, 0, 1000000) * 1e-6;
    end
    v_cx += i_net / g_out * (1.0 - decay) + c_input / c_node * v_ax_change / ratio
          + c_gate / c_node * tail_change;
  endtask

  // Advance the amplifier by dt
  // One pole at GBW / A0 and the gain network's feedback factor to VREF. The linear
  // step is exact, and the change in one step is then held to the slew rate.
  task automatic amplifier_step(input real dt);
    real pole, rate, target, next;
    pole   = 2.0 * Pi * (fast ? gbw_fast : gbw_slow) / a0;
    rate   = pole * (1.0 + a0 / ratio);
    target = vref + a0 * (v_cx + amp_offset - vref) / (1.0 + a0 / ratio);
    next   = target + (v_ax - target) * $exp(-rate * dt);
    if (next - v_ax > slew * dt) next = v_ax + slew * dt;
    if (v_ax - next > slew * dt) next = v_ax - slew * dt;
    v_ax_change = next - v_ax;
    v_ax = next;
  endtask

endmodule

// Converter: sampling switch, binary DAC, comparator and the controller
module sar_converter (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       speed,
    input  real        v_x,
    input  real        v_y,
    output logic [7:0] code_x,
    output logic [7:0] code_y,
    output logic       valid,
    output logic       speed_int,
    output real        v_sampled
);

  real vref, vrefp, vrefn, top_share, comp_offset, comp_noise;
  real weight[0:8];   // bits 7..0, then the dummy unit
  real total;
  integer seed;

  logic comp;
  logic sel_x, sel_y, rst_top, trk, park, conv, strobe;
  logic [7:0] bp, bn;
  real v_held;

  sar_ctrl control_logic (.*);

  // read the parameters and the DAC weights
  initial begin
    string path;
    integer file, count;
    vref        = real_plusarg("vref_v");
    vrefp       = real_plusarg("vrefp_v");
    vrefn       = real_plusarg("vrefn_v");
    top_share   = real_plusarg("top_share");
    comp_offset = real_plusarg("comp_offset_v");
    comp_noise  = real_plusarg("comp_noise_v");
    seed        = 2 * integer_plusarg("seed") + 7919;
    if (!$value$plusargs("dac_weights=%s", path)) $fatal(1, "channel_model: no +dac_weights= given");
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("channel_model: cannot open DAC weights %s", path);
      $fatal(1);
    end
    for (int k = 0; k < 9; k++) begin
      count = $fscanf(file, "%f", weight[k]);
      if (count != 1 || !(weight[k] > 0.0)) begin
        $display("channel_model: %s holds no positive weight %0d", path, k);
        $fatal(1);
      end
    end
    $fclose(file);
    total = 0.0;
    for (int k = 0; k < 9; k++) total += weight[k];
    v_held    = vref;
    v_sampled = vref;
    comp      = 1'b0;
  end

  // TOP against VREF for the trial on the bottom plates
  // TOP was reset to VREF while the bottoms held VIN, so each unit moved to
  // VREFP adds (VREFP - VREFN) and the whole array subtracts VIN - VREFN.
  // TOP's own parasitic shares the charge by top_share. The input is taken
  // in units exactly as (VIN - VREFN) / LSB, so that an input on a code edge
  // converts as the ideal quantiser does.
  function automatic real top_voltage();
    real input_units, trial_units;
    input_units = (v_held - vrefn) / ((vrefp - vrefn) / total);
    trial_units = 0.0;
    for (int k = 0; k < 8; k++) if (bp[7-k]) trial_units += weight[k];
    return top_share * (trial_units - input_units) * (vrefp - vrefn) / total;
  endfunction

  // sample VIN as the top-plate reset opens
  always @(negedge rst_top) v_held = sel_x ? v_x : (sel_y ? v_y : vref);

  // hand the held input out as the track phase ends
  always @(negedge trk) v_sampled = v_held;

  // Decide at each strobe
  // The comparator reads 1 when TOP lies above VREF by more than its trip
  // point, and holds the decision until the next strobe.
  always @(posedge strobe) begin
    real noise;
    noise = (comp_noise > 0.0) ? comp_noise * $dist_normal(seed, 0, 1000000) * 1e-6 : 0.0;
    comp <= (top_voltage() > comp_offset + noise);
  end

endmodule

// Whole channel
module channel_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       speed,
    input  real        i_col0,
    input  real        i_col1,
    input  real        i_col2,
    input  real        i_row0,
    input  real        i_row1,
    input  real        i_row2,
    output logic [7:0] code_x,
    output logic [7:0] code_y,
    output logic       valid,
    output real        v_sampled
);

  real v_cx, v_cy, v_ax, v_ay;
  real step_ns;
  logic speed_int;

  centroid_axis #(.Stream(0)) axis_x (
      .i_tail0(i_col0), .i_tail1(i_col1), .i_tail2(i_col2), .fast(speed_int),
      .v_centroid(v_cx), .v_amplified(v_ax));

  centroid_axis #(.Stream(1)) axis_y (
      .i_tail0(i_row0), .i_tail1(i_row1), .i_tail2(i_row2), .fast(speed_int),
      .v_centroid(v_cy), .v_amplified(v_ay));

  sar_converter converter (
      .clk, .rst_n, .speed, .v_x(v_ax), .v_y(v_ay), .code_x, .code_y, .valid,
      .speed_int, .v_sampled);

  // Integrate both axes at a fixed step
  // The inputs are read after every time-0 assignment of the testbench, and
  // both axes start at their DC point.
  initial begin
    step_ns = real_plusarg("step_ns");
    #0;
    axis_x.settle();
    axis_y.settle();
    forever begin
      #(step_ns);
      axis_x.network_step(step_ns * 1e-9);
      axis_y.network_step(step_ns * 1e-9);
      axis_x.amplifier_step(step_ns * 1e-9);
      axis_y.amplifier_step(step_ns * 1e-9);
    end
  end

endmodule
