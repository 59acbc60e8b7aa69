    localparam longint CLOCK_PS = 20_000;
    localparam longint HALF_PERIOD_PS = CLOCK_PS / 2;
    localparam longint FRAME_PS = 20_000_000;
    localparam longint HALF_FRAME_PS = FRAME_PS / 2;
    localparam longint GATE_DELAY_PS = 1_000;
    localparam longint SETTLE_PS = 200_000;
    localparam int CODES = 32;
    localparam longint GLITCH_PS = 5_000;
    localparam longint SPIKE_MARGIN_PS = 1_000_000;
    localparam int MEASUREMENTS = 13;
    localparam int FRAME_LIMIT = 14;
    localparam int CODE_LIMIT = 1;
    localparam int MOVE_LIMIT = 200;
    localparam int RESET_LIMIT = 4;
    localparam int NORMAL = 0, DARK = 1, LOW = 2, HIGH = 3, HELD = 4;
    localparam int CALIBRATION = 0, RESET = 1, SWEEP = 2;
    localparam int FREE = 0, FORCED_LOW = 1, FORCED_HIGH = 2;

    // release timing in rising clk edges: release rises on the 30th after a rise of fclk and falls on the third
    // after a fall, and the first sample of fclk is taken on the third after the release of rst_n
    localparam int RELEASE_EDGES = 30;
    localparam int FALL_EDGES = 3;
    localparam int RESET_EDGES = 3;

    // a high glitch of fclk over fewer rising clk edges than the count of 28 gives no release
    localparam longint SPIKE_LONGEST_PS = (RELEASE_EDGES - 3) * CLOCK_PS;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       fclk;
    logic       pw;
    logic       \release ;
    logic       cal1, cal4, busy, done, failed;
    logic [4:0] trim;
    logic [7:0] t0_count;

    biglum_cal dut (.*);

    // rising clk edges at 10 ns + k 20 ns
    always #(HALF_PERIOD_PS) clk = ~clk;

    localparam int OUTPUT_BITS = 19;
    localparam logic [OUTPUT_BITS-1:0] RESET_OUTPUTS = {1'b0, 1'b0, 1'b0, 5'd16, 1'b1, 1'b0, 8'd0, 1'b0};
    wire [OUTPUT_BITS-1:0] outputs = {\release , cal1, cal4, trim, busy, done, t0_count, failed};

    // release runs on after done, the rest must hold
    wire [OUTPUT_BITS-2:0] results = outputs[OUTPUT_BITS-2:0];

    // case data
    int          kind;
    string       file_name, case_name;
    longint      phase, reset_release;
    longint      width [2][CODES];
    longint      noise [MEASUREMENTS];
    int          mode [MEASUREMENTS];
    longint      glitch_period, glitch_offset;
    longint      spike_period, spike_offset, spike_length;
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
    int     reset_releases_left;
    int     measured;
    int     pending_index;
    bit     stuck_high;
    int     seen_code [MEASUREMENTS], seen_current [MEASUREMENTS];
    int     seen_reading [64];
    int     fclk_rises, frames_seen, done_period;
    bit     done_seen;
    logic [OUTPUT_BITS-2:0] done_results;
    bit     flag_unknown, flag_both, flag_moved, flag_busy, flag_late;
    bit     glitch_applied, spike_applied;

    // channel state
    int     forced = FREE;
    bit     tripped = 1'b0;
    bit     integrating = 1'b0;
    longint trip_width = -1;
    int     integration = 0;
    int     trip_request = -1;

    // release expected in the running frame
    longint reset_release_time;
    bit     release_expected, release_rose, release_fell, release_stray;
    longint release_rise_at, release_fall_at;
    int     release_pulses = 0;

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
        read_number(fd, reset_release);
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
        if (glitch_period >= 0 && (glitch_offset <= CLOCK_PS || glitch_offset >= HALF_FRAME_PS - GLITCH_PS))
            garbled($sformatf("record %s: glitch outside the high half", case_name));
        expect_field(fd, "spike");
        read_number(fd, spike_period);
        read_number(fd, spike_offset);
        read_number(fd, spike_length);
        if (spike_period >= 0 && (spike_length <= 0 || spike_length > SPIKE_LONGEST_PS || spike_offset < SPIKE_MARGIN_PS
                                  || spike_offset + spike_length > HALF_FRAME_PS - SPIKE_MARGIN_PS))
            garbled($sformatf("record %s: spike outside the low half or longer than %0d ps", case_name,
                              SPIKE_LONGEST_PS));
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
        read_number(fd, reset_release);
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
            glitch_period = -1;
            spike_period = -1;
            read_word(fd, case_name, found);
            if (!found) garbled("record without a name");
            if (kind == SWEEP) read_sweep(fd);
            else read_channel(fd);
            if (phase <= 0 || phase >= CLOCK_PS || reset_release < 0 || reset_release >= FRAME_PS)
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
            #(HALF_PERIOD_PS) done_results = results;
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

    // the count-th rising clk edge after a time
    function automatic longint clock_edge_after(input longint time_ps, input int count);
        return time_ps + CLOCK_PS - ((time_ps - HALF_PERIOD_PS) % CLOCK_PS + CLOCK_PS) % CLOCK_PS
               + (count - 1) * CLOCK_PS;
    endfunction

    function automatic logic channel_pw();
        if (forced == FORCED_HIGH) return 1'b1;
        if (forced == FORCED_LOW) return 1'b0;
        return \release === 1'b1 && fclk === 1'b1 && !tripped;
    endfunction

    // pw = release and fclk and not tripped, with the delay of the buffer and ctrl's gates. fclk low clears the
    // trip latch, and each start of integration sets up its own trip, so a glitch that the logic misses
    // starts a full pulse again after it.
    always @(\release or fclk or tripped or forced)
        if (case_active) begin
            if (fclk !== 1'b1) tripped = 1'b0;
            if (\release === 1'b1 && fclk === 1'b1 && !tripped) begin
                if (!integrating) begin
                    integrating = 1'b1;
                    integration++;
                    if (trip_width >= 0)
                        trip_request <= #(off_edge($time + GATE_DELAY_PS + trip_width) - GATE_DELAY_PS - $time)
                            integration;
                end
            end else
                integrating = 1'b0;
            pw <= #(GATE_DELAY_PS) channel_pw();
        end

    always @(trip_request)
        if (integrating && trip_request == integration) tripped = 1'b1;

    task automatic on_reset_release();
        measured = 0;
        pending_index = -1;
        fclk_rises = 0;
        done_seen = 1'b0;
        reset_release_time = $time;
        reset_releases_left--;
    endtask

    task automatic drive_resets();
        at(origin + reset_release);
        rst_n = 1'b1;
        on_reset_release();
        for (int index = 0; index < reset_count; index++) begin
            at(origin + reset_start[index]);
            rst_n = 1'b0;
            pending_index = -1;
            #1;
            if (outputs !== RESET_OUTPUTS)
                fail($sformatf("reset %0d: outputs %b, not their reset values", index, outputs));
            at(origin + reset_end[index]);
            rst_n = 1'b1;
            on_reset_release();
        end
    endtask

    event resets_start;
    always @(resets_start) drive_resets();

    // the input of one high half, with the trip set up from the rise of release. vvp 13.0 gives a wrong
    // $isunknown of a concatenation, so the steering is tested for x by its parity.
    task automatic start_frame(input longint rise);
        int index, shape;
        longint width_ps;
        shape = DARK;
        width_ps = -1;
        if (kind == SWEEP) begin
            if (period_index >= 1 && period_index <= sweep_count) begin
                index = period_index - 1;
                pending_index = index;
                shape = NORMAL;
                width_ps = sweep_first + index * sweep_step;
            end
        end else if (rst_n === 1'b1 && ^{cal1, cal4, trim} !== 1'bx && cal1 !== cal4) begin
            if (measured >= MEASUREMENTS)
                fail($sformatf("more than %0d measured frames", MEASUREMENTS));
            else begin
                index = measured;
                measured++;
                seen_code[index] = int'(trim);
                seen_current[index] = cal4 ? 4 : 1;
                pending_index = index;
                shape = mode[index];
                width_ps = width[cal4 ? 1 : 0][trim] + noise[index];
            end
        end
        if (stuck_high)
            shape = HIGH;
        else if (stuck_at(period_index))
            shape = stuck_level != 0 ? HELD : LOW;

        // an unsteered input is dark, and pw then lasts until fclk falls
        trip_width = shape == NORMAL ? width_ps : -1;
        case (shape)
            LOW: forced = FORCED_LOW;
            HIGH: begin
                forced = FORCED_HIGH;
                stuck_high = 1'b1;
            end
            HELD: forced = FORCED_HIGH;
            default: forced = FREE;
        endcase

        if (kind != SWEEP && period_index == glitch_period) begin
            fclk <= #(glitch_offset) 1'b0;
            fclk <= #(glitch_offset + GLITCH_PS) 1'b1;
            glitch_applied = 1'b1;
        end
    endtask

    function automatic bit stuck_at(input int period);
        return kind != SWEEP && stuck_period >= 0 && period >= stuck_period && period < stuck_period + stuck_count;
    endfunction

    // release checks

    task automatic finish_release();
        if (release_expected && !release_rose)
            fail($sformatf("release did not rise at %0t", release_rise_at));
        else if (release_rose && !release_fell)
            fail($sformatf("release did not fall at %0t", release_fall_at));
        release_expected = 1'b0;
        release_rose = 1'b0;
        release_fell = 1'b0;
    endtask

    // A low glitch caught on a rising clk edge ends release two edges later, as does the fall of fclk, and an
    // assertion of rst_n ends it at once. Release rises only if rst_n was released long enough before the rise
    // of fclk for the logic to have sampled fclk low.
    task automatic plan_release(input longint rise);
        longint kill, edge_time, assertion;
        finish_release();
        kill = clock_edge_after(rise + HALF_FRAME_PS, FALL_EDGES);
        if (kind != SWEEP && period_index == glitch_period) begin
            edge_time = clock_edge_after(rise + glitch_offset, 1);
            if (edge_time < rise + glitch_offset + GLITCH_PS && edge_time + (FALL_EDGES - 1) * CLOCK_PS < kill)
                kill = edge_time + (FALL_EDGES - 1) * CLOCK_PS;
        end
        for (int index = 0; index < reset_count; index++) begin
            assertion = origin + reset_start[index];
            if (assertion > rise && assertion < kill) kill = assertion;
        end
        release_rise_at = clock_edge_after(rise, RELEASE_EDGES);
        release_fall_at = kill;
        release_expected = rst_n === 1'b1 && clock_edge_after(reset_release_time, RESET_EDGES) < rise
                           && release_rise_at < kill;
    endtask

    always @(\release )
        if (case_active) begin
            if (\release === 1'b1) begin
                release_pulses++;
                if (release_expected && !release_rose && $time == release_rise_at)
                    release_rose = 1'b1;
                else begin
                    release_stray = 1'b1;
                    if (release_expected)
                        fail($sformatf("release rose at %0t, expected at %0t", $time, release_rise_at));
                    else
                        fail($sformatf("release rose at %0t, in a frame without one", $time));
                end
            end else if (\release === 1'b0) begin
                if (release_stray)
                    release_stray = 1'b0;
                else if (release_rose && !release_fell && $time == release_fall_at)
                    release_fell = 1'b1;
                else
                    fail($sformatf("release fell at %0t, expected at %0t", $time, release_fall_at));
            end
        end

    // frames of one case from half a frame before its origin, where fclk falls
    task automatic run_frames(input int last_period, input bit stop_at_done);
        longint base;
        bit finished;
        base = $time + FRAME_PS;
        origin = base + ((HALF_PERIOD_PS - phase - base) % CLOCK_PS + CLOCK_PS) % CLOCK_PS;
        reset_releases_left = 1 + reset_count;
        reset_release_time = origin + FRAME_PS;
        measured = 0;
        pending_index = -1;
        done_seen = 1'b0;
        stuck_high = 1'b0;
        {flag_unknown, flag_both, flag_moved, flag_busy, flag_late, glitch_applied, spike_applied} = '0;
        {release_expected, release_rose, release_fell, release_stray} = '0;
        forced = FREE;
        tripped = 1'b0;
        integrating = 1'b0;
        trip_width = -1;
        at(origin - HALF_FRAME_PS);
        case_active = 1'b1;
        fclk = 1'b1;
        frame_high = 1'b1;
        -> resets_start;

        // on to a fall of fclk, and two frames after done, so that release is seen in a whole frame after it
        finished = 1'b0;
        for (period_index = 0; period_index <= last_period && !finished; period_index++) begin
            at(origin + period_index * FRAME_PS);
            fclk = 1'b0;
            frame_high = 1'b0;
            fall_time = $time;
            if (forced == FORCED_LOW || (forced == FORCED_HIGH && !stuck_high && !stuck_at(period_index)))
                forced = FREE;
            if (kind != SWEEP && period_index == spike_period) begin
                fclk <= #(spike_offset) 1'b1;
                fclk <= #(spike_offset + spike_length) 1'b0;
                spike_applied = 1'b1;
            end
            finished = period_index == last_period
                       || (stop_at_done && reset_releases_left == 0 && done_seen && period_index > done_period + 1);
            if (!finished) begin
                at(origin + period_index * FRAME_PS + HALF_FRAME_PS);
                fclk = 1'b1;
                frame_high = 1'b1;
                if (rst_n === 1'b1 && !done_seen) fclk_rises++;
                plan_release($time);
                start_frame($time);
            end
        end
        #(SETTLE_PS);
        finish_release();
    endtask

    task automatic end_case();
        if (flag_unknown) fail("an output was unknown");
        if (flag_both) fail("cal1 and cal4 were high together");
        if (flag_moved) fail("trim, cal1 or cal4 moved while fclk was high");
        if (flag_busy) fail("busy was not the complement of done");
        if (flag_late) fail($sformatf("an output moved more than %0d clk periods after the fall of fclk", MOVE_LIMIT));
        if (kind != SWEEP && glitch_period >= 0 && !glitch_applied) fail("the case ended before its glitch of fclk");
        if (kind != SWEEP && spike_period >= 0 && !spike_applied) fail("the case ended before its spike of fclk");
        rst_n = 1'b0;
        #1;
        case_active = 1'b0;
        frame_high = 1'b0;
        pw = 1'b0;
        forced = FREE;
        stuck_high = 1'b0;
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
            if (results !== done_results)
                fail($sformatf("outputs moved after done, %b then %b", done_results, results));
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
        last_release = reset_count > 0 ? reset_end[reset_count - 1] : reset_release;
        run_frames(int'(last_release / FRAME_PS) + FRAME_LIMIT + 4, 1'b1);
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
        $display("releases = %0d", release_pulses);
    endtask
