`timescale 1ns / 1ps

// Directed mode-sequence test of the sequencer: wake, accesses, bursts and self-refresh exits.
module seq_modes_tb;
    logic clk_32k = 0, clk_free = 0, en = 0, srf = 0, cs = 0, we = 0;
    logic [3:0] addr = 0;
    logic [15:0] din = 0;
    logic clk_req, ready, act, wr, burst, ref_en;
    logic [15:0] row_sel, din_q;
    logic clk, req_latched;
    int errors = 0;
    logic srf_seen = 0;
    always @(posedge clk) srf_seen <= dut.srf_sync[1];

    always #25 clk_free = ~clk_free;
    always #15258.789 clk_32k = ~clk_32k;

    // host clock gate
    always_latch if (!clk_free) req_latched = clk_req;
    assign clk = clk_free & req_latched;

    hembi_seq dut (.*);


    // CHECKS
    int burst_rows = 0, expect_row = 0, bursts = 0;
    logic ready_prev = 0, cs_prev = 0;
    logic [3:0] addr_prev;
    always @(posedge clk) begin
        #1;
        if (en && ((^{clk_req, ready, act, wr, burst, ref_en, row_sel, din_q}) === 1'bx)) begin
            errors++; $display("ERROR unknown output %b %b %b %b %b %b %h %h", clk_req, ready, act, wr, burst, ref_en, row_sel, din_q);
        end
        if (burst) begin
            if (row_sel !== (16'd1 << expect_row) || !act || wr) begin errors++; $display("ERROR burst row %0d got %04h", expect_row, row_sel); end
            expect_row++; burst_rows++;
            if (expect_row == 16) begin bursts++; expect_row = 0; $display("%10.1f ns BURST %0d complete", $realtime, bursts); end
        end else begin
            if (expect_row != 0) begin errors++; $display("ERROR burst broken at row %0d", expect_row); expect_row = 0; end
            if (act !== (ready_prev && cs_prev)) begin errors++; $display("ERROR act=%b expected %b", act, ready_prev && cs_prev); end
            if (act && row_sel !== (16'd1 << addr_prev)) begin errors++; $display("ERROR row_sel"); end
            if (!act && row_sel !== 0) begin errors++; $display("ERROR row_sel without act"); end
        end
        if ((burst || ready) && !ref_en) begin errors++; $display("ERROR ref_en low while busy"); end
        if (ready && srf && srf_seen) begin errors++; $display("ERROR ready in self-refresh"); end
    end
    always @(posedge clk_free) begin ready_prev <= ready; cs_prev <= cs; addr_prev <= addr; end

    // HOST
    task automatic access(input logic write, input logic [3:0] a, input logic [15:0] d);
        @(negedge clk_free);
        cs = 1; we = write; addr = a; din = d;
        @(negedge clk_free);
        cs = 0; we = 0;
        $display("%10.1f ns host %s addr=%0d data=%04h ready_at_edge=%b", $realtime, write ? "write" : "read", a, d, ready_prev);
    endtask

    task automatic wait_ready;
        while (!ready) @(negedge clk_free);
    endtask

    // Leaving self-refresh must ask for the clock at once and give the reference its full wait.
    task automatic exit_self_refresh(input string where);
        int edges;
        srf = 0;
        #1;
        if (!clk_req || !ref_en) begin errors++; $display("ERROR srf low %s left clk_req=%b ref_en=%b", where, clk_req, ref_en); end
        edges = 0;
        while (!ready) begin @(posedge clk); edges++; end
        if (edges < 10) begin errors++; $display("ERROR ready %0d clock edges after srf low %s", edges, where); end
    endtask

    time t_en, t_ready;
    initial begin #2000000 $display("TIMEOUT errors=%0d", errors); $fatal(1); end
    initial begin
        #10 en = 0;
        #990;
        // wake
        en = 1; t_en = $time;
        #1;
        if (!clk_req || !ref_en) begin errors++; $display("ERROR clk_req/ref_en not raised by en"); end
        // access while ready low, ignored
        #60 access(1, 4'd5, 16'hdead);
        wait_ready; t_ready = $time;
        $display("WAKE en to ready %0t ns", t_ready - t_en);
        access(1, 4'd3, 16'ha5a5);
        access(1, 4'd12, 16'h1234);
        access(0, 4'd3, 16'h0);
        access(0, 4'd12, 16'h0);
        if (din_q !== 16'h1234) begin errors++; $display("ERROR din_q after read %04h", din_q); end
        // keep accessing until the active-mode burst has passed
        repeat (2000) begin
            access(0, 4'd7, 16'h0);
            if (bursts > 0) break;
        end
        wait (bursts == 1);
        $display("%10.1f ns active burst done", $realtime);
        access(1, 4'd9, 16'h5555);
        // self-refresh entry
        #200 srf = 1;
        $display("%10.1f ns srf high", $realtime);
        wait (bursts == 2);
        $display("%10.1f ns srf burst done", $realtime);
        #5000;
        // exit between bursts
        exit_self_refresh("between bursts");
        $display("%10.1f ns ready again", $realtime);
        access(0, 4'd9, 16'h0);
        #500 srf = 1;
        $display("%10.1f ns srf high", $realtime);
        // exit during burst wait
        @(posedge clk_req);
        repeat (5) @(posedge clk);
        exit_self_refresh("during the burst wait");
        $display("%10.1f ns ready again, bursts=%0d", $realtime, bursts);
        access(1, 4'd1, 16'h00ff);
        #500 srf = 1;
        // exit during burst rows
        @(posedge clk_req);
        @(posedge burst);
        repeat (6) @(posedge clk);
        exit_self_refresh("during the burst rows");
        $display("%10.1f ns ready again, bursts=%0d", $realtime, bursts);
        access(0, 4'd1, 16'h0);
        #1000 en = 0; #1;
        if ({clk_req, ready, act, wr, burst, ref_en, row_sel, din_q} !== 0) begin errors++; $display("ERROR outputs after en low"); end
        $display("DONE bursts=%0d errors=%0d", bursts, errors);
        $finish;
    end
endmodule
