// Trip search around a behavioural comparator

`timescale 1ns / 1ps

module tb_trip_search #(
    parameter bit SWEEP = 1'b0
);
    localparam int MIDDLE = 16384;
    localparam int CYCLES = 170;

    logic        tick = 1'b0;
    logic [23:0] drive;
    int          trip = 0;
    int          marks = 0;

    wire [14:0] code = drive[23:9];
    wire        mark = drive[8];
    wire        decision = int'(code) > MIDDLE + trip;

    trip_search #(.SWEEP(SWEEP)) search (.sense({decision, tick}), .drive(drive));

    // Print the input of each overdrive trial as codes from the middle
    always @(posedge mark) begin
        marks = marks + 1;
        $display("tb_trip_search: trial %0d code %0d", marks, int'(code) - MIDDLE);
    end

    initial begin
        if (!$value$plusargs("trip=%d", trip)) begin
            $display("tb_trip_search: no +trip=CODES given");
            $finish;
        end
        $display("tb_trip_search: trip %0d codes, sweep %0d", trip, SWEEP);
        repeat (2 * CYCLES) #10 tick = ~tick;
        $display("trials = %0d", marks);
        $finish;
    end
endmodule
