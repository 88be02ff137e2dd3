// Testbench that wakes sar_logic in every counter state and prints one line a clock
`timescale 1ns / 1ps

module logic_recovery_tb;

    localparam int CLOCKS = 72;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       cmp_out = 1'b0;
    logic       trk, cmp, dbl, pu9, nu9, eoc;
    logic [8:1] pa, pb, na, nb;
    logic [9:0] code;
    logic [7:0] lfsr = 8'hA5;

    logic       wake_run;
    logic       wake_start;
    logic [9:1] wake_act;
    logic [10:1] wake_d;

    sar_logic dut (.*);

    always #5 clk = ~clk;

    // comparator decisions from a fixed LFSR
    always @(posedge clk) begin
        lfsr <= {lfsr[6:0], lfsr[7] ^ lfsr[5] ^ lfsr[4] ^ lfsr[3]};
        cmp_out <= lfsr[0];
    end

    // Mode 0 wakes running with start high, mode 1 idle with start high, and
    // mode 2 running with start low until clock 30. Each clock is printed 1 ns
    // after the falling edge, once eoc has taken its new value.
    task wake(input int mode, input logic [5:0] state);
        rst_n = 1'b0;
        start = 1'b0;
        @(negedge clk);
        @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk);

        // The flops are forced for one nanosecond in the low half of the
        // clock and then keep the value until the next rising edge.
        wake_run = (mode != 1);
        wake_start = (mode != 2);
        wake_act = {state[2:0], state};
        wake_d = {state[3:0], state};
        force dut.johnson = state;
        force dut.run = wake_run;
        force dut.start_q = wake_start;
        force dut.act = wake_act;
        force dut.d = wake_d;
        #1;
        release dut.johnson;
        release dut.run;
        release dut.start_q;
        release dut.act;
        release dut.d;
        start = wake_start;

        for (int clock = 0; clock < CLOCKS; clock++) begin
            if (mode == 2 && clock == 30)
                start = 1'b1;
            $display("wake %0d %06b %0d %06b %b %b %b %09b", mode, state, clock,
                     dut.johnson, dut.run, trk, eoc, dut.act);
            @(negedge clk);
            #1;
        end
    endtask

    initial begin
        // legal sequence from reset
        @(negedge clk);
        @(negedge clk);
        rst_n = 1'b1;
        start = 1'b1;
        #1;
        for (int clock = 0; clock < CLOCKS; clock++) begin
            $display("reset %0d %06b %b %b %b %09b", clock, dut.johnson, dut.run,
                     trk, eoc, dut.act);
            @(negedge clk);
            #1;
        end

        for (int mode = 0; mode < 3; mode++)
            for (int state = 0; state < 64; state++)
                wake(mode, state[5:0]);

        $display("done");
        $finish;
    end

endmodule
