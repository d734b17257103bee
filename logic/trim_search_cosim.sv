// Trim search for the mixed-signal testbench

module trim_search_cosim (
    input  logic [4:0] inputs,
    output logic [5:0] outputs
);

    logic       clk;
    logic       rst_n;
    logic       start;
    logic       range_select;
    logic       hit;
    logic       inj_req;
    logic       done;
    logic [3:0] search_code;
    logic [3:0] trim;

    // Unpack the input vector
    // The testbench reads hit through the fixture's inverter, so it arrives inverted.
    assign clk          = inputs[4];
    assign rst_n        = inputs[3];
    assign start        = inputs[2];
    assign range_select = inputs[1];
    assign hit          = !inputs[0];

    // Search with few injections and short waits
    // The testbench ramps each injection down over 0.5 us after inj_req falls, and sfo
    // is back within 0.1 mV of its rest about 1.1 us after that ramp, so the next
    // request follows 1.3 us after the ramp. The DAC settles within 0.1 mV in 0.8 us.
    trim_search #(
        .INJECTIONS(3),
        .SETTLE_CYCLES(80),
        .PULSE_CYCLES(25),
        .LISTEN_CYCLES(180)
    ) search (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .hit(hit),
        .inj_req(inj_req),
        .trim(search_code),
        .done(done)
    );

    trim_store store (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .range_select(range_select),
        .done(done),
        .search_code(search_code),
        .trim(trim)
    );

    // Pack the output vector
    assign outputs = {done, inj_req, trim};

endmodule
