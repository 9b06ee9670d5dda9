`timescale 1ns / 1ps

// Directed mode-sequence test of the sequencer: wake, accesses, bursts, self-refresh exits
// (between bursts, in a burst's wait, at every row of a burst and around a timer request),
// srf changes in bursts and en falling in a burst. It checks that row_sel is one-hot or zero
// at every clock edge and 1 ns after it, that no access is taken while ready is low, and
// that every timer request gets its burst before the next one, so no refresh is lost.
module seq_modes_tb #(
    // The sequencer's wait before a self-refresh burst, 8 by default.
    parameter int SRF_WAIT = 8
);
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

    hembi_seq #(.SRF_WAIT(SRF_WAIT)) dut (.*);


    // CHECKS
    int burst_rows = 0, expect_row = 0, bursts = 0;
    int requests = 0, served = 0;
    logic request_seen = 0;
    realtime last_request = 0;
    realtime last_restore [16];
    realtime longest_gap = 0;
    logic [15:0] restored = 0;
    logic ready_prev = 0, cs_prev = 0;
    logic [3:0] addr_prev;
    always @(posedge clk) begin
        #1;
        if (en && ((^{clk_req, ready, act, wr, burst, ref_en, row_sel, din_q}) === 1'bx)) begin
            errors++; $display("ERROR unknown output %b %b %b %b %b %b %h %h", clk_req, ready, act, wr, burst, ref_en, row_sel, din_q);
        end
        if (burst) begin
            if (row_sel !== (16'd1 << expect_row) || !act || wr) begin errors++; $display("ERROR burst row %0d got %04h", expect_row, row_sel); end
            restore_row(expect_row);
            expect_row++; burst_rows++;
            if (expect_row == 16) begin bursts++; served++; expect_row = 0; $display("%10.1f ns BURST %0d complete", $realtime, bursts); end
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

    // ROW SELECT, ONE-HOT OR ZERO
    // Sampled at every edge of the free-running clock (a superset of the sequencer's edges)
    // and 1 ns after it, where the decode has settled.
    int onehot_checks = 0;
    task automatic check_row_sel(input string when);
        onehot_checks++;
        if (en === 1'b1 && !$onehot0(row_sel)) begin
            errors++; $display("%10.1f ns ERROR row_sel %04h not one-hot or zero %s", $realtime, row_sel, when);
        end
    endtask
    always @(posedge clk_free) begin
        check_row_sel("at the edge");
        #1 check_row_sel("1 ns after the edge");
    end

    // NO REFRESH LOST
    // The timer's request toggles on a clk_32k edge. Each request must get a whole burst
    // before the timer raises the next one, and no row may go more than 93 us between two
    // burst restores, nor a request wait more than 5 us. en low loses the data, so it
    // restarts the count.
    always @(posedge clk_32k) begin
        #1;
        if (en === 1'b1 && dut.reset_32k[1] === 1'b1 && dut.request !== request_seen) begin
            request_seen = dut.request;
            if (requests != served) begin
                errors++; $display("%10.1f ns ERROR refresh lost: request %0d came with %0d bursts served", $realtime, requests + 1, served);
            end
            requests++;
            last_request = $realtime;
        end
        if (en === 1'b1 && requests > served && $realtime - last_request > 5000) begin
            errors++; $display("%10.1f ns ERROR no burst %0.1f us after request %0d", $realtime, ($realtime - last_request) / 1000, requests);
        end
    end
    always @(negedge en) begin
        requests = 0; served = 0; request_seen = 0; restored = 0; expect_row = 0;
    end
    task automatic restore_row(input int row);
        if (restored[row] && $realtime - last_restore[row] > 93000) begin
            errors++; $display("%10.1f ns ERROR row %0d restored after %0.1f us", $realtime, row, ($realtime - last_restore[row]) / 1000);
        end
        if (restored[row] && $realtime - last_restore[row] > longest_gap) longest_gap = $realtime - last_restore[row];
        restored[row] = 1;
        last_restore[row] = $realtime;
    endtask
    task automatic check_refresh_kept(input string where);
        for (int row = 0; row < 16; row++)
            if (restored[row] && $realtime - last_restore[row] > 93000) begin
                errors++; $display("%10.1f ns ERROR row %0d unrestored for %0.1f us %s", $realtime, row, ($realtime - last_restore[row]) / 1000, where);
            end
        if (requests - served > 1 || (requests - served == 1 && $realtime - last_request > 5000)) begin
            errors++; $display("%10.1f ns ERROR %0d requests, %0d bursts %s", $realtime, requests, served, where);
        end
    endtask

    // HOST THAT READS EVERY CYCLE
    // While hammer is set the host asks for a read of a random row at every edge, so an access
    // taken while ready is low shows in the act check.
    logic hammer = 0, hammering = 0;
    always @(negedge clk_free)
        if (hammer) begin cs = 1; we = 0; addr = $urandom; hammering = 1; end
        else if (hammering) begin cs = 0; hammering = 0; end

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
        $display("%10.1f ns ready %0d clock edges after srf low %s", $realtime, edges, where);
    endtask

    time t_en, t_ready;
    int edges, bursts_before;
    realtime next_request;
    initial begin #20000000 $display("TIMEOUT errors=%0d", errors); $fatal(1); end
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

        // srf falling at every row of a burst and on the two edges after it, which the
        // synchronisers, stopped in the burst, see late. The host reads at every edge.
        for (int row = 0; row < 18; row++) begin
            #500 srf = 1;
            @(posedge burst);
            hammer = 1;
            // By time, since the clock stops after the burst if the sequencer goes to sleep.
            #(row * 50 + 3);
            exit_self_refresh($sformatf("at burst row %0d", row));
            hammer = 0;
            @(negedge clk_free);
            $display("%10.1f ns ready again after srf low at row %0d, bursts=%0d", $realtime, row, bursts);
        end

        // srf low for a few rows of a burst and high again before the burst ends: the
        // sequencer may miss the pulse, but must neither show ready nor lose a burst.
        #500 srf = 1;
        @(posedge burst);
        repeat (3) @(posedge clk);
        #3 srf = 0;
        repeat (5) @(posedge clk);
        #3 srf = 1;
        wait (!burst);
        bursts_before = bursts;
        wait (bursts == bursts_before + 1);
        $display("%10.1f ns two bursts after a short srf low pulse, bursts=%0d", $realtime, bursts);
        exit_self_refresh("after a short srf low pulse");

        // srf falling around a timer request, from 12 cycles before it to 12 after it. The
        // timer raises a request every third clk_32k period.
        for (int offset = -12; offset <= 12; offset += 3) begin
            #500 srf = 1;
            @(dut.request);
            next_request = $realtime + 3 * 30517.578;
            #(next_request + offset * 50 + 7 - $realtime);
            hammer = 1;
            exit_self_refresh($sformatf("%0d cycles from a timer request", offset));
            hammer = 0;
            @(negedge clk_free);
            $display("%10.1f ns ready again after srf low %0d cycles from a request, bursts=%0d", $realtime, offset, bursts);
        end

        // srf rising during an Active-mode burst: ready must not come back, and the
        // sequencer goes to sleep after the burst.
        hammer = 1;
        @(posedge burst);
        repeat (5) @(posedge clk);
        #3 srf = 1;
        wait (!clk_req);
        hammer = 0;
        $display("%10.1f ns asleep after srf high in an Active burst", $realtime);
        if (ready) begin errors++; $display("ERROR ready high after self-refresh entry in a burst"); end
        exit_self_refresh("after self-refresh entry in a burst");
        check_refresh_kept("before en low");

        // en falling at row 7 of a burst resets everything at once; a wake from Off then
        // takes its full wait and refreshes go on.
        #500 srf = 1;
        @(posedge burst);
        repeat (7) @(posedge clk);
        #3 en = 0; #1;
        if ({clk_req, ready, act, wr, burst, ref_en, row_sel, din_q} !== 0) begin errors++; $display("ERROR outputs after en low in a burst"); end
        #2000 srf = 0; en = 1;
        edges = 0;
        while (!ready) begin @(posedge clk); edges++; end
        if (edges < 10) begin errors++; $display("ERROR ready %0d clock edges after en high", edges); end
        $display("%10.1f ns ready again after en low in a burst", $realtime);
        bursts_before = bursts;
        hammer = 1;
        wait (bursts == bursts_before + 1);
        hammer = 0;
        access(1, 4'd2, 16'hbeef);
        access(0, 4'd2, 16'h0);
        check_refresh_kept("at the end");

        #1000 en = 0; #1;
        if ({clk_req, ready, act, wr, burst, ref_en, row_sel, din_q} !== 0) begin errors++; $display("ERROR outputs after en low"); end
        if (onehot_checks < 10000) begin errors++; $display("ERROR only %0d row_sel checks", onehot_checks); end
        $display("row_sel checked at %0d points, longest gap between burst restores of a row %0.2f us", onehot_checks, longest_gap / 1000);
        $display("DONE bursts=%0d errors=%0d", bursts, errors);
        $finish;
    end
endmodule
