    localparam longint CLOCK_PS = 20_000;
    localparam longint HALF_PERIOD_PS = CLOCK_PS / 2;
    localparam longint FRAME_PS = 20_000_000;
    localparam longint HALF_FRAME_PS = FRAME_PS / 2;
    localparam longint DARK_DELAY_PS = 1_000;
    localparam longint SETTLE_PS = 200_000;
    localparam int CODES = 32;
    localparam longint GLITCH_PS = 5_000;
    localparam int MEASUREMENTS = 13;
    localparam int FRAME_LIMIT = 14;
    localparam int CODE_LIMIT = 1;
    localparam int MOVE_LIMIT = 200;
    localparam int RESET_LIMIT = 4;
    localparam int NORMAL = 0, DARK = 1, LOW = 2, HIGH = 3, HELD = 4;
    localparam int CALIBRATION = 0, RESET = 1, SWEEP = 2;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       fclk;
    logic       pw;
    logic       cal1, cal4, busy, done, failed;
    logic [4:0] trim;
    logic [7:0] t0_count;

    biglum_cal dut (.*);

    // rising clk edges at 10 ns + k 20 ns
    always #(HALF_PERIOD_PS) clk = ~clk;

    localparam int OUTPUT_BITS = 18;
    localparam logic [OUTPUT_BITS-1:0] RESET_OUTPUTS = {1'b0, 1'b0, 5'd16, 1'b1, 1'b0, 8'd0, 1'b0};
    wire [OUTPUT_BITS-1:0] outputs = {cal1, cal4, trim, busy, done, t0_count, failed};

    // case data
    int          kind;
    string       file_name, case_name;
    longint      phase, release_time;
    longint      width [2][CODES];
    longint      noise [MEASUREMENTS];
    int          mode [MEASUREMENTS];
    longint      glitch_period, glitch_offset;
    longint      stuck_period, stuck_count, stuck_level;
    int          reset_count;
    longint      reset_start [RESET_LIMIT], reset_end [RESET_LIMIT];
    int          expect_code, expect_t0, expect_failed, expect_measurements, expect_frames, expect_best, expect_miss;
    int          expect_trace [3 * MEASUREMENTS];
    int          sweep_count;
    longint      sweep_first, sweep_step;
    int          sweep_reading [64];

    // totals
    int cases = 0;
    int failures = 0;
    int misses = 0;
    int most_frames = 0;
    int worst_code_error = -1;
    int latest_move = 0;
    logic [OUTPUT_BITS-1:0] unknown_bits = '0;

    // state of the running case
    bit     armed = 1'b0;
    bit     case_active = 1'b0;
    bit     frame_high = 1'b0;
    longint fall_time;
    longint origin;
    int     period_index;
    int     releases_left;
    int     measured;
    int     pending_index;
    bit     dark_pending, stuck_high;
    int     seen_code [MEASUREMENTS], seen_current [MEASUREMENTS];
    int     seen_reading [64];
    int     fclk_rises, frames_seen, done_period;
    bit     done_seen;
    logic [OUTPUT_BITS-1:0] done_outputs;
    bit     flag_unknown, flag_both, flag_moved, flag_busy, flag_late;

    task automatic fail(input string message);
        failures++;
        $display("fail: %s %s: %s", file_name, case_name, message);
    endtask

    task automatic garbled(input string message);
        $display("error: %s: %s", file_name, message);
        $fatal(1, "case file garbled");
    endtask

    task automatic at(input longint time_ps);
        if (time_ps < $time)
            $fatal(1, "bench schedule runs backwards at %0t", $time);
        #(time_ps - $time);
    endtask

    // case files

    task automatic read_word(input int fd, output string word, output bit found);
        reg [8 * 256 - 1:0] rest;
        found = 1'b0;
        while (!found && $fscanf(fd, "%s", word) == 1) begin
            if (word.substr(0, 0) != "#") found = 1'b1;
            else void'($fgets(rest, fd));
        end
    endtask

    task automatic expect_field(input int fd, input string name);
        string word;
        bit found;
        read_word(fd, word, found);
        if (!found) word = "the end";
        if (!found || word != name)
            garbled($sformatf("record %s: '%s' where '%s' belongs", case_name, word, name));
    endtask

    task automatic read_number(input int fd, output longint value);
        if ($fscanf(fd, "%d", value) != 1)
            garbled($sformatf("record %s: a number is missing", case_name));
    endtask

    task automatic read_channel(input int fd);
        longint value;
        expect_field(fd, "clock");
        read_number(fd, phase);
        read_number(fd, release_time);
        expect_field(fd, "width1");
        for (int code = 0; code < CODES; code++) begin
            read_number(fd, value);
            width[0][code] = value;
        end
        expect_field(fd, "width4");
        for (int code = 0; code < CODES; code++) begin
            read_number(fd, value);
            width[1][code] = value;
        end
        expect_field(fd, "noise");
        for (int index = 0; index < MEASUREMENTS; index++) begin
            read_number(fd, value);
            noise[index] = value;
        end
        expect_field(fd, "mode");
        for (int index = 0; index < MEASUREMENTS; index++) begin
            read_number(fd, value);
            mode[index] = int'(value);
        end
        expect_field(fd, "glitch");
        read_number(fd, glitch_period);
        read_number(fd, glitch_offset);
        if (glitch_period >= 0 && (glitch_offset <= 0 || glitch_offset >= HALF_FRAME_PS - GLITCH_PS))
            garbled($sformatf("record %s: glitch outside the high half", case_name));
        expect_field(fd, "stuck");
        read_number(fd, stuck_period);
        read_number(fd, stuck_count);
        read_number(fd, stuck_level);
        reset_count = 0;
        if (kind == RESET) begin
            expect_field(fd, "resets");
            read_number(fd, value);
            if (value < 1 || value > RESET_LIMIT) garbled("reset count out of range");
            reset_count = int'(value);
            for (int index = 0; index < reset_count; index++) begin
                read_number(fd, value);
                reset_start[index] = value;
                read_number(fd, value);
                reset_end[index] = value;
            end
        end
        expect_field(fd, "expect");
        read_number(fd, value); expect_code = int'(value);
        read_number(fd, value); expect_t0 = int'(value);
        read_number(fd, value); expect_failed = int'(value);
        read_number(fd, value); expect_measurements = int'(value);
        read_number(fd, value); expect_frames = int'(value);
        read_number(fd, value); expect_best = int'(value);
        read_number(fd, value); expect_miss = int'(value);
        expect_field(fd, "trace");
        for (int index = 0; index < 3 * MEASUREMENTS; index++) begin
            read_number(fd, value);
            expect_trace[index] = int'(value);
        end
    endtask

    task automatic read_sweep(input int fd);
        longint value;
        expect_field(fd, "clock");
        read_number(fd, phase);
        read_number(fd, release_time);
        expect_field(fd, "widths");
        read_number(fd, value);
        sweep_count = int'(value);
        read_number(fd, sweep_first);
        read_number(fd, sweep_step);
        expect_field(fd, "reading");
        read_number(fd, value);
        if (value != sweep_count || sweep_count < 2 || sweep_count > 64) garbled("sweep count out of range");
        for (int index = 0; index < sweep_count; index++) begin
            read_number(fd, value);
            sweep_reading[index] = int'(value);
        end
    endtask

    // one record, or found low at the end of the file
    task automatic read_record(input int fd, output bit found);
        string word;
        read_word(fd, word, found);
        if (found) begin
            if (word == "calibration") kind = CALIBRATION;
            else if (word == "reset") kind = RESET;
            else if (word == "sweep") kind = SWEEP;
            else garbled($sformatf("'%s' where a record kind belongs", word));
            read_word(fd, case_name, found);
            if (!found) garbled("record without a name");
            if (kind == SWEEP) read_sweep(fd);
            else read_channel(fd);
            if (phase <= 0 || phase >= CLOCK_PS || release_time < 0 || release_time >= FRAME_PS)
                garbled($sformatf("record %s: clock out of range", case_name));
        end
    endtask

    // monitors

    task automatic check_unknown();
        if (armed && $isunknown(outputs)) begin
            flag_unknown = 1'b1;
            for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
                if ($isunknown(outputs[bit_index])) unknown_bits[bit_index] = 1'b1;
        end
    endtask

    always @(outputs) check_unknown();

    // the logic moves on rising edges, so pairs of outputs are compared between them
    always @(negedge clk)
        if (armed) begin
            check_unknown();
            if (cal1 === 1'b1 && cal4 === 1'b1) flag_both = 1'b1;
            if (busy !== ~done) flag_busy = 1'b1;
        end

    // the analog needs the rest of the low half to settle after trim and steering move
    always @(cal1 or cal4 or trim or done or t0_count or failed)
        if (case_active && rst_n === 1'b1 && !frame_high) begin
            if (($time - fall_time) / CLOCK_PS > latest_move) latest_move = int'(($time - fall_time) / CLOCK_PS);
            if ($time - fall_time > MOVE_LIMIT * CLOCK_PS) flag_late = 1'b1;
        end

    // a glitch on fclk does not end the high half of the frame
    always @(cal1 or cal4 or trim)
        if (armed && rst_n === 1'b1 && (frame_high || fclk !== 1'b0)) flag_moved = 1'b1;

    always @(posedge done)
        if (case_active && rst_n === 1'b1 && !done_seen) begin
            done_seen = 1'b1;
            done_period = period_index;
            frames_seen = fclk_rises;
            #(HALF_PERIOD_PS) done_outputs = outputs;
        end

    // the count of the frame that has just ended, read inside the logic
    always @(posedge clk)
        if (case_active && rst_n === 1'b1 && dut.frame_end === 1'b1 && pending_index >= 0) begin
            seen_reading[pending_index] = int'(dut.reading);
            pending_index = -1;
        end

    // channel

    function automatic longint off_edge(input longint time_ps);
        return (time_ps - origin - phase) % HALF_PERIOD_PS == 0 ? time_ps + 1 : time_ps;
    endfunction

    task automatic on_release();
        measured = 0;
        pending_index = -1;
        fclk_rises = 0;
        done_seen = 1'b0;
        releases_left--;
    endtask

    task automatic drive_resets();
        at(origin + release_time);
        rst_n = 1'b1;
        on_release();
        for (int index = 0; index < reset_count; index++) begin
            at(origin + reset_start[index]);
            rst_n = 1'b0;
            pending_index = -1;
            #1;
            if (outputs !== RESET_OUTPUTS)
                fail($sformatf("reset %0d: outputs %b, not their reset values", index, outputs));
            at(origin + reset_end[index]);
            rst_n = 1'b1;
            on_release();
        end
    endtask

    event resets_start;
    always @(resets_start) drive_resets();

    task automatic start_pulse(input longint rise);
        int index, shape;
        longint ending, width_ps, glitch_start, glitch_end;
        bit glitched;
        shape = DARK;
        ending = rise;
        if (kind == SWEEP) begin
            if (period_index >= 1 && period_index <= sweep_count) begin
                index = period_index - 1;
                pending_index = index;
                shape = NORMAL;
                ending = off_edge(rise + sweep_first + index * sweep_step);
            end
        end else if (rst_n === 1'b1 && !$isunknown({cal1, cal4, trim}) && cal1 !== cal4) begin
            if (measured >= MEASUREMENTS)
                fail($sformatf("more than %0d measured frames", MEASUREMENTS));
            else begin
                index = measured;
                measured++;
                seen_code[index] = int'(trim);
                seen_current[index] = cal4 ? 4 : 1;
                pending_index = index;
                shape = mode[index];
                ending = off_edge(rise + width[cal4 ? 1 : 0][trim] + noise[index]);
            end
        end
        if (stuck_high)
            shape = HIGH;
        else if (kind != SWEEP && stuck_period >= 0 && period_index >= stuck_period
            && period_index < stuck_period + stuck_count)
            shape = stuck_level != 0 ? HELD : LOW;

        // a low glitch on fclk clears the trip latch and holds the reset switch closed for its length,
        // so pw has a gap and a full pulse starts again after it
        glitched = kind != SWEEP && period_index == glitch_period;
        glitch_start = rise + glitch_offset;
        glitch_end = glitch_start + GLITCH_PS;
        if (glitched) begin
            fclk <= #(glitch_start - rise) 1'b0;
            fclk <= #(glitch_end - rise) 1'b1;
        end

        // an unsteered input is dark, and pw then lasts until fclk falls
        case (shape)
            NORMAL: begin
                pw = 1'b1;
                width_ps = ending - rise;
                if (glitched) begin
                    pw <= #((glitch_start < ending ? glitch_start : ending) - rise) 1'b0;
                    pw <= #(glitch_end - rise) 1'b1;
                    ending = off_edge(glitch_end + width_ps);
                end
                if (ending < rise + HALF_FRAME_PS) pw <= #(ending - rise) 1'b0;
                else dark_pending = 1'b1;
            end
            DARK: begin
                pw = 1'b1;
                dark_pending = 1'b1;
                if (glitched) begin
                    pw <= #(glitch_start - rise) 1'b0;
                    pw <= #(glitch_end - rise) 1'b1;
                end
            end
            HIGH: begin
                pw = 1'b1;
                stuck_high = 1'b1;
            end
            HELD: begin
                pw = 1'b1;
                if (period_index == stuck_period + stuck_count - 1) dark_pending = 1'b1;
            end
            default: ;
        endcase
    endtask

    // frames of one case from half a frame before its origin, where fclk falls
    task automatic run_frames(input int last_period, input bit stop_at_done);
        longint base;
        bit finished;
        base = $time + FRAME_PS;
        origin = base + ((HALF_PERIOD_PS - phase - base) % CLOCK_PS + CLOCK_PS) % CLOCK_PS;
        releases_left = 1 + reset_count;
        measured = 0;
        pending_index = -1;
        done_seen = 1'b0;
        stuck_high = 1'b0;
        {flag_unknown, flag_both, flag_moved, flag_busy, flag_late} = '0;
        at(origin - HALF_FRAME_PS);
        case_active = 1'b1;
        fclk = 1'b1;
        frame_high = 1'b1;
        pw = 1'b1;
        dark_pending = 1'b1;
        -> resets_start;

        finished = 1'b0;
        for (period_index = 0; period_index <= last_period && !finished; period_index++) begin
            at(origin + period_index * FRAME_PS);
            fclk = 1'b0;
            frame_high = 1'b0;
            fall_time = $time;
            if (dark_pending) begin
                pw <= #(DARK_DELAY_PS) 1'b0;
                dark_pending = 1'b0;
            end
            finished = stop_at_done && releases_left == 0 && done_seen && period_index > done_period;
            if (!finished) begin
                at(origin + period_index * FRAME_PS + HALF_FRAME_PS);
                fclk = 1'b1;
                frame_high = 1'b1;
                if (rst_n === 1'b1 && !done_seen) fclk_rises++;
                start_pulse($time);
            end
        end
        #(SETTLE_PS);
    endtask

    task automatic end_case();
        if (flag_unknown) fail("an output was unknown");
        if (flag_both) fail("cal1 and cal4 were high together");
        if (flag_moved) fail("trim, cal1 or cal4 moved while fclk was high");
        if (flag_busy) fail("busy was not the complement of done");
        if (flag_late) fail($sformatf("an output moved more than %0d clk periods after the fall of fclk", MOVE_LIMIT));
        rst_n = 1'b0;
        #1;
        case_active = 1'b0;
        frame_high = 1'b0;
        pw = 1'b0;
        stuck_high = 1'b0;
        dark_pending = 1'b0;
        cases++;
    endtask

    // checks

    function automatic string miss_reason(input int error);
        if (expect_failed != 0)
            return $sformatf("ends failed after %0d measured frames, with trim 16 and t0_count 255", expect_measurements);
        if (error > CODE_LIMIT)
            return $sformatf("ends at code %0d, %0d LSB from the best code %0d", expect_code, error, expect_best);
        return $sformatf("ends after %0d frames", expect_frames);
    endfunction

    // a case held to the best code that ends failed, too far from it or too late is a listed miss,
    // and it must still match the Python exactly
    task automatic judge_calibration();
        int error;
        error = expect_code > expect_best ? expect_code - expect_best : expect_best - expect_code;
        if (expect_miss != 0) begin
            misses++;
            $display("miss: %s %s: %s", file_name, case_name, miss_reason(error));
        end
        if (!done_seen) fail("done did not rise");
        else begin
            if (trim !== expect_code[4:0] || t0_count !== expect_t0[7:0] || failed !== expect_failed[0])
                fail($sformatf("code %0d, t0_count %0d and failed %b, expected %0d, %0d and %0d",
                               trim, t0_count, failed, expect_code, expect_t0, expect_failed));
            if (measured != expect_measurements)
                fail($sformatf("%0d measured frames, expected %0d", measured, expect_measurements));
            if (frames_seen != expect_frames)
                fail($sformatf("%0d frames, expected %0d", frames_seen, expect_frames));
            if (cal1 !== 1'b0 || cal4 !== 1'b0 || busy !== 1'b0)
                fail("cal1, cal4 or busy high after done");
            if (outputs !== done_outputs)
                fail($sformatf("outputs moved after done, %b then %b", done_outputs, outputs));
            for (int index = 0; index < measured && index < MEASUREMENTS; index++)
                if (seen_code[index] != expect_trace[3 * index] || seen_current[index] != expect_trace[3 * index + 1]
                    || (expect_trace[3 * index + 2] >= 0 && seen_reading[index] != expect_trace[3 * index + 2]))
                    fail($sformatf("measurement %0d at code %0d, %0d00 nA, read %0d; expected code %0d, %0d00 nA, %0d",
                                   index, seen_code[index], seen_current[index], seen_reading[index],
                                   expect_trace[3 * index], expect_trace[3 * index + 1], expect_trace[3 * index + 2]));
            if (expect_miss == 0) begin
                if (frames_seen > FRAME_LIMIT)
                    fail($sformatf("%0d frames, more than %0d", frames_seen, FRAME_LIMIT));
                if (frames_seen > most_frames) most_frames = frames_seen;
                if (expect_best >= 0) begin
                    error = int'(trim) > expect_best ? int'(trim) - expect_best : expect_best - int'(trim);
                    if (failed !== 1'b0) fail("ended failed");
                    else begin
                        if (error > worst_code_error) worst_code_error = error;
                        if (error > CODE_LIMIT) fail($sformatf("code %0d, best code %0d", trim, expect_best));
                    end
                end
            end
        end
    endtask

    task automatic run_calibration();
        longint last_release;
        last_release = reset_count > 0 ? reset_end[reset_count - 1] : release_time;
        run_frames(int'(last_release / FRAME_PS) + FRAME_LIMIT + 3, 1'b1);
        judge_calibration();
        end_case();
    endtask

    task automatic run_sweep();
        int steps, last_step;
        run_frames(sweep_count + 1, 1'b0);
        steps = 0;
        last_step = -1;
        for (int index = 0; index < sweep_count; index++) begin
            if (seen_reading[index] != sweep_reading[index])
                fail($sformatf("width %0d ps read %0d, expected %0d", sweep_first + index * sweep_step,
                               seen_reading[index], sweep_reading[index]));
            if (index > 0 && seen_reading[index] != seen_reading[index - 1]) begin
                if (seen_reading[index] != seen_reading[index - 1] + 1)
                    fail($sformatf("reading steps from %0d to %0d", seen_reading[index - 1], seen_reading[index]));
                if (last_step >= 0 && (index - last_step) * sweep_step != HALF_PERIOD_PS)
                    fail($sformatf("reading steps %0d ps apart", (index - last_step) * sweep_step));
                last_step = index;
                steps++;
            end
        end
        if (steps * HALF_PERIOD_PS != (sweep_count - 1) * sweep_step)
            fail($sformatf("%0d steps over %0d ps", steps, (sweep_count - 1) * sweep_step));
        end_case();
    endtask

    // runs every case of the files that +list names
    task automatic run_cases();
        string listing, path;
        int list_fd, fd;
        bit found;
        if (!$value$plusargs("list=%s", listing)) $fatal(1, "no +list=FILE");
        list_fd = $fopen(listing, "r");
        if (list_fd == 0) $fatal(1, "cannot open %s", listing);
        while ($fscanf(list_fd, "%s", path) == 1) begin
            file_name = path;
            fd = $fopen(path, "r");
            if (fd == 0) begin
                $display("error: cannot open %s", path);
                $fatal(1, "case file missing");
            end
            read_record(fd, found);
            while (found) begin
                if (kind == SWEEP) run_sweep();
                else run_calibration();
                read_record(fd, found);
            end
            $fclose(fd);
        end
        $fclose(list_fd);
    endtask

    task automatic report();
        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $display("misses = %0d", misses);
        $display("frames = %0d", most_frames);
        $display("move_cycles = %0d", latest_move);
        $display("code_err_lsb = %0d", worst_code_error);
    endtask
