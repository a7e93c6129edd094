// SAR control testbench

`timescale 1ns / 1ps

import sar_reference::*;

module tb_sar_control;

  localparam realtime HALF_PERIOD = 35.7;
  localparam int CYCLES = 14;
  localparam int MAX_REPORTS = 30;
  localparam logic [9:0] RESET_CODE = 10'b10_0000_0000;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       dec = 1'b0;
  logic       phi_s;
  logic       phi_top;
  logic       phi_az;
  logic       latch_en;
  logic [9:0] up;
  logic [9:0] dn;
  logic       drv;
  logic [9:0] data;
  logic       done;

  int         codes[13] = '{0, 1023, 511, 512, 256, 767, 1, 1022, 341, 682, 128, 896, 5};
  real        inputs[$];
  real        vin = 0.0;
  real        sampled = 0.0;
  int         failures = 0;
  int         cycle = -1;
  int         half = 0;
  int         conversion = -1;
  int         rises_after_release = 0;
  bit         released = 1'b0;
  bit         finished = 1'b0;
  realtime    last_event = 0;

  sar_control dut (.*);

  always #HALF_PERIOD clk = ~clk;

  task automatic report(string message);
    failures++;
    if (failures <= MAX_REPORTS) $display("FAIL at %t: %s", $realtime, message);
  endtask

  // Behavioural sample and comparator
  always @(negedge phi_top) sampled = vin;

  always @(negedge clk) begin
    if (latch_en === 1'b1) dec <= (sampled >= (real'(up) - 512.0) * LSB);
  end

  // Watch for changes between edges
  always @(clk or rst_n) last_event = $realtime;

  always @(phi_s or phi_top or phi_az or latch_en or up or dn or drv or data or done) begin
    if ($realtime != last_event && !finished)
      report($sformatf("output changed %t after the last clock edge", $realtime - last_event));
  end

  // Check drivers never both on
  always @(up or dn) begin
    if (|(up & dn) === 1'b1) report($sformatf("UP and DN both high: up=%b dn=%b", up, dn));
  end

  // Compare drivers with the expected state
  task automatic check_drivers(string where, logic [9:0] want_up, logic want_drive);
    logic [9:0] want_dn;
    want_dn = want_drive ? ~want_up : '0;
    if (drv !== want_drive) report($sformatf("%s: drv=%b, want %b", where, drv, want_drive));
    if (up !== want_up) report($sformatf("%s: up=%b, want %b", where, up, want_up));
    if (dn !== want_dn) report($sformatf("%s: dn=%b, want %b", where, dn, want_dn));
  endtask

  // Compare outputs with the timing table
  // Cycle 0 keeps the last trial of the conversion before, or the reset code before the first.
  task automatic check_outputs();
    logic       want_phi_s;
    logic       want_phi_top;
    logic       want_phi_az;
    logic       want_drive;
    logic [9:0] want_up;
    logic [9:0] want_data;
    logic       want_done;
    string      where;

    where = $sformatf("cycle %0d.%0d", cycle, half);
    want_phi_s = (cycle == 2) || (cycle == 3 && half == 0);
    want_phi_top = (cycle >= 0 && cycle <= 2);
    want_phi_az = (cycle == 0 && half == 1) || (cycle == 1 && half == 0);
    want_drive = (cycle == 0) || (cycle >= 4);
    want_up = '0;
    if (cycle >= 4) want_up = expected_trial(ideal_code(inputs[conversion]), cycle);
    if (cycle == 0) want_up = (conversion >= 1) ? expected_trial(ideal_code(inputs[conversion-1]), 13) : RESET_CODE;
    want_done = (cycle == 0 && conversion >= 1);
    want_data = (conversion >= 1) ? 10'(ideal_code(inputs[conversion-1])) : '0;

    if (phi_s !== want_phi_s) report($sformatf("%s: phi_s=%b", where, phi_s));
    if (phi_top !== want_phi_top) report($sformatf("%s: phi_top=%b", where, phi_top));
    if (phi_az !== want_phi_az) report($sformatf("%s: phi_az=%b", where, phi_az));
    if (latch_en !== (cycle >= 4)) report($sformatf("%s: latch_en=%b", where, latch_en));
    check_drivers(where, want_up, want_drive);
    if (done !== want_done) report($sformatf("%s: done=%b", where, done));
    if (data !== want_data) report($sformatf("%s: data=%0d, want %0d", where, data, want_data));
  endtask

  // Check the reset state before the first cycle 0
  // PHI_AZ leaves reset at the falling edge of the parked cycle 13, one rising edge after the synchroniser.
  task automatic check_reset_state();
    logic want_phi_az;
    want_phi_az = !(released && rises_after_release == 2 && half == 1);
    if ({phi_s, phi_top, phi_az, latch_en, data, done} !== {1'b0, 1'b1, want_phi_az, 1'b0, 10'd0, 1'b0})
      report($sformatf("reset state: phi_s=%b phi_top=%b phi_az=%b latch_en=%b data=%0d done=%b",
                       phi_s, phi_top, phi_az, latch_en, data, done));
    check_drivers("reset state", RESET_CODE, 1'b1);
  endtask

  // Step the expected cycle at every edge
  // The counter starts at the third rising edge after release, two for the synchroniser and one to leave cycle 13.
  always @(posedge clk) begin
    if (released) begin
      rises_after_release++;
      if (rises_after_release == 3) begin
        cycle = 0;
        conversion = 0;
      end else if (cycle >= 0) begin
        cycle = (cycle + 1) % CYCLES;
        if (cycle == 0) conversion++;
      end
    end
    half = 0;
    if (cycle == 0 && conversion < inputs.size()) vin = inputs[conversion];

    #1;
    if (cycle < 0) check_reset_state();
    else if (conversion < inputs.size() + 1) check_outputs();

    if (cycle == 0 && conversion == 0)
      $display("cycle 0 after reset: done=%b (must stay low)", done);
    if (cycle == 0 && conversion >= 1)
      $display("conversion %0d: vin = %9.6f V, code = %0d, expected %0d", conversion - 1,
               inputs[conversion-1], data, ideal_code(inputs[conversion-1]));
  end

  always @(negedge clk) begin
    half = 1;
    #1;
    if (cycle < 0) check_reset_state();
    else if (conversion < inputs.size()) check_outputs();
  end

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // Place inputs at code centres
    foreach (codes[i]) inputs.push_back((real'(codes[i]) - 512.0 + 0.5) * LSB);

    // Add thresholds and overrange
    // An input exactly on a threshold must keep the bit.
    inputs.push_back(1.0 * LSB);
    inputs.push_back(-212.0 * LSB);
    inputs.push_back(-1.5);
    inputs.push_back(1.5);

    // Assert reset, release it between edges
    #5 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    @(negedge clk);
    #10 rst_n = 1'b1;
    released = 1'b1;
    $display("reset released at %t", $realtime);

    // Run every conversion and one more cycle 0
    wait (conversion == inputs.size() && cycle == 1);
    finished = 1'b1;
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
