// Real-number model of naiad-sampler around the same sar_logic as the chip.
// The top plates hold the sampled differential input, bent by the sampler's
// polynomial and disturbed by kT/C noise, and every bottom-plate control of
// the logic moves them by its own weight. The comparator fires on each rising
// edge of cmp with its offset and noise, so the code comes from the real
// decision sequence. Parameters come from block runs at one corner, read from
// the file named by +model_params, and the noise is seeded by +model_seed.
`timescale 1ns / 1ps

module naiad_model (
    input  real        vip,
    input  real        vin,
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    output logic [9:0] code,
    output logic       eoc
);

    // block parameters
    real vref = 1.2;
    real sampler[0:3];
    real ktc_rms;
    real comparator_offset;
    real comparator_rms;
    real w_pa[1:8], w_pb[1:8], w_na[1:8], w_nb[1:8];
    real w_pu9, w_nu9;
    integer seed = 1;

    logic       trk, cmp, dbl, cmp_out;
    logic [8:1] pa, pb, na, nb;
    logic       pu9, nu9;

    sar_logic logic_core (
        .clk(clk), .rst_n(rst_n), .start(start), .cmp_out(cmp_out),
        .trk(trk), .cmp(cmp), .dbl(dbl),
        .pa(pa), .pb(pb), .na(na), .nb(nb), .pu9(pu9), .nu9(nu9),
        .code(code), .eoc(eoc)
    );

    // parameter file, one "name index value" line each
    initial begin : load
        string path, name;
        integer file, index, count;
        real value;
        foreach (sampler[k]) sampler[k] = 0.0;
        sampler[1] = 1.0;
        ktc_rms = 0.0;
        comparator_offset = 0.0;
        comparator_rms = 0.0;
        for (int k = 1; k <= 8; k++) begin
            w_pa[k] = (2.0 ** (8 - k)) / 512.0;
            w_pb[k] = w_pa[k];
            w_na[k] = w_pa[k];
            w_nb[k] = w_pa[k];
        end
        w_pu9 = 1.0 / 512.0;
        w_nu9 = w_pu9;
        void'($value$plusargs("model_seed=%d", seed));
        if ($value$plusargs("model_params=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0) $fatal(1, "model: cannot open %s", path);
            while (!$feof(file)) begin
                count = $fscanf(file, "%s %d %f\n", name, index, value);
                if (count != 3) $fatal(1, "model: unreadable line in %s", path);
                if (name == "vref") vref = value;
                else if (name == "sampler") sampler[index] = value;
                else if (name == "ktc_rms") ktc_rms = value;
                else if (name == "comparator_offset") comparator_offset = value;
                else if (name == "comparator_rms") comparator_rms = value;
                else if (name == "w_pa") w_pa[index] = value;
                else if (name == "w_pb") w_pb[index] = value;
                else if (name == "w_na") w_na[index] = value;
                else if (name == "w_nb") w_nb[index] = value;
                else if (name == "w_pu9") w_pu9 = value;
                else if (name == "w_nu9") w_nu9 = value;
                else $fatal(1, "model: unknown parameter %s", name);
            end
            $fclose(file);
        end
    end

    // unit normal draw, from the integer generator of the language
    function automatic real gauss();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // sampling at the falling edge of trk
    real held;
    real x;
    always @(negedge trk) begin
        x = vip - vin;
        held = sampler[0] + sampler[1] * x + sampler[2] * x * x + sampler[3] * x * x * x;
        if (ktc_rms > 0.0) held = held + ktc_rms * gauss();
    end

    // top plates, each control against its reset level (a and u9 high, b low)
    function automatic real top_difference();
        real top = held;
        for (int k = 1; k <= 8; k++) begin
            top += vref * (w_pa[k] * (pa[k] - 1.0) + w_pb[k] * pb[k]);
            top -= vref * (w_na[k] * (na[k] - 1.0) + w_nb[k] * nb[k]);
        end
        top += vref * (w_pu9 * (pu9 - 1.0) - w_nu9 * (nu9 - 1.0));
        return top;
    endfunction

    // comparator, whose SR latch holds the decision while it resets
    real noise;
    always @(posedge cmp) begin
        noise = comparator_rms > 0.0 ? comparator_rms * gauss() : 0.0;
        cmp_out <= top_difference() + comparator_offset + noise > 0.0;
    end

endmodule
