`timescale 1ns / 1ps

// Coarse band search by counting FB edges against CKREF, with the divider at N_int.
// A 5-bit successive approximation from band 16 counts over 64 reference cycles, and the
// refine counts over 384, moves by the rounded number of band steps it sees and counts again,
// up to three counts, keeping the best. We sum the count error in sixteenths of a DCO cycle as
// the edges come in, so a window ends with 16 (C N_int - W word / 2^20), rounded up, and a
// positive error means a fast DCO.
module band_search #(
    parameter int SETTLE_CYCLES = 4
) (
    input  logic        ckref,
    input  logic        fb,
    input  logic        rst_n,

    input  logic        start,
    input  logic        refine,
    input  logic        abort,
    input  logic [4:0]  band_start,
    input  logic [24:0] word,

    output logic [4:0]  band,
    output logic        done,
    output logic        failed
);

    typedef enum logic [2:0] {IDLE, SETTLE, COUNT, ROUND, DECIDE} phase_t;

    phase_t      phase;
    logic        refining;
    logic [1:0]  counts;
    logic [2:0]  bit_index;
    logic [8:0]  timer;

    // FB edge count, Gray coded for the crossing. FB stays below 250 MHz, so at most two
    // edges arrive in a reference cycle and a 2-bit count is enough.
    logic [1:0] fb_count;
    logic [1:0] fb_gray;
    logic [1:0] gray_first, gray_second;
    logic [1:0] fb_count_ckref;
    logic [1:0] fb_count_previous;
    logic [1:0] edges;

    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            fb_count <= '0;
            fb_gray  <= '0;
        end else begin
            fb_count <= fb_count + 2'd1;
            fb_gray  <= (fb_count + 2'd1) ^ ((fb_count + 2'd1) >> 1);
        end
    end

    always_ff @(posedge ckref or negedge rst_n) begin
        if (!rst_n) begin
            gray_first  <= '0;
            gray_second <= '0;
        end else begin
            gray_first  <= fb_gray;
            gray_second <= gray_first;
        end
    end

    assign fb_count_ckref = {gray_second[1], ^gray_second};
    assign edges          = fb_count_ckref - fb_count_previous;

    // Targets of the word
    logic [4:0]  n_int;
    logic [9:0]  search_offset;
    logic [12:0] refine_offset;
    logic [10:0] step;

    logic [8:0]  word_top;
    logic [10:0] low_triple;
    logic [12:0] refine_offset_next;
    logic [10:0] step_next;

    // 16 x 384 x fraction / 2^20 = 3 x fraction / 2^9, split so that no sum is wider than 13 bits
    assign low_triple         = {2'd0, word[8:0]} + {1'b0, word[8:0], 1'b0};
    assign refine_offset_next = {2'd0, word[19:9]} + {1'b0, word[19:9], 1'b0} + {11'd0, low_triple[10:9]};

    // One coarse step over 384 cycles, 2.109 x word / 2^16
    assign word_top  = word[24:16];
    assign step_next = {1'b0, word_top, 1'b0} + {5'd0, word_top[8:3]} - {8'd0, word_top[8:6]};

    // Error both ways, so that its magnitude is a select
    logic signed [15:0] surplus, shortfall;
    logic signed [10:0] change;
    logic               fast;
    logic [14:0]        magnitude;

    // Held to +-32767, so that the error's negation always fits
    function automatic logic signed [15:0] saturate(logic signed [15:0] value, logic signed [15:0] addend);
        logic signed [15:0] sum;
        sum = value + addend;
        if (value[15] == addend[15] && sum[15] != value[15])
            return value[15] ? -16'sd32767 : 16'sd32767;
        if (sum == -16'sd32768)
            return -16'sd32767;
        return sum;
    endfunction

    always_comb begin
        case (edges)
            2'd0:    change = -$signed({2'b0, n_int, 4'd0});
            2'd1:    change = '0;
            2'd2:    change = $signed({2'b0, n_int, 4'd0});
            default: change = $signed({1'b0, n_int, 5'd0});
        endcase
    end

    assign fast      = shortfall[15];
    assign magnitude = fast ? surplus[14:0] : shortfall[14:0];

    // Bands off, rounded
    logic [12:0] threshold;
    logic [2:0]  bands_off;
    logic [5:0]  band_moved;

    always_comb begin
        if (fast)
            band_moved = {1'b0, band} < {3'd0, bands_off} ? 6'd0 : {1'b0, band} - {3'd0, bands_off};
        else
            band_moved = {1'b0, band} + {3'd0, bands_off} > 6'd31 ? 6'd31 : {1'b0, band} + {3'd0, bands_off};
    end

    // Best count of the refine
    logic [14:0] kept_magnitude;
    logic        kept_fast;
    logic [4:0]  kept_band;
    logic        kept_wins;
    logic        best_fast, best_beyond;
    logic [14:0] best_magnitude;
    logic [4:0]  best_band;

    assign kept_wins = counts != 2'd0 && kept_magnitude <= magnitude;

    always_comb begin
        if (kept_wins) begin
            best_magnitude = kept_magnitude;
            best_fast      = kept_fast;
            best_band      = kept_band;
            best_beyond    = kept_magnitude > {3'd0, step, 1'b0};
        end else begin
            best_magnitude = magnitude;
            best_fast      = fast;
            best_band      = band;
            best_beyond    = magnitude > {3'd0, step, 1'b0};
        end
    end

    always_ff @(posedge ckref or negedge rst_n) begin
        if (!rst_n) begin
            phase             <= IDLE;
            refining          <= 1'b0;
            counts            <= '0;
            bit_index         <= '0;
            timer             <= '0;
            n_int             <= '0;
            search_offset     <= '0;
            refine_offset     <= '0;
            step              <= '0;
            fb_count_previous <= '0;
            surplus           <= '0;
            shortfall         <= '0;
            threshold         <= '0;
            bands_off         <= '0;
            kept_magnitude    <= '0;
            kept_fast         <= 1'b0;
            kept_band         <= '0;
            band              <= 5'd16;
            done              <= 1'b0;
            failed            <= 1'b0;
        end else begin
            done              <= 1'b0;
            fb_count_previous <= fb_count_ckref;
            if (abort) begin
                phase <= IDLE;
            end else if (start || refine) begin
                phase         <= SETTLE;
                timer         <= '0;
                refining      <= refine;
                counts        <= '0;
                bit_index     <= 3'd4;
                band          <= refine ? band_start : 5'd16;
                failed        <= 1'b0;
                n_int         <= word[24:20];
                search_offset <= word[19:10];
                refine_offset <= refine_offset_next;
                step          <= step_next;
            end else begin
                case (phase)
                    SETTLE: begin
                        timer <= timer + 9'd1;
                        if (timer == 9'(SETTLE_CYCLES - 1)) begin
                            timer     <= '0;
                            surplus   <= refining ? -$signed({3'd0, refine_offset}) : -$signed({6'd0, search_offset});
                            shortfall <= refining ? $signed({3'd0, refine_offset}) : $signed({6'd0, search_offset});
                            phase     <= COUNT;
                        end
                    end

                    COUNT: begin
                        timer     <= timer + 9'd1;
                        surplus   <= saturate(surplus, 16'(change));
                        shortfall <= saturate(shortfall, -16'(change));
                        if (timer == (refining ? 9'd383 : 9'd63)) begin
                            threshold <= {3'd0, step[10:1]};
                            bands_off <= '0;
                            if (refining)
                                phase <= ROUND;
                            else
                                phase <= DECIDE;
                        end
                    end

                    // round(|e| / step), one comparison a cycle, at most 7
                    ROUND: begin
                        if (magnitude >= {2'd0, threshold} && bands_off != 3'd7) begin
                            threshold <= threshold + {2'd0, step};
                            bands_off <= bands_off + 3'd1;
                        end else
                            phase <= DECIDE;
                    end

                    DECIDE: begin
                        timer <= '0;
                        if (!refining) begin
                            if (fast)
                                band[bit_index] <= 1'b0;
                            if (bit_index == 3'd0) begin
                                refining <= 1'b1;
                                phase    <= SETTLE;
                            end else begin
                                band[bit_index - 3'd1] <= 1'b1;
                                bit_index <= bit_index - 3'd1;
                                phase     <= SETTLE;
                            end
                        end else if (counts != 2'd2 && band_moved[4:0] != band) begin
                            kept_magnitude <= best_magnitude;
                            kept_fast      <= best_fast;
                            kept_band      <= best_band;
                            band           <= band_moved[4:0];
                            counts         <= counts + 2'd1;
                            phase          <= SETTLE;
                        end else begin
                            band   <= best_band;
                            failed <= best_beyond && ((best_band == 5'd0 && best_fast)
                                                   || (best_band == 5'd31 && !best_fast));
                            done   <= 1'b1;
                            phase  <= IDLE;
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
