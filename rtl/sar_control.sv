// SAR control

module sar_control (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dec,
    output logic       phi_s,
    output logic       phi_top,
    output logic       phi_az,
    output logic       latch_en,
    output logic [9:0] up,
    output logic [9:0] dn,
    output logic       drv,
    output logic [9:0] data,
    output logic       done
);

  localparam logic [3:0] LAST_CYCLE = 4'd13;
  localparam logic [3:0] FIRST_TRIAL = 4'd4;
  localparam logic [9:0] MSB_TRIAL = 10'b10_0000_0000;

  logic [1:0] reset_sync;
  logic       reset_n;
  logic [3:0] cycle;
  logic [3:0] cycle_next;
  logic [9:0] trial_next;
  logic       running;
  logic       track_rise;
  logic       track_fall;

  // Synchronise reset release
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // Count cycles 0 to 13
  // Reset parks the counter in cycle 13, so the first edge after release starts a whole conversion.
  assign cycle_next = (cycle == LAST_CYCLE) ? 4'd0 : cycle + 4'd1;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) cycle <= LAST_CYCLE;
    else cycle <= cycle_next;
  end

  // Compute next trial code
  // The trial code in up[] is the SAR register itself.
  always_comb begin
    trial_next = up;
    if (cycle_next == FIRST_TRIAL) begin
      trial_next = MSB_TRIAL;
    end else begin
      for (int i = 0; i < 10; i++) begin
        if (cycle == LAST_CYCLE - 4'(i)) trial_next[i] = dec;
        if (cycle == LAST_CYCLE - 4'(i + 1)) trial_next[i] = 1'b1;
      end
    end
  end

  // Register drivers
  // Reset reaches the drivers only at the next rising edge, so they never meet the input through
  // sampling switches that are still turning off. In reset they hold the complementary MSB trial code.
  // Cycle 0 keeps the last trial code, so the bottom plates stay driven while PHI_TOP closes.
  // The driver registers have no asynchronous reset and are unknown until the first rising edge in reset.
  always_ff @(posedge clk) begin
    if (!reset_n) begin
      up <= MSB_TRIAL;
      dn <= ~MSB_TRIAL;
      drv <= 1'b1;
    end else if (cycle_next >= FIRST_TRIAL) begin
      up <= trial_next;
      dn <= ~trial_next;
      drv <= 1'b1;
    end else if (cycle_next != 4'd0) begin
      up <= '0;
      dn <= '0;
      drv <= 1'b0;
    end
  end

  // Register latch enable
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) latch_en <= 1'b0;
    else latch_en <= (cycle_next >= FIRST_TRIAL);
  end

  // Register result
  // The first cycle 0 after reset ends no conversion, so DONE and DATA stay low.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      data <= '0;
      done <= 1'b0;
      running <= 1'b0;
    end else if (cycle_next == 4'd0) begin
      if (running) data <= {up[9:1], dec};
      done <= running;
      running <= 1'b1;
    end else begin
      done <= 1'b0;
    end
  end

  // Register rising-edge phases
  // Reset closes PHI_TOP and PHI_AZ, so the top plates sit on VCM and the latch inputs on VR.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      phi_top <= 1'b1;
      track_rise <= 1'b0;
    end else begin
      phi_top <= (cycle_next <= 4'd2);
      track_rise <= (cycle_next == 4'd2) || (cycle_next == 4'd3);
    end
  end

  // Register falling-edge phases
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) begin
      phi_az <= 1'b1;
      track_fall <= 1'b0;
    end else begin
      phi_az <= (cycle == 4'd0);
      track_fall <= (cycle == 4'd1) || (cycle == 4'd2);
    end
  end

  // Combine tracking edges
  // PHI_S rises on a rising edge and falls on a falling edge, so it is the AND of two registers.
  // Exactly one input changes at each clock edge, so the gate cannot glitch.
  assign phi_s = track_rise & track_fall;

endmodule
