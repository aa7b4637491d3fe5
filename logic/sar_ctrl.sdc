# Controller timing at 1.6 MHz

set period 625.0

# clock from the chip's clock buffer
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# 5 % on-chip variation on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Strobe and park are CLK gated by windows that open and close on its falling
# edge. Each leaves as a clock, so that the comparator's decision and the DAC's
# trials are timed against the pulse as it leaves its gate.
create_generated_clock -name strobe -source [get_ports clk] -combinational [get_ports strobe]
create_generated_clock -name park -source [get_ports clk] -combinational [get_ports park]

# trace a net back through buffers to the first cell with more than one input
proc source_cell {net} {
  while {1} {
    set driver [get_pins -quiet -of_objects $net -filter "direction == output"]
    if {[llength $driver] != 1} {
      return ""
    }
    set cell [get_cells -of_objects $driver]
    set inputs [get_pins -of_objects $cell -filter "direction == input"]
    if {[llength $inputs] != 1} {
      return $cell
    }
    set net [get_nets -of_objects $inputs]
  }
}

# trace a pin back through buffers to a port, or nothing
proc source_port {pin} {
  while {1} {
    set net [get_nets -of_objects $pin]
    set port [get_ports -quiet -of_objects $net]
    if {[llength $port] == 1 && [get_property $port direction] == "input"} {
      return [get_name $port]
    }
    set driver [get_pins -quiet -of_objects $net -filter "direction == output"]
    if {[llength $driver] != 1} {
      return ""
    }
    set inputs [get_pins -of_objects [get_cells -of_objects $driver] -filter "direction == input"]
    if {[llength $inputs] != 1} {
      return ""
    }
    set pin $inputs
  }
}

# OpenSTA infers a clock gating check only where the gated clock reaches a
# register, and these gates drive ports. Data checks at each gate stand in for
# it: each window must change after CLK falls at the gate and settle before CLK
# rises there again. Data checks are same-cycle, so the setup moves to the next
# rising edge and the hold to the falling edge that launched the window. OpenSTA
# warns that the enables are not endpoints (STA-1551), because it reads the
# multicycles before it builds the data checks; they apply all the same.
set gating_enables [list]
foreach port {strobe park} {
  set gate [source_cell [get_nets $port]]
  set clock_pin ""
  set enables [list]
  foreach pin [get_pins -of_objects $gate -filter "direction == input"] {
    if {[source_port $pin] == "clk"} {
      set clock_pin $pin
    } else {
      lappend enables $pin
    }
  }
  if {$clock_pin == "" || [llength $enables] == 0} {
    error "no clock gate found in front of $port"
  }
  foreach enable $enables {
    set_data_check -rise_from $clock_pin -to $enable -setup 0.0
    set_data_check -fall_from $clock_pin -to $enable -hold 0.0
    set_multicycle_path -setup 1 -to $enable
    set_multicycle_path -hold -1 -to $enable
    lappend gating_enables $enable
  }
}

# RST_N and SPEED come from the chip's logic on the same clock
set_input_delay -clock clk -max [expr 0.2 * $period] [get_ports {rst_n speed}]
set_input_delay -clock clk -min 1.0 [get_ports {rst_n speed}]

# The comparator's latch changes within 20 ns of the strobe's rising edge and
# holds until the next one; the controller reads it on the falling edge.
set_input_delay -clock strobe -max 20.0 [get_ports comp]
set_input_delay -clock strobe -min 1.0 [get_ports comp]

# DAC trials settle before the strobe, and the bottom plates leave them before the park
set_output_delay -clock strobe -max [expr 0.2 * $period] [get_ports {bp* bn*}]
set_output_delay -clock strobe -min 0.0 [get_ports {bp* bn*}]
set_output_delay -clock park -max [expr 0.2 * $period] -add_delay [get_ports {bp* bn*}]
set_output_delay -clock park -min 0.0 -add_delay [get_ports {bp* bn*}]

# switches, codes and VALID, read by the analog blocks and the chip's logic
set clocked_outputs [get_ports {sel_x sel_y rst_top trk conv speed_int code_x* code_y* valid}]
set_output_delay -clock clk -max [expr 0.2 * $period] $clocked_outputs
set_output_delay -clock clk -min 0.0 $clocked_outputs
