`timescale 1ns / 1ps

module tb_reset;

    logic       clk_ref = 1'b0;
    logic       fb_clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [2:0] reg_addr = 3'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic       reg_write = 1'b0;
    logic       iq_late = 1'b0;

    logic [7:0] reg_rdata;
    logic       lock;
    logic       en_bias, en_vco, cp_en, lf_preset, lf_preset_lo, lf_preset_hi, iq_chop;
    logic [4:0] band;
    logic [2:0] swallow;
    logic [4:0] icp;
    logic [5:0] trim_i, trim_q;

    qpll_ctrl dut (.*);

    always #10 clk_ref = ~clk_ref;
    always #7.3 fb_clk = ~fb_clk;

    function automatic int unknown_bits(input logic [63:0] value, input int width);
        int total = 0;
        for (int i = 0; i < width; i++)
            if ($isunknown(value[i]))
                total++;
        return total;
    endfunction

    function automatic int output_unknowns();
        return unknown_bits(lock, 1) + unknown_bits(en_bias, 1) + unknown_bits(en_vco, 1)
             + unknown_bits(cp_en, 1) + unknown_bits(lf_preset, 1) + unknown_bits(lf_preset_lo, 1)
             + unknown_bits(lf_preset_hi, 1) + unknown_bits(iq_chop, 1) + unknown_bits(band, 5)
             + unknown_bits(swallow, 3) + unknown_bits(icp, 5) + unknown_bits(trim_i, 6)
             + unknown_bits(trim_q, 6);
    endfunction

    // every output bit, and the read data at every address
    task automatic count_unknowns(inout int total);
        total += output_unknowns();
        for (int address = 0; address < 8; address++) begin
            reg_addr = 3'(address);
            #1;
            total += unknown_bits(reg_rdata, 8);
        end
        reg_addr = 3'd0;
    endtask

    int unknowns = 0;

    initial begin
        repeat (5) @(posedge clk_ref);
        #3 rst_n = 1'b1;

        // just after release, then once the sequencer has moved on
        @(negedge clk_ref);
        count_unknowns(unknowns);
        repeat (200) @(posedge clk_ref);
        @(negedge clk_ref);
        count_unknowns(unknowns);

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
