// Reset test of sar_logic from power-up, counting unknown or floating outputs
`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD = 1000.0 / 6.0;
    localparam int MODES = 3;
    localparam int CASES = 2 * MODES * MODES;
    localparam int WIDTH = 48;
    localparam int HELD_CYCLES = 4;
    localparam int RELEASED_CYCLES = 2;

    logic clk = 1'b0;
    logic toggle = 1'b0;
    logic [CASES-1:0] rst_n = '1;
    logic [WIDTH-1:0] outputs[CASES];

    always #(PERIOD / 2) clk = ~clk;
    always @(negedge clk) toggle <= ~toggle;

    // Case i drives start by mode i % 3 and cmp_out by mode (i / 3) % 3
    // (low, high, toggling), and takes reset in the high half of the clock
    // for i < 9 and in the low half otherwise.
    function automatic logic drive(int mode, logic toggling);
        return mode == 2 ? toggling : mode == 1;
    endfunction

    for (genvar i = 0; i < CASES; i++) begin : g_case
        logic start, cmp_out;
        logic trk, cmp, dbl, pu9, nu9, eoc;
        logic [8:1] pa, pb, na, nb;
        logic [9:0] code;

        assign start = drive(i % MODES, toggle);
        assign cmp_out = drive((i / MODES) % MODES, ~toggle);

        sar_logic dut (
            .clk(clk), .rst_n(rst_n[i]), .start(start), .cmp_out(cmp_out),
            .trk(trk), .cmp(cmp), .dbl(dbl),
            .pa(pa), .pb(pb), .na(na), .nb(nb), .pu9(pu9), .nu9(nu9),
            .code(code), .eoc(eoc)
        );

        assign outputs[i] = {trk, cmp, dbl, pa, pb, na, nb, pu9, nu9, code, eoc};
    end

    function automatic string mode_name(int mode);
        if (mode == 0) return "low";
        if (mode == 1) return "high";
        return "toggling";
    endfunction

    function automatic string case_name(int index);
        string half = "low";
        if (index < CASES / 2) half = "high";
        return $sformatf("start %s, cmp_out %s, reset in the %s half", mode_name(index % MODES),
                         mode_name((index / MODES) % MODES), half);
    endfunction

    // bit order of the outputs vector
    function automatic string bit_name(int position);
        if (position == 47) return "trk";
        if (position == 46) return "cmp";
        if (position == 45) return "dbl";
        if (position >= 37) return $sformatf("pa[%0d]", position - 36);
        if (position >= 29) return $sformatf("pb[%0d]", position - 28);
        if (position >= 21) return $sformatf("na[%0d]", position - 20);
        if (position >= 13) return $sformatf("nb[%0d]", position - 12);
        if (position == 12) return "pu9";
        if (position == 11) return "nu9";
        if (position >= 1) return $sformatf("code[%0d]", position - 1);
        return "eoc";
    endfunction

    // $isunknown on a bit of an array element reads 1 in Icarus 12 and 13 whatever
    // the value, so the bit is compared against both levels instead.
    function automatic bit unknown(int index, int position);
        logic value = outputs[index][position];
        return value !== 1'b0 && value !== 1'b1;
    endfunction

    // first sighting of each unknown bit
    string seen[CASES][WIDTH];
    int samples = 0;
    int power_up_unknowns = 0;
    int unknowns = 0;

    function automatic void scan(int first, int last, string moment);
        for (int i = first; i <= last; i++) begin
            for (int position = 0; position < WIDTH; position++)
                if (unknown(i, position) && seen[i][position] == "")
                    seen[i][position] = $sformatf("%s (%b)", moment, outputs[i][position]);
        end
        samples++;
    endfunction

    task automatic hold_and_scan(int first, int last, int cycles, string label);
        for (int cycle = 0; cycle < cycles; cycle++) begin
            @(posedge clk);
            #(PERIOD / 4) scan(first, last, $sformatf("%s, cycle %0d, clk high", label, cycle));
            @(negedge clk);
            #(PERIOD / 4) scan(first, last, $sformatf("%s, cycle %0d, clk low", label, cycle));
        end
    endtask

    initial begin
        // power-up with reset high, so every flip-flop is unknown
        #1;
        for (int i = 0; i < CASES; i++)
            for (int position = 0; position < WIDTH; position++)
                if (unknown(i, position)) power_up_unknowns++;
        $display("power-up: %0d of %0d output bits unknown", power_up_unknowns, CASES * WIDTH);
        repeat (3) @(negedge clk);

        // reset in the high half, then in the low half
        @(posedge clk);
        #(PERIOD / 6) rst_n[CASES/2-1:0] = '0;
        #1 scan(0, CASES / 2 - 1, "right after reset");
        @(negedge clk);
        #(PERIOD / 6) rst_n[CASES-1:CASES/2] = '0;
        #1 scan(CASES / 2, CASES - 1, "right after reset");
        hold_and_scan(0, CASES - 1, HELD_CYCLES, "reset held");

        // release in the low half
        @(negedge clk);
        #(PERIOD / 6) rst_n = '1;
        #1 scan(0, CASES - 1, "right after release");
        hold_and_scan(0, CASES - 1, RELEASED_CYCLES, "released");

        for (int i = 0; i < CASES; i++)
            for (int position = WIDTH - 1; position >= 0; position--)
                if (seen[i][position] != "") begin
                    unknowns++;
                    $display("unknown: %s: %s at %s", case_name(i), bit_name(position), seen[i][position]);
                end
        if (samples != 2 + 2 * (HELD_CYCLES + RELEASED_CYCLES) + 1)
            $fatal(1, "reset_tb: %0d samples taken", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
