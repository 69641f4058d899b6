`timescale 1ns / 1ps

// Start-up and write sequencer on CKREF. From reset it waits for the bias, runs the band
// search with the loop open, restarts the divider on a CKREF edge with the loop closed,
// and claims lock once the gears have reached tracking and the lock detector agrees.
// Every write of the loop's registers comes through here: it is applied whole, drops the
// flag and re-acquires from gear_start, after a band refine when the target has moved
// far from the band's centre. Direct mode skips the wait and the search.
module sequencer
    import hemclock_pkg::*;
#(
    parameter int BIAS_CYCLES = 63,
    parameter int ACQUIRE_DWELL = 4,
    // Distance from the band's centre, in fine LSB, beyond which a write refines the band
    parameter int REFINE_DISTANCE = 256
) (
    input  logic        ckref,
    input  logic        rst_n,

    // Registers
    input  settings_t   settings,
    input  logic        enable,
    input  logic        band_search,
    input  logic        direct,
    input  logic [4:0]  band_preset,
    input  logic [7:0]  restart_cycles,
    input  logic        apply,
    output logic        apply_taken,

    // Band search
    output logic        search_start,
    output logic        search_refine,
    output logic        search_abort,
    input  logic [4:0]  search_band,
    input  logic        search_done,
    input  logic        search_failed,

    // Settings handshake
    output settings_t   settings_next,
    output settings_t   settings_held,
    input  settings_t   shadow,
    output logic        launch,
    input  logic        pending,
    output logic        datapath_clear,

    // Status from CKL, synchronised
    input  logic        tracking,
    input  logic        lock_detected,
    input  logic [10:0] fine_now,
    input  logic        watchdog,
    output logic        watch,

    output state_t      state,
    output logic [4:0]  band,
    output logic        restart,
    output logic        restart_port,
    // The value restart holds at the next CKREF rising edge, for the CKREF side
    output logic        restart_next,
    output logic        locked,
    output logic        cal_failed
);

    logic [5:0] wait_count;
    logic [7:0] restart_count;
    logic       band_loaded;
    logic       clear_extend;
    logic       closed_request;
    logic       refine_after;
    logic       launched;

    logic       restart_done;
    logic       hold_divider;
    logic [4:0] chosen_band;
    logic       closed_next;
    logic       refine_needed;
    logic       held;
    logic       restart_seen;

    // Divider restart
    assign restart_done = band_loaded && restart_count >= restart_cycles && !datapath_clear;
    assign chosen_band  = direct || !band_search ? band_preset : search_band;

    always_comb begin
        case (state)
            START:     hold_divider = !(direct && restart_done);
            RESTART:   hold_divider = !restart_done;
            BIAS_WAIT,
            IDLE:      hold_divider = 1'b1;
            default:   hold_divider = 1'b0;
        endcase
    end

    // The divider is released on a falling CKREF edge, because its first FB edge comes
    // 17 to 18 CKV cycles (about 5.5 ns) later, which then lands close to the next CKD.
    // The port has a flop of its own, since it gets only half a period, and the copy
    // inside fans out to the handshake. Both flops carry keep, because synthesis merges
    // equal registers and a keep on one alone only decides which of the two survives.
    (* keep *)
    always_ff @(negedge ckref or negedge rst_n) begin
        if (!rst_n)
            restart <= 1'b1;
        else
            restart <= hold_divider;
    end

    (* keep *)
    always_ff @(negedge ckref or negedge rst_n) begin
        if (!rst_n)
            restart_port <= 1'b1;
        else
            restart_port <= hold_divider;
    end

    // Restart takes hold_divider on the falling edge, and hold_divider follows the state,
    // which changes only on the rising edge, so at each rising edge restart equals the
    // hold_divider of the cycle before it (and both are high out of reset)
    assign restart_next = hold_divider;

    // The rising edge's own copy of restart, for the CKREF side's logic, so that no path
    // there starts from the falling edge's flop and gets only half a period
    always_ff @(posedge ckref or negedge rst_n) begin
        if (!rst_n)
            restart_seen <= 1'b1;
        else
            restart_seen <= hold_divider;
    end

    assign held = restart_seen && (state == START || state == RESTART || state == BIAS_WAIT || state == IDLE);

    // Refine decision for a write while the loop runs
    localparam logic signed [25:0] FAR = 26'(REFINE_DISTANCE);

    logic signed [25:0] word_moved;
    logic signed [25:0] distance;

    assign word_moved = ($signed({1'b0, settings.word}) - $signed({1'b0, shadow.word})) >>> 9;
    assign distance = word_moved + $signed({15'd0, fine_now}) - 26'sd1024;
    assign refine_needed = band_search && !direct && settings.word != shadow.word
                        && (distance > FAR || distance < -FAR);

    always_comb begin
        case (state)
            START:           closed_next = direct;
            RESTART:         closed_next = 1'b1;
            ACQUIRE, TRACK:  closed_next = !refine_needed;
            APPLY:           closed_next = closed_request;
            default:         closed_next = 1'b0;
        endcase
        settings_next        = settings;
        settings_next.closed = closed_next;
    end

    // The settings that the datapath reads directly while restart is high. Restart is high
    // only in START, RESTART, BIAS_WAIT and IDLE, and for half a cycle after a change from
    // them, or in ACQUIRE after the watchdog in direct mode, where no refine is needed. So
    // the closed flag here follows the state alone, equal to closed_next in each of those,
    // and the word's comparison for the refine stays on the CKREF side.
    always_comb begin
        settings_held = settings;
        case (state)
            START:           settings_held.closed = direct;
            RESTART,
            ACQUIRE, TRACK:  settings_held.closed = 1'b1;
            APPLY:           settings_held.closed = closed_request;
            default:         settings_held.closed = 1'b0;
        endcase
    end

    assign launch = state == APPLY && !launched;
    assign watch  = !restart_seen && (state == BAND_SEARCH || state == REFINE || state == ACQUIRE
                              || state == TRACK || state == FAILED || state == APPLY);

    // A write is taken where the sequencer can act on it; in APPLY it waits
    always_comb begin
        case (state)
            START, IDLE, BIAS_WAIT, RESTART: apply_taken = apply && restart_seen && !watchdog;
            BAND_SEARCH, REFINE, FAILED,
            ACQUIRE, TRACK:                  apply_taken = apply && !watchdog;
            default:                         apply_taken = 1'b0;
        endcase
    end

    always_ff @(posedge ckref or negedge rst_n) begin
        if (!rst_n) begin
            state          <= START;
            wait_count     <= '0;
            restart_count  <= '0;
            band_loaded    <= 1'b0;
            band           <= 5'd16;
            datapath_clear <= 1'b0;
            clear_extend   <= 1'b0;
            closed_request <= 1'b0;
            refine_after   <= 1'b0;
            launched       <= 1'b0;
            search_start   <= 1'b0;
            search_refine  <= 1'b0;
            search_abort   <= 1'b0;
            locked         <= 1'b0;
            cal_failed     <= 1'b0;
        end else begin
            search_start  <= 1'b0;
            search_refine <= 1'b0;
            search_abort  <= 1'b0;

            // The clear lasts two cycles, while restart holds FB still
            if (clear_extend)
                clear_extend <= 1'b0;
            else
                datapath_clear <= 1'b0;

            // In direct mode the watchdog only drops the flag, because the divider may be
            // held from outside, as the divider benches do, and must count on unchanged
            if (watchdog && direct) begin
                state      <= ACQUIRE;
                wait_count <= '0;
            end else if (watchdog || (apply_taken && !enable && !held)) begin
                state          <= START;
                restart_count  <= '0;
                band_loaded    <= 1'b0;
                datapath_clear <= 1'b1;
                clear_extend   <= 1'b1;
                search_abort   <= 1'b1;
            end else begin
                case (state)
                    START: begin
                        band        <= chosen_band;
                        band_loaded <= 1'b1;
                        if (restart_count < restart_cycles)
                            restart_count <= restart_count + 8'd1;
                        wait_count <= '0;
                        if (!enable)
                            state <= IDLE;
                        else if (!direct)
                            state <= BIAS_WAIT;
                        else if (restart_done && !restart_seen)
                            state <= ACQUIRE;
                    end

                    IDLE: begin
                        if (enable) begin
                            state         <= START;
                            restart_count <= '0;
                            band_loaded   <= 1'b0;
                        end
                    end

                    BIAS_WAIT: begin
                        wait_count <= wait_count + 6'd1;
                        if (!enable)
                            state <= IDLE;
                        else if (direct) begin
                            state         <= START;
                            restart_count <= '0;
                            band_loaded   <= 1'b0;
                        end else if (wait_count == 6'(BIAS_CYCLES - 1)) begin
                            if (band_search) begin
                                state        <= BAND_SEARCH;
                                search_start <= 1'b1;
                            end else begin
                                state         <= RESTART;
                                restart_count <= '0;
                                band_loaded   <= 1'b0;
                            end
                        end
                    end

                    BAND_SEARCH, REFINE: begin
                        band <= search_band;
                        if (apply_taken) begin
                            state          <= START;
                            restart_count  <= '0;
                            band_loaded    <= 1'b0;
                            datapath_clear <= 1'b1;
                            clear_extend   <= 1'b1;
                            search_abort   <= 1'b1;
                        end else if (search_done) begin
                            band <= search_band;
                            if (search_failed)
                                state <= FAILED;
                            else begin
                                state          <= RESTART;
                                restart_count  <= '0;
                                band_loaded    <= 1'b0;
                                datapath_clear <= 1'b1;
                                clear_extend   <= 1'b1;
                            end
                        end
                    end

                    RESTART: begin
                        band        <= chosen_band;
                        band_loaded <= 1'b1;
                        if (restart_count < restart_cycles)
                            restart_count <= restart_count + 8'd1;
                        if (restart_done && !restart_seen) begin
                            state      <= ACQUIRE;
                            wait_count <= '0;
                        end
                    end

                    ACQUIRE, TRACK: begin
                        if (wait_count != 6'(ACQUIRE_DWELL))
                            wait_count <= wait_count + 6'd1;
                        if (apply_taken) begin
                            if (direct) begin
                                state          <= RESTART;
                                restart_count  <= '0;
                                band_loaded    <= 1'b0;
                                datapath_clear <= 1'b1;
                                clear_extend   <= 1'b1;
                            end else begin
                                state          <= APPLY;
                                closed_request <= !refine_needed;
                                refine_after   <= refine_needed;
                                launched       <= 1'b0;
                            end
                        end else if (state == ACQUIRE && tracking && wait_count == 6'(ACQUIRE_DWELL))
                            state <= TRACK;
                    end

                    APPLY: begin
                        if (launch && !pending)
                            launched <= 1'b1;
                        if (launched && !pending) begin
                            wait_count <= '0;
                            if (refine_after) begin
                                state         <= REFINE;
                                search_refine <= 1'b1;
                            end else
                                state <= ACQUIRE;
                        end
                    end

                    FAILED: begin
                        if (apply_taken) begin
                            state          <= START;
                            restart_count  <= '0;
                            band_loaded    <= 1'b0;
                            datapath_clear <= 1'b1;
                            clear_extend   <= 1'b1;
                        end
                    end

                    default: state <= START;
                endcase
            end

            locked     <= state == TRACK && lock_detected && !apply && !watchdog;
            cal_failed <= state == FAILED;
        end
    end

endmodule
