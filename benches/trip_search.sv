// Trip point search for the comparator benches
`timescale 1ns / 1ps

module trip_search (
    input  wire [3:0]  sense,
    output wire [22:0] drive
);
    wire       tick     = sense[0];
    wire       decision = sense[1];
    wire [1:0] mode     = sense[3:2];

    localparam [1:0] OFFSET   = 2'd0;
    localparam [1:0] LEAKAGE  = 2'd1;
    localparam [1:0] DELAY    = 2'd2;

    localparam [14:0] MIDDLE    = 15'h4000;
    localparam [14:0] GAIN_STEP = 15'd256;
    localparam [14:0] OVERDRIVE = 15'd128;

    localparam [2:0] RAW     = 3'd0;
    localparam [2:0] HOLD    = 3'd1;
    localparam [2:0] ZEROED  = 3'd2;
    localparam [2:0] PROBE_A = 3'd3;
    localparam [2:0] PROBE_B = 3'd4;
    localparam [2:0] IDLE    = 3'd5;
    localparam [2:0] FINAL_A = 3'd6;
    localparam [2:0] FINAL_B = 3'd7;

    reg        clock, phi_top, phi_az, phi_s, latch_enable, trial, positive, negative;
    reg [14:0] code, result;
    reg [2:0]  stage;
    reg [3:0]  bit_index;
    reg [5:0]  half;
    reg        started;

    assign drive = {code, negative, positive, trial, latch_enable, phi_s, phi_az, phi_top, clock};

    // Count the half cycles of each stage: a search decision takes cycles 0 to 4
    // of a conversion, a probe conversion four set-up cycles and its trials, and
    // a final conversion two trials and one cycle to read the held decision.
    function [5:0] last_half(input [2:0] which);
        case (which)
            PROBE_A: last_half = 6'd35;
            PROBE_B: last_half = 6'd31;
            FINAL_A, FINAL_B: last_half = 6'd13;
            default: last_half = 6'd9;
        endcase
    endfunction

    initial begin
        {clock, phi_top, phi_az, phi_s, latch_enable, trial, positive, negative} = 8'b0;
        code      = MIDDLE;
        result    = MIDDLE;
        stage     = RAW;
        bit_index = 4'd14;
        half      = 6'd0;
        started   = 1'b0;
        $display("trip_search: start");
    end

    always @(posedge tick or negedge tick) begin
        if (!started) begin
            half    = 6'd0;
            started = tick;
            stage   = mode == LEAKAGE ? PROBE_A : mode == DELAY ? ZEROED : RAW;
        end else if (half == last_half(stage)) begin
            half = 6'd0;
            // Move on to the next stage after a probe conversion
            case (stage)
                PROBE_A: stage = PROBE_B;
                PROBE_B: stage = IDLE;
                FINAL_A: begin
                    stage = FINAL_B;
                    code  = result - OVERDRIVE;
                end
                FINAL_B: stage = IDLE;
                default: ;
            endcase
        end else begin
            half = half + 6'd1;
        end

        // Keep or clear the bit just tried, then set the next one
        if (started && half == 6'd0) begin
            case (stage)
                RAW, ZEROED: if (trial) begin
                    if (decision)
                        code[bit_index] = 1'b0;
                    if (bit_index == 4'd1) begin
                        code[0] = 1'b1;
                        result  = code;
                        $display("trip_search: %0s result %0d", stage == RAW ? "raw" : "auto-zeroed", code);
                        if (stage == RAW)
                            stage = HOLD;
                        else if (mode == DELAY) begin
                            stage = FINAL_A;
                            code  = result + OVERDRIVE;
                        end else
                            stage = IDLE;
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

        // Clock only the decisions of a search, every cycle of a probe
        if (started) begin
            if (stage == PROBE_A || stage == PROBE_B || stage == FINAL_A || stage == FINAL_B)
                clock <= tick;
            else
                clock <= half != 6'd9;
        end

        // Step the phases in the order of cycles 0 to 4 of a conversion
        if (started && stage != HOLD && stage != IDLE) begin
            case (half)
                6'd0: begin
                    phi_top      <= 1'b1;
                    trial        <= 1'b0;
                    latch_enable <= 1'b0;
                    positive     <= 1'b0;
                    negative     <= 1'b0;
                end
                6'd1: phi_az <= stage != RAW;
                6'd3: phi_az <= 1'b0;
                6'd4: phi_s <= 1'b1;
                6'd6: phi_top <= 1'b0;
                6'd7: phi_s <= 1'b0;
                default: ;
            endcase
            if (half >= 6'd8 && !half[0] && !((stage == FINAL_A || stage == FINAL_B) && half == 6'd12)) begin
                trial        <= 1'b1;
                latch_enable <= 1'b1;
            end
            if ((stage == FINAL_A || stage == FINAL_B) && half == 6'd12) begin
                trial        <= 1'b0;
                latch_enable <= 1'b0;
            end
        end else if (half == 6'd0) begin
            trial        <= 1'b0;
            latch_enable <= 1'b0;
        end

        // Set the probe trials: gain pair, reference, ten saturated trials, reference
        if (started && stage == PROBE_A && half >= 6'd8 && !half[0]) begin
            code     <= half == 6'd8 ? MIDDLE - GAIN_STEP : half == 6'd10 ? MIDDLE + GAIN_STEP : MIDDLE;
            positive <= half >= 6'd14 && half <= 6'd32;
        end
        if (started && stage == PROBE_B && half >= 6'd8 && !half[0]) begin
            code     <= MIDDLE;
            negative <= half >= 6'd10 && half <= 6'd28;
        end

        // Drive a full-scale residue of the other sign, then the code-512 trial
        if (started && (stage == FINAL_A || stage == FINAL_B) && !half[0]) begin
            positive <= stage == FINAL_A && half == 6'd8;
            negative <= stage == FINAL_B && half == 6'd8;
        end
    end
endmodule
