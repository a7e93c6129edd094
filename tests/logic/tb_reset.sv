// SAR control reset test

`timescale 1ns / 1ps

module tb_reset;

  localparam real LSB = 1.0 / 512.0;
  localparam realtime HALF_PERIOD = 35.7;
  localparam int CYCLES = 14;
  localparam int POSITIONS = 2 * CYCLES;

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
  logic [35:0] outputs;

  real         vin = 0.0;
  real         sampled = 0.0;
  int          reset_unknowns = 0;
  int          reset_failures = 0;
  int          cycle = -1;
  int          half = 0;
  int          rises_after_release = 0;
  int          conversions_after_release = 0;
  bit          released = 1'b0;
  bit          armed = 1'b0;

  sar_control dut (.*);

  assign outputs = {phi_s, phi_top, phi_az, latch_en, up, dn, drv, data, done};

  always #HALF_PERIOD clk = ~clk;

  function automatic int ideal_code(real volts);
    real code;
    code = $floor(volts / LSB + 512.0);
    if (code < 0.0) return 0;
    if (code > 1023.0) return 1023;
    return int'(code);
  endfunction

  // Behavioural sample and comparator
  always @(negedge phi_top) sampled = vin;

  always @(negedge clk) begin
    if (latch_en === 1'b1) dec <= (sampled >= (real'(up) - 512.0) * LSB);
  end

  // Count unknown output bits
  task automatic count_unknowns(string where);
    int unknown;
    unknown = 0;
    foreach (outputs[i]) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown++;
    if (unknown > 0) $display("FAIL %s at %t: %0d unknown outputs, %b", where, $realtime, unknown, outputs);
    reset_unknowns += unknown;
  endtask

  // Check reset values
  task automatic check_idle(string where);
    if (outputs !== '0) begin
      reset_failures++;
      $display("FAIL %s at %t: outputs %b while reset is asserted", where, $realtime, outputs);
    end
  endtask

  // Track cycles and check every half cycle
  // The counter starts at the third rising edge after release, two for the synchroniser and one to leave cycle 13.
  always @(posedge clk) begin
    half = 0;
    if (released) begin
      rises_after_release++;
      if (rises_after_release == 3) begin
        cycle = 0;
      end else if (cycle >= 0) begin
        cycle = (cycle + 1) % CYCLES;
      end
    end

    #1;
    if (armed) count_unknowns("after reset");
    if (!rst_n) check_idle("reset held");
    if (cycle == 0) begin
      conversions_after_release++;
      check_result();
    end
  end

  always @(negedge clk) begin
    half = 1;
    #1;
    if (armed) count_unknowns("after reset");
    if (!rst_n) check_idle("reset held");
  end

  // Check the first two cycle 0 after release
  task automatic check_result();
    if (conversions_after_release == 1 && (done !== 1'b0 || data !== '0)) begin
      reset_failures++;
      $display("FAIL first cycle 0 after reset: done=%b data=%0d", done, data);
    end
    if (conversions_after_release == 2 && (done !== 1'b1 || data !== 10'(ideal_code(vin)))) begin
      reset_failures++;
      $display("FAIL first code after reset: done=%b data=%0d, want %0d", done, data, ideal_code(vin));
    end
    if (conversions_after_release == 2)
      $display("  first code after reset = %0d, expected %0d", data, ideal_code(vin));
  endtask

  // Assert reset now and check at once
  task automatic assert_reset(string where);
    rst_n = 1'b0;
    released = 1'b0;
    armed = 1'b1;
    cycle = -1;
    #1;
    count_unknowns(where);
    check_idle(where);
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
