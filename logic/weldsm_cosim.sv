// d_cosim wrapper: one input vector and one output vector
module weldsm_cosim #(
    parameter int SEED = 1
) (
    input  logic [12:0] cosim_in,
    output logic [8:0]  cosim_out
);
    logic supply_good;
    logic powered;
    logic core_reset;
    logic [7:0] d;
    logic [3:0] unused_code;
    logic rst_int;

    assign supply_good = cosim_in[12];
    assign core_reset = cosim_in[11] & powered;

    // code drives nothing on the die, so it stays inside the model
    weldsm_logic core (
        .reset(core_reset), .dem_en(cosim_in[10]), .strobe(cosim_in[9]), .lclk(cosim_in[8]), .t(cosim_in[7:0]),
        .rst_int(rst_int), .code(unused_code), .d(d));

    // outputs of the unpowered logic sit at 0 V
    assign cosim_out = powered ? {rst_int, d} : 9'd0;

    // registers come up at random with their supply, as on silicon, so only a reset that is still
    // asserted once the supply is good makes them known
    task automatic scramble();
        automatic logic [21:0] state = 22'($urandom);
        core.layer3.sign = state[0];
        core.layer2_upper.sign = state[1];
        core.layer2_lower.sign = state[2];
        core.layer1[0].block.sign = state[3];
        core.layer1[1].block.sign = state[4];
        core.layer1[2].block.sign = state[5];
        core.layer1[3].block.sign = state[6];
        core.code = state[10:7];
        core.release_count = state[12:11];
        core.rst_int = state[13];
        core.decided = state[21:14];
    endtask

    initial begin
        void'($urandom(SEED));
        scramble();
        powered = 1'b0;
    end

    // the reset reaches the registers one update after the scramble
    always @(supply_good) begin
        if (supply_good)
            scramble();
        powered <= supply_good;
    end
endmodule
