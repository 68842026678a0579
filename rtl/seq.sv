// Start-up sequencer.
// From enable it holds preset through the bias wait, runs the band search, the gain calibration
// and the pump trim, then holds preset for the vpre buffer and the FVC servo before run rises with
// preset falling on one edge. A restart, a write of M, a loss of lock or a lost reference goes back
// through a preset wait to the search; no band, a failed calibration or no lock within 1500 cycles
// ends in FAIL, which holds preset until a restart or a disable.
module seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        start_request,
    input  logic        restart_request,
    input  logic [9:0]  preset_wait,
    input  logic        no_reference,
    input  logic        search_done,
    input  logic        no_fit,
    input  logic        kv_done,
    input  logic        kv_fail,
    input  logic        trim_done,
    input  logic        lock,
    input  logic        loss,
    output logic        en,
    output logic        preset,
    output logic        run,
    output logic        search_go,
    output logic        search_clear,
    output logic        kv_go,
    output logic        trim_go,
    output logic [3:0]  state_code,
    output logic        locked,
    output logic        loss_toggle,
    output logic        searched,
    output logic        no_fit_flag,
    output logic        kv_fail_flag,
    output logic        timeout_flag
);
    typedef enum logic [3:0] {
        OFF = 4'd0, BIAS = 4'd1, SEARCH = 4'd2, CALIBRATE = 4'd3, TRIM = 4'd4,
        ACQUIRE = 4'd5, LOCKED = 4'd6, FAIL = 4'd7, WAIT = 4'd8
    } state_t;

    localparam logic [10:0] BIAS_CYCLES = 11'd128;
    localparam logic [10:0] LOCK_LIMIT  = 11'd1500;

    state_t      state, next;
    logic [10:0] timer;
    logic        start_seen, restart_seen;
    logic        new_start, new_restart, running, clear_flags;

    assign new_start   = start_request != start_seen;
    assign new_restart = restart_request != restart_seen;
    assign running     = state == SEARCH || state == CALIBRATE || state == TRIM || state == ACQUIRE
                         || state == LOCKED;

    assign search_go    = state == SEARCH;
    assign search_clear = state == OFF;
    assign kv_go        = state == CALIBRATE;
    assign trim_go      = state == TRIM;
    assign state_code   = state;

    // next state
    always_comb begin
        next = state;
        case (state)
            OFF:       if (enable) next = BIAS;
            BIAS:      if (timer == BIAS_CYCLES - 11'd1) next = SEARCH;
            SEARCH:    if (search_done && no_fit) next = FAIL;
                       else if (search_done)   next = CALIBRATE;
            CALIBRATE: if (kv_done && kv_fail) next = FAIL;
                       else if (kv_done)       next = TRIM;
            TRIM:      if (trim_done && timer == {1'b0, preset_wait} + 11'd63) next = ACQUIRE;
            ACQUIRE:   if (lock) next = LOCKED;
                       else if (timer == LOCK_LIMIT - 11'd1) next = FAIL;
            LOCKED:    if (loss) next = WAIT;
            FAIL:      ;
            WAIT:      if (!no_reference && timer >= {1'b0, preset_wait}) next = SEARCH;
            default:   next = OFF;
        endcase

        // commands and a lost reference
        if (!enable)                              next = OFF;
        else if (state != OFF && new_start)       next = BIAS;
        else if (new_restart && state != OFF && state != BIAS) next = WAIT;
        else if (no_reference && running)         next = WAIT;
    end

    assign clear_flags = (next == BIAS || next == WAIT) && next != state;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state        <= OFF;
            timer        <= '0;
            start_seen   <= 1'b0;
            restart_seen <= 1'b0;
            en           <= 1'b0;
            preset       <= 1'b1;
            run          <= 1'b0;
            locked       <= 1'b0;
            loss_toggle  <= 1'b0;
            searched     <= 1'b0;
            no_fit_flag  <= 1'b0;
            kv_fail_flag <= 1'b0;
            timeout_flag <= 1'b0;
        end else begin
            state        <= next;
            start_seen   <= start_request;
            restart_seen <= restart_request;

            // timer restarts in each state; in TRIM it waits for the code
            if (next != state || (state == TRIM && !trim_done) || (state == WAIT && no_reference))
                timer <= '0;
            else if (timer != 11'h7ff)
                timer <= timer + 11'd1;

            en     <= next != OFF;
            run    <= next == ACQUIRE || next == LOCKED;
            preset <= !(next == ACQUIRE || next == LOCKED);
            locked <= next == LOCKED;

            if (state == LOCKED && next == WAIT && !new_restart) loss_toggle <= !loss_toggle;

            // result flags
            if (clear_flags) begin
                searched     <= 1'b0;
                no_fit_flag  <= 1'b0;
                kv_fail_flag <= 1'b0;
                timeout_flag <= 1'b0;
            end else begin
                if (state == SEARCH && search_done) begin
                    searched    <= 1'b1;
                    no_fit_flag <= no_fit;
                end
                if (state == CALIBRATE && kv_done) kv_fail_flag <= kv_fail;
                if (state == ACQUIRE && next == FAIL) timeout_flag <= 1'b1;
            end
        end
endmodule
