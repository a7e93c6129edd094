// Trip point search for the decision bench
`timescale 1ns / 1ps

module trip_search #(
    parameter bit SWEEP = 1'b0
) (
    input  wire [1:0]  sense,
    output wire [23:0] drive
);
    wire tick     = sense[0];
    wire decision = sense[1];

    localparam [14:0] MIDDLE    = 15'h4000;
    localparam [14:0] OVERDRIVE = 15'd128;
    localparam [3:0]  TRIALS    = 4'd8;
    localparam [3:0]  STEPS     = SWEEP ? 4'd8 : 4'd1;

    localparam [1:0] SEARCH  = 2'd0;
    localparam [1:0] FINAL_A = 2'd1;
    localparam [1:0] FINAL_B = 2'd2;
    localparam [1:0] IDLE    = 2'd3;

    reg        clock, phi_top, phi_az, phi_s, latch_enable, trial, positive, negative, mark;
    reg [14:0] code, result, search, bottom;
    reg [1:0]  stage;
    reg [3:0]  bit_index;
    reg [3:0]  half;
    reg [3:0]  step;
    reg        started;

    assign drive = {code, mark, negative, positive, trial, latch_enable, phi_s, phi_az, phi_top, clock};

    // Count the half cycles of each stage: a search decision takes cycles 0 to 4 of a
    // conversion, a final conversion two trials and one cycle to read the held decision.
    function [3:0] last_half(input [1:0] which);
        last_half = which == SEARCH ? 4'd9 : 4'd13;
    endfunction

    // Step the overdrive from 0.1 to 50 mV in 3.906 uV codes for the datasheet sweep,
    // with one final pair at each step after a single search
    function [14:0] overdrive(input [3:0] index);
        if (!SWEEP)
            overdrive = OVERDRIVE;
        else
            case (index)
                4'd0:    overdrive = 15'd26;
                4'd1:    overdrive = 15'd51;
                4'd2:    overdrive = 15'd128;
                4'd3:    overdrive = 15'd256;
                4'd4:    overdrive = 15'd512;
                4'd5:    overdrive = 15'd1280;
                4'd6:    overdrive = 15'd2560;
                default: overdrive = 15'd12800;
            endcase
    endfunction

    initial begin
        {clock, phi_top, phi_az, phi_s, latch_enable, trial, positive, negative, mark} = 9'b0;
        // Search +-1 mV in eight decisions, because the auto-zeroed trip point of the core
        // lies within a few tenths of a millivolt
        bit_index = TRIALS;
        search    = 15'd1 << TRIALS;
        bottom    = MIDDLE - search;
        code      = MIDDLE;
        result    = MIDDLE;
        stage     = SEARCH;
        half      = 4'd0;
        step      = 4'd0;
        started   = 1'b0;
        $display("trip_search: start");
    end

    always @(posedge tick or negedge tick) begin
        if (!started) begin
            half    = 4'd0;
            started = tick;
        end else if (half == last_half(stage)) begin
            half = 4'd0;
            // Move on after each final conversion
            case (stage)
                FINAL_A: begin
                    stage = FINAL_B;
                    code  = result - overdrive(step);
                end
                FINAL_B: begin
                    step = step + 4'd1;
                    if (step == STEPS) begin
                        stage = IDLE;
                    end else begin
                        stage = FINAL_A;
                        code  = result + overdrive(step);
                        $display("trip_search: overdrive %0d", overdrive(step));
                    end
                end
                default: ;
            endcase
        end else begin
            half = half + 4'd1;
        end

        // Keep or clear the bit just tried, then set the next one
        if (started && half == 4'd0 && stage == SEARCH && trial) begin
            if (decision)
                search[bit_index] = 1'b0;
            if (bit_index == 4'd1) begin
                search[0] = 1'b1;
                result    = bottom + search;

                // Run no final conversion when every decision had the same sign, because the
                // trip point may then lie beyond the window and the overdrive would be wrong
                if (search == 15'd1 || search == (15'd2 << TRIALS) - 15'd1) begin
                    $display("trip_search: result %0d at the end of the window", result);
                    stage = IDLE;
                end else begin
                    $display("trip_search: result %0d", result);
                    stage = FINAL_A;
                    code  = result + overdrive(step);
                    $display("trip_search: overdrive %0d", overdrive(step));
                end
            end else begin
                bit_index = bit_index - 4'd1;
                search[bit_index] = 1'b1;
                code = bottom + search;
            end
        end

        // Clock only the decisions of the search, every cycle of a final conversion
        if (started) begin
            if (stage == FINAL_A || stage == FINAL_B)
                clock <= tick;
            else
                clock <= half != 4'd9;
        end

        // Step the phases in the order of cycles 0 to 4 of a conversion
        if (started && stage != IDLE) begin
            case (half)
                4'd0: begin
                    phi_top      <= 1'b1;
                    trial        <= 1'b0;
                    latch_enable <= 1'b0;
                    positive     <= 1'b0;
                    negative     <= 1'b0;
                end
                4'd1: phi_az <= 1'b1;
                4'd3: phi_az <= 1'b0;
                4'd4: phi_s <= 1'b1;
                4'd6: phi_top <= 1'b0;
                4'd7: phi_s <= 1'b0;
                default: ;
            endcase
            if (half >= 4'd8 && !half[0] && half != 4'd12) begin
                trial        <= 1'b1;
                latch_enable <= 1'b1;
            end
            if (half == 4'd12) begin
                trial        <= 1'b0;
                latch_enable <= 1'b0;
            end
        end else if (half == 4'd0) begin
            trial        <= 1'b0;
            latch_enable <= 1'b0;
        end

        // Drive a full-scale residue of the other sign, then mark the overdrive trial
        // from its rising edge to the next one, after which the latch is not clocked
        if (started && (stage == FINAL_A || stage == FINAL_B) && !half[0]) begin
            positive <= stage == FINAL_A && half == 4'd8;
            negative <= stage == FINAL_B && half == 4'd8;
            mark     <= half == 4'd10;
        end
    end
endmodule
