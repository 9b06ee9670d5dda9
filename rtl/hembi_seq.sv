// Wake, refresh and host access sequencer of the Hembi macro.

`timescale 1ns / 1ps

module hembi_seq #(
    // Wait before a self-refresh burst, from the edge that wakes the sequencer
    // for it; see WAKE_WAIT.
    parameter int SRF_WAIT = 8
) (
    input  logic        clk_32k,
    input  logic        clk,
    input  logic        en,
    input  logic        srf,
    input  logic        cs,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    output logic        clk_req,
    output logic        ready,
    output logic [15:0] row_sel,
    output logic        act,
    output logic        wr,
    output logic        burst,
    output logic        ref_en,
    output logic [15:0] din_q
);

    localparam logic [1:0] WAIT = 2'd0, RUN = 2'd1, REFRESH = 2'd2;

    // A wake from Off waits WAKE_WAIT cycles for the reference and vclamp. A
    // wake from the self-refresh sleep for a burst waits SRF_WAIT cycles,
    // which may come down to 3 once a bench shows vclamp held between bursts
    // within 5 mV of its level at row 0 at every corner. A self-refresh exit
    // keeps the full wait.
    localparam int WAKE_WAIT = 8;
    localparam logic [3:0] LAST_WAIT = 4'(WAKE_WAIT - 1);

    if (SRF_WAIT < 1 || SRF_WAIT > WAKE_WAIT) begin : srf_wait_range
        $error("SRF_WAIT must lie between 1 and WAKE_WAIT");
    end
    localparam logic [3:0] SRF_START = 4'(WAKE_WAIT - SRF_WAIT);

    logic       en_reset;
    logic       reset_n;
    logic       clk_core, clk_host, clk_sync;
    logic [1:0] en_sync, srf_sync, request_sync;
    logic [1:0] reset_32k, tick, acknowledge_32k;
    logic       request, acknowledge;
    logic       pending;
    // Kept in two flip-flops; Yosys would recode it one-hot into three.
    (* fsm_encoding = "none" *) logic [1:0] phase;
    logic       asleep;
    logic [3:0] row;
    logic       access;

    // RESET SOURCE
`ifdef SYNTHESIS
    assign en_reset = en;
`else
    // A co-simulator sets en low before any process waits on it, which leaves
    // the model without a reset edge. The reset logic therefore sees en as
    // unknown for the first picosecond.
    logic started = 1'b0;

    initial #1ps started = 1'b1;

    assign en_reset = started ? en : 1'bx;
`endif

    // REFRESH TIMER
    always_ff @(posedge clk_32k or negedge en_reset)
        if (!en_reset) reset_32k <= 2'b00;
        else           reset_32k <= {reset_32k[0], 1'b1};

    // The count starts at 2, so the first request comes on the third edge after en.
    always_ff @(posedge clk_32k or negedge reset_32k[1])
        if (!reset_32k[1]) begin
            tick            <= 2'd2;
            request         <= 1'b0;
            acknowledge_32k <= 2'b00;
        end else begin
            acknowledge_32k <= {acknowledge_32k[0], acknowledge};
            if (tick == 2'd2) begin
                tick <= 2'd0;
                if (request == acknowledge_32k[1])
                    request <= ~request;
            end else begin
                tick <= tick + 2'd1;
            end
        end

    // CLOCK GATES
    // The core clock passes through an always-on gate as well. Both domains
    // then see a similar insertion delay, and the ready path into the gated
    // registers keeps its hold margin without a clock tree.
    hembi_clock_gate #(.STRENGTH(2)) core_gate (
        .clk    (clk),
        .enable (1'b1),
        .gclk   (clk_core)
    );

    // The synchronisers stop for the 16 rows of a burst (burst is high from
    // the edge of row 0 to the edge after row 15). A change of srf or a timer
    // request in a burst is then seen two edges after it.
    hembi_clock_gate #(.STRENGTH(1)) sync_gate (
        .clk    (clk),
        .enable (~burst),
        .gclk   (clk_sync)
    );

    hembi_clock_gate #(.STRENGTH(1)) host_gate (
        .clk    (clk),
        .enable (ready | wr),
        .gclk   (clk_host)
    );

    // SYNCHRONISERS
    // en falling resets everything through en_reset whatever the clock gate
    // does, and burst is low from then on, so the gate is open for en rising.
    always_ff @(posedge clk_sync or negedge en_reset)
        if (!en_reset) en_sync <= 2'b00;
        else     en_sync <= {en_sync[0], 1'b1};

    assign reset_n = en_sync[1];

    always_ff @(posedge clk_sync or negedge reset_n)
        if (!reset_n) begin
            srf_sync     <= 2'b00;
            request_sync <= 2'b00;
        end else begin
            srf_sync     <= {srf_sync[0], srf};
            request_sync <= {request_sync[0], request};
        end

    assign pending = request_sync[1] ^ acknowledge;

    // REFERENCE AND CLOCK REQUEST
    // Both rise without a clock edge on en, on srf falling and on a timer
    // request, because the host runs clk only while clk_req is high. Only one
    // term changes at a time, and the expression maps to one complex gate, so
    // the output does not glitch.
    assign ref_en  = en & (~asleep | ~srf | (request ^ acknowledge));
    assign clk_req = en & (~asleep | ~srf | (request ^ acknowledge));

    // SEQUENCER
    // row counts the wait in WAIT, holds the host's address in RUN and the
    // row being refreshed in REFRESH. row_sel is decoded from it.
    //
    // The synchronisers are stale for two edges after a burst. If srf fell in
    // the burst, the sequencer may go to sleep on the stale srf_sync and wakes
    // again as soon as srf_sync falls, with the full wait; clk_req and ref_en
    // stay high throughout, since they follow srf itself. A timer request in a
    // burst is held by the handshake until it is acknowledged, so it is not
    // lost.
    always_ff @(posedge clk_core or negedge reset_n)
        if (!reset_n) begin
            phase       <= WAIT;
            asleep      <= 1'b0;
            row         <= 4'd0;
            ready       <= 1'b0;
            acknowledge <= 1'b0;
            act         <= 1'b0;
            burst       <= 1'b0;
        end else begin
            act   <= 1'b0;
            burst <= 1'b0;

            if (asleep) begin
                if (pending || !srf_sync[1]) begin
                    asleep <= 1'b0;
                    phase  <= WAIT;
                    row    <= srf_sync[1] ? SRF_START : 4'd0;
                end
            end else begin
                case (phase)
                    WAIT: begin
                        row <= row + 4'd1;
                        if (row == LAST_WAIT) begin
                            phase <= RUN;
                            ready <= !srf_sync[1] && !pending;
                        end
                    end

                    RUN: begin
                        if (ready && cs) begin
                            act <= 1'b1;
                            row <= addr;
                        end

                        // Ready drops one cycle ahead of row 0, so an access
                        // taken on that edge never meets a refresh row.
                        if (pending) begin
                            if (ready) begin
                                ready <= 1'b0;
                            end else begin
                                act         <= 1'b1;
                                burst       <= 1'b1;
                                row         <= 4'd0;
                                phase       <= REFRESH;
                                acknowledge <= ~acknowledge;
                            end
                        end else if (srf_sync[1]) begin
                            if (ready) ready  <= 1'b0;
                            else       asleep <= 1'b1;
                        end else begin
                            ready <= 1'b1;
                        end
                    end

                    default: begin
                        act   <= 1'b1;
                        burst <= 1'b1;
                        row   <= row + 4'd1;
                        if (row == 4'd14) begin
                            phase <= RUN;
                            ready <= !srf_sync[1];
                        end
                    end
                endcase
            end
        end

    // ROW SELECT
    // act and row change on the same clock edge, so the decode may glitch for
    // a gate delay after it; the wordline drivers gate row_sel with wlen,
    // which is low there.
    assign row_sel = act ? 16'd1 << row : 16'd0;

    // HOST REGISTERS
    assign access = ready & cs & we;

    always_ff @(posedge clk_host or negedge reset_n)
        if (!reset_n) begin
            wr    <= 1'b0;
            din_q <= 16'd0;
        end else begin
            wr <= access;
            if (access) din_q <= din;
        end

endmodule


// Clock gate, the kit's latch-based cell in synthesis.
module hembi_clock_gate #(
    parameter int STRENGTH = 1
) (
    input  logic clk,
    input  logic enable,
    output logic gclk
);

`ifdef SYNTHESIS
    if (STRENGTH == 2) begin : gate_2
        sky130_fd_sc_hd__dlclkp_2 latch_gate (.CLK(clk), .GATE(enable), .GCLK(gclk));
    end else begin : gate_1
        sky130_fd_sc_hd__dlclkp_1 latch_gate (.CLK(clk), .GATE(enable), .GCLK(gclk));
    end
`else
    logic enable_latched;

    always_latch
        if (!clk) enable_latched = enable;

    assign gclk = clk & enable_latched;
`endif

endmodule
