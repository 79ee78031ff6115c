// Band select

`timescale 1ns/1ps

module band_select #(
    parameter int PRESET_CYCLES = 4,
    parameter int SEARCH_DWELL  = 25,
    parameter int RAMP_CYCLES   = 5,
    parameter int LOCK_DWELL    = 10,
    parameter int FLAG_DWELL    = 8,
    parameter int RETRIES       = 3
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        aux_en,
    input  logic        flag_hi,
    input  logic        flag_lo,
    output logic [14:0] bank,
    output logic        preset,
    output logic        osc_en,
    output logic        sense,
    output logic        locked
);

    function automatic int larger(input int first, input int second);
        return first > second ? first : second;
    endfunction

    localparam int COUNT_MAX = larger(larger(PRESET_CYCLES, SEARCH_DWELL),
                                      larger(larger(RAMP_CYCLES, LOCK_DWELL), FLAG_DWELL));
    localparam int COUNT_WIDTH = $clog2(COUNT_MAX + 1);
    localparam int RETRY_WIDTH = RETRIES > 0 ? $clog2(RETRIES + 1) : 1;
    localparam logic [3:0] MID_CODE = 4'd8;

    typedef enum logic [2:0] {
        PRESETTING,
        DWELLING,
        RAMPING,
        TRACKING,
        DROPPING
    } state_t;

    typedef enum logic [1:0] {
        QUIET,
        HIGH,
        LOW
    } flag_t;

    // Synchronise the asynchronous inputs
    logic aux_meta, hi_meta, lo_meta;
    logic aux_sync, hi_sync, lo_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            aux_meta <= 1'b0;
            hi_meta  <= 1'b0;
            lo_meta  <= 1'b0;
            aux_sync <= 1'b0;
            hi_sync  <= 1'b0;
            lo_sync  <= 1'b0;
        end else begin
            aux_meta <= aux_en;
            hi_meta  <= flag_hi;
            lo_meta  <= flag_lo;
            aux_sync <= aux_meta;
            hi_sync  <= hi_meta;
            lo_sync  <= lo_meta;
        end
    end

    logic  enabled;
    flag_t flag_now;

    assign enabled = aux_sync;

    // Decode the flags, flag_hi first
    always_comb begin
        if (hi_sync)
            flag_now = HIGH;
        else if (lo_sync)
            flag_now = LOW;
        else
            flag_now = QUIET;
    end

    // Step a code with clamping to the band
    function automatic logic [3:0] stepped(input logic [3:0] code, input logic [3:0] step, input logic down);
        logic [4:0] sum;
        if (down) begin
            sum = {1'b0, code} - {1'b0, step};
            stepped = sum[4] ? 4'd0 : sum[3:0];
        end else begin
            sum = {1'b0, code} + {1'b0, step};
            stepped = sum[4] ? 4'd15 : sum[3:0];
        end
    endfunction

    // Expand a code to the thermometer bank
    function automatic logic [14:0] thermometer(input logic [3:0] code);
        for (int i = 0; i < 15; i++)
            thermometer[i] = 32'(code) > i;
    endfunction

    // Trial step per search bit, with one extra unit step after bit 0
    function automatic logic [3:0] search_step(input logic [1:0] bit_index);
        case (bit_index)
            2'd3:    search_step = 4'd4;
            2'd2:    search_step = 4'd2;
            default: search_step = 4'd1;
        endcase
    endfunction

    state_t                 state;
    logic [3:0]             code;
    logic [1:0]             bit_index;
    logic                   acquiring;
    logic [COUNT_WIDTH-1:0] count;
    flag_t                  run_flag;
    logic                   retry_down;
    logic [RETRY_WIDTH-1:0] retries;

    // Sequence the search, lock and retries
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= PRESETTING;
            code       <= MID_CODE;
            bank       <= thermometer(MID_CODE);
            bit_index  <= 2'd3;
            acquiring  <= 1'b0;
            count      <= '0;
            run_flag   <= QUIET;
            retry_down <= 1'b0;
            retries    <= '0;
            preset     <= 1'b1;
            osc_en     <= 1'b0;
            sense      <= 1'b0;
            locked     <= 1'b0;
        end else if (!enabled) begin
            // Hold the reset state, moving the code only once osc_en is already low
            state     <= PRESETTING;
            bit_index <= 2'd3;
            acquiring <= 1'b0;
            count     <= '0;
            run_flag  <= QUIET;
            retries   <= '0;
            preset    <= 1'b1;
            osc_en    <= 1'b0;
            sense     <= 1'b0;
            locked    <= 1'b0;
            if (!osc_en) begin
                code <= MID_CODE;
                bank <= thermometer(MID_CODE);
            end
        end else begin
            case (state)
                PRESETTING: begin
                    if (count == COUNT_WIDTH'(PRESET_CYCLES - 1)) begin
                        state  <= DWELLING;
                        count  <= '0;
                        preset <= 1'b0;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                DWELLING: begin
                    if (count != COUNT_WIDTH'(SEARCH_DWELL - 1)) begin
                        count <= count + 1'b1;
                    end else if (acquiring || flag_now == QUIET) begin
                        state     <= RAMPING;
                        count     <= '0;
                        acquiring <= 1'b0;
                        osc_en    <= 1'b1;
                    end else begin
                        state  <= PRESETTING;
                        count  <= '0;
                        preset <= 1'b1;
                        code   <= stepped(code, search_step(bit_index), flag_now == HIGH);
                        bank   <= thermometer(stepped(code, search_step(bit_index), flag_now == HIGH));
                        if (bit_index == 2'd0)
                            acquiring <= 1'b1;
                        else
                            bit_index <= bit_index - 1'b1;
                    end
                end

                RAMPING: begin
                    if (count == COUNT_WIDTH'(RAMP_CYCLES - 1)) begin
                        state    <= TRACKING;
                        count    <= '0;
                        run_flag <= QUIET;
                        sense    <= 1'b1;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                TRACKING: begin
                    // Count the run of the present flag condition
                    if (flag_now != run_flag) begin
                        run_flag <= flag_now;
                        count    <= COUNT_WIDTH'(1);
                    end else if (count != COUNT_WIDTH'(COUNT_MAX)) begin
                        count <= count + 1'b1;
                    end

                    // Lock after a quiet dwell, which also ends a run of retries
                    if (flag_now == QUIET && run_flag == QUIET && count >= COUNT_WIDTH'(LOCK_DWELL - 1)) begin
                        locked  <= 1'b1;
                        retries <= '0;
                    end

                    if (flag_now != QUIET && flag_now == run_flag && count >= COUNT_WIDTH'(FLAG_DWELL - 1)) begin
                        state      <= DROPPING;
                        count      <= '0;
                        retry_down <= flag_now == HIGH;
                        preset     <= 1'b1;
                        osc_en     <= 1'b0;
                        sense      <= 1'b0;
                        locked     <= 1'b0;
                    end
                end

                DROPPING: begin
                    // Step the code one cycle after osc_en fell
                    state <= PRESETTING;
                    count <= '0;
                    if (retries == RETRY_WIDTH'(RETRIES)) begin
                        retries   <= '0;
                        bit_index <= 2'd3;
                        acquiring <= 1'b0;
                        code      <= MID_CODE;
                        bank      <= thermometer(MID_CODE);
                    end else begin
                        retries   <= retries + 1'b1;
                        acquiring <= 1'b1;
                        code      <= stepped(code, 4'd1, retry_down);
                        bank      <= thermometer(stepped(code, 4'd1, retry_down));
                    end
                end

                default: begin
                    state  <= PRESETTING;
                    count  <= '0;
                    preset <= 1'b1;
                    osc_en <= 1'b0;
                    sense  <= 1'b0;
                    locked <= 1'b0;
                end
            endcase
        end
    end

endmodule
