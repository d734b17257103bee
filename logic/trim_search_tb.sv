// Trim search testbench

`timescale 1ns / 1ps

module trim_harness #(
    parameter int    INJECTIONS = 32,
    parameter int    SETTLE_CYCLES = 200,
    parameter int    PULSE_CYCLES = 50,
    parameter int    LISTEN_CYCLES = 400,
    parameter int    SEED = 1,
    parameter string LABEL = "search"
) (
    input  logic clk,
    input  logic rst_n,
    output int   failures,
    output logic finished
);

    localparam real PERIOD_NS = 10.0;
    localparam int  WINDOW_CYCLES = PULSE_CYCLES + LISTEN_CYCLES;
    localparam int  SEARCH_CYCLES = 4 * (SETTLE_CYCLES + INJECTIONS * (WINDOW_CYCLES + 1));
    localparam int  SEARCH_SLACK = 8;
    localparam int  SHOWN_FAILURES = 20;

    logic       start = 1'b0;
    logic       hit;
    logic       pulse_hit = 1'b0;
    logic       inj_req;
    logic [3:0] trim;
    logic       done;

    trim_search #(
        .INJECTIONS(INJECTIONS),
        .SETTLE_CYCLES(SETTLE_CYCLES),
        .PULSE_CYCLES(PULSE_CYCLES),
        .LISTEN_CYCLES(LISTEN_CYCLES)
    ) dut (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .hit(hit),
        .inj_req(inj_req),
        .trim(trim),
        .done(done)
    );

    // Pixel model: threshold in DAC codes, where the threshold equals the
    // target charge; each injection carries the target plus half an LSB
    real threshold = 0.0;
    real noise_lsb = 0.0;
    real hit_delay_ns = 40.0;
    real hit_width_ns = 150.0;
    real rest_depth = 1.0e6;
    int  fire_first = -1;
    int  injections_at_code = 0;
    int  last_code = -1;
    int  injections_seen = 0;
    int  pattern_errors = 0;
    int  pulse_errors = 0;
    bit  check_pulse_width = 1'b1;
    int unsigned random_state = SEED;
    int  high_cycles = 0;

    function automatic real uniform();
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        return real'(random_state) / 4294967296.0;
    endfunction

    // Draw a unit normal sample from twelve uniform ones
    function automatic real normal();
        real sum = 0.0;
        for (int i = 0; i < 12; i++) sum += uniform();
        return sum - 6.0;
    endfunction

    function automatic int ideal_code(real position);
        int code = int'($floor(position + 0.5));
        if (code < 0) return 0;
        if (code > 15) return 15;
        return code;
    endfunction

    task automatic emit_hit(real delay_ns, real width_ns);
        #(delay_ns) pulse_hit = 1'b1;
        #(width_ns) pulse_hit = 1'b0;
    endtask

    // Hold hit high at codes whose threshold lies below the baseline
    assign hit = pulse_hit || real'(trim) < threshold - rest_depth;

    // Fire on each injection whose charge exceeds the threshold at the present code
    always @(posedge inj_req) begin
        automatic int code = int'(trim);
        automatic int bit_under_test = 3 - injections_seen / INJECTIONS;
        automatic bit fires;

        if (bit_under_test >= 0 &&
            (!trim[bit_under_test] || (code & ((1 << bit_under_test) - 1)) != 0))
            pattern_errors++;
        injections_seen++;

        if (code != last_code) injections_at_code = 0;
        last_code = code;

        if (fire_first >= 0) fires = injections_at_code < fire_first;
        else fires = real'(code) - threshold + noise_lsb * normal() < 0.5;
        injections_at_code++;

        if (fires) begin
            fork
                emit_hit(hit_delay_ns, hit_width_ns);
            join_none
        end
    end

    // Check the injection pulse length in clock cycles
    always @(posedge clk) begin
        if (inj_req) begin
            high_cycles++;
        end else if (high_cycles != 0) begin
            if (check_pulse_width && high_cycles != PULSE_CYCLES) pulse_errors++;
            high_cycles = 0;
        end
    end

    task automatic fail(string message);
        failures++;
        if (failures <= SHOWN_FAILURES) $display("%s: FAIL %s", LABEL, message);
    endtask

    task automatic pulse_start();
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
    endtask

    // Wait for done, counting cycles from the start edge
    task automatic wait_done(output int cycles, output bit timed_out);
        cycles = 0;
        timed_out = 1'b0;
        while (!done) begin
            @(posedge clk);
            cycles++;
            if (cycles > SEARCH_CYCLES + SEARCH_SLACK) begin
                timed_out = 1'b1;
                return;
            end
        end
    endtask

    // Check the result, the count of injections and the quiet state after done
    task automatic judge(string name, real position, int tolerance, int cycles, bit timed_out);
        int expected = ideal_code(position);
        int code = int'(trim);
        int difference = code > expected ? code - expected : expected - code;

        if (timed_out) begin
            fail($sformatf("%s threshold %0.3f: no done within %0d cycles", name, position,
                           SEARCH_CYCLES + SEARCH_SLACK));
            return;
        end
        if (cycles < SEARCH_CYCLES - SEARCH_SLACK)
            fail($sformatf("%s threshold %0.3f: done after %0d cycles, expected %0d", name,
                           position, cycles, SEARCH_CYCLES));
        if (difference > tolerance)
            fail($sformatf("%s threshold %0.3f: code %0d, expected %0d", name, position, code,
                           expected));
        if (injections_seen != 4 * INJECTIONS)
            fail($sformatf("%s threshold %0.3f: %0d injections, expected %0d", name, position,
                           injections_seen, 4 * INJECTIONS));
        if (pattern_errors != 0)
            fail($sformatf("%s threshold %0.3f: %0d injections at a code without its bit under test",
                           name, position, pattern_errors));
        if (pulse_errors != 0)
            fail($sformatf("%s threshold %0.3f: %0d injection pulses not %0d cycles long", name,
                           position, pulse_errors, PULSE_CYCLES));

        repeat (WINDOW_CYCLES) begin
            @(posedge clk);
            if (!done || inj_req || int'(trim) != code) begin
                fail($sformatf("%s threshold %0.3f: done, inj_req or trim moved after the search",
                               name, position));
                break;
            end
        end
    endtask

    task automatic clear_records();
        injections_seen = 0;
        injections_at_code = 0;
        last_code = -1;
        pattern_errors = 0;
        pulse_errors = 0;
    endtask

    task automatic search(string name, real position, int tolerance);
        int  cycles;
        bit  timed_out;
        threshold = position;
        clear_records();
        pulse_start();
        wait_done(cycles, timed_out);
        judge(name, position, tolerance, cycles + 1, timed_out);
    endtask

    // Restart after a number of cycles with a new threshold; a hold keeps start high
    task automatic restart(string name, real first, real second, int after_cycles, bit hold);
        int  cycles;
        bit  timed_out;
        threshold = first;
        clear_records();
        check_pulse_width = 1'b0;
        pulse_start();
        repeat (after_cycles) begin
            @(posedge clk);
            if (done) begin
                fail($sformatf("%s: done before the restart", name));
                break;
            end
        end
        @(negedge clk);
        threshold = second;
        clear_records();
        start = 1'b1;
        @(negedge clk);
        if (!hold) start = 1'b0;
        high_cycles = 0;
        check_pulse_width = 1'b1;
        wait_done(cycles, timed_out);
        start = 1'b0;
        judge(name, second, 0, cycles + 1, timed_out);
    endtask

    // Thresholds from below code 0 to above code 15, never on a decision edge
    function automatic real sweep_point(int index, int per_code);
        return -2.0 + (real'(index) + 0.5) / real'(per_code);
    endfunction

    task automatic run_group(string group, int per_code, int tolerance);
        int points = 20 * per_code;
        int previous = failures;
        for (int index = 0; index < points; index++)
            search(group, sweep_point(index, per_code), tolerance);
        $display("%s: %s, %0d thresholds from %0.3f to %0.3f codes, %0d failures", LABEL, group,
                 points, sweep_point(0, per_code), sweep_point(points - 1, per_code),
                 failures - previous);
    endtask

    initial begin
        int previous;
        real late_delays[3];

        failures = 0;
        finished = 1'b0;
        @(posedge rst_n);
        repeat (4) @(posedge clk);
        $display("%s: %0d injections a bit, %0d settle, %0d pulse and %0d listen cycles, %0d cycles a search",
                 LABEL, INJECTIONS, SETTLE_CYCLES, PULSE_CYCLES, LISTEN_CYCLES, SEARCH_CYCLES);

        // Sweep the threshold with clean hits
        hit_delay_ns = 40.0;
        hit_width_ns = 150.0;
        run_group("clean hits", 8, 0);

        // Sweep with 3 ns hits at shifting phases against the clock
        previous = failures;
        hit_width_ns = 3.0;
        for (int index = 0; index < 80; index++) begin
            hit_delay_ns = 20.0 + 0.37 * real'(index % 27);
            search("short hits", sweep_point(index, 4), 0);
        end
        $display("%s: short hits, 3 ns wide, 80 thresholds, %0d failures", LABEL, failures - previous);

        // Sweep with hits after the end of inj_req, up to the end of the listen window
        previous = failures;
        late_delays[0] = PERIOD_NS * (PULSE_CYCLES + 1) + 0.3;
        late_delays[1] = PERIOD_NS * (PULSE_CYCLES + LISTEN_CYCLES / 2) + 4.1;
        late_delays[2] = PERIOD_NS * (WINDOW_CYCLES - 5) + 2.7;
        hit_width_ns = 5.0;
        for (int index = 0; index < 80; index++) begin
            hit_delay_ns = late_delays[index % 3];
            search("late hits", sweep_point(index, 4), 0);
        end
        $display("%s: late hits, %0.1f to %0.1f ns after inj_req, 80 thresholds, %0d failures",
                 LABEL, late_delays[0], late_delays[2], failures - previous);

        // Exactly half of the injections must clear the bit, one more must keep it
        previous = failures;
        hit_delay_ns = 40.0;
        hit_width_ns = 150.0;
        fire_first = INJECTIONS / 2;
        search("half fire", -5.0, 0);
        fire_first = INJECTIONS / 2 + 1;
        search("half and one fire", 20.0, 0);
        fire_first = -1;
        $display("%s: majority edge, %0d and %0d of %0d hits, %0d failures", LABEL,
                 INJECTIONS / 2, INJECTIONS / 2 + 1, INJECTIONS, failures - previous);

        // Sweep the upper codes with the lower ones firing at rest
        previous = failures;
        hit_width_ns = 20.0;
        rest_depth = 4.0;
        for (int index = 0; index < 24; index++)
            search("firing at rest", 10.0 + (real'(index) + 0.5) / 2.0, 0);
        rest_depth = 1.0e6;
        $display("%s: codes more than 4 below the threshold high at rest, 24 thresholds, %0d failures",
                 LABEL, failures - previous);

        // Restart in settling, in a pulse, with a hit pending, in the last bit and with start held
        previous = failures;
        hit_delay_ns = 40.0;
        hit_width_ns = 20.0;
        restart("restart in settling", 3.2, 11.7, SETTLE_CYCLES / 2, 1'b0);
        restart("restart in a pulse", 12.3, 4.4, SETTLE_CYCLES + PULSE_CYCLES / 2, 1'b0);
        restart("restart with a hit pending", 20.0, -3.0, SETTLE_CYCLES + 2, 1'b0);
        restart("restart in the last bit", 0.2, 9.6, SEARCH_CYCLES - WINDOW_CYCLES / 2, 1'b0);
        restart("restart with start held", 14.9, 6.3, SETTLE_CYCLES + 3 * WINDOW_CYCLES, 1'b1);
        $display("%s: restarts, 5 cases, %0d failures", LABEL, failures - previous);

        // Sweep with seeded noise on the threshold of each injection
        noise_lsb = 0.3;
        hit_width_ns = 3.0;
        run_group("noise of 0.3 LSB rms, within one code", 4, 1);
        noise_lsb = 0.0;

        $display("%s: done, %0d failures", LABEL, failures);
        finished = 1'b1;
    end

endmodule

module trim_search_tb;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    int   model_failures;
    int   cosim_failures;
    logic model_finished;
    logic cosim_finished;

    always #5 clk = ~clk;

    // Stop a hung search; a clean run ends near 0.25 s of simulated time
    initial begin
        #2_000_000_000;
        $fatal(1, "watchdog: the searches did not finish");
    end

    // Parameters of the model's search and a short one like the mixed-signal run
    trim_harness #(
        .INJECTIONS(32),
        .SETTLE_CYCLES(200),
        .PULSE_CYCLES(50),
        .LISTEN_CYCLES(400),
        .SEED(20261221),
        .LABEL("32 injections")
    ) model_search (
        .clk(clk),
        .rst_n(rst_n),
        .failures(model_failures),
        .finished(model_finished)
    );

    trim_harness #(
        .INJECTIONS(3),
        .SETTLE_CYCLES(30),
        .PULSE_CYCLES(10),
        .LISTEN_CYCLES(60),
        .SEED(7919),
        .LABEL("3 injections")
    ) cosim_search (
        .clk(clk),
        .rst_n(rst_n),
        .failures(cosim_failures),
        .finished(cosim_finished)
    );

    initial begin
        repeat (3) @(posedge clk);
        rst_n = 1'b1;
        wait (model_finished && cosim_finished);
        $display("failures = %0d", model_failures + cosim_failures);
        $finish;
    end

endmodule
