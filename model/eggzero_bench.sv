// eggzero model conversion bench

`timescale 1ns / 1ps

module eggzero_bench;

  localparam realtime HALF_PERIOD = 35.714;
  localparam int CYCLES = 14;
  localparam int FIRST_CYCLE_0 = 3;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [63:0] vinp = '0;
  logic [63:0] vinn = '0;
  logic [9:0]  data;
  logic        done;

  real         inputs_p[$];
  real         inputs_n[$];
  string       path;
  int          rises = 0;
  int          conversion = 0;
  int          codes = 0;
  bit          released = 1'b0;

  eggzero_model converter (.*);

  always #HALF_PERIOD clk = ~clk;

  // Apply each input at cycle 0 of its conversion
  // The counter reaches cycle 0 at the third rising edge after release.
  always @(posedge clk) begin
    if (released) begin
      rises++;
      if (rises >= FIRST_CYCLE_0 && (rises - FIRST_CYCLE_0) % CYCLES == 0) begin
        conversion = (rises - FIRST_CYCLE_0) / CYCLES;
        if (conversion < inputs_p.size()) begin
          vinp = $realtobits(inputs_p[conversion]);
          vinn = $realtobits(inputs_n[conversion]);
        end
      end
      if (rises > FIRST_CYCLE_0 + CYCLES * (inputs_p.size() + 1))
        $fatal(1, "eggzero_bench: %0d codes after %0d conversions, missing code", codes, inputs_p.size() + 1);
    end
  end

  // Print each code
  // Read DATA at the falling edge, half a cycle after DONE and DATA change together.
  always @(negedge clk) begin
    if (done === 1'b1) begin
      $display("code = %0d", data);
      codes++;
      if (codes % 1000 == 0) $display("eggzero_bench: %0d of %0d codes", codes, inputs_p.size());
      if (codes == inputs_p.size()) begin
        $display("eggzero_bench: %0d codes", codes);
        $finish;
      end
    end
  end

  initial begin
    int  handle;
    real positive;
    real negative;

    // Read the inputs
    if (!$value$plusargs("inputs=%s", path)) $fatal(1, "eggzero_bench: no +inputs=FILE");
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "eggzero_bench: cannot open %s", path);
    while ($fscanf(handle, "%f %f", positive, negative) == 2) begin
      inputs_p.push_back(positive);
      inputs_n.push_back(negative);
    end
    $fclose(handle);
    if (inputs_p.size() == 0) $fatal(1, "eggzero_bench: no inputs in %s", path);
    $display("inputs = %0d", inputs_p.size());
    vinp = $realtobits(inputs_p[0]);
    vinn = $realtobits(inputs_n[0]);

    // Reset, then release between edges
    #5 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    @(negedge clk);
    #10 rst_n = 1'b1;
    released = 1'b1;
  end

endmodule
