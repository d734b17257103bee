// Trim code of each range

module trim_store (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       range_select,
    input  logic       done,
    input  logic [3:0] search_code,
    output logic [3:0] trim
);

    logic [3:0] code_fine;
    logic [3:0] code_coarse;
    logic       searching;
    logic       start_seen;
    logic       done_seen;

    // Find the edges of start and done
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_seen <= 1'b0;
            done_seen  <= 1'b0;
        end else begin
            start_seen <= start;
            done_seen  <= done;
        end
    end

    wire start_edge = start && !start_seen;
    wire done_edge  = done && !done_seen;

    // Keep the code of the range searched last
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            searching   <= 1'b0;
            code_fine   <= 4'd0;
            code_coarse <= 4'd0;
        end else if (start_edge) begin
            searching <= 1'b1;
        end else if (searching && done_edge) begin
            searching <= 1'b0;
            if (range_select) code_coarse <= search_code;
            else code_fine <= search_code;
        end
    end

    // Drive the DAC from the search or from the store
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) trim <= 4'd0;
        else if (searching) trim <= search_code;
        else trim <= range_select ? code_coarse : code_fine;
    end

endmodule
