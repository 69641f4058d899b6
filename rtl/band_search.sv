`timescale 1ns / 1ps

// Coarse band search by counting FB edges against CKREF, with the divider at N_int.
// A 5-bit successive approximation from band 16 counts over 64 reference cycles. The
// refine counts over 384, steps to the band whose centre should be nearest by the
// nominal band step, and counts again, up to three counts, keeping the best. The error
// of a count C over W cycles is C N_int 2^20 - W word, so e / 2^20 is the surplus of
// DCO cycles in the window and a positive e means the DCO is fast.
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

    typedef enum logic [2:0] {IDLE, SETTLE, COUNT, DIVIDE, DECIDE} phase_t;

    phase_t             phase;
    logic               refining;
    logic [1:0]         counts;
    logic [2:0]         bit_index;
    logic [8:0]         timer;
    logic [9:0]         count_start;
    logic signed [39:0] error;

    // FB edge count, Gray coded for the crossing
    logic [9:0] fb_count;
    logic [9:0] fb_gray;
    logic [9:0] gray_first, gray_second;
    logic [9:0] fb_count_ckref;

    function automatic logic [9:0] gray_to_binary(logic [9:0] gray);
        logic [9:0] binary;
        binary[9] = gray[9];
        for (int i = 8; i >= 0; i--)
            binary[i] = binary[i + 1] ^ gray[i];
        return binary;
    endfunction

    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            fb_count <= '0;
            fb_gray  <= '0;
        end else begin
            fb_count <= fb_count + 10'd1;
            fb_gray  <= (fb_count + 10'd1) ^ ((fb_count + 10'd1) >> 1);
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

    assign fb_count_ckref = gray_to_binary(gray_second);

    // Count error against the target
    logic [9:0]         counted;
    logic [8:0]         window;
    logic [14:0]        cycles;
    logic signed [39:0] target;
    logic signed [39:0] error_now;

    assign counted   = fb_count_ckref - count_start;
    assign window    = refining ? 9'd384 : 9'd64;
    assign cycles    = counted * word[24:20];
    assign target    = refining ? 40'(word) * 40'sd384 : 40'(word) * 40'sd64;
    assign error_now = $signed({5'd0, cycles, 20'd0}) - target;

    // One coarse step over the refine window: 384 x 0.55 % x word
    logic signed [39:0] step;
    logic signed [39:0] magnitude;
    logic signed [39:0] remainder;
    logic [2:0]         bands_off;
    logic [5:0]         band_moved;

    assign step      = $signed(40'(word) * 2 + 40'(word >> 3) - 40'(word >> 6));
    assign magnitude = error < 0 ? -error : error;

    always_comb begin
        if (error > 0)
            band_moved = {1'b0, band} < {3'd0, bands_off} ? 6'd0 : {1'b0, band} - {3'd0, bands_off};
        else
            band_moved = {1'b0, band} + {3'd0, bands_off} > 6'd31 ? 6'd31 : {1'b0, band} + {3'd0, bands_off};
    end

    // Best band counted so far in the refine
    logic signed [39:0] best_error, kept_error;
    logic [4:0]         best_band, kept_band;

    always_comb begin
        if (counts != 2'd0 && (kept_error < 0 ? -kept_error : kept_error) <= magnitude) begin
            best_error = kept_error;
            best_band  = kept_band;
        end else begin
            best_error = error;
            best_band  = band;
        end
    end

    always_ff @(posedge ckref or negedge rst_n) begin
        if (!rst_n) begin
            phase       <= IDLE;
            refining    <= 1'b0;
            counts      <= '0;
            bit_index   <= '0;
            timer       <= '0;
            count_start <= '0;
            error       <= '0;
            remainder   <= '0;
            bands_off   <= '0;
            kept_error  <= '0;
            kept_band   <= '0;
            band        <= 5'd16;
            done        <= 1'b0;
            failed      <= 1'b0;
        end else begin
            done <= 1'b0;
            if (abort) begin
                phase <= IDLE;
            end else if (start || refine) begin
                phase     <= SETTLE;
                timer     <= '0;
                refining  <= refine;
                counts    <= '0;
                bit_index <= 3'd4;
                band      <= refine ? band_start : 5'd16;
                failed    <= 1'b0;
            end else begin
                case (phase)
                    SETTLE: begin
                        timer <= timer + 9'd1;
                        if (timer == 9'(SETTLE_CYCLES - 1)) begin
                            timer       <= '0;
                            count_start <= fb_count_ckref;
                            phase       <= COUNT;
                        end
                    end

                    COUNT: begin
                        timer <= timer + 9'd1;
                        if (timer == window - 9'd1) begin
                            error     <= error_now;
                            remainder <= (error_now < 0 ? -error_now : error_now) - (step >>> 1);
                            bands_off <= '0;
                            if (refining)
                                phase <= DIVIDE;
                            else
                                phase <= DECIDE;
                        end
                    end

                    // bands_off = round(|e| / step), one subtraction a cycle, at most 7
                    DIVIDE: begin
                        if (remainder >= 0 && bands_off != 3'd7) begin
                            remainder <= remainder - step;
                            bands_off <= bands_off + 3'd1;
                        end else
                            phase <= DECIDE;
                    end

                    DECIDE: begin
                        timer <= '0;
                        if (!refining) begin
                            if (error > 0)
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
                            kept_error <= best_error;
                            kept_band  <= best_band;
                            band       <= band_moved[4:0];
                            counts     <= counts + 2'd1;
                            phase      <= SETTLE;
                        end else begin
                            band   <= best_band;
                            failed <= (best_band == 5'd0 && best_error > step * 2)
                                   || (best_band == 5'd31 && best_error < -(step * 2));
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
