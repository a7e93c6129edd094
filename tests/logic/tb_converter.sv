// Converter model testbench

`timescale 1ns / 1ps

import sar_reference::*;

module tb_converter;

  localparam realtime HALF_PERIOD = 35.714;
  localparam int CYCLES = 14;
  localparam int CODES = 1024;
  localparam int STRIDE = 389;
  localparam int MAX_REPORTS = 30;
  localparam int MAX_CYCLES = 20000;
  localparam real COMMON_MODE = 0.55;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [63:0] vinp;
  logic [63:0] vinn;
  logic [9:0]  data;
  logic        done;

  real         inputs[$];
  real         current = 0.0;
  real         previous = 0.0;
  int          failures = 0;
  int          cycle = -1;
  int          half = 0;
  int          rises_after_release = 0;
  int          zeros_after_release = 0;
  int          checked_codes = 0;
  int          want_dones = 0;
  int          dones = 0;
  int          rises = 0;
  bit          released = 1'b0;
  bit          armed = 1'b0;

  eggzero_model converter (.*);

  always #HALF_PERIOD clk = ~clk;

  task automatic report(string message);
    failures++;
    if (failures <= MAX_REPORTS) $display("FAIL at %t: %s", $realtime, message);
  endtask

  // Apply a differential input at the common mode
  task automatic apply(real volts);
    vinp = $realtobits(COMMON_MODE + volts / 2.0);
    vinn = $realtobits(COMMON_MODE - volts / 2.0);
  endtask

  // Stop a bench that hangs
  always @(posedge clk) begin
    rises++;
    if (rises > MAX_CYCLES) begin
      report($sformatf("still running after %0d cycles", MAX_CYCLES));
      $display("failures = %0d", failures);
      $finish;
    end
  end

  // Count DONE pulses
  always @(posedge done) if (armed) dones++;

  // Compare DONE and DATA with the conversion before
  // Neither rises before the second cycle 0 after release, because the first one ends no conversion.
  task automatic check_outputs();
    logic       want_done;
    logic [9:0] want_data;
    string      where;

    where = "reset";
    if (cycle >= 0) where = $sformatf("cycle %0d.%0d", cycle, half);
    want_done = released && cycle == 0 && zeros_after_release >= 2;
    want_data = (released && zeros_after_release >= 2) ? 10'(ideal_code(previous)) : '0;
    if (done !== want_done) report($sformatf("%s: done=%b, want %b", where, done, want_done));
    if (data !== want_data)
      report($sformatf("%s: data=%0d, want %0d for vin = %9.6f V", where, data, want_data, previous));
  endtask

  // Step the cycle and the input at every rising edge
  // The counter reaches cycle 0 at the third rising edge after release.
  always @(posedge clk) begin
    half = 0;
    if (released) begin
      rises_after_release++;
      if (rises_after_release == 3) cycle = 0;
      else if (cycle >= 0) cycle = (cycle + 1) % CYCLES;
    end
    if (cycle == 0) begin
      zeros_after_release++;
      previous = current;
      if (inputs.size() > 0) current = inputs.pop_front();
      apply(current);
      if (zeros_after_release >= 2) begin
        want_dones++;
        checked_codes++;
      end
    end

    #1;
    if (armed) check_outputs();
  end

  always @(negedge clk) begin
    half = 1;
    #1;
    if (armed) check_outputs();
  end

  // Assert reset now, hold it over one rising edge, release it between edges
  task reset_and_release();
    rst_n = 1'b0;
    released = 1'b0;
    cycle = -1;
    #1;
    check_outputs();
    @(posedge clk);
    @(negedge clk);
    #10;
    rises_after_release = 0;
    zeros_after_release = 0;
    rst_n = 1'b1;
    released = 1'b1;
  endtask

  // Wait for the inputs to run out and their last code
  task convert_all();
    wait (inputs.size() == 0 && cycle == 0);
    @(posedge clk);
    wait (cycle == 0);
    @(negedge clk);
  endtask

  initial begin
    int code;
    $timeformat(-9, 1, " ns", 0);
    apply(0.0);

    // Reset at power-up
    #5;
    armed = 1'b1;
    $display("reset at start");
    reset_and_release();

    // Sweep every code centre in a scrambled order
    for (int i = 0; i < CODES; i++) begin
      code = (i * STRIDE) % CODES;
      inputs.push_back((real'(code) - 512.0 + 0.5) * LSB);
    end

    // Add overrange inputs
    inputs.push_back(1.0);
    inputs.push_back(-1.0 - 0.5 * LSB);
    inputs.push_back(1.5);
    inputs.push_back(-1.5);
    inputs.push_back(1.2);
    inputs.push_back(-1.2);
    $display("converting %0d code centres and 6 overrange inputs", CODES);
    convert_all();
    $display("sweep done: %0d codes checked, failures = %0d so far", checked_codes, failures);

    // Cut a conversion by reset in every cycle
    // The cut conversion must give no DONE, and the conversion after release must be right.
    for (int cut = 0; cut < CYCLES; cut++) begin
      inputs.push_back((real'((cut * 71 + 3) % CODES) - 511.5) * LSB);
      wait (cycle == cut && half == 0);
      #8;
      $display("reset in cycle %0d", cut);
      inputs.push_back((real'((cut * 151 + 40) % CODES) - 511.5) * LSB);
      reset_and_release();
      wait (zeros_after_release == 2);
      @(negedge clk);
    end
    convert_all();

    // Compare the DONE count
    if (dones != want_dones) report($sformatf("%0d DONE pulses for %0d conversions", dones, want_dones));
    $display("%0d codes checked, %0d DONE pulses", checked_codes, dones);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
