// Trim logic around the pixel model
`timescale 1ns / 1ps

module trim_logic_tb;

    localparam int CODES = 32;
    localparam int MOST_STEPS = 6;
    localparam int MOST_SHOTS = MOST_STEPS * 255;
    localparam int STEP_CYCLES = 200;
    localparam int SEARCH_HOLD = 1000;
    localparam int WATCH_CYCLES = 1000;
    localparam int PRIMING_ZEROS = 2;

    logic        clk = 1'b0;
    logic        reset = 1'b0;
    logic        search = 1'b0;
    logic [4:0]  code_in = 5'd0;
    logic [7:0]  injections = 8'd1;
    logic [15:0] hold = 16'd1000;
    logic        arm, az, inj, done, low, high;
    logic [4:0]  trim;

    // Hit line of the pixel, which the driver passes only while arm is high
    logic        pulse = 1'b0;
    logic        past_trip = 1'b0;
    wire         hit = pulse | (arm & past_trip);

    trim_search dut (
        .clk(clk), .reset(reset), .hit(hit), .search(search), .code_in(code_in),
        .injections(injections), .hold(hold), .arm(arm), .az(az), .inj(inj),
        .trim(trim), .done(done), .low(low), .high(high)
    );

    always #5 clk = ~clk;

    // Pixel under test, from the table
    real         threshold [CODES];
    real         charge = 0.0;
    real         noise [MOST_SHOTS];
    int          shots = 0;
    int          shot = 0;
    bit          drifting = 1'b0;
    real         drift_rate = 0.0;
    realtime     stored_at = 0;
    int          sequence_errors = 0;
    int          zeros = 0;

    integer      table_file;
    string       path;

    // Answer each injection from the next noise sample, at the code that the logic sets
    always @(posedge inj) begin
        if (!arm || az) begin
            sequence_errors++;
            $display("sequence: inj rose with arm %b and az %b at %0t", arm, az, $time);
        end
        if (shot == 0 && zeros < PRIMING_ZEROS) begin
            sequence_errors++;
            $display("sequence: first injection after %0d auto-zeros at %0t", zeros, $time);
        end
        if ($isunknown(trim)) begin
            sequence_errors++;
            $display("sequence: inj rose with an unknown trim code at %0t", $time);
        end else if (shot >= shots) begin
            sequence_errors++;
            $display("sequence: injection %0d has no noise sample at %0t", shot + 1, $time);
        end else begin
            if (charge + noise[shot] > threshold[trim]) begin
                fork
                    begin
                        #40 pulse = 1'b1;
                        #200 pulse = 1'b0;
                    end
                join_none
            end
            shot++;
        end
    end

    always @(trim) if (inj) begin
        sequence_errors++;
        $display("sequence: trim changed during an injection at %0t", $time);
    end

    // Lower the threshold at the drift rate from the end of the last auto-zero
    always @(negedge az) stored_at = $realtime;

    always @(posedge az) zeros++;

    always begin
        wait (drifting);
        @(negedge clk);
        if (!drifting || az || $isunknown(trim)) past_trip <= 1'b0;
        else past_trip <= threshold[trim] - drift_rate * ($realtime - stored_at) <= 0.0;
    end

    // Read the table
    task automatic expect_word(input [8*32:1] wanted);
        reg [8*32:1] word;
        if ($fscanf(table_file, "%s", word) != 1 || word != wanted)
            $fatal(1, "table: expected '%0s'", wanted);
    endtask

    function automatic int read_integer(input string name);
        int value;
        if ($fscanf(table_file, "%d", value) != 1) $fatal(1, "table: no integer for %s", name);
        return value;
    endfunction

    function automatic real read_real(input string name);
        real value;
        if ($fscanf(table_file, "%f", value) != 1) $fatal(1, "table: no number for %s", name);
        return value;
    endfunction

    task automatic read_thresholds(input int index);
        for (int code = 0; code < CODES; code++)
            threshold[code] = read_real($sformatf("threshold %0d of %0d", code, index));
    endtask

    task automatic restart();
        reset = 1'b1;
        pulse = 1'b0;
        shot = 0;
        repeat (2) @(posedge clk);
        zeros = 0;
        #2 reset = 1'b0;
    endtask

    // Trim one pixel by the search
    task automatic trim_pixel(input int index, input int count);
        bit finished;
        drifting = 1'b0;
        search = 1'b1;
        injections = count[7:0];
        hold = SEARCH_HOLD;
        restart();
        finished = 1'b0;
        fork
            begin
                wait (done === 1'b1);
                @(negedge az);
                finished = 1'b1;
            end
            #(MOST_STEPS * (count * STEP_CYCLES + 2 * SEARCH_HOLD) * 10.0);
        join_any
        disable fork;
        #1;
        if (!finished)
            $display("result %0d timeout", index);
        else if ($isunknown({trim, low, high}))
            $display("result %0d unknown", index);
        else
            $display("result %0d %0d %0d %0d %0d", index, trim, low, high, shot);
    endtask

    // Leave a trimmed pixel live through one longest hold while its threshold drifts down
    task automatic hold_stuck(input int index, input int code, input int cycles);
        realtime armed, stuck_at, arm_fell, az_rose, rearmed;
        int high_samples;
        bit finished;
        search = 1'b0;
        code_in = code[4:0];
        hold = cycles[15:0];
        drifting = 1'b1;
        restart();

        // Skip the pause after the priming auto-zero
        repeat (PRIMING_ZEROS) @(posedge arm);
        if (zeros != PRIMING_ZEROS) begin
            sequence_errors++;
            $display("sequence: first hold after %0d auto-zeros at %0t", zeros, $time);
        end
        armed = $realtime;
        finished = 1'b0;
        fork
            begin
                @(posedge hit);
                stuck_at = $realtime;
                @(negedge arm);
                arm_fell = $realtime;
                @(posedge az);
                az_rose = $realtime;
                @(posedge arm);
                rearmed = $realtime;
                finished = 1'b1;
            end
            #(3.0 * cycles * 10.0 + 10000.0);
        join_any
        disable fork;
        if (!finished) begin
            $display("stuck %0d timeout", index);
        end else begin
            high_samples = 0;
            repeat (WATCH_CYCLES) begin
                @(posedge clk);
                if (hit !== 1'b0) high_samples++;
            end
            $display("stuck %0d %0.1f %0.1f %0.1f %0.1f %0.1f %0d", index, armed, stuck_at, arm_fell,
                     az_rose, rearmed, high_samples);
        end
        drifting = 1'b0;
        past_trip = 1'b0;
    endtask

    initial begin
        int count, pixels, cases, index, code, cycles, seen_pixels, seen_cases;
        reg [8*32:1] word, corner;

        if (!$value$plusargs("table=%s", path)) $fatal(1, "no table given (+table=PATH)");
        table_file = $fopen(path, "r");
        if (table_file == 0) $fatal(1, "cannot open the table %s", path);
        expect_word("trim_logic_table");
        expect_word("pixels");
        pixels = read_integer("pixels");
        expect_word("stuck");
        cases = read_integer("stuck cases");
        seen_pixels = 0;
        seen_cases = 0;

        forever begin
            if ($fscanf(table_file, "%s", word) != 1) $fatal(1, "table: no end");
            if (word == "end") break;

            // Search
            if (word == "pixel") begin
                index = read_integer("pixel");
                if ($fscanf(table_file, "%s", corner) != 1) $fatal(1, "table: no corner for pixel %0d", index);
                charge = read_real("charge");
                count = read_integer("injections");
                shots = read_integer("shots");
                if (count < 1 || count > 255) $fatal(1, "table: %0d injections a step", count);
                if (shots < 0 || shots > MOST_SHOTS) $fatal(1, "table: %0d noise samples", shots);
                read_thresholds(index);
                for (int sample = 0; sample < shots; sample++)
                    noise[sample] = read_real($sformatf("noise %0d of %0d", sample, index));
                trim_pixel(index, count);
                seen_pixels++;

            // Hit line stuck by drift
            end else if (word == "stuck") begin
                real rate;
                index = read_integer("stuck");
                if ($fscanf(table_file, "%s", corner) != 1) $fatal(1, "table: no corner for stuck case %0d", index);
                code = read_integer("code");
                rate = read_real("drift rate");
                cycles = read_integer("hold");
                if (code < 0 || code >= CODES || cycles < 1 || cycles > 65535)
                    $fatal(1, "table: stuck case %0d has code %0d and hold %0d", index, code, cycles);
                read_thresholds(index);
                drift_rate = rate;
                hold_stuck(index, code, cycles);
                seen_cases++;
            end else begin
                $fatal(1, "table: unknown entry");
            end
        end

        $fclose(table_file);
        if (seen_pixels != pixels || seen_cases != cases)
            $fatal(1, "table: %0d pixels and %0d stuck cases, not %0d and %0d", seen_pixels, seen_cases,
                   pixels, cases);
        $display("sequence_errors = %0d", sequence_errors);
        $display("end");
        $finish;
    end

endmodule
