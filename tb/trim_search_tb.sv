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

    // Sequence timing in clock cycles
    localparam int FIRST_HOLD_CYCLE = 54;
    localparam int PRIME_CYCLES = 30;
    localparam int SETTLE_CYCLES = 30;
    localparam real QUIET_NS = 150.0;

    // Stand-in pixel and extra hit sources
    int          fire_code = 32;
    logic        pixel_hit = 1'b0;
    logic        extra_hit = 1'b0;
    logic        stuck_hit = 1'b0;
    logic        charge_hit = 1'b0;
    wire         hit = pixel_hit | extra_hit | stuck_hit | (charge_hit & arm);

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

    // Count clock edges from the fall of reset, ahead of the logic's own updates
    int          cycle = 0;
    always @(posedge clk) cycle = reset ? 0 : cycle + 1;

    // Fire the pixel on a charge after the comparator's delay, through the driver that arm enables
    realtime     charge_time = 0, charge_delay = 0;
    event        charge;

    always @(charge) begin
        #(charge_time + charge_delay - $realtime) charge_hit = 1'b1;
        #200 charge_hit = 1'b0;
    end

    // Comparator delays and charge times before the scheduled arm fall, in ns
    realtime     delays [] = '{30.0, 91.0, 104.0};
    realtime     leads [] = '{5.0, 40.0, 80.0};

    int          inj_count = 0;
    always @(posedge inj) inj_count++;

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
        charge_hit = 1'b0;
        repeat (3) @(posedge clk);
        #2 reset = 1'b0;
    endtask

    // Run the priming auto-zero after reset, then the first hold or injection
    task automatic check_priming(input bit searching);
        int first_az, first_arm, pause_end, second_az, second_az_end, hold_arm, next, injections_seen;
        logic [4:0] pause_code;
        string name;
        name = searching ? "priming in a search" : "priming in load mode";
        search = searching;
        fire_code = 16;
        injections = 8'd1;
        code_in = 5'd7;
        hold = 16'd100;
        injections_seen = inj_count;
        restart();
        @(posedge az) first_az = cycle;
        @(posedge arm) first_arm = cycle;
        pause_code = trim;
        @(negedge arm) pause_end = cycle;
        @(posedge az) second_az = cycle;
        @(negedge az) second_az_end = cycle;
        @(posedge arm) hold_arm = cycle;
        check($sformatf("%s: first auto-zero at cycle %0d", name, first_az), first_az == 1);
        check($sformatf("%s: arm pause of %0d cycles", name, pause_end - first_arm),
              pause_end - first_arm == PRIME_CYCLES);
        check($sformatf("%s: second auto-zero from cycle %0d to %0d", name, second_az, second_az_end),
              second_az == pause_end + 1 && second_az_end == second_az + 10);
        check($sformatf("%s: first hold's arm rise at cycle %0d", name, hold_arm), hold_arm == FIRST_HOLD_CYCLE);
        check($sformatf("%s: no injection before the first hold", name), inj_count == injections_seen);
        check($sformatf("%s: pause at code %0d", name, pause_code), pause_code == (searching ? 5'd16 : 5'd7));
        if (searching) begin
            @(posedge inj) next = cycle;
            check($sformatf("%s: first injection at cycle %0d", name, next), next == hold_arm + SETTLE_CYCLES);
        end else begin
            @(negedge arm) next = cycle;
            check($sformatf("%s: first hold of %0d cycles", name, next - hold_arm),
                  (next - hold_arm) * 10.0 == (hold + 1) * 10.0 + QUIET_NS);
        end
    endtask

    // Charge just before the scheduled arm fall: arm stays high until its hit is seen
    task automatic hit_before_fall(input realtime delay, input realtime lead);
        realtime armed, scheduled, fell;
        string name;
        name = $sformatf("charge %0.0f ns before the scheduled arm fall, %0.0f ns delay", lead, delay);
        @(posedge arm);
        armed = $realtime;
        scheduled = armed + (hold + 1) * 10.0;
        charge_time = scheduled - lead;
        charge_delay = delay;
        -> charge;
        wait (hit === 1'b1 || arm === 1'b0);
        check({name, ": hit line rises with arm high"}, hit === 1'b1 && arm === 1'b1);
        if (hit === 1'b1) begin
            @(negedge hit);
            fell = $realtime;
            @(posedge az);
            #1;
            check($sformatf("%s: auto-zero %0.1f ns after the hit", name, az_rose - fell),
                  az_rose - fell >= 1000.0 + QUIET_NS + 10.0 && az_rose - fell <= 1200.0);
        end
    endtask

    // Hit line high in the window, once or at times: each hit restarts the deferral
    task automatic hit_in_window(input int hits);
        realtime armed, rise, fell;
        int az_before;
        string name;
        @(posedge arm);
        armed = $realtime;
        az_before = az_count;
        rise = armed + (hold + 1) * 10.0 + 60.0;
        for (int number = 1; number <= hits; number++) begin
            name = $sformatf("hit %0d of %0d in the window", number, hits);
            #(rise - $realtime) extra_hit = 1'b1;
            check({name, ": arm high"}, arm === 1'b1 && az_count == az_before);
            #40 extra_hit = 1'b0;
            fell = $realtime;
            rise = fell + 1080.0;
        end
        @(posedge az);
        #1;
        check($sformatf("auto-zero %0.1f ns after the last of %0d hits in the window", az_rose - fell, hits),
              az_rose - fell >= 1000.0 + QUIET_NS + 10.0 && az_rose - fell <= 1200.0);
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

        // Prime the comparator after reset
        check_priming(1'b1);
        check_priming(1'b0);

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
                  az_rose - last_fall >= 1000.0 + QUIET_NS + 10.0 && az_rose - last_fall <= 1200.0);
            check("auto-zero deferred past the hold", az_rose - armed > 4000.0);
        end

        // Keep arm high for charges just before the scheduled arm fall, with a time-out well past the idle time
        hold = 16'd400;
        foreach (leads[lead]) foreach (delays[delay]) hit_before_fall(delays[delay], leads[lead]);

        // Restart the deferral on hits in the window
        hit_in_window(1);
        hit_in_window(3);

        // Force the auto-zero when every window sees a hit
        hold = 16'd200;
        @(posedge arm);
        begin : every_window
            realtime armed, rise;
            int az_before, pulses;
            armed = $realtime;
            az_before = az_count;
            pulses = 0;
            rise = armed + (hold + 1) * 10.0 + 60.0;
            while (arm === 1'b1) begin
                while (arm === 1'b1 && $realtime < rise) #1;
                if (arm === 1'b1) begin
                    extra_hit = 1'b1;
                    #40 extra_hit = 1'b0;
                    pulses++;
                    rise = $realtime + 1080.0;
                end
            end
            @(posedge az);
            #1;
            check($sformatf("hit in every window: %0d hits, forced after %0.1f ns", pulses, arm_fell - armed),
                  pulses >= 2 && arm_fell - armed >= 4000.0 && arm_fell - armed <= 4010.0);
            check($sformatf("hit in every window: auto-zero %0.1f ns after arm fell", last_arm_gap),
                  last_arm_gap >= 3000.0 && last_arm_gap <= 3100.0 && az_count == az_before + 1);
        end

        // Clear a stuck hit line by the time-out
        hold = 16'd200;
        @(posedge arm);
        stuck_before = failures;
        begin : stuck
            realtime armed;
            armed = $realtime;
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
        end

        // Clear a hit line that sticks in the window
        @(posedge arm);
        begin : stuck_in_window
            realtime armed;
            armed = $realtime;
            #((hold + 1) * 10.0 + 60.0) stuck_hit = 1'b1;
            @(posedge az);
            #1;
            check($sformatf("stuck in the window: auto-zero %0.1f ns after arm fell", last_arm_gap),
                  last_arm_gap >= 3000.0 && last_arm_gap <= 3100.0);
            check($sformatf("stuck in the window: time-out after %0.1f ns", arm_fell - armed),
                  arm_fell - armed >= 4000.0 && arm_fell - armed <= 4010.0);
            @(posedge arm);
            @(posedge az);
            #1;
            check("normal auto-zero after the hit line stuck in the window", last_arm_gap == 10.0);
        end
        $display("stuck_hit_failures = %0d", failures - stuck_before);

        check($sformatf("az, arm and inj ordering (%0d errors)", order_errors), order_errors == 0);

        $display("failures = %0d", failures);
        $display("%0d passed, %0d failed", passes, failures);
        if (failures != 0) $fatal(1, "trim_search_tb failed");
        $finish;
    end

endmodule
