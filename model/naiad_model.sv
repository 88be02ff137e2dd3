// Real-number model of naiad-sampler around the same sar_logic as the chip.
// The top plates hold the sampled differential input, bent by the sampler's
// polynomial and disturbed by kT/C noise, and every bottom-plate control of
// the logic moves them by its own weight. The comparator fires on each rising
// edge of cmp with its offset and noise, so the code comes from the real
// decision sequence. The comparator's gate charge, far from linear in the
// differential input, comes from a table. Parameters come from block runs at
// one corner, read from the file named by +model_params, and the noise is
// seeded by +model_seed.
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

    localparam integer GATE_POINTS = 128;

    // block parameters
    real vref = 1.2;
    real sampler[0:3];
    real ktc_rms;
    real comparator_offset;
    real comparator_rms;
    real w_pa[1:8], w_pb[1:8], w_na[1:8], w_nb[1:8];
    real w_pu9, w_nu9;
    real top_plate_f;
    real gate_volts[0:GATE_POINTS-1], gate_charge[0:GATE_POINTS-1];
    integer gate_count;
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
        top_plate_f = 0.0;
        gate_count = 0;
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
                else if (name == "top_plate_f") top_plate_f = value;
                else if (name == "gate_volts" || name == "gate_charge") begin
                    if (index < 0 || index >= GATE_POINTS) $fatal(1, "model: %s index %0d out of range", name, index);
                    if (name == "gate_volts") gate_volts[index] = value;
                    else gate_charge[index] = value;
                    if (index >= gate_count) gate_count = index + 1;
                end
                else $fatal(1, "model: unknown parameter %s", name);
            end
            $fclose(file);
        end
        if (gate_count == 1) $fatal(1, "model: a gate charge table needs two points");
        for (int k = 1; k < gate_count; k++)
            if (gate_volts[k] <= gate_volts[k - 1]) $fatal(1, "model: gate_volts must rise");
        if (gate_count > 0 && top_plate_f <= 0.0) $fatal(1, "model: a gate charge table needs top_plate_f");
    end

    // unit normal draw, from the integer generator of the language
    function automatic real gauss();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // comparator gate charge G(d), linear between table points and beyond its ends
    function automatic real gate(real d);
        int k = 0;
        if (gate_count == 0) return 0.0;
        while (k < gate_count - 2 && d > gate_volts[k + 1]) k++;
        return gate_charge[k] + (gate_charge[k + 1] - gate_charge[k]) * (d - gate_volts[k]) / (gate_volts[k + 1] - gate_volts[k]);
    endfunction

    // sampling at the falling edge of trk
    real held;
    real gate_shift;
    real x;
    always @(negedge trk) begin
        x = vip - vin;
        held = sampler[0] + sampler[1] * x + sampler[2] * x * x + sampler[3] * x * x * x;
        if (ktc_rms > 0.0) held = held + ktc_rms * gauss();
        gate_shift = gate_count > 0 ? (gate(held) - gate(0.0)) / top_plate_f : 0.0;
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
    // Each top plate keeps its charge from the sampling instant, so with
    // F(d) = C0 d + G(d) the plate difference d after the DAC has moved by S
    // satisfies F(d) = F(held) + C0 S. F rises, so d has the sign of
    // F(d) - F(0), which is the sign of held + S + (G(held) - G(0)) / C0.
    real noise;
    always @(posedge cmp) begin
        noise = comparator_rms > 0.0 ? comparator_rms * gauss() : 0.0;
        cmp_out <= top_difference() + gate_shift + comparator_offset + noise > 0.0;
    end

endmodule
