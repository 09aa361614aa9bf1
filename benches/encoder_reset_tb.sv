`timescale 1ns / 1ps

module encoder_reset_tb;
    localparam real PERIOD = 390.625;

    logic       lclk = 1'b0;
    logic       strobe = 1'b0;
    logic       lrst = 1'b0;
    logic       powered = 1'b0;
    logic       reset;
    logic       dem_en = 1'b1;
    logic [7:0] t = 8'b0001_1111;
    logic [7:0] d;
    logic [3:0] code;
    logic       rst_int;

    int unknown_outputs = 0;
    int sequence_errors = 0;
    int checks = 0;
    int seed = 20261;

    // the registers sit on vddsw, so the reset reaches them only while it is up
    assign reset = lrst & powered;

    weldsm_logic dut (.lclk, .strobe, .reset, .dem_en, .t, .d, .code, .rst_int);

    // registers come up at random with their supply
    task automatic supply_up();
        logic [21:0] state = 22'($urandom);
        dut.layer3.sign = state[0];
        dut.layer2_upper.sign = state[1];
        dut.layer2_lower.sign = state[2];
        dut.layer1[0].block.sign = state[3];
        dut.layer1[1].block.sign = state[4];
        dut.layer1[2].block.sign = state[5];
        dut.layer1[3].block.sign = state[6];
        dut.code = state[10:7];
        dut.release_count = state[12:11];
        dut.rst_int = state[13];
        dut.decided = state[21:14];
        powered = 1'b1;
    endtask

    task automatic count_unknown();
        logic [12:0] outputs = {rst_int, code, d};
        for (int i = 0; i < 13; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown_outputs++;
    endtask

    task automatic expect_reset(input logic wanted, input string where);
        checks++;
        if (rst_int !== wanted) begin
            sequence_errors++;
            $display("rst_int is %b, not %b, %s at %0t", rst_int, wanted, where, $time);
        end
    endtask

    // one lclk period: rise, comparators deciding, strobe, then fall half-way
    task automatic lclk_period(input logic [7:0] code_in);
        lclk = 1'b1;
        #(PERIOD / 8);
        t = code_in;
        #(PERIOD / 8);
        strobe = 1'b1;
        #(PERIOD / 8);
        strobe = 1'b0;
        #(PERIOD / 8);
        lclk = 1'b0;
        #(PERIOD / 2);
    endtask

    // lrst high with lclk held still and the supply cut, then the supply back at random, lrst released
    // once the supply is up, and the periods counted that rst_int stays high
    task automatic power_cycle(input logic clock_level, input int periods_before, input int periods_after);
        for (int n = 0; n < periods_before; n++)
            lclk_period($urandom_range(0, 8) == 8 ? 8'hff : (8'hff >> (8 - $urandom_range(0, 7))));
        lclk = clock_level;
        #37 lrst = 1'b1;
        #100;
        if (powered) begin
            count_unknown();
            expect_reset(1'b1, "in power-down");
        end
        powered = 1'b0;
        #(PERIOD * 3);
        supply_up();
        #10;
        count_unknown();
        expect_reset(1'b1, "as the supply returns");
        #12 lrst = 1'b0;
        #(PERIOD / 3);
        if (clock_level) begin
            lclk = 1'b0;
            #(PERIOD / 3);
        end
        count_unknown();
        expect_reset(1'b1, "in the period of the release");
        for (int period = 2; period <= periods_after; period++) begin
            lclk = 1'b1;
            #(PERIOD / 8);
            strobe = 1'b1;
            #(PERIOD / 8);
            expect_reset(period <= 3, $sformatf("early in period %0d after release", period));
            strobe = 1'b0;
            #(PERIOD / 4);
            lclk = 1'b0;
            #(PERIOD / 2 - 1);
            expect_reset(period <= 3, $sformatf("late in period %0d after release", period));
            count_unknown();
            #1;
        end
    endtask

    initial begin
        void'($urandom(seed));
        #13;
        power_cycle(1'b0, 0, 8);
        dem_en = 1'b0;
        power_cycle(1'b1, 5, 6);
        dem_en = 1'b1;
        power_cycle(1'b0, 9, 7);
        power_cycle(1'b1, 2, 5);
        if (checks == 0) $fatal(1, "no check ran");
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("sequence_errors = %0d", sequence_errors);
        $finish;
    end
endmodule
