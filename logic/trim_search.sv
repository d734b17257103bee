// Threshold trim search

module trim_search #(
    parameter int INJECTIONS = 32,
    parameter int SETTLE_CYCLES = 200,
    parameter int PULSE_CYCLES = 50,
    parameter int LISTEN_CYCLES = 400
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       hit,
    output logic       inj_req,
    output logic [3:0] trim,
    output logic       done
);

    localparam int WAIT_BITS = $clog2(SETTLE_CYCLES + PULSE_CYCLES + LISTEN_CYCLES + 1);
    localparam int COUNT_BITS = $clog2(INJECTIONS + 1);

    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        GAP,
        PULSE,
        LISTEN,
        DECIDE,
        FINISHED
    } state_t;

    state_t                state;
    logic [WAIT_BITS-1:0]  wait_count;
    logic [COUNT_BITS-1:0] injections;
    logic [COUNT_BITS-1:0] hits;
    logic [1:0]            bit_index;
    logic [3:0]            code;
    logic                  start_seen;
    logic                  clear_latch;
    logic                  hit_latch;
    logic [1:0]            hit_sync;
    logic [1:0]            level_sync;

    // Catch hit pulses shorter than a clock period
    wire latch_reset_n = rst_n && !clear_latch;

    always_ff @(posedge hit or negedge latch_reset_n) begin
        if (!latch_reset_n) hit_latch <= 1'b0;
        else hit_latch <= 1'b1;
    end

    // Synchronise the latch to clk
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) hit_sync <= 2'b00;
        else hit_sync <= {hit_sync[0], hit_latch};
    end

    // Synchronise the hit level as well
    // A comparator that sits above threshold at rest gives no edge once the
    // latch is released, so the level at the end of the window counts too.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) level_sync <= 2'b00;
        else level_sync <= {level_sync[0], hit};
    end

    // Restart on every rising edge of start
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) start_seen <= 1'b0;
        else start_seen <= start;
    end

    wire start_edge = start && !start_seen;

    // Search from the MSB down
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            wait_count  <= '0;
            injections  <= '0;
            hits        <= '0;
            bit_index   <= 2'd3;
            code        <= 4'd0;
            clear_latch <= 1'b1;
        end else if (start_edge) begin
            state       <= SETTLE;
            wait_count  <= '0;
            injections  <= '0;
            hits        <= '0;
            bit_index   <= 2'd3;
            code        <= 4'b1000;
            clear_latch <= 1'b1;
        end else begin
            case (state)
                IDLE, FINISHED: clear_latch <= 1'b1;

                SETTLE: begin
                    if (wait_count == WAIT_BITS'(SETTLE_CYCLES - 1)) begin
                        state       <= PULSE;
                        wait_count  <= '0;
                        clear_latch <= 1'b0;
                    end else begin
                        wait_count <= wait_count + 1'b1;
                    end
                end

                GAP: begin
                    state       <= PULSE;
                    clear_latch <= 1'b0;
                end

                PULSE: begin
                    if (wait_count == WAIT_BITS'(PULSE_CYCLES - 1)) begin
                        state      <= LISTEN;
                        wait_count <= '0;
                    end else begin
                        wait_count <= wait_count + 1'b1;
                    end
                end

                // count the hit once the latch has crossed the synchroniser
                LISTEN: begin
                    if (wait_count == WAIT_BITS'(LISTEN_CYCLES - 1)) begin
                        wait_count  <= '0;
                        clear_latch <= 1'b1;
                        injections  <= injections + 1'b1;
                        if (hit_sync[1] || level_sync[1]) hits <= hits + 1'b1;
                        if (injections == COUNT_BITS'(INJECTIONS - 1)) state <= DECIDE;
                        else state <= GAP;
                    end else begin
                        wait_count <= wait_count + 1'b1;
                    end
                end

                // keep the bit if more than half of the injections fired
                DECIDE: begin
                    clear_latch <= 1'b1;
                    injections <= '0;
                    hits       <= '0;
                    if (2 * hits <= INJECTIONS) code[bit_index] <= 1'b0;
                    if (bit_index == 2'd0) begin
                        state <= FINISHED;
                    end else begin
                        code[bit_index - 1'b1] <= 1'b1;
                        bit_index <= bit_index - 1'b1;
                        state     <= SETTLE;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    assign inj_req = (state == PULSE);
    assign trim    = code;
    assign done    = (state == FINISHED);

endmodule
