// Reset testbench: counts output bits of dq_read_top that are X or Z after reset
`timescale 1ns / 1ps

module reset_tb;

    logic          clk = 1'b0;
    logic          rst_n = 1'b0;
    logic [7:0]    reg_addr = '0;
    logic          reg_wr = 1'b0;
    logic [31:0]   reg_wdata = '0;
    logic          rd_cmd_in = 1'b0;
    logic [127:0]  q = '0;

    logic [31:0]   reg_rdata;
    logic          rd_cmd;
    logic [31:0]   hsel;
    logic [383:0]  thr;
    logic [79:0]   deskew;
    logic [15:0]   force_sel;
    logic [15:0]   force_val;
    logic [7:0]    strobe_code;
    logic [7:0]    gpat;
    logic          gload;
    logic [255:0]  word;
    logic          word_valid;
    logic          train_busy;
    logic          train_done;
    logic          train_timeout;

    dq_read_top dut (.*);

    always #2.5 clk = ~clk;

    function automatic int unknown_bits(input logic [1023:0] value, input int width);
        int count;
        count = 0;
        for (int i = 0; i < width; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1)
                count++;
        return count;
    endfunction

    int unknown;

    initial begin
        unknown = 0;

        repeat (4) @(posedge clk);
        #1 rst_n = 1'b1;
        repeat (20) @(posedge clk);
        #1;

        // every output except reg_rdata
        unknown += unknown_bits(1024'(rd_cmd), 1);
        unknown += unknown_bits(1024'(hsel), 32);
        unknown += unknown_bits(1024'(thr), 384);
        unknown += unknown_bits(1024'(deskew), 80);
        unknown += unknown_bits(1024'(force_sel), 16);
        unknown += unknown_bits(1024'(force_val), 16);
        unknown += unknown_bits(1024'(strobe_code), 8);
        unknown += unknown_bits(1024'(gpat), 8);
        unknown += unknown_bits(1024'(gload), 1);
        unknown += unknown_bits(1024'(word), 256);
        unknown += unknown_bits(1024'(word_valid), 1);
        unknown += unknown_bits(1024'(train_busy), 1);
        unknown += unknown_bits(1024'(train_done), 1);
        unknown += unknown_bits(1024'(train_timeout), 1);

        // read data is registered, so it belongs to the address of the cycle before
        for (int address = 0; address < 256; address++) begin
            reg_addr = 8'(address);
            @(posedge clk);
            #1 unknown += unknown_bits(1024'(reg_rdata), 32);
        end

        $display("unknown_outputs %0d", unknown);
        $finish(0);
    end

endmodule
