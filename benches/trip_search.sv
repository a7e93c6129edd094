// Trip point search for the comparator benches
`timescale 1ns / 1ps

module trip_search (
    input  wire [1:0]  sense,
    output wire [22:0] drive
);
    wire tick     = sense[0];
    wire decision = sense[1];

    localparam [14:0] MIDDLE = 15'h4000;

    localparam [1:0] RAW    = 2'd0;
    localparam [1:0] HOLD   = 2'd1;
    localparam [1:0] ZEROED = 2'd2;
    localparam [1:0] IDLE   = 2'd3;

    reg        clock, phi_top, phi_az, phi_s, latch_enable, trial;
    reg [14:0] code;
    reg [1:0]  stage;
    reg [3:0]  bit_index;
    reg [3:0]  half;
    reg        started;

    // The two spare outputs stay low; the leakage bench drives full-scale trials there.
    assign drive = {code, 2'b00, trial, latch_enable, phi_s, phi_az, phi_top, clock};

    initial begin
        {phi_top, phi_az, phi_s, latch_enable, trial} = 5'b0;
        clock     = 1'b0;
        code      = MIDDLE;
        stage     = RAW;
        bit_index = 4'd14;
        half      = 4'd0;
        started   = 1'b0;
        $display("trip_search: start");
    end

    // Count half cycles of the bench tick, ten for each decision. The converter
    // clock falls only in the last one, where the latch is enabled, because
    // every idle clock edge costs simulation time.
    always @(posedge tick or negedge tick) begin
        if (!started) begin
            half    = 4'd0;
            started = tick;
        end else begin
            half = half == 4'd9 ? 4'd0 : half + 4'd1;
        end

        // Keep or clear the bit just tried, then set the next one
        if (started && half == 4'd0) begin
            case (stage)
                RAW, ZEROED: if (trial) begin
                    if (decision)
                        code[bit_index] = 1'b0;
                    if (bit_index == 4'd1) begin
                        code[0] = 1'b1;
                        $display("trip_search: %0s result %0d", stage == RAW ? "raw" : "auto-zeroed", code);
                        stage = stage == RAW ? HOLD : IDLE;
                    end else begin
                        bit_index = bit_index - 4'd1;
                        code[bit_index] = 1'b1;
                    end
                end
                HOLD: begin
                    stage     = ZEROED;
                    code      = MIDDLE;
                    bit_index = 4'd14;
                end
                default: ;
            endcase
        end

        if (started)
            clock <= half != 4'd9;

        // Step the phases in the order of cycles 0 to 4 of a conversion
        if (started && (stage == RAW || stage == ZEROED)) begin
            case (half)
                4'd0: begin
                    phi_top      <= 1'b1;
                    trial        <= 1'b0;
                    latch_enable <= 1'b0;
                end
                4'd1: phi_az <= stage == ZEROED;
                4'd3: phi_az <= 1'b0;
                4'd4: phi_s <= 1'b1;
                4'd6: phi_top <= 1'b0;
                4'd7: phi_s <= 1'b0;
                4'd8: begin
                    trial        <= 1'b1;
                    latch_enable <= 1'b1;
                end
                default: ;
            endcase
        end else if (half == 4'd0) begin
            trial        <= 1'b0;
            latch_enable <= 1'b0;
        end
    end
endmodule
