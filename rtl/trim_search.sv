// Trim search and auto-zero sequencer
`timescale 1ns / 1ns

module trim_search (
    input  logic        clk,
    input  logic        reset,
    input  logic        hit,
    input  logic        search,
    input  logic [4:0]  code_in,
    input  logic [7:0]  injections,
    input  logic [15:0] hold,
    output logic        arm,
    output logic        az,
    output logic        inj,
    output logic [4:0]  trim,
    output logic        done,
    output logic        low,
    output logic        high
);

    // Phase lengths in 10 ns clock cycles
    localparam logic [15:0] AZ_CYCLES      = 16'd10;
    localparam logic [15:0] IDLE_CYCLES    = 16'd100;
    localparam logic [15:0] RECOVER_CYCLES = 16'd100;
    localparam logic [15:0] FORCE_CYCLES   = 16'd300;
    localparam logic [15:0] SETTLE_CYCLES  = 16'd30;
    localparam logic [15:0] WINDOW_CYCLES  = 16'd50;
    localparam logic [15:0] PRIME_CYCLES   = 16'd30;

    // A charge that comes just before arm would fall reaches the hit line up to 104 ns later
    // (2200 e at slow_hot), and the synchroniser adds up to 20 ns, so arm stays high this long
    // after the idle check to see it.
    localparam logic [15:0] QUIET_CYCLES   = 16'd15;

    typedef enum logic [3:0] {
        DISARM,
        FORCE,
        ZERO,
        REARM,
        PRIME,
        SETTLE,
        INJECT,
        RECOVER,
        LIVE,
        DEFER,
        QUIET
    } state_t;

    state_t      state;
    logic [15:0] count;
    logic [15:0] timeout;
    logic [6:0]  idle;
    logic [1:0]  sync;
    logic [7:0]  fired;
    logic [7:0]  shots;
    logic        seen;
    logic        primed;
    logic [5:0]  lower;
    logic [5:0]  upper;

    logic        hit_sync;
    logic        searching;
    logic [5:0]  middle;
    logic [7:0]  needed;
    logic        step_fires;
    logic [7:0]  fired_next;
    logic [4:0]  result;

    assign hit_sync   = sync[1];
    assign searching  = search && !done;
    assign middle     = (lower + upper) >> 1;
    assign needed     = (injections == 8'd0) ? 8'd1 : injections;
    assign fired_next = fired + {7'd0, seen};
    assign result     = (upper == 6'd32) ? 5'd31 : upper[4:0];
    // A step fires when at least half of its injections hit
    assign step_fires = ({fired_next, 1'b0} >= {1'b0, needed});

    // Synchronise the hit line
    always_ff @(posedge clk or posedge reset) begin
        if (reset) sync <= 2'b00;
        else       sync <= {sync[0], hit};
    end

    // Count idle cycles of the hit line
    always_ff @(posedge clk or posedge reset) begin
        if (reset)              idle <= 7'd0;
        else if (hit_sync)      idle <= 7'd0;
        else if (idle != 7'd127) idle <= idle + 7'd1;
    end

    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            state   <= DISARM;
            count   <= 16'd0;
            timeout <= 16'd0;
            fired   <= 8'd0;
            shots   <= 8'd0;
            seen    <= 1'b0;
            primed  <= 1'b0;
            lower   <= 6'd0;
            upper   <= 6'd32;
            arm     <= 1'b0;
            az      <= 1'b0;
            inj     <= 1'b0;
            trim    <= 5'd0;
            done    <= 1'b0;
            low     <= 1'b0;
            high    <= 1'b0;
        end else begin
            // Clear the result in load mode
            if (!search) begin
                done  <= 1'b0;
                low   <= 1'b0;
                high  <= 1'b0;
                lower <= 6'd0;
                upper <= 6'd32;
            end

            case (state)
                // Disable the driver one cycle ahead of the auto-zero
                DISARM: begin
                    arm   <= 1'b0;
                    count <= 16'd0;
                    state <= ZERO;
                    az    <= 1'b1;
                    if (!search)        trim <= code_in;
                    else if (searching) trim <= middle[4:0];
                    else                trim <= result;
                end

                // Let the charge amplifier recover from a stuck hit
                FORCE: begin
                    arm   <= 1'b0;
                    count <= count + 16'd1;
                    if (count + 16'd1 >= FORCE_CYCLES) state <= DISARM;
                end

                ZERO: begin
                    count <= count + 16'd1;
                    if (count + 16'd1 >= AZ_CYCLES) begin
                        az    <= 1'b0;
                        state <= REARM;
                    end
                end

                REARM: begin
                    arm   <= 1'b1;
                    count <= 16'd0;
                    shots <= 8'd0;
                    fired <= 8'd0;
                    if (!primed)        state <= PRIME;
                    else if (searching) state <= SETTLE;
                    else                state <= LIVE;
                end

                // Hold arm high once after the first auto-zero, whose level starts from power-up
                // and keeps a residual, then auto-zero again before the first hold or injection
                PRIME: begin
                    count <= count + 16'd1;
                    if (count + 16'd1 >= PRIME_CYCLES) begin
                        primed <= 1'b1;
                        arm    <= 1'b0;
                        state  <= DISARM;
                    end
                end

                SETTLE: begin
                    count <= count + 16'd1;
                    if (count + 16'd1 >= SETTLE_CYCLES) begin
                        count <= 16'd0;
                        seen  <= 1'b0;
                        inj   <= 1'b1;
                        state <= INJECT;
                    end
                end

                // Watch the hit line while the injection is held
                INJECT: begin
                    count <= count + 16'd1;
                    if (hit_sync) seen <= 1'b1;
                    if (count + 16'd1 >= WINDOW_CYCLES) begin
                        count <= 16'd0;
                        inj   <= 1'b0;
                        state <= RECOVER;
                    end
                end

                RECOVER: begin
                    count <= count + 16'd1;
                    if (count + 16'd1 >= RECOVER_CYCLES) begin
                        count <= 16'd0;
                        if (search && shots + 8'd1 < needed) begin
                            shots <= shots + 8'd1;
                            fired <= fired_next;
                            state <= SETTLE;
                        end else begin
                            timeout <= 16'd0;
                            state   <= DEFER;

                            // Narrow the code range
                            if (!search) begin
                                done <= 1'b0;
                            end else if (step_fires) begin
                                upper <= middle;
                                if (lower == middle) begin
                                    done <= 1'b1;
                                    low  <= (middle == 6'd0);
                                end
                            end else begin
                                lower <= middle + 6'd1;
                                if (middle + 6'd1 == upper) begin
                                    done <= 1'b1;
                                    high <= (upper == 6'd32);
                                end
                            end
                        end
                    end
                end

                LIVE: begin
                    count <= count + 16'd1;
                    if (count + 16'd1 >= hold) begin
                        timeout <= 16'd0;
                        state   <= DEFER;
                    end
                end

                // Wait for an idle hit line, within one further hold period. The time-out stops at
                // its end, because quiet windows can run past it and would wrap a count near 65535.
                DEFER: begin
                    if (timeout + 16'd1 < hold) timeout <= timeout + 16'd1;
                    if (idle >= IDLE_CYCLES[6:0]) begin
                        count <= 16'd0;
                        state <= QUIET;
                    end else if (timeout + 16'd1 >= hold) begin
                        count <= 16'd0;
                        state <= FORCE;
                        arm   <= 1'b0;
                    end
                end

                // Keep arm high until a charge that came before the idle check has had time to
                // fire. A hit returns to the deferral, whose time-out keeps running.
                QUIET: begin
                    count <= count + 16'd1;
                    if (timeout + 16'd1 < hold) timeout <= timeout + 16'd1;
                    if (hit_sync) begin
                        state <= DEFER;
                    end else if (count + 16'd1 >= QUIET_CYCLES) begin
                        state <= DISARM;
                        arm   <= 1'b0;
                    end
                end

                default: state <= DISARM;
            endcase
        end
    end

endmodule
