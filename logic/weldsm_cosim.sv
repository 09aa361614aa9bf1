// d_cosim wrapper: one input vector and one output vector
module weldsm_cosim #(
    parameter int SEED = 1
) (
    input  logic [10:0] cosim_in,
    output logic [12:0] cosim_out
);
    weldsm_logic core (
        .pd(cosim_in[10]), .dem_en(cosim_in[9]), .lclk(cosim_in[8]), .t(cosim_in[7:0]),
        .rst_int(cosim_out[12]), .code(cosim_out[11:8]), .d(cosim_out[7:0]));

    // registers start from a seeded random state, as silicon does, so that only the pd reset makes them known
    initial begin
        automatic logic [13:0] state;
        void'($urandom(SEED));
        state = 14'($urandom);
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
    end
endmodule
