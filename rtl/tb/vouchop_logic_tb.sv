// Self-checking testbench of vouchop_cal around the chip model
`timescale 1ns/1ps

module vouchop_logic_tb;

    localparam int  PERIOD      = 1000;
    localparam int  CHOP_HALF   = 10;
    localparam int  MID_SCALE   = 32;
    localparam int  FIRST_TRIAL = 3;
    localparam int  TRIAL       = 16;
    localparam int  TRIALS      = 6;
    localparam int  CAL_EDGE    = FIRST_TRIAL + TRIALS * TRIAL - 1;
    localparam int  READY_EDGE  = CAL_EDGE + 8;
    localparam int  READY_LIMIT = 120;
    localparam int  RECORD      = READY_LIMIT + 4;
    localparam int  HOLD        = 100;
    localparam int  CYCLE_LIMIT = 20000;
    localparam int  CHOP_PERIOD = 2 * CHOP_HALF;
    localparam real MV          = 1e-3;

    // The step is taken from the codes found at -8 and +8 mV, which must give 0.30 to 0.40 mV.
    // The model's nominal step is about 0.35 mV, and 0.40 mV is the specification's limit.
    localparam real STEP_MIN = 0.30e-3;
    localparam real STEP_MAX = 0.40e-3;

    // Clocks
    // clk_ref never stops and times every wait, so the bench ends by cycle count even while the
    // calibration clock is held low.
    logic clk_ref  = 1'b0;
    logic clk_run  = 1'b1;
    logic clk_chop = 1'b0;
    logic clk;
    int   cycles   = 0;

    always #(PERIOD / 2) clk_ref = ~clk_ref;
    assign clk = clk_ref & clk_run;

    always @(posedge clk_ref) begin
        cycles <= cycles + 1;
        if (cycles % CHOP_HALF == 0) clk_chop <= ~clk_chop;
        if (cycles > CYCLE_LIMIT) $fatal(1, "bench stopped at its limit of %0d cycles", CYCLE_LIMIT);
    end

    // Chip and logic
    real        inp = 0.35;
    real        inn = 0.35;
    real        vos = 0.0;
    logic       en  = 1'b1;
    logic       pok = 1'b0;
    logic       cal, bal, strobe, trimh, ready;
    logic [5:0] trim;
    real        outp, outn;
    real        correction;
    logic       rrl = 1'b1;
    logic       cmp_chip;
    logic       cmp_forced = 1'b0;
    logic       force_cmp  = 1'b0;
    logic       cmp;

    assign cmp = force_cmp ? cmp_forced : cmp_chip;

    vouchop_cal dut (
        .clk(clk), .en(en), .pok(pok), .cmp(cmp),
        .cal(cal), .bal(bal), .strobe(strobe), .trim(trim), .trimh(trimh), .ready(ready)
    );

    // Pins of the chip
    // While probing is set the bench drives the chip's logic pins itself, through single trials
    // with the logic's timing, to read the comparator's sign at any code. The logic is idle then.
    logic       probing      = 1'b0;
    logic       probe_cal    = 1'b1;
    logic       probe_bal    = 1'b0;
    logic       probe_strobe = 1'b0;
    logic [5:0] probe_trim   = MID_SCALE;
    logic       chip_cal, chip_bal, chip_strobe, chip_trimh;
    logic [5:0] chip_trim;

    assign chip_cal    = probing ? probe_cal    : cal;
    assign chip_bal    = probing ? probe_bal    : bal;
    assign chip_strobe = probing ? probe_strobe : strobe;
    assign chip_trim   = probing ? probe_trim   : trim;
    assign chip_trimh  = probing ? ~probe_cal   : trimh;

    vouchop_model chip (
        .inp(inp), .inn(inn), .vos(vos), .clk_chop(clk_chop),
        .cal(chip_cal), .bal(chip_bal), .strobe(chip_strobe), .trim(chip_trim), .trimh(chip_trimh),
        .rrl(rrl), .outp(outp), .outn(outn), .cmp(cmp_chip), .correction(correction)
    );

    // Results
    localparam logic [10:0] RESET_STATE = {1'b1, 1'b0, 1'b0, 6'(MID_SCALE), 1'b0, 1'b0};

    int failures = 0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL %s", message);
    endtask

    // Loop held in calibration
    // Whatever rrl does, the trim search must never see a correction. The release counter lets the
    // hold go at the second strobe after cal falls, and the hold first takes a running Cint one period
    // later, so the correction stays for two chopping periods after cal falls. One failure is counted
    // for each stretch of cal high, with the two periods after it, in which the correction is not
    // exactly zero.
    bit loop_seen_in_cal = 0;
    int since_cal        = 0;

    always @(negedge clk_ref) begin
        since_cal = chip_cal !== 1'b0 ? 0 : since_cal + 1;
        if (since_cal < 2 * CHOP_PERIOD && correction != 0.0) begin
            if (!loop_seen_in_cal)
                fail($sformatf("correction %s with cal high or %0d cycles after its fall, rrl %b",
                               millivolts(correction), since_cal, rrl));
            loop_seen_in_cal = 1;
        end else if (since_cal >= 2 * CHOP_PERIOD)
            loop_seen_in_cal = 0;
    end

    function automatic logic [10:0] outputs();
        return {cal, bal, strobe, trim, trimh, ready};
    endfunction

    function automatic string state(input logic [10:0] value);
        return $sformatf("cal %b bal %b strobe %b trim %b trimh %b ready %b",
                         value[10], value[9], value[8], value[7:2], value[1], value[0]);
    endfunction

    function automatic string millivolts(input real value);
        return $sformatf("%+.6f mV", value / MV);
    endfunction

    task automatic wait_cycles(input int count);
        repeat (count) @(negedge clk_ref);
    endtask

    task automatic check_reset(input string label);
        if (outputs() !== RESET_STATE)
            fail($sformatf("%s: not in reset (%s)", label, state(outputs())));
    endtask

    // Reset entry
    // en or pok falls between clock edges, and the reset must act before the next one.
    task automatic drop(input string label, input bit drop_en, input bit drop_pok);
        @(negedge clk_ref);
        if (drop_en)  en  = 1'b0;
        if (drop_pok) pok = 1'b0;
        #1 check_reset({label, ", at once"});
        wait_cycles(3);
        check_reset({label, ", three cycles later"});
    endtask

    // Single trials on the chip
    // The chip is held in calibration for three cycles first, as the logic holds it from reset.
    task automatic probe_start();
        @(negedge clk_ref);
        probe_cal    = 1'b1;
        probe_bal    = 1'b0;
        probe_strobe = 1'b0;
        probe_trim   = MID_SCALE;
        probing      = 1'b1;
        wait_cycles(3);
    endtask

    task automatic probe_end();
        @(negedge clk_ref);
        probing = 1'b0;
    endtask

    task automatic probe_trial(input int code, output logic decision);
        @(posedge clk_ref);
        probe_trim   <= code;
        probe_bal    <= 1'b1;
        repeat (2) @(posedge clk_ref);
        probe_bal    <= 1'b0;
        repeat (12) @(posedge clk_ref);
        probe_strobe <= 1'b1;
        @(posedge clk_ref);
        probe_strobe <= 1'b0;
        decision = cmp_chip;
        @(posedge clk_ref);
    endtask

    // Calibration record
    // seen[n] holds the outputs after the n-th clock edge from en, and seen_cmp[n] the cmp that
    // the logic reads at edge n + 1.
    logic [10:0] seen     [0:RECORD];
    logic        seen_cmp [0:RECORD];

    task automatic enable_and_record(input int edges);
        @(negedge clk_ref);
        en  = 1'b1;
        pok = 1'b1;
        #1 seen[0] = outputs();
        seen_cmp[0] = cmp;
        for (int n = 1; n <= edges; n++) begin
            @(negedge clk_ref);
            seen[n]     = outputs();
            seen_cmp[n] = cmp;
        end
    endtask

    task automatic check_sequence(input string label);
        int          first;
        int          start;
        int          bit_weight;
        logic [5:0]  code;
        logic [5:0]  trial_code;
        logic        expected_bal;
        logic        expected_strobe;
        logic        expected_cal;
        logic        expected_ready;
        bit          done;

        // Outputs known
        first = -1;
        for (int n = RECORD; n >= 0; n--)
            if ($isunknown(seen[n])) first = n;
        if (first >= 0)
            fail($sformatf("%s: unknown output after edge %0d (%s)", label, first, state(seen[first])));

        // Synchroniser
        done = 0;
        for (int n = 0; n < FIRST_TRIAL && !done; n++)
            if (seen[n] !== RESET_STATE) begin
                fail($sformatf("%s: left reset before edge %0d (%s after edge %0d)",
                               label, FIRST_TRIAL, state(seen[n]), n));
                done = 1;
            end

        // Balance and strobe
        done = 0;
        for (int n = 0; n <= RECORD && !done; n++) begin
            start           = n - FIRST_TRIAL;
            expected_bal    = start >= 0 && start < TRIALS * TRIAL && start % TRIAL < 2;
            expected_strobe = start >= 0 && start < TRIALS * TRIAL && start % TRIAL == 14;
            if (seen[n][9] !== expected_bal || seen[n][8] !== expected_strobe) begin
                fail($sformatf("%s: bal %b strobe %b after edge %0d, expected %b %b",
                               label, seen[n][9], seen[n][8], n, expected_bal, expected_strobe));
                done = 1;
            end
        end

        // Trial codes and decisions
        code = 6'd0;
        done = 0;
        for (int n = 0; n < FIRST_TRIAL && !done; n++)
            if (seen[n][7:2] !== 6'(MID_SCALE)) begin
                fail($sformatf("%s: trim %b after edge %0d, before the first trial",
                               label, seen[n][7:2], n));
                done = 1;
            end
        for (int k = 0; k < TRIALS && !done; k++) begin
            start      = FIRST_TRIAL + k * TRIAL;
            bit_weight = MID_SCALE >> k;
            trial_code = code | 6'(bit_weight);
            for (int n = start; n < start + TRIAL - 1 && !done; n++)
                if (seen[n][7:2] !== trial_code) begin
                    fail($sformatf("%s: trial %0d code %b after edge %0d, expected %b",
                                   label, k + 1, seen[n][7:2], n, trial_code));
                    done = 1;
                end
            if (!done) begin
                code = seen_cmp[start + TRIAL - 2] === 1'b1 ? trial_code : code;
                if (seen[start + TRIAL - 1][7:2] !== code) begin
                    fail($sformatf("%s: trial %0d decided %b with cmp %b, expected %b",
                                   label, k + 1, seen[start + TRIAL - 1][7:2],
                                   seen_cmp[start + TRIAL - 2], code));
                    done = 1;
                end
            end
        end

        // Release
        done = 0;
        for (int n = 0; n <= RECORD && !done; n++) begin
            expected_cal = n < CAL_EDGE;
            if (seen[n][10] !== expected_cal || seen[n][1] !== ~expected_cal) begin
                fail($sformatf("%s: cal %b trimh %b after edge %0d, cal should fall at edge %0d",
                               label, seen[n][10], seen[n][1], n, CAL_EDGE));
                done = 1;
            end
        end

        // Ready
        first = -1;
        for (int n = RECORD; n >= 0; n--)
            if (seen[n][0] === 1'b1) first = n;
        if (first < 0 || first > READY_LIMIT)
            fail($sformatf("%s: ready not within %0d cycles of enable", label, READY_LIMIT));
        done = 0;
        for (int n = 0; n <= RECORD && !done; n++) begin
            expected_ready = n >= READY_EDGE;
            if (seen[n][0] !== expected_ready) begin
                fail($sformatf("%s: ready %b after edge %0d, expected to rise 8 cycles after cal",
                               label, seen[n][0], n));
                done = 1;
            end
        end

        // Held after ready
        done = 0;
        for (int n = READY_EDGE; n <= RECORD && !done; n++)
            if (seen[n] !== seen[RECORD]) begin
                fail($sformatf("%s: outputs moved after ready (%s after edge %0d)",
                               label, state(seen[n]), n));
                done = 1;
            end
    endtask

    // Null bracket
    // A sign search on a falling transfer ends on the highest code whose trial still read
    // outp above outn, so the chip must read 1 there and 0 one code up.
    task automatic check_bracket(input string label, input logic [5:0] code);
        logic at_code;
        logic above;
        at_code = 1'b1;
        above   = 1'b0;
        probe_start();
        if (code > 0)  probe_trial(code, at_code);
        if (code < 63) probe_trial(code + 1, above);
        probe_end();
        if (at_code !== 1'b1 || above !== 1'b0)
            fail($sformatf("%s: code %0d does not bracket the null (cmp %b at %0d, %b at %0d)",
                           label, code, at_code, code, above, code + 1));
    endtask

    // One calibration from reset
    task automatic calibrate(input string label, input real offset, output logic [5:0] code);
        vos = offset;
        check_reset({label, ", before enable"});
        enable_and_record(RECORD);
        check_sequence(label);
        code = seen[RECORD][7:2];
        check_bracket(label, code);
    endtask

    // Outputs held over a window
    // cmp is forced to toggle and the input steps by 4 mV, since neither may move the code.
    task automatic check_hold(input string label, input int count);
        logic [10:0] held;
        bit          done;
        held       = outputs();
        force_cmp  = 1'b1;
        done       = 0;
        for (int n = 0; n < count; n++) begin
            @(posedge clk_ref);
            cmp_forced <= n % 2;
            inp        <= n % 40 < 20 ? 0.351 : 0.349;
            inn        <= n % 40 < 20 ? 0.349 : 0.351;
            @(negedge clk_ref);
            if (!done && outputs() !== held) begin
                fail($sformatf("%s: outputs moved %0d cycles into the hold (%s, held %s)",
                               label, n + 1, state(outputs()), state(held)));
                done = 1;
            end
        end
        force_cmp = 1'b0;
        inp       = 0.35;
        inn       = 0.35;
    endtask

    // Ripple-reduction loop after ready
    task automatic check_loop_held(input string label, input int count);
        bit done;
        done = 0;
        for (int n = 0; n < count && !done; n++) begin
            @(negedge clk_ref);
            if (correction != 0.0) begin
                fail($sformatf("%s: correction %s after %0d cycles, rrl %b", label, millivolts(correction),
                               n + 1, rrl));
                done = 1;
            end
        end
    endtask

    // Square wave at the outputs, from the middle of each half of one chopping period
    task automatic square_wave(output real size);
        real straight;
        @(posedge clk_chop);
        wait_cycles(CHOP_HALF / 2);
        straight = outp - outn;
        wait_cycles(CHOP_HALF);
        size = straight - (outp - outn);
        if (size < 0.0) size = -size;
    endtask

    // Largest move of the correction from one cycle to the next while tracking is set
    bit  tracking     = 0;
    real tracked      = 0.0;
    real largest_move = 0.0;

    always @(posedge clk_ref)
        if (tracking) begin
            if ((correction - tracked) > largest_move) largest_move = correction - tracked;
            if ((tracked - correction) > largest_move) largest_move = tracked - correction;
            tracked = correction;
        end

    // The loop must move the correction off its null and shrink the square wave, and it must not jump.
    // The hold moves once a period, and at the model's defaults the first sample takes some 0.4 of the
    // final correction. A hold that took the whole correction at once jumps.
    task automatic check_loop_runs(input string label, input int count);
        real start;
        real last;
        real size_before;
        real size_after;
        start        = correction;
        tracked      = correction;
        largest_move = 0.0;
        tracking     = 1;
        square_wave(size_before);
        wait_cycles(count);
        last = correction;
        square_wave(size_after);
        tracking = 0;
        if (size_after > 0.5 * size_before)
            fail($sformatf("%s: square wave %s before and %s after %0d cycles", label,
                           millivolts(size_before), millivolts(size_after), count));
        if (last == start)
            fail($sformatf("%s: correction still %s after %0d cycles", label, millivolts(last), count));
        if (largest_move > 0.7 * (last > start ? last - start : start - last))
            fail($sformatf("%s: correction jumped by %s in one cycle", label, millivolts(largest_move)));
    endtask

    // Cases
    localparam int SWEEP = 13;

    real        sweep_offset [0:SWEEP-1];
    logic [5:0] sweep_code   [0:SWEEP-1];
    real        offset;
    real        step;
    real        low;
    real        high;
    real        middle;
    logic [5:0] code;
    logic [5:0] code_high;
    logic       sign_low;
    logic       sign_high;
    logic       decision;
    int         index_minus;
    int         index_plus;
    bit         done;

    initial begin
        // Power-up with en high
        // The first search of the sweep starts when pok rises.
        wait_cycles(3);
        check_reset("power-up with en high and pok low");

        // Sweep across the range
        for (int k = 0; k < SWEEP; k++) begin
            offset = (k * 2 - 12) * MV;
            sweep_offset[k] = offset;
            calibrate({"sweep ", millivolts(offset)}, offset, sweep_code[k]);
            drop({"sweep ", millivolts(offset), ", en low"}, 1, 1);
        end

        done = 0;
        for (int k = 1; k < SWEEP && !done; k++)
            if (sweep_code[k] < sweep_code[k - 1]) begin
                fail($sformatf("sweep: code %0d at %s below %0d at %s", sweep_code[k],
                               millivolts(sweep_offset[k]), sweep_code[k - 1],
                               millivolts(sweep_offset[k - 1])));
                done = 1;
            end

        index_minus = 2;
        index_plus  = 10;
        if (sweep_code[index_plus] == sweep_code[index_minus])
            fail("sweep: equal codes at -8 and +8 mV");
        else begin
            step = (sweep_offset[index_plus] - sweep_offset[index_minus])
                   / (sweep_code[index_plus] - sweep_code[index_minus]);
            if (step < STEP_MIN || step > STEP_MAX)
                fail($sformatf("sweep: step %s from the codes at -8 and +8 mV, outside %s to %s",
                               millivolts(step), millivolts(STEP_MIN), millivolts(STEP_MAX)));
        end

        if (sweep_code[6] < MID_SCALE - 1 || sweep_code[6] > MID_SCALE + 1)
            fail($sformatf("sweep: code %0d at zero offset, more than one step from mid-scale",
                           sweep_code[6]));

        // Beyond the range
        for (int k = 0; k < 2; k++) begin
            offset = k == 0 ? -20 * MV : 20 * MV;
            calibrate({"saturation ", millivolts(offset)}, offset, code);
            if (code !== (offset < 0 ? 6'd0 : 6'd63))
                fail($sformatf("saturation %s: code %b", millivolts(offset), code));
            drop({"saturation ", millivolts(offset), ", en low"}, 1, 1);
        end

        // Offset on a step boundary
        // Bisection on the chip at code 40 until low and high are adjacent doubles, so that low is
        // the largest offset for which that trial still reads 0.
        low  = 0.0;
        high = 6 * MV;
        probe_start();
        vos  = low;
        probe_trial(40, sign_low);
        vos = high;
        probe_trial(40, sign_high);
        if (sign_low !== 1'b0 || sign_high !== 1'b1)
            fail($sformatf("boundary: code 40 reads %b at %s and %b at %s, no sign change",
                           sign_low, millivolts(low), sign_high, millivolts(high)));
        else begin
            done = 0;
            for (int k = 0; k < 100 && !done; k++) begin
                middle = 0.5 * (low + high);
                if (middle <= low || middle >= high) done = 1;
                else begin
                    vos = middle;
                    probe_trial(40, decision);
                    if (decision === 1'b1) high = middle;
                    else if (decision === 1'b0) low = middle;
                    else begin
                        fail($sformatf("boundary: cmp %b at %s", decision, millivolts(middle)));
                        done = 1;
                    end
                end
            end
            if (high - low > 1e-15)
                fail($sformatf("boundary: bisection ended %g V wide", high - low));
        end
        probe_end();
        if (sign_low === 1'b0 && sign_high === 1'b1) begin
            calibrate($sformatf("boundary, %.17g V", low), low, code);
            if (code !== 6'd39)
                fail($sformatf("boundary, %.17g V: code %0d, expected 39", low, code));
            drop("boundary, en low", 1, 1);
            calibrate($sformatf("boundary, %.17g V", high), high, code);
            if (code !== 6'd40)
                fail($sformatf("boundary, %.17g V: code %0d, expected 40", high, code));
            drop("boundary, en low", 1, 1);
        end

        // en dropped during the search
        vos = 4.4 * MV;
        enable_and_record(50);
        drop("en low in trial 4", 1, 0);
        calibrate("restart after en low in trial 4", 4.4 * MV, code);
        drop("en low after ready", 1, 0);

        vos = -2.6 * MV;
        enable_and_record(CAL_EDGE + 2);
        drop("en low between cal and ready", 1, 0);
        calibrate("restart after en low between cal and ready", -2.6 * MV, code);

        // en dropped after ready
        // The second search starts from mid-scale and finds the new offset's code.
        drop("en low after ready, first offset", 1, 0);
        calibrate("restart after ready, new offset", 7.1 * MV, code_high);
        if (code_high <= code)
            fail($sformatf("restart after ready: code %0d for +7.1 mV not above %0d for -2.6 mV",
                           code_high, code));
        drop("en low after ready, new offset", 1, 0);

        // pok dropped
        vos = -6.3 * MV;
        enable_and_record(20);
        drop("pok low in trial 2", 0, 1);
        calibrate("restart after pok low in trial 2", -6.3 * MV, code);
        drop("pok low after ready", 0, 1);
        calibrate("restart after pok low after ready", 1.9 * MV, code);

        // Code held until the next enable
        check_hold("hold after ready", HOLD);

        // Calibration clock stopped after ready
        @(negedge clk_ref);
        clk_run = 1'b0;
        check_hold("clk_cal stopped after ready", HOLD);
        @(negedge clk_ref);
        clk_run = 1'b1;
        check_hold("clk_cal restarted after ready", 20);
        drop("en low after the clock stop", 1, 1);

        // rrl against cal
        // rrl toggles through a whole search, and the sequence and the code must be as ever.
        fork
            calibrate("rrl toggled during the search", 3.3 * MV, code);
            repeat (12) begin
                wait_cycles(9);
                rrl = ~rrl;
            end
        join
        rrl = 1'b1;
        drop("rrl toggled during the search, en low", 1, 1);

        // rrl low throughout: no correction, before or after ready
        rrl = 1'b0;
        calibrate("rrl low throughout", 1.2 * MV, code);
        check_loop_held("rrl low throughout", 10 * CHOP_PERIOD);
        drop("rrl low throughout, en low", 1, 1);

        // rrl toggled after ready
        // A part left about 0.1 mV from its null, so that the loop has a residual to take off.
        rrl = 1'b1;
        calibrate("rrl toggled after ready", 1.31 * MV, code);
        check_loop_runs("loop after ready", 15 * CHOP_PERIOD);
        @(negedge clk_ref);
        rrl = 1'b0;
        #1 if (correction != 0.0)
            fail($sformatf("rrl fall: correction %s at once, expected zero", millivolts(correction)));
        check_loop_held("rrl low after ready", 4 * CHOP_PERIOD);
        @(negedge clk_ref);
        rrl = 1'b1;
        check_loop_held("rrl risen, first two chopping periods", 2 * CHOP_PERIOD);
        check_loop_runs("rrl risen, loop from its null", 15 * CHOP_PERIOD);

        // en dropped with the loop running: the new search must start with the loop held
        drop("en low with the loop running", 1, 1);
        calibrate("restart with rrl high", -0.7 * MV, code);
        drop("restart with rrl high, en low", 1, 1);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
