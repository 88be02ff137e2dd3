// Testbench of the model: back-to-back conversions of a ramp, a sine or a
// list of levels, with each code written at the rising edge of eoc.
`timescale 1ns / 1ps

module model_tb;

    localparam real PERIOD = 1000.0 / 6.0;
    localparam real COMMON_MODE = 0.9;
    localparam real PI = 3.14159265358979;

    real vip = COMMON_MODE, vin = COMMON_MODE;
    logic clk = 1'b0, rst_n = 1'b0, start = 1'b0;
    logic [9:0] code;
    logic eoc;

    naiad_model dut (.vip(vip), .vin(vin), .clk(clk), .rst_n(rst_n), .start(start), .code(code), .eoc(eoc));

    always #(PERIOD / 2) clk = ~clk;

    // stimulus
    typedef enum {LEVELS, RAMP, SINE} stimulus_kind;
    stimulus_kind mode = LEVELS;
    string levels_path, codes_path;
    real from_volts, to_volts, amplitude, cycles;
    integer count = 0, output_file, levels_file, written = 0, frame = 0;
    real level_list[$];

    // input of the frame that starts at the next rising edge, set half a clock ahead
    function automatic real input_at(integer index);
        case (mode)
            RAMP:     return from_volts + (to_volts - from_volts) * index / (count - 1);
            SINE:     return amplitude * $sin(2.0 * PI * cycles * index / count);
            default:  return level_list[index];
        endcase
    endfunction

    initial begin
        real value;
        integer status;
        if (!$value$plusargs("codes=%s", codes_path)) codes_path = "codes.txt";
        void'($value$plusargs("count=%d", count));
        if ($test$plusargs("ramp")) begin
            mode = RAMP;
            if (!$value$plusargs("from=%f", from_volts) || !$value$plusargs("to=%f", to_volts) || count < 2)
                $fatal(1, "model_tb: a ramp needs +from, +to and +count");
        end else if ($test$plusargs("sine")) begin
            mode = SINE;
            if (!$value$plusargs("amplitude=%f", amplitude) || !$value$plusargs("cycles=%f", cycles) || count < 1)
                $fatal(1, "model_tb: a sine needs +amplitude, +cycles and +count");
        end else if ($value$plusargs("levels=%s", levels_path)) begin
            levels_file = $fopen(levels_path, "r");
            if (levels_file == 0) $fatal(1, "model_tb: cannot open %s", levels_path);
            while (!$feof(levels_file)) begin
                status = $fscanf(levels_file, "%f\n", value);
                if (status != 1) $fatal(1, "model_tb: unreadable level in %s", levels_path);
                level_list.push_back(value);
            end
            count = level_list.size();
        end else begin
            $fatal(1, "model_tb: give +ramp, +sine or +levels=FILE");
        end
        output_file = $fopen(codes_path, "w");

        // two cycles of reset, then start held high
        repeat (2) @(posedge clk);
        #(PERIOD / 4) rst_n = 1'b1;
        @(negedge clk) start = 1'b1;
    end

    // Frame n tracks in the cycle that ends at the falling edge of trk, so each
    // new level is applied in the low half before that edge.
    always @(negedge clk) begin
        if (dut.logic_core.trk && frame < count) begin
            vip = COMMON_MODE + input_at(frame) / 2;
            vin = COMMON_MODE - input_at(frame) / 2;
        end
    end
    always @(negedge dut.logic_core.trk) if (rst_n) frame = frame + 1;

    // codes, in the order of their frames, taken at eoc rising as a host would
    always @(posedge eoc) begin
        $fdisplay(output_file, "%0d", code);
        written = written + 1;
        if (written == count) begin
            $fclose(output_file);
            $finish;
        end
    end

endmodule
