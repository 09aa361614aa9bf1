`timescale 1ns / 1ps

// prints t, dem_en and d of every clock for the model's encoder to follow
module encoder_trace_tb;
    logic       lclk = 1'b0;
    logic       strobe = 1'b0;
    logic       reset = 1'b0;
    logic       dem_en = 1'b1;
    logic [7:0] t = 8'd0;
    logic [7:0] d;
    logic [3:0] code;
    logic       rst_int;
    int         clocks = 2000;
    int         seed = 7;
    int         level;

    weldsm_logic dut (.lclk, .strobe, .reset, .dem_en, .t, .d, .code, .rst_int);

    initial begin
        void'($value$plusargs("clocks=%d", clocks));
        void'($urandom(seed));
        #1 reset = 1'b1;
        #5 reset = 1'b0;
        for (int n = 0; n < clocks; n++) begin
            // thermometer codes mostly, with a bubble now and then, and dem_en low in one clock of eight
            level = $urandom_range(8);
            t = 8'((9'd1 << level) - 1);
            if ($urandom_range(15) == 0)
                t = t ^ 8'(1 << $urandom_range(7));
            dem_en = $urandom_range(7) != 0;
            #10 strobe = 1'b1;
            #10 strobe = 1'b0;
            #10 $display("%b %b %b", t, dem_en, d);
            #10 lclk = 1'b1;
            #10 lclk = 1'b0;
        end
        $finish;
    end
endmodule
