// SAR control co-simulation wrapper

`timescale 1ns / 1ps

// d_cosim takes each port MSB first and the output ports in their order here, so the instance lists
// [dec rst_n clk] and [phi_s phi_top phi_az latch_en up9..up0 dn9..dn0 drv data9..data0 done].
// The outputs are split in two ports because the Icarus shim of d_cosim passes at most 32 bits
// a port and hangs on a wider one.
module sar_cosim (
    input  logic [2:0]  inputs,
    output logic [24:0] controls,
    output logic [10:0] result
);

  logic       phi_s;
  logic       phi_top;
  logic       phi_az;
  logic       latch_en;
  logic [9:0] up;
  logic [9:0] dn;
  logic       drv;
  logic [9:0] data;
  logic       done;

  sar_control control (
      .clk(inputs[0]),
      .rst_n(inputs[1]),
      .dec(inputs[2]),
      .phi_s(phi_s),
      .phi_top(phi_top),
      .phi_az(phi_az),
      .latch_en(latch_en),
      .up(up),
      .dn(dn),
      .drv(drv),
      .data(data),
      .done(done)
  );

  assign controls = {phi_s, phi_top, phi_az, latch_en, up, dn, drv};
  assign result = {data, done};

  // Print each finished code
  // Read DATA at the falling edge, half a cycle after DONE and DATA change together.
  always @(negedge inputs[0]) begin
    if (done === 1'b1) $display("code = %0d", data);
  end

endmodule
