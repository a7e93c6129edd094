// Offset search sequencer
`timescale 1ns / 1ps

module offset_search (
    input  wire [3:0]  sense,
    output wire [21:0] drive
);
    wire tick     = sense[0];
    wire decision = sense[1];
    wire leakage  = sense[2];
    wire single   = sense[3];

    localparam [14:0] MIDDLE        = 15'h4000;
    localparam [14:0] GAIN_STEP     = 15'd256;
    localparam [4:0]  SETUP         = 5'd4;
    localparam [4:0]  RAW_TRIALS    = 5'd10;
    localparam [3:0]  RAW_STEP_BIT  = 4'd2;
    localparam [4:0]  ZEROED_TRIALS = 5'd10;

    reg        phi_top, phi_az, latch_enable, trial, positive, negative, mark;
    reg [14:0] code, result, search, bottom;
    reg [2:0]  block;
    reg [4:0]  cycle;
    reg [3:0]  bit_index;
    reg        started;

    assign drive = {code, mark, negative, positive, trial, latch_enable, phi_az, phi_top};

    // Blocks of each sequence, then a closing block that only holds the last result:
    // a raw search and an auto-zeroed one, or a single auto-zeroed search, or two probe
    // conversions for the leakage bench.
    function automatic [2:0] blocks();
        blocks = single ? 3'd1 : 3'd2;
    endfunction

    function automatic zeroed(input [2:0] which);
        zeroed = leakage || single || which != 3'd0;
    endfunction

    function automatic gain_trials(input [2:0] which);
        gain_trials = !leakage && !single && which == 3'd1;
    endfunction

    // Search the raw trip point over +-16 mV in ten trials of four codes' resolution, and the
    // auto-zeroed one over +-4 mV in ten trials of one code, as many as a conversion has. A trip
    // point beyond the range reads as the range's end.
    function automatic [4:0] search_trials(input [2:0] which);
        search_trials = zeroed(which) ? ZEROED_TRIALS : RAW_TRIALS;
    endfunction

    function automatic [3:0] step_bit(input [2:0] which);
        step_bit = zeroed(which) ? 4'd0 : RAW_STEP_BIT;
    endfunction

    // Trials after the four set-up cycles: the search and its gain trials, or the fixed
    // trials of the leakage probe
    function automatic [4:0] trials(input [2:0] which);
        if (leakage)
            trials = which == 3'd0 ? 5'd14 : 5'd12;
        else
            trials = search_trials(which) + (gain_trials(which) ? 5'd2 : 5'd0);
    endfunction

    initial begin
        {phi_top, phi_az, latch_enable, trial, positive, negative, mark} = 7'b0;
        code      = MIDDLE;
        result    = MIDDLE;
        search    = 15'd0;
        bottom    = MIDDLE;
        block     = 3'd0;
        cycle     = 5'd0;
        bit_index = 4'd0;
        started   = 1'b0;
        $display("offset_search: start");
    end

    always @(posedge tick) begin
        // Keep or clear the bit just tried, then set the next one
        if (started && latch_enable && !leakage && cycle - SETUP < search_trials(block)) begin
            if (decision)
                search[bit_index] = 1'b0;
            if (bit_index == step_bit(block) + 4'd1) begin
                search[step_bit(block)] = 1'b1;
                result    = bottom + search;
                $display("offset_search: block %0d result %0d", block, result);
            end else begin
                bit_index = bit_index - 4'd1;
                search[bit_index] = 1'b1;
            end
            code = bottom + search;
        end

        // Step the cycle and the block, and stop in the closing block
        if (!started)
            started = 1'b1;
        else if (block < blocks() || cycle < SETUP)
            cycle = cycle + 5'd1;
        if (block < blocks() && cycle == SETUP + trials(block)) begin
            block = block + 3'd1;
            cycle = 5'd0;
        end

        // Set the rising-edge phases and the trials
        // The bottom plates keep the trial level through cycle 0, as the drivers do.
        mark         <= cycle == 5'd0;
        phi_top      <= block < blocks() && cycle <= 5'd2;
        latch_enable <= block < blocks() && cycle >= SETUP;
        trial        <= (block < blocks() && cycle >= SETUP) || (block > 3'd0 && cycle == 5'd0);

        // Set the trial code
        if (cycle == 5'd0)
            code = result;
        if (block < blocks() && cycle >= SETUP) begin
            if (leakage)
                probe_trial(cycle - SETUP);
            else if (cycle == SETUP) begin
                bit_index = 4'(search_trials(block)) + step_bit(block);
                search    = 15'd1 << bit_index;
                bottom    = MIDDLE - search;
                code      = MIDDLE;
            end else if (gain_trials(block) && cycle - SETUP == ZEROED_TRIALS)
                code = result - GAIN_STEP;
            else if (gain_trials(block) && cycle - SETUP == ZEROED_TRIALS + 5'd1)
                code = result + GAIN_STEP;
        end
    end

    // Set the auto-zero phase on the falling edges
    // The bench source drives the bottom plates in every phase, so no tracking phase is needed.
    always @(negedge tick) begin
        if (started)
            phi_az <= block < blocks() && zeroed(block) && cycle == 5'd0;
    end

    // Set a leakage probe trial: gain pair, reference, ten full-scale trials of one sign, reference
    task automatic probe_trial(input [4:0] index);
        if (block == 3'd0) begin
            code     = index == 5'd0 ? MIDDLE - GAIN_STEP : index == 5'd1 ? MIDDLE + GAIN_STEP : MIDDLE;
            positive <= index >= 5'd3 && index <= 5'd12;
            negative <= 1'b0;
        end else begin
            code     = MIDDLE;
            positive <= 1'b0;
            negative <= index >= 5'd1 && index <= 5'd10;
        end
    endtask
endmodule
