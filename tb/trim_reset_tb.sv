// Trim logic reset test
`timescale 1ns / 1ps

module trim_reset_tb;

    logic        clk = 1'bx;
    logic        reset = 1'bx;
    logic        search = 1'bx;
    logic [4:0]  code_in = 5'bx;
    logic [7:0]  injections = 8'bx;
    logic [15:0] hold = 16'bx;
    wire         arm, az, inj, done, low, high;
    wire  [4:0]  trim;

    // Hit line: unknown with the other inputs, else a pixel firing on every second injection
    logic        inputs_known = 1'b0;
    logic        pulse = 1'b0;
    logic        stuck = 1'b0;
    logic        fire_next = 1'b1;
    wire         hit = inputs_known ? (pulse | stuck) : 1'bx;

    trim_search dut (
        .clk(clk), .reset(reset), .hit(hit), .search(search), .code_in(code_in),
        .injections(injections), .hold(hold), .arm(arm), .az(az), .inj(inj),
        .trim(trim), .done(done), .low(low), .high(high)
    );

    always @(posedge inj) begin
        if (inputs_known && fire_next) begin
            fork
                begin
                    #40 pulse = 1'b1;
                    #200 pulse = 1'b0;
                end
            join_none
        end
        fire_next = !fire_next;
    end

    // Count unknown output bits
    int          unknown_outputs = 0;
    int          samples = 0;
    bit          checking = 1'b0;

    task automatic sample();
        logic [10:0] outputs;
        int unknown;
        outputs = {arm, az, inj, trim, done, low, high};
        unknown = 0;
        for (int index = 0; index < 11; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) unknown++;
        samples++;
        if (unknown != 0 && unknown_outputs < 50)
            $display("unknown: arm %b az %b inj %b trim %b done %b low %b high %b at %0t ps (reset %b)",
                     arm, az, inj, trim, done, low, high, $time, reset);
        unknown_outputs += unknown;
    endtask

    // Check every output just after each clock edge, from reset onward
    always @(clk) if (checking) begin
        #1 sample();
    end

    task automatic unknown_inputs();
        inputs_known = 1'b0;
        search = 1'bx;
        code_in = 5'bx;
        injections = 8'bx;
        hold = 16'bx;
    endtask

    // Inputs become known as reset falls, because unknown inputs after reset are no fault of the logic
    task automatic release_reset(input logic mode, input logic [4:0] code, input logic [7:0] count,
                                 input logic [15:0] cycles);
        reset = 1'b0;
        inputs_known = 1'b1;
        pulse = 1'b0;
        stuck = 1'b0;
        search = mode;
        code_in = code;
        injections = count;
        hold = cycles;
    endtask

    task automatic assert_reset();
        reset = 1'b1;
        checking = 1'b1;
        #1 sample();
    endtask

    initial begin
        // Power up with the clock, reset and inputs unknown
        #20;

        // Start the clock with reset still unknown
        clk = 1'b0;
        fork
            forever #5 clk = ~clk;
        join_none
        #33;

        // Assert reset with the inputs unknown
        assert_reset();
        repeat (5) @(posedge clk);
        #3 release_reset(1'b1, 5'd9, 8'd3, 16'd300);

        // Search, then load mode with hits and a stuck hit line
        #60us;
        search = 1'b0;
        code_in = 5'd21;
        #20us;
        stuck = 1'b1;
        #10us;
        stuck = 1'b0;
        #10us;

        // Reset between clock edges in the middle of a hold, inputs unknown again
        #2.5;
        unknown_inputs();
        assert_reset();
        repeat (4) @(posedge clk);
        #7 release_reset(1'b0, 5'd30, 8'd1, 16'd500);
        #20us;

        // Reset shorter than a clock cycle, in a search
        search = 1'b1;
        #15us;
        #1.5;
        unknown_inputs();
        assert_reset();
        #2 release_reset(1'b1, 5'd0, 8'd2, 16'd200);
        #20us;

        $display("reset_samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
