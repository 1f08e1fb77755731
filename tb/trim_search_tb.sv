// Trim search testbench
`timescale 1ns / 1ps

module trim_search_tb;

    logic        clk = 1'b0;
    logic        reset = 1'b0;
    logic        search = 1'b0;
    logic [4:0]  code_in = 5'd0;
    logic [7:0]  injections = 8'd1;
    logic [15:0] hold = 16'd100;
    logic        arm, az, inj, done, low, high;
    logic [4:0]  trim;

    // Stand-in pixel and extra hit sources
    int          fire_code = 32;
    logic        pixel_hit = 1'b0;
    logic        extra_hit = 1'b0;
    logic        stuck_hit = 1'b0;
    wire         hit = pixel_hit | extra_hit | stuck_hit;

    int          passes = 0;
    int          failures = 0;
    int          stuck_before = 0;

    trim_search dut (
        .clk(clk), .reset(reset), .hit(hit), .search(search), .code_in(code_in),
        .injections(injections), .hold(hold), .arm(arm), .az(az), .inj(inj),
        .trim(trim), .done(done), .low(low), .high(high)
    );

    always #5 clk = ~clk;

    // Fire on an injection at or above the set code, 47 ns late and 213 ns long
    always @(posedge inj) begin
        if (arm && !az && trim >= fire_code) begin
            fork
                begin
                    #47 pixel_hit = 1'b1;
                    #213 pixel_hit = 1'b0;
                end
            join_none
        end
    end

    // Clear a stuck hit line at the auto-zero
    always @(posedge az) stuck_hit = 1'b0;

    task automatic check(input string name, input bit condition);
        if (condition) begin
            passes++;
            $display("PASS %s", name);
        end else begin
            failures++;
            $display("FAIL %s (t = %0t)", name, $time);
        end
    endtask

    // Watch the auto-zero sequence
    realtime arm_fell = 0, az_rose = 0, az_fell = 0;
    int      order_errors = 0;
    bit      started = 1'b0;
    int      az_count = 0;
    realtime last_arm_gap = 0;

    always @(negedge arm) arm_fell = $realtime;

    always @(posedge az) if (started) begin
        az_rose = $realtime;
        az_count++;
        last_arm_gap = az_rose - arm_fell;
        if (arm || inj || last_arm_gap < 10.0) begin
            order_errors++;
            $display("  order: az rose %0.1f ns after arm fell, arm %b inj %b", last_arm_gap, arm, inj);
        end
    end

    always @(negedge az) if (started) begin
        az_fell = $realtime;
        if (az_fell - az_rose != 100.0) begin
            order_errors++;
            $display("  order: az high for %0.1f ns", az_fell - az_rose);
        end
    end

    always @(posedge arm) if (started) begin
        if (az || $realtime - az_fell != 10.0) begin
            order_errors++;
            $display("  order: arm rose %0.1f ns after az fell", $realtime - az_fell);
        end
    end

    always @(posedge inj) if (started) begin
        if (!arm || az) begin
            order_errors++;
            $display("  order: inj rose with arm %b az %b", arm, az);
        end
    end

    // Check the outputs for unknown levels
    function automatic bit outputs_known();
        return (^{arm, az, inj, trim, done, low, high}) !== 1'bx;
    endfunction

    task automatic restart();
        reset = 1'b1;
        pixel_hit = 1'b0;
        extra_hit = 1'b0;
        stuck_hit = 1'b0;
        repeat (3) @(posedge clk);
        #2 reset = 1'b0;
    endtask

    task automatic run_search(input int code, input int expected, input bit expect_low,
                              input bit expect_high, input int shots);
        string name;
        fire_code = code;
        injections = shots[7:0];
        search = 1'b1;
        hold = 16'd100;
        restart();
        fork
            wait (done);
            #100us;
        join_any
        disable fork;
        name = $sformatf("search fire_code %0d injections %0d", code, shots);
        check({name, " done"}, done === 1'b1);
        check({name, " flags"}, low === expect_low && high === expect_high);

        // Check the found code after the next auto-zero
        @(negedge az);
        check($sformatf("%s trim %0d (expected %0d)", name, trim, expected), trim == expected);
    endtask

    initial begin
        // Check the outputs in and right after reset
        #1 reset = 1'b1;
        #1;
        check("outputs known in reset", outputs_known());
        #30 reset = 1'b0;
        started = 1'b1;
        #1;
        check("outputs known after reset", outputs_known());
        check("arm, az and inj low after reset", !arm && !az && !inj);

        // Search for several firing codes
        run_search(16, 16, 0, 0, 1);
        run_search(5, 5, 0, 0, 1);
        run_search(17, 17, 0, 0, 1);
        run_search(31, 31, 0, 0, 1);
        run_search(0, 0, 1, 0, 1);
        run_search(32, 31, 0, 1, 1);
        run_search(9, 9, 0, 0, 3);

        // Apply a written code in load mode
        search = 1'b0;
        code_in = 5'd21;
        hold = 16'd200;
        restart();
        repeat (2) @(negedge az);
        check("load mode applies code_in", trim == 5'd21 && !done && !low && !high);

        // Defer the auto-zero while hits arrive
        hold = 16'd400;
        @(posedge arm);
        begin : deferral
            realtime armed, last_fall;
            int az_before;
            armed = $realtime;
            #3000;
            az_before = az_count;
            repeat (6) begin
                extra_hit = 1'b1;
                #100 extra_hit = 1'b0;
                last_fall = $realtime;
                #500;
            end
            check("no auto-zero during hits", az_count == az_before);
            @(posedge az);
            #1;
            check($sformatf("auto-zero %0.1f ns after the last hit", az_rose - last_fall),
                  az_rose - last_fall >= 1000.0 && az_rose - last_fall <= 1100.0);
            check("auto-zero deferred past the hold", az_rose - armed > 4000.0);
        end

        // Clear a stuck hit line by the time-out
        hold = 16'd200;
        @(posedge arm);
        begin : stuck
            realtime armed;
            armed = $realtime;
            stuck_before = failures;
            #500 stuck_hit = 1'b1;
            @(posedge az);
            #1;
            check($sformatf("stuck hit: auto-zero %0.1f ns after arm fell", last_arm_gap),
                  last_arm_gap >= 3000.0 && last_arm_gap <= 3100.0);
            check($sformatf("stuck hit: time-out after %0.1f ns", arm_fell - armed),
                  arm_fell - armed >= 4000.0 && arm_fell - armed <= 4100.0);
            @(posedge arm);
            @(posedge az);
            #1;
            check("normal auto-zero after the stuck hit", last_arm_gap == 10.0);
            $display("stuck_hit_failures = %0d", failures - stuck_before);
        end

        check($sformatf("az, arm and inj ordering (%0d errors)", order_errors), order_errors == 0);

        $display("failures = %0d", failures);
        $display("%0d passed, %0d failed", passes, failures);
        if (failures != 0) $fatal(1, "trim_search_tb failed");
        $finish;
    end

endmodule
