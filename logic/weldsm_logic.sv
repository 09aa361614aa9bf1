// swapper switching block: one sign register, swap control straight from it
module weldsm_switching_block #(
    parameter int WIDTH = 2
) (
    input  logic                 lclk,
    input  logic                 reset,
    input  logic                 dem_en,
    input  logic [WIDTH-1:0]     x,
    output logic [WIDTH/2-1:0]   upper,
    output logic [WIDTH/2-1:0]   lower
);
    logic sign;
    logic odd;

    // a thermometer input has at most one mixed pair, so swapping every pair moves one unit between halves
    always_comb begin
        for (int i = 0; i < WIDTH / 2; i++) begin
            upper[i] = sign ? x[2 * i + 1] : x[2 * i];
            lower[i] = sign ? x[2 * i] : x[2 * i + 1];
        end
    end

    assign odd = ^x;

    always_ff @(posedge lclk or posedge reset) begin
        if (reset)
            sign <= 1'b0;
        else if (dem_en && odd)
            sign <= ~sign;
    end
endmodule


module weldsm_logic (
    input  logic       lclk,
    input  logic       strobe,
    input  logic       reset,
    input  logic       dem_en,
    input  logic [7:0] t,
    output logic [7:0] d,
    output logic [3:0] code,
    output logic       rst_int
);
    logic [7:0] decided;
    logic [3:0] half_upper, half_lower;
    logic [1:0] quarter [4];
    logic [1:0] release_count;

    // the comparators decide at different instants, so the tree works on their outputs taken at one
    // strobe after the slowest, and d moves only on a strobe or lclk edge
    always_ff @(posedge strobe or posedge reset) begin
        if (reset)
            decided <= 8'd0;
        else
            decided <= t;
    end

    // encoder tree: 8 -> 2 x 4 -> 4 x 2 -> 8 x 1
    weldsm_switching_block #(.WIDTH(8)) layer3 (
        .lclk, .reset, .dem_en, .x(decided), .upper(half_upper), .lower(half_lower));

    weldsm_switching_block #(.WIDTH(4)) layer2_upper (
        .lclk, .reset, .dem_en, .x(half_upper), .upper(quarter[0]), .lower(quarter[1]));
    weldsm_switching_block #(.WIDTH(4)) layer2_lower (
        .lclk, .reset, .dem_en, .x(half_lower), .upper(quarter[2]), .lower(quarter[3]));

    for (genvar k = 0; k < 4; k++) begin : layer1
        weldsm_switching_block #(.WIDTH(2)) block (
            .lclk, .reset, .dem_en, .x(quarter[k]), .upper(d[2 * k]), .lower(d[2 * k + 1]));
    end

    // output code: number of thresholds exceeded
    always_ff @(posedge lclk or posedge reset) begin
        if (reset)
            code <= 4'd0;
        else
            code <= 4'(decided[0]) + 4'(decided[1]) + 4'(decided[2]) + 4'(decided[3])
                  + 4'(decided[4]) + 4'(decided[5]) + 4'(decided[6]) + 4'(decided[7]);
    end

    // wake-up: rst_int falls at the third lclk rise after release
    always_ff @(posedge lclk or posedge reset) begin
        if (reset) begin
            release_count <= 2'd0;
            rst_int <= 1'b1;
        end else if (rst_int) begin
            release_count <= release_count + 2'd1;
            if (release_count == 2'd2)
                rst_int <= 1'b0;
        end
    end
endmodule
