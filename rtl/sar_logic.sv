// SAR sequencer and decision register of naiad-sampler.
// A self-correcting 6-bit Johnson counter steps the twelve cycles of a
// conversion while the run flip-flop is set, and sits at its first state with
// every act[k] clear while it is not. Cycle 0 tracks, cycles 1 to 10 each take
// one comparator decision into d[k], and step k of the DAC moves from cycle k+1
// to cycle 10 under act[k], so act = 0 is the reset pattern. The output
// register loads at the edge that closes cycle 11, and eoc rises at the
// falling edge half a cycle later and stays high for one cycle.
module sar_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp_out,
    output logic       trk,
    output logic       cmp,
    output logic       dbl,
    output logic [8:1] pa,
    output logic [8:1] pb,
    output logic [8:1] na,
    output logic [8:1] nb,
    output logic       pu9,
    output logic       nu9,
    output logic [9:0] code,
    output logic       eoc
);

    logic [5:0]  johnson;
    logic [5:0]  johnson_next;
    logic        johnson_feedback;
    logic [11:0] cycle;
    logic        run;
    logic        run_next;
    logic        start_q;
    logic        bit_cycle;
    logic        pump_off;
    logic        loaded;
    logic [10:1] d;
    logic [9:1]  act;

    // cycle decode, two inputs per state
    assign cycle[0] = ~johnson[5] & ~johnson[0];
    assign cycle[6] = johnson[5] & johnson[0];
    for (genvar i = 1; i < 6; i++) begin : g_rising
        assign cycle[i] = johnson[i-1] & ~johnson[i];
        assign cycle[i+6] = ~johnson[i-1] & johnson[i];
    end

    // sequencer
    // Bit 0 takes ~johnson[5] only while johnson[2] agrees with johnson[5], and
    // holds otherwise. Legal states shift as in a plain Johnson counter, and any
    // illegal state joins the sequence within 8 clocks. We need this because a
    // flop can wake in any state when the rail-good reset is short.
    assign johnson_feedback = (~johnson[5] & johnson[0])
                            | (~johnson[5] & ~johnson[2])
                            | (johnson[0] & ~johnson[2]);
    assign johnson_next = run ? {johnson[4:0], johnson_feedback} : 6'b000000;
    assign run_next = run ? !(cycle[11] && !start_q) : start_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            johnson <= '0;
            run <= 1'b0;
            start_q <= 1'b0;
        end else begin
            johnson <= johnson_next;
            run <= run_next;
            start_q <= start;
        end
    end

    // phases, registered so that they never glitch
    // The pump is stopped in cycles 0 and 11 and in the idle cycle before a
    // frame, so no pump edge falls on a trk edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trk <= 1'b0;
            bit_cycle <= 1'b0;
            pump_off <= 1'b0;
        end else begin
            trk <= run_next && johnson_next == 6'b000000;
            bit_cycle <= run_next && johnson_next != 6'b000000 && johnson_next != 6'b100000;
            pump_off <= run_next ? (johnson_next == 6'b000000 || johnson_next == 6'b100000) : start;
        end
    end

    assign cmp = bit_cycle & ~clk;
    assign dbl = ~pump_off & ~clk;

    // decision register and step flags
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            d <= '0;
            act <= '0;
        end else if (run) begin
            for (int k = 1; k <= 10; k++)
                if (cycle[k]) d[k] <= cmp_out;
            for (int k = 1; k <= 9; k++)
                if (cycle[k]) act[k] <= 1'b1;
            if (cycle[10]) act <= '0;
        end else begin
            act <= '0;
        end
    end

    // bottom-plate controls, high puts the plate at vref
    for (genvar k = 1; k <= 8; k++) begin : g_step
        assign pa[k] = ~(act[k] & d[k]);
        assign pb[k] = act[k] & ~d[k];
        assign na[k] = ~(act[k] & ~d[k]);
        assign nb[k] = act[k] & d[k];
    end
    assign pu9 = ~(act[9] & d[9]);
    assign nu9 = ~(act[9] & ~d[9]);

    // output register
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code <= '0;
            loaded <= 1'b0;
        end else begin
            loaded <= run && cycle[11];
            if (run && cycle[11]) begin
                for (int k = 1; k <= 10; k++) code[10-k] <= d[k];
            end
        end
    end

    // end of conversion
    // eoc is retimed to the falling edge so that a host capturing the code on
    // eoc rising has half a cycle of setup, whatever the skew of the shifters.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) eoc <= 1'b0;
        else eoc <= loaded;
    end

endmodule
