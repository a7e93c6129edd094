// SAR control reset test

`timescale 1ns / 1ps

import sar_reference::*;

module tb_reset;

  localparam realtime HALF_PERIOD = 35.7;
  localparam int CYCLES = 14;
  localparam int POSITIONS = 2 * CYCLES;
  localparam logic [9:0] RESET_CODE = 10'b10_0000_0000;
  localparam logic [20:0] RESET_DRIVERS = {RESET_CODE, ~RESET_CODE, 1'b1};

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        dec = 1'bx;
  logic        phi_s;
  logic        phi_top;
  logic        phi_az;
  logic        latch_en;
  logic [9:0]  up;
  logic [9:0]  dn;
  logic        drv;
  logic [9:0]  data;
  logic        done;
  logic [14:0] phases;
  logic [20:0] drivers;
  logic [20:0] held_drivers;

  real         vin = 0.0;
  real         sampled = 0.0;
  int          reset_unknowns = 0;
  int          reset_failures = 0;
  int          cycle = -1;
  int          half = 0;
  int          rises_after_release = 0;
  int          rises_after_assertion = 0;
  int          conversions_after_release = 0;
  bit          released = 1'b0;
  bit          armed = 1'b0;
  bit          drivers_known = 1'b0;
  bit          holding = 1'b0;

  sar_control dut (.*);

  assign phases = {phi_s, phi_top, phi_az, latch_en, data, done};
  assign drivers = {up, dn, drv};

  always #HALF_PERIOD clk = ~clk;

  task automatic fail(string message);
    reset_failures++;
    $display("FAIL at %t: %s", $realtime, message);
  endtask

  // Behavioural sample and comparator
  always @(negedge phi_top) sampled = vin;

  always @(negedge clk) begin
    if (latch_en === 1'b1) dec <= (sampled >= (real'(up) - 512.0) * LSB);
  end

  // Check drivers never both on
  always @(up or dn) begin
    if (|(up & dn) === 1'b1) fail($sformatf("UP and DN both high: up=%b dn=%b", up, dn));
  end

  // Check drivers hold until the first rising edge in reset
  always @(drivers) begin
    if (holding && drivers_known)
      fail($sformatf("drivers changed before the first rising edge in reset: %b, held %b", drivers, held_drivers));
  end

  // Count unknown output bits
  // Driver bits count from the first rising edge in reset, because their registers have no asynchronous reset.
  task automatic count_unknowns(string where);
    int unknown;
    unknown = 0;
    foreach (phases[i]) if (phases[i] !== 1'b0 && phases[i] !== 1'b1) unknown++;
    if (drivers_known) foreach (drivers[i]) if (drivers[i] !== 1'b0 && drivers[i] !== 1'b1) unknown++;
    if (unknown > 0) $display("FAIL %s at %t: %0d unknown outputs, %b %b", where, $realtime, unknown, phases, drivers);
    reset_unknowns += unknown;
  endtask

  // Compare outputs with the reset state and the timing table
  task automatic check_state(string where);
    logic [14:0] want_phases;
    logic [20:0] want_drivers;
    logic [9:0]  want_up;
    logic        want_phi_az;
    int          code;

    code = ideal_code(vin);
    if (cycle < 0) begin
      // PHI_AZ leaves reset at the falling edge of the parked cycle 13
      want_phi_az = !(released && rises_after_release == 2 && half == 1);
      want_phases = {1'b0, 1'b1, want_phi_az, 1'b0, 10'd0, 1'b0};
      want_drivers = (rises_after_assertion == 0) ? held_drivers : RESET_DRIVERS;
    end else begin
      want_phases[14] = (cycle == 2) || (cycle == 3 && half == 0);
      want_phases[13] = (cycle <= 2);
      want_phases[12] = (cycle == 0 && half == 1) || (cycle == 1 && half == 0);
      want_phases[11] = (cycle >= 4);
      want_phases[10:1] = (conversions_after_release >= 2) ? 10'(code) : '0;
      want_phases[0] = (cycle == 0 && conversions_after_release >= 2);
      if (cycle == 0) begin
        want_up = (conversions_after_release >= 2) ? expected_trial(code, 13) : RESET_CODE;
        want_drivers = {want_up, ~want_up, 1'b1};
      end else if (cycle < 4) begin
        want_drivers = '0;
      end else begin
        want_up = expected_trial(code, cycle);
        want_drivers = {want_up, ~want_up, 1'b1};
      end
    end

    if (phases !== want_phases)
      fail($sformatf("%s: phi_s phi_top phi_az latch_en data done = %b %b %b %b %0d %b, want %b %b %b %b %0d %b",
                     where, phi_s, phi_top, phi_az, latch_en, data, done, want_phases[14], want_phases[13],
                     want_phases[12], want_phases[11], want_phases[10:1], want_phases[0]));
    if (drivers_known && drivers !== want_drivers)
      fail($sformatf("%s: up dn drv = %b %b %b, want %b %b %b", where, up, dn, drv, want_drivers[20:11],
                     want_drivers[10:1], want_drivers[0]));
  endtask

  // Track cycles and check every half cycle
  // The counter starts at the third rising edge after release, two for the synchroniser and one to leave cycle 13.
  always @(posedge clk) begin
    half = 0;
    holding = 1'b0;
    if (armed) begin
      rises_after_assertion++;
      drivers_known = 1'b1;
    end
    if (released) begin
      rises_after_release++;
      if (rises_after_release == 3) begin
        cycle = 0;
      end else if (cycle >= 0) begin
        cycle = (cycle + 1) % CYCLES;
      end
    end
    if (cycle == 0) conversions_after_release++;

    #1;
    if (armed) begin
      count_unknowns("after reset");
      check_state($sformatf("cycle %0d.0", cycle));
    end
    if (cycle == 0) report_result();
  end

  always @(negedge clk) begin
    half = 1;
    #1;
    if (armed) begin
      count_unknowns("after reset");
      check_state($sformatf("cycle %0d.1", cycle));
    end
  end

  // Report the first two cycle 0 after release
  task automatic report_result();
    if (conversions_after_release == 1) $display("  first cycle 0 after reset: done=%b data=%0d", done, data);
    if (conversions_after_release == 2)
      $display("  first code after reset = %0d, expected %0d", data, ideal_code(vin));
  endtask

  // Assert reset now and check within 1 ns
  task automatic assert_reset(string where);
    held_drivers = drivers;
    holding = 1'b1;
    rst_n = 1'b0;
    released = 1'b0;
    armed = 1'b1;
    cycle = -1;
    rises_after_assertion = 0;
    #1;
    count_unknowns(where);
    check_state(where);
  endtask

  // Release reset between edges and convert twice
  task automatic release_and_convert(real volts);
    vin = volts;
    rises_after_release = 0;
    conversions_after_release = 0;
    rst_n = 1'b1;
    released = 1'b1;
    wait (conversions_after_release == 2);
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // Assert reset at power-up
    // The clock runs and every register is unknown until reset is asserted.
    #20;
    $display("reset at start");
    assert_reset("reset at start");
    repeat (3) @(posedge clk);
    @(negedge clk);
    #10;
    release_and_convert(0.3);

    // Assert reset in every half cycle
    // Odd positions use a 5 ns pulse that sees no clock edge.
    for (int position = 0; position < POSITIONS; position++) begin
      while (!(cycle == position / 2 && half == position % 2)) begin
        @(clk);
        #2;
      end
      #8;
      if (position % 2) $display("reset in cycle %0d, second half", position / 2);
      else $display("reset in cycle %0d, first half", position / 2);
      assert_reset($sformatf("reset in cycle %0d.%0d", position / 2, position % 2));
      if (position % 2) begin
        #5;
      end else begin
        @(posedge clk);
        @(negedge clk);
        #10;
      end
      release_and_convert((real'((position * 37 + 5) % 1024) - 511.5) * LSB);
    end

    $display("reset_failures = %0d", reset_failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
