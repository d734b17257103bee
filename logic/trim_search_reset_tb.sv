// Trim search reset test

`timescale 1ns / 1ps

module trim_search_reset_tb;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start = 1'bx;
    logic       hit = 1'bz;
    wire        inj_req;
    wire  [3:0] trim;
    wire        done;

    integer     unknown_inj_req = 0;
    integer     unknown_trim = 0;
    integer     unknown_done = 0;
    integer     samples = 0;
    integer     injections = 0;

    always #5 clk = ~clk;

    trim_search dut (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .hit(hit),
        .inj_req(inj_req),
        .trim(trim),
        .done(done)
    );

    // Check every output just after each clock edge
    task check_outputs;
        begin
            samples = samples + 1;
            if (^inj_req === 1'bx) unknown_inj_req = unknown_inj_req + 1;
            if (^trim === 1'bx) unknown_trim = unknown_trim + 1;
            if (^done === 1'bx) unknown_done = unknown_done + 1;
        end
    endtask

    always @(clk) #1 check_outputs;

    // Answer every injection with a short hit; the code settles at 7
    always @(posedge inj_req) begin
        injections = injections + 1;
        if (trim < 4'd8) begin
            #(37.3) hit = 1'b1;
            #(4.0) hit = 1'b0;
        end
    end

    task report_values(input [8*24:1] label);
        $display("reset: %0s at %0t: inj_req %b, trim %b, done %b", label, $time, inj_req, trim, done);
    endtask

    initial begin
        // Hold reset with start unknown and hit floating, then unknown
        $timeformat(-9, 1, " ns", 1);
        rst_n = 1'b0;
        $display("reset: rst_n low, start x, hit z");
        repeat (6) @(posedge clk);
        hit = 1'bx;
        repeat (6) @(posedge clk);
        report_values("in reset");

        // Release reset while the comparator output is still unknown
        @(negedge clk) start = 1'b0;
        #2.3 rst_n = 1'b1;
        repeat (20) @(posedge clk);
        report_values("after reset, hit x");
        hit = 1'b0;
        repeat (5) @(posedge clk);

        // Run a whole search
        $display("reset: one search with the default parameters");
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        wait (done === 1'b1);
        report_values("search done");
        repeat (20) @(posedge clk);

        // Reset again in the middle of a search, between clock edges, with start unknown
        $display("reset: a second search, reset after 3000 cycles");
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (3000) @(posedge clk);
        #3.1 rst_n = 1'b0;
        start = 1'bx;
        hit = 1'bz;
        #1.0 report_values("reset mid-search");
        repeat (10) @(posedge clk);
        @(negedge clk) start = 1'b0;
        hit = 1'b0;
        rst_n = 1'b1;
        repeat (50) @(posedge clk);
        report_values("end");

        $display("reset: %0d samples of each output, %0d injections", samples, injections);
        $display("reset: unknown samples: inj_req %0d, trim %0d, done %0d",
                 unknown_inj_req, unknown_trim, unknown_done);
        $display("unknown_outputs = %0d", unknown_inj_req + unknown_trim + unknown_done);
        $finish;
    end

    // Stop a run that never reaches done
    initial begin
        #5_000_000;
        $display("reset: watchdog, no done after 5 ms");
        $fatal(1);
    end

endmodule
