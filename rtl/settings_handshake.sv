`timescale 1ns / 1ps

// Settings from CKREF to CKL by a toggle handshake. The CKREF copy (shadow) is written
// only while restart holds the divider or when a handshake is launched, and stays still
// until the acknowledge returns. While CKL is stopped after a clear or held by restart, the
// datapath reads the CKREF side directly, and the first CKL after the release takes the copy.
module settings_handshake
    import hemclock_pkg::*;
(
    input  logic      ckref,
    input  logic      rst_n,
    input  logic      ckl,
    input  logic      ckl_rst_n,

    input  logic      clear,
    input  logic      restart,
    // restart as the CKREF rising edge sees it, formed from the state without the flop
    input  logic      restart_ckref,
    input  settings_t settings_next,
    // The same settings for the direct path, formed without the CKREF side's comparisons
    input  settings_t settings_held,
    input  logic      launch,
    output logic      pending,
    output settings_t shadow,

    output settings_t direct,
    output settings_t applied,
    output logic      ready,
    output settings_t upcoming,
    output logic      load
);

    settings_t copy;
    settings_t crossed;
    logic      request;
    logic [1:0] acknowledge_sync;
    logic [1:0] request_sync;
    logic      acknowledge;
    logic      loaded;

    // CKREF side
    assign pending = request != acknowledge_sync[1];

    always_ff @(posedge ckref or negedge rst_n) begin
        if (!rst_n) begin
            shadow           <= '0;
            request          <= 1'b0;
            acknowledge_sync <= '0;
        end else if (clear) begin
            shadow           <= settings_next;
            request          <= 1'b0;
            acknowledge_sync <= '0;
        end else begin
            acknowledge_sync <= {acknowledge_sync[0], acknowledge};
            if (restart_ckref)
                shadow <= settings_next;
            else if (launch && !pending) begin
                shadow  <= settings_next;
                request <= ~request;
            end
        end
    end

    // CKL side. The start trim is read only before the first FB edge, while the datapath
    // still takes the direct path, so it does not cross.
    always_comb begin
        crossed            = shadow;
        crossed.start_trim = '0;
    end

    always_ff @(posedge ckl or negedge ckl_rst_n) begin
        if (!ckl_rst_n) begin
            copy         <= '0;
            request_sync <= '0;
            acknowledge  <= 1'b0;
            loaded       <= 1'b0;
            load         <= 1'b0;
        end else if (restart) begin
            // FB can fall once at power-up while restart pulls it down, before the CKREF
            // side has taken any settings, so the copy waits for the release
            loaded <= 1'b0;
        end else begin
            request_sync <= {request_sync[0], request};
            loaded       <= 1'b1;
            load         <= 1'b0;
            if (!loaded)
                copy <= crossed;
            else if (request_sync[1] != acknowledge) begin
                copy        <= crossed;
                acknowledge <= request_sync[1];
                load        <= 1'b1;
            end
        end
    end

    // The CKL side's settings after the next CKL, for terms registered ahead of their use
    assign ready    = loaded;
    assign upcoming = !loaded || request_sync[1] != acknowledge ? crossed : copy;

    // Direct path while CKL is stopped; a false path for timing
    assign direct  = restart ? settings_held : shadow;
    assign applied = loaded ? copy : direct;

endmodule
