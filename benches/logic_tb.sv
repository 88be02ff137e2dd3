// Self-checking testbench of the SAR logic around the ideal real-number model
`timescale 1ns / 1ps

module logic_tb;

    localparam real PERIOD = 1000.0 / 6.0;
    localparam real COMMON_MODE = 0.9;
    localparam real LSB = 2.0 * 1.2 / 1024.0;
    localparam int FRAME = 12;
    localparam int RECOVERY_CLOCKS = 8;
    localparam int RECOVERY_WINDOW = 20;
    localparam int CLOCK_LIMIT = 20000;

    real vip = COMMON_MODE, vin = COMMON_MODE;
    logic clk = 1'b0, rst_n = 1'b1, start = 1'b0;
    logic [9:0] code;
    logic eoc;

    naiad_model dut (.vip(vip), .vin(vin), .clk(clk), .rst_n(rst_n), .start(start), .code(code), .eoc(eoc));

    always #(PERIOD / 2) clk = ~clk;

    // reference sequencer, -1 while idle
    int ref_cycle = -1;
    int ref_frames = 0;
    logic ref_start_q = 1'b0;
    logic ref_pump_off = 1'b0;
    logic ref_load = 1'b0;
    logic ref_eoc = 1'b0;
    int frame_code = 0;
    real frame_volts = 0.0;
    int eoc_code = 0;
    real eoc_volts = 0.0;
    bit eoc_known = 1'b0;

    // bookkeeping
    string group = "power_up";
    int failures = 0;
    int group_checks = 0;
    int group_failures = 0;
    int clock_count = 0;
    bit tracking = 1'b0;

    always @(posedge clk) begin
        clock_count++;
        if (clock_count > CLOCK_LIMIT)
            $fatal(1, "logic_tb: still running after %0d clocks in group %s", CLOCK_LIMIT, group);
    end

    function automatic void fail(string what);
        failures++;
        group_failures++;
        if (ref_cycle < 0) $display("fail: %s, clock %0d, idle: %s", group, clock_count, what);
        else $display("fail: %s, clock %0d, cycle %0d: %s", group, clock_count, ref_cycle, what);
    endfunction

    function automatic void check(string name, int index, logic actual, logic expected);
        group_checks++;
        if (actual !== expected) begin
            if (index < 0) fail($sformatf("%s is %b, expected %b", name, actual, expected));
            else fail($sformatf("%s[%0d] is %b, expected %b", name, index, actual, expected));
        end
    endfunction

    function automatic void check_count(string what, int actual, int expected);
        group_checks++;
        if (actual != expected) fail($sformatf("%s is %0d, expected %0d", what, actual, expected));
    endfunction

    // input levels, one a frame
    real level_queue[$];
    int code_queue[$];
    real applied_volts = 0.5 * LSB;
    int applied_code = 512;

    function automatic real centre(int value);
        return (value - 511.5) * LSB;
    endfunction

    function automatic void queue_level(real volts, int value);
        level_queue.push_back(volts);
        code_queue.push_back(value);
    endfunction

    function automatic void queue_code(int value);
        queue_level(centre(value), value);
    endfunction

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ref_cycle = -1;
            ref_start_q = 1'b0;
            ref_pump_off = 1'b0;
            ref_load = 1'b0;
        end else begin
            ref_load = ref_cycle == FRAME - 1;
            if (ref_load) begin
                eoc_code = frame_code;
                eoc_volts = frame_volts;
                eoc_known = 1'b1;
            end
            if (ref_cycle < 0 || ref_cycle == FRAME - 1) ref_cycle = ref_start_q ? 0 : -1;
            else ref_cycle++;
            if (ref_cycle == 0) ref_frames++;
            if (ref_cycle == 1) begin
                frame_code = applied_code;
                frame_volts = applied_volts;
            end
            ref_pump_off = ref_cycle >= 0 ? (ref_cycle == 0 || ref_cycle == FRAME - 1) : start;
            ref_start_q = start;
        end
    end

    // eoc follows the load at the next falling edge
    always @(negedge clk or negedge rst_n) begin
        if (!rst_n) ref_eoc = 1'b0;
        else ref_eoc = ref_load;
    end

    // The next level goes on in the low half of the track cycle, an eighth
    // of a period after the falling edge, so a resync at that edge comes first.
    always @(negedge clk) begin
        #(PERIOD / 8);
        if (tracking && ref_cycle == 0 && level_queue.size() > 0) begin
            applied_volts = level_queue.pop_front();
            applied_code = code_queue.pop_front();
            vip = COMMON_MODE + applied_volts / 2;
            vin = COMMON_MODE - applied_volts / 2;
        end
    end

    // output monitor, a quarter period into each phase
    int group_codes = 0;
    int eoc_rises[$];
    int trk_rises[$];
    int eoc_cycles = 0;
    logic last_eoc = 1'b0, last_trk = 1'b0;
    bit count_coverage = 1'b0;
    int coverage[1:9][0:1];

    function automatic void check_controls();
        logic active, decision;
        for (int k = 1; k <= 9; k++) begin
            active = ref_cycle >= k + 1 && ref_cycle <= 10;
            decision = frame_code[10 - k];
            if (k <= 8) begin
                check("pa", k, dut.logic_core.pa[k], ~(active & decision));
                check("pb", k, dut.logic_core.pb[k], active & ~decision);
                check("na", k, dut.logic_core.na[k], ~(active & ~decision));
                check("nb", k, dut.logic_core.nb[k], active & decision);
            end else begin
                check("pu9", -1, dut.logic_core.pu9, ~(active & decision));
                check("nu9", -1, dut.logic_core.nu9, ~(active & ~decision));
            end
            if (count_coverage && active) coverage[k][decision]++;
        end
    endfunction

    function automatic void check_outputs(bit high);
        logic bit_cycle = ref_cycle >= 1 && ref_cycle <= 10;
        check("trk", -1, dut.logic_core.trk, ref_cycle == 0);
        check("cmp", -1, dut.logic_core.cmp, bit_cycle & !high);
        check("dbl", -1, dut.logic_core.dbl, !ref_pump_off & !high);
        check("eoc", -1, eoc, ref_eoc);
        if (high) return;

        check_controls();
        if (ref_eoc && eoc_known) begin
            group_checks++;
            group_codes++;
            if (code !== eoc_code)
                fail($sformatf("code at %.6f V is %0d, expected %0d", eoc_volts, code, eoc_code));
        end
    endfunction

    always @(posedge clk) begin
        #(PERIOD / 4);
        if (tracking) check_outputs(1'b1);
    end

    always @(negedge clk) begin
        #(PERIOD / 4);
        if (tracking) check_outputs(1'b0);
        if (eoc === 1'b1) eoc_cycles++;
        if (eoc === 1'b1 && last_eoc !== 1'b1) eoc_rises.push_back(clock_count);
        if (dut.logic_core.trk === 1'b1 && last_trk !== 1'b1) trk_rises.push_back(clock_count);
        last_eoc = eoc;
        last_trk = dut.logic_core.trk;
    end

    // code timing against eoc
    // The clock's half period rounds to 83.333 ns at this precision, so the
    // setup and width checks allow 1 ps. The checks pause while the output
    // monitor does, because a forced counter state can decode cycle 11 on two
    // clocks in a row.
    localparam realtime ROUNDING = 0.001;
    realtime code_changed_at = 0.0;
    realtime eoc_rose_at = 0.0;
    realtime eoc_fell_at = -1.0;

    always @(code) begin
        if (tracking && rst_n === 1'b1) begin
            group_checks++;
            if (eoc !== 1'b0 || $realtime == eoc_fell_at)
                fail($sformatf("code changed to %0d while eoc was high", code));
        end
        code_changed_at = $realtime;
    end

    always @(posedge eoc) begin
        eoc_rose_at = $realtime;
        if (tracking && rst_n === 1'b1) begin
            group_checks++;
            if ($realtime - code_changed_at < PERIOD / 2 - ROUNDING)
                fail($sformatf("code changed %.3f ns before eoc rose", $realtime - code_changed_at));
        end
    end

    always @(negedge eoc) begin
        eoc_fell_at = $realtime;
        if (tracking && rst_n === 1'b1) begin
            group_checks++;
            if ($realtime - eoc_rose_at < PERIOD - ROUNDING || $realtime - eoc_rose_at > PERIOD + ROUNDING)
                fail($sformatf("eoc high for %.3f ns", $realtime - eoc_rose_at));
            if (code_changed_at >= eoc_rose_at)
                fail("code changed while eoc was high");
        end
    end

    // groups
    task automatic begin_group(string name);
        group = name;
        group_checks = 0;
        group_failures = 0;
        group_codes = 0;
        eoc_rises.delete();
        trk_rises.delete();
        eoc_cycles = 0;
    endtask

    task automatic end_group();
        $display("%s: %0d checks, %0d failed", group, group_checks, group_failures);
    endtask

    task automatic clocks(int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic wait_codes(int count);
        int limit = (count - group_codes + 2) * FRAME;
        for (int clock = 0; clock < limit && group_codes < count; clock++) @(negedge clk);
        @(negedge clk);
        if (group_codes < count) fail($sformatf("%0d of %0d codes after %0d clocks", group_codes, count, limit));
    endtask

    // Start is held until the last level is on, dropped in the following
    // cycle, and the frame then running completes.
    task automatic convert_queue();
        int count = level_queue.size() + group_codes;
        @(negedge clk) start = 1'b1;
        for (int clock = 0; clock < (count + 2) * FRAME && level_queue.size() > 0; clock++) @(negedge clk);
        @(negedge clk) start = 1'b0;
        wait_codes(count);
        clocks(FRAME);
    endtask

    task automatic check_spacing(int expected);
        check_count("eoc pulses", eoc_rises.size(), expected);
        check_count("trk pulses", trk_rises.size(), expected);
        for (int i = 1; i < eoc_rises.size(); i++)
            check_count($sformatf("clocks between eoc pulses %0d and %0d", i - 1, i), eoc_rises[i] - eoc_rises[i - 1], FRAME);
        for (int i = 1; i < trk_rises.size(); i++)
            check_count($sformatf("clocks between trk pulses %0d and %0d", i - 1, i), trk_rises[i] - trk_rises[i - 1], FRAME);
    endtask

    task automatic levels_group();
        begin_group("levels");
        queue_level(-1.198828, 0);
        queue_level(1.198828, 1023);
        queue_level(-1.196484, 1);
        queue_level(1.196484, 1022);
        queue_level(-1.21, 0);
        queue_level(1.21, 1023);
        queue_level(-1.5, 0);
        queue_level(1.5, 1023);
        queue_level(-0.001172, 511);
        queue_level(0.001172, 512);
        queue_level(0.151172, 576);
        queue_level(-0.151172, 447);
        queue_level(0.451172, 704);
        queue_level(-0.451172, 319);
        queue_level(0.751172, 832);
        queue_level(-0.751172, 191);
        queue_level(1.051172, 960);
        queue_level(-1.051172, 63);
        for (int value = 0; value < 1024; value += 31) queue_code(value);
        begin
            int count = level_queue.size();
            convert_queue();
            check_count("codes", group_codes, count);
            check_count("eoc pulses", eoc_rises.size(), count);
        end
        end_group();
    endtask

    task automatic back_to_back_group();
        begin_group("back_to_back");
        queue_code(100);
        queue_code(900);
        queue_code(3);
        queue_code(1020);
        queue_code(511);
        queue_code(512);
        queue_code(300);
        queue_code(700);
        queue_code(42);
        queue_code(981);
        convert_queue();
        check_count("codes", group_codes, 10);
        check_spacing(10);
        check_count("cycles with eoc high", eoc_cycles, 10);
        end_group();
    endtask

    task automatic single_conversion(int value);
        int first_code = group_codes;
        int first_eoc = eoc_rises.size();
        int first_trk = trk_rises.size();
        queue_code(value);
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        clocks(2 * FRAME);
        check_count($sformatf("codes from a pulse at code %0d", value), group_codes - first_code, 1);
        check_count($sformatf("eoc pulses from a pulse at code %0d", value), eoc_rises.size() - first_eoc, 1);
        check_count($sformatf("trk pulses from a pulse at code %0d", value), trk_rises.size() - first_trk, 1);

        // idle after the frame
        check_count("code held while idle", code, value);
        check("trk", -1, dut.logic_core.trk, 1'b0);
        check("run", -1, dut.logic_core.run, 1'b0);
        check("act idle", -1, dut.logic_core.act == 0, 1'b1);
    endtask

    task automatic single_group();
        begin_group("single");
        single_conversion(5);
        single_conversion(1018);
        single_conversion(256);
        single_conversion(767);
        end_group();
    endtask

    task automatic wait_frame_cycle(int frames, int cycle);
        for (int clock = 0; clock < (frames + 2) * FRAME && !(ref_frames == frames && ref_cycle == cycle); clock++)
            @(negedge clk);
        check_count("frame", ref_frames, frames);
        check_count("cycle", ref_cycle, cycle);
    endtask

    // Start is dropped in the low half of the given cycle of the second frame.
    task automatic release_in(int cycle, int first_value, int second_value);
        int first_code = group_codes;
        int first_trk = trk_rises.size();
        queue_code(first_value);
        queue_code(second_value);
        @(negedge clk) start = 1'b1;
        wait_frame_cycle(ref_frames + 2, cycle);
        start = 1'b0;
        clocks(3 * FRAME);
        check_count($sformatf("codes with release in cycle %0d", cycle), group_codes - first_code, 2);
        check_count($sformatf("trk pulses with release in cycle %0d", cycle), trk_rises.size() - first_trk, 2);
        check("run", -1, dut.logic_core.run, 1'b0);
    endtask

    task automatic release_group();
        begin_group("release");
        release_in(1, 200, 850);
        release_in(5, 450, 600);
        release_in(10, 700, 350);
        end_group();
    endtask

    function automatic void check_reset_levels();
        check("trk", -1, dut.logic_core.trk, 1'b0);
        check("cmp", -1, dut.logic_core.cmp, 1'b0);
        check("dbl", -1, dut.logic_core.dbl, ~clk);
        check("eoc", -1, eoc, 1'b0);
        for (int k = 0; k < 10; k++) check("code", k, code[k], 1'b0);
        for (int k = 1; k <= 8; k++) begin
            check("pa", k, dut.logic_core.pa[k], 1'b1);
            check("pb", k, dut.logic_core.pb[k], 1'b0);
            check("na", k, dut.logic_core.na[k], 1'b1);
            check("nb", k, dut.logic_core.nb[k], 1'b0);
        end
        check("pu9", -1, dut.logic_core.pu9, 1'b1);
        check("nu9", -1, dut.logic_core.nu9, 1'b1);
    endfunction

    // Reset goes low a sixth of a period into the given half of a cycle of
    // the second frame, with start held high throughout. The frame after
    // release converts, start drops in the one after it, and that one
    // completes too.
    task automatic reset_in(int cycle, bit high_half, int codes, int first_value);
        int first_code = group_codes;
        int first_eoc = eoc_rises.size();
        queue_code(first_value);
        queue_code(1023 - first_value);
        queue_code(first_value / 2 + 256);
        @(negedge clk) start = 1'b1;
        wait_frame_cycle(ref_frames + 2, cycle);
        if (high_half) @(posedge clk);
        #(PERIOD / 6) rst_n = 1'b0;
        #1 check_reset_levels();
        clocks(3);
        rst_n = 1'b1;

        wait_codes(first_code + codes - 1);
        start = 1'b0;
        clocks(2 * FRAME);
        check_count($sformatf("codes with reset in cycle %0d", cycle), group_codes - first_code, codes);
        check_count($sformatf("eoc pulses with reset in cycle %0d", cycle), eoc_rises.size() - first_eoc, codes);
        level_queue.delete();
        code_queue.delete();
    endtask

    // In the high half of cycle 0 the reset clears the code of the first frame
    // before its eoc rises, so that case gives one code less.
    task automatic reset_group();
        begin_group("reset");
        reset_in(6, 1'b0, 3, 150);
        reset_in(3, 1'b1, 3, 350);
        reset_in(0, 1'b1, 2, 550);
        reset_in(11, 1'b0, 3, 750);
        end_group();
    endtask

    // Inputs whose codes have every bit both set and clear, one bit at a time
    task automatic controls_group();
        begin_group("controls");
        count_coverage = 1'b1;
        for (int k = 1; k <= 9; k++) begin
            coverage[k][0] = 0;
            coverage[k][1] = 0;
        end
        for (int b = 0; b < 10; b++) begin
            queue_code(1 << b);
            queue_code(1023 ^ (1 << b));
        end
        queue_code(341);
        queue_code(682);
        convert_queue();
        check_count("codes", group_codes, 22);
        count_coverage = 1'b0;
        for (int k = 1; k <= 9; k++)
            for (int sign = 0; sign < 2; sign++) begin
                int controls = k <= 8 ? 4 : 2;
                for (int c = 0; c < controls; c++) begin
                    group_checks++;
                    if (coverage[k][sign] == 0)
                        fail($sformatf("step %0d never checked with decision %0d", k, sign));
                end
            end
        end_group();
    endtask

    // legal counter sequence, ones filling from bit 0 and then clearing
    function automatic logic [5:0] legal(int index);
        return index < 6 ? 6'b111111 >> (6 - index) : 6'b111111 << (index - 6);
    endfunction

    function automatic int legal_index(logic [5:0] state);
        for (int i = 0; i < FRAME; i++) if (legal(i) === state) return i;
        return -1;
    endfunction

    // Force takes a static value only, so the state is copied here first.
    logic [5:0] forced_state;

    // The counter is forced for one clock from an eighth of a period into
    // the low half of the given cycle, so the rising edge sees the illegal state.
    task automatic recover_from(logic [5:0] state, int cycle, int value);
        logic [5:0] seen[RECOVERY_WINDOW];
        int recovered = 0;
        bit found = 1'b0;

        for (int clock = 0; clock < 2 * FRAME && ref_cycle != cycle; clock++) @(negedge clk);
        tracking = 1'b0;
        forced_state = state;
        #(PERIOD / 8) force dut.logic_core.johnson = forced_state;
        @(negedge clk);
        #(PERIOD / 8) release dut.logic_core.johnson;
        #(PERIOD / 8) seen[0] = dut.logic_core.johnson;
        for (int clock = 1; clock < RECOVERY_WINDOW; clock++) begin
            @(negedge clk);
            #(PERIOD / 4) seen[clock] = dut.logic_core.johnson;
        end

        // first clock from which every state is legal and steps to its successor
        for (int clock = 0; clock < RECOVERY_WINDOW - 1; clock++) begin
            int index = legal_index(seen[clock]);
            if (index < 0 || seen[clock + 1] !== legal((index + 1) % FRAME)) recovered = clock + 1;
        end
        group_checks++;
        if (recovered > RECOVERY_CLOCKS)
            fail($sformatf("counter forced to %06b back in sequence after %0d clocks", state, recovered));

        // resync at the next track cycle, and the frame that follows must convert
        queue_code(value);
        queue_code(1023 - value);
        for (int clock = 0; clock <= FRAME && !found; clock++) begin
            @(negedge clk);
            found = dut.logic_core.trk === 1'b1;
        end
        group_checks++;
        if (found) begin
            ref_cycle = 0;
            ref_start_q = 1'b1;
            ref_pump_off = 1'b1;
            ref_load = 1'b1;
            ref_eoc = 1'b1;
            eoc_known = 1'b0;
            tracking = 1'b1;
            wait_codes(group_codes + 2);
        end else begin
            fail($sformatf("no track cycle after the counter was forced to %06b", state));
        end
    endtask

    // 010010 and 101101 take the full 8 clocks
    task automatic recovery_group();
        begin_group("recovery");
        queue_code(600);
        @(negedge clk) start = 1'b1;
        wait_codes(1);
        recover_from(6'b010010, 2, 100);
        recover_from(6'b101101, 3, 250);
        recover_from(6'b011010, 4, 400);
        recover_from(6'b100101, 5, 550);
        recover_from(6'b000010, 6, 700);
        recover_from(6'b101010, 7, 850);
        start = 1'b0;
        clocks(2 * FRAME);
        end_group();
    endtask

    initial begin
        begin_group("power_up");
        #1 rst_n = 1'b0;
        #1 check_reset_levels();
        clocks(2);
        #(PERIOD / 8) rst_n = 1'b1;
        tracking = 1'b1;
        clocks(2);
        end_group();

        levels_group();
        back_to_back_group();
        single_group();
        release_group();
        reset_group();
        controls_group();
        recovery_group();

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
