module biglum_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fclk,
    input  logic       pw,
    // release is a Verilog keyword, so the port has an escaped name
    output logic       \release ,
    output logic       cal1,
    output logic       cal4,
    output logic [4:0] trim,
    output logic       busy,
    output logic       done,
    output logic [7:0] t0_count,
    output logic       failed
);

    // 300 fC gives Q (1/100 nA - 1/400 nA) = 2.25 us, in 10 ns half periods
    localparam logic [8:0] TARGET = 9'd225;
    localparam logic [4:0] MID_CODE = 5'd16;
    localparam logic [7:0] T0_FAILED = 8'd255;
    localparam logic [7:0] T0_LARGEST = 8'd254;
    localparam logic [9:0] COUNT_FULL = 10'd1023;
    localparam logic [2:0] SEARCH_PAIRS = 3'd5;

    // valid readings in half periods
    localparam logic [10:0] SINGLE_LOW = 11'd200, SINGLE_HIGH = 11'd700;
    localparam logic [10:0] QUADRUPLE_LOW = 11'd50, QUADRUPLE_HIGH = 11'd300;
    localparam logic [8:0]  DIFFERENCE_LOW = 9'd150, DIFFERENCE_HIGH = 9'd330;

    // fclk counts as fallen only when it is seen low on this many rising clk edges in a row
    localparam logic [1:0] LOW_SAMPLES_LAST = 2'd3;

    // rising clk edges from the synchronised rise of fclk to release, 560 ns, above six time constants
    // of the boosted reset loop at every corner
    localparam logic [4:0] RELEASE_COUNT = 5'd28;

    // datapath widths: six pairs of codes up to 31 and differences up to 330
    localparam int ACC = 28;
    localparam int FACTOR = 11;

    typedef enum logic [1:0] {WAITING, MEASURING, FINISHED} state_t;

    typedef enum logic [4:0] {
        IDLE,
        DIFFERENCE,
        SUM_CODE, SUM_DIFFERENCE, SUM_SQUARE, SUM_PRODUCT,
        SLOPE_PRODUCT, SLOPE_CROSS,
        SPREAD_SQUARE, SPREAD_CROSS,
        NUMERATOR_SPREAD, NUMERATOR_PRODUCT, NUMERATOR_CROSS,
        DIVIDEND,
        DIVIDE_CODE,
        T0_QUADRUPLE, T0_SINGLE,
        DIVIDE_T0
    } step_t;

    // reset release synchroniser
    logic reset_meta, reset_n_sync;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {reset_n_sync, reset_meta} <= 2'b00;
        else        {reset_n_sync, reset_meta} <= {reset_meta, 1'b1};

    // frame clock synchroniser and glitch filter
    logic fclk_meta, fclk_sync;
    always_ff @(posedge clk or negedge reset_n_sync)
        if (!reset_n_sync) {fclk_sync, fclk_meta} <= 2'b00;
        else               {fclk_sync, fclk_meta} <= {fclk_meta, fclk};

    logic       fclk_high;
    logic [1:0] low_run;

    wire frame_end = fclk_high && !fclk_sync && low_run == LOW_SAMPLES_LAST;
    wire fclk_glitch = fclk_high && fclk_sync && low_run != 2'd0;

    always_ff @(posedge clk or negedge reset_n_sync)
        if (!reset_n_sync) begin
            fclk_high <= 1'b0;
            low_run <= '0;
        end else if (fclk_sync) begin
            fclk_high <= 1'b1;
            low_run <= '0;
        end else if (frame_end) begin
            fclk_high <= 1'b0;
            low_run <= '0;
        end else if (fclk_high) begin
            low_run <= low_run + 2'd1;
        end

    // release, straight from its flop because it drives the reset switch's gates
    logic [1:0] fclk_sampled;
    logic       release_armed;
    logic [4:0] release_wait;

    // fclk_sync holds its reset value for two edges after the release of rst_n, so release is armed only by a
    // low seen after that, and a release of rst_n in the high half gives none in that frame. A low in the high
    // half disarms it until the glitch filter has ended the frame.
    always_ff @(posedge clk or negedge reset_n_sync)
        if (!reset_n_sync) begin
            fclk_sampled <= 2'b00;
            release_armed <= 1'b0;
            release_wait <= '0;
            \release <= 1'b0;
        end else begin
            fclk_sampled <= {fclk_sampled[0], 1'b1};
            if (!fclk_sync) begin
                \release <= 1'b0;
                release_wait <= '0;
                release_armed <= fclk_sampled[1] && !fclk_high;
            end else if (release_armed) begin
                if (release_wait == RELEASE_COUNT - 5'd1) begin
                    \release <= 1'b1;
                    release_armed <= 1'b0;
                end else
                    release_wait <= release_wait + 5'd1;
            end
        end

    // pw synchronisers, one on each clk edge
    logic rise_meta, rise_sync, rise_last;
    always_ff @(posedge clk or negedge reset_n_sync)
        if (!reset_n_sync) {rise_last, rise_sync, rise_meta} <= 3'b000;
        else               {rise_last, rise_sync, rise_meta} <= {rise_sync, rise_meta, pw};

    logic fall_meta, fall_sync, fall_last;
    always_ff @(negedge clk or negedge reset_n_sync)
        if (!reset_n_sync) {fall_last, fall_sync, fall_meta} <= 3'b000;
        else               {fall_last, fall_sync, fall_meta} <= {fall_sync, fall_meta, pw};

    // half period counts, and rises of pw seen on each edge, cleared after each frame's end
    logic       clear_fall;
    logic [9:0] count_rise, count_fall;
    logic       pulse_started, pulse_ended, disturbed;
    logic       fall_started, fall_twice;

    always_ff @(posedge clk or negedge reset_n_sync)
        if (!reset_n_sync)               count_rise <= '0;
        else if (frame_end)              count_rise <= '0;
        else if (rise_sync && count_rise != COUNT_FULL) count_rise <= count_rise + 10'd1;

    always_ff @(negedge clk or negedge reset_n_sync)
        if (!reset_n_sync) begin
            count_fall <= '0;
            fall_started <= 1'b0;
            fall_twice <= 1'b0;
        end else if (clear_fall) begin
            count_fall <= '0;
            fall_started <= 1'b0;
            fall_twice <= 1'b0;
        end else begin
            if (fall_sync && count_fall != COUNT_FULL) count_fall <= count_fall + 10'd1;
            if (fall_sync && !fall_last) begin
                fall_started <= 1'b1;
                if (fall_started) fall_twice <= 1'b1;
            end
        end

    // a reading counts only if pw ended while fclk was still high, and a frame in which fclk
    // glitched low or pw rose twice has none
    always_ff @(posedge clk or negedge reset_n_sync)
        if (!reset_n_sync) begin
            pulse_started <= 1'b0;
            pulse_ended <= 1'b0;
            disturbed <= 1'b0;
        end else if (frame_end) begin
            pulse_started <= 1'b0;
            pulse_ended <= 1'b0;
            disturbed <= 1'b0;
        end else begin
            if (rise_sync && !rise_last) pulse_started <= 1'b1;
            if (rise_last && !rise_sync && fclk_sync) pulse_ended <= 1'b1;
            if (fclk_glitch || (rise_sync && !rise_last && pulse_started)) disturbed <= 1'b1;
        end

    // the falling-edge signals are held on the rising edge, so the paths from them take a whole period
    logic [9:0] count_fall_held;
    logic       fall_twice_held;
    always_ff @(posedge clk or negedge reset_n_sync)
        if (!reset_n_sync) {fall_twice_held, count_fall_held} <= '0;
        else               {fall_twice_held, count_fall_held} <= {fall_twice, count_fall};

    always_ff @(posedge clk or negedge reset_n_sync)
        if (!reset_n_sync) clear_fall <= 1'b0;
        else               clear_fall <= frame_end;

    wire [10:0] reading = {1'b0, count_rise} + {1'b0, count_fall_held};
    wire frame_clean = pulse_ended && !disturbed && !fall_twice_held;
    wire single_valid = frame_clean && reading >= SINGLE_LOW && reading <= SINGLE_HIGH;
    wire quadruple_valid = frame_clean && reading >= QUADRUPLE_LOW && reading <= QUADRUPLE_HIGH;

    // search and fit registers
    state_t state;
    step_t  step;
    logic   loading;
    logic   retried;
    logic   single_again;
    logic [2:0]  pairs;
    logic [9:0]  n1;
    logic [8:0]  n4;
    logic [8:0]  difference;
    logic [7:0]  sum_code;
    logic [12:0] sum_square;
    logic [10:0] sum_difference;
    logic [15:0] sum_product;
    logic signed [19:0] slope;

    // shared adder: the accumulator plus or minus a shifted multiplicand
    logic signed [ACC-1:0] acc, multiplicand;
    logic [FACTOR-1:0] multiplier;
    logic [3:0] iterations;

    wire dividing = step == DIVIDE_CODE || step == DIVIDE_T0;

    // operands of each multiply step: acc = preset unless the step accumulates, then acc +- operand factor
    logic signed [ACC-1:0] preset, operand;
    logic [FACTOR-1:0] factor;
    logic negate, accumulate;

    always_comb begin
        preset = '0;
        operand = '0;
        factor = '0;
        negate = 1'b0;
        accumulate = 1'b0;
        case (step)
            DIFFERENCE:        begin preset = ACC'(n1); operand = ACC'(n4); factor = 1; negate = 1'b1; end
            SUM_CODE:          begin preset = ACC'(sum_code); operand = ACC'(trim); factor = 1; end
            SUM_DIFFERENCE:    begin preset = ACC'(sum_difference); operand = ACC'(difference); factor = 1; end
            SUM_SQUARE:        begin preset = ACC'(sum_square); operand = ACC'(trim); factor = FACTOR'(trim); end
            SUM_PRODUCT:       begin preset = ACC'(sum_product); operand = ACC'(difference); factor = FACTOR'(trim); end
            SLOPE_PRODUCT:     begin operand = ACC'(sum_product); factor = FACTOR'(pairs); end
            SLOPE_CROSS:       begin operand = ACC'(sum_difference); factor = FACTOR'(sum_code); negate = 1'b1; accumulate = 1'b1; end
            SPREAD_SQUARE:     begin operand = ACC'(sum_square); factor = FACTOR'(pairs); end
            SPREAD_CROSS:      begin operand = ACC'(sum_code); factor = FACTOR'(sum_code); negate = 1'b1; accumulate = 1'b1; end
            NUMERATOR_SPREAD:  begin operand = acc; factor = FACTOR'(TARGET); end
            NUMERATOR_PRODUCT: begin operand = ACC'(sum_product); factor = FACTOR'(sum_code); accumulate = 1'b1; end
            NUMERATOR_CROSS:   begin operand = ACC'(sum_square); factor = sum_difference; negate = 1'b1; accumulate = 1'b1; end
            DIVIDEND:          begin preset = ACC'(slope); operand = acc; factor = 2; end
            T0_QUADRUPLE:      begin preset = 1; operand = ACC'(n4); factor = 4; end
            T0_SINGLE:         begin operand = ACC'(n1); factor = 1; negate = 1'b1; accumulate = 1'b1; end
            default: ;
        endcase
    end

    // dividing keeps the difference where it is not negative and shifts the quotient bit in
    wire subtract = dividing || (step != IDLE && negate);
    wire signed [ACC-1:0] addend = (dividing || multiplier[0]) ? multiplicand : '0;
    wire signed [ACC-1:0] total = acc + (subtract ? ~addend : addend) + ACC'(subtract);
    wire quotient_bit = !total[ACC-1];

    // search code for the next pair from the one just read, and the fitted code
    wire [4:0] search_bit = 5'b10000 >> pairs;
    wire [4:0] search_kept = difference <= TARGET ? trim : trim & ~search_bit;
    wire [4:0] fitted_code = multiplier[5] ? 5'd31 : multiplier[4:0];
    wire [8:0] t0_quotient = multiplier[8:0];

    wire acc_negative = acc[ACC-1];
    wire difference_valid = !acc_negative && acc[ACC-2:9] == '0 && acc[8:0] >= DIFFERENCE_LOW && acc[8:0] <= DIFFERENCE_HIGH;

    task automatic finish_failed();
        state <= FINISHED;
        step <= IDLE;
        cal1 <= 1'b0;
        cal4 <= 1'b0;
        trim <= MID_CODE;
        t0_count <= T0_FAILED;
        failed <= 1'b1;
        busy <= 1'b0;
        done <= 1'b1;
    endtask

    // an invalid reading is measured once more at the same code and current
    task automatic reading_invalid();
        if (retried) finish_failed();
        else begin
            retried <= 1'b1;
            step <= IDLE;
        end
    endtask

    task automatic next_step(input step_t following);
        step <= following;
        loading <= 1'b1;
    endtask

    always_ff @(posedge clk or negedge reset_n_sync) begin
        if (!reset_n_sync) begin
            state <= WAITING;
            step <= IDLE;
            loading <= 1'b0;
            retried <= 1'b0;
            single_again <= 1'b0;
            pairs <= '0;
            n1 <= '0;
            n4 <= '0;
            difference <= '0;
            sum_code <= '0;
            sum_square <= '0;
            sum_difference <= '0;
            sum_product <= '0;
            slope <= '0;
            acc <= '0;
            multiplicand <= '0;
            multiplier <= '0;
            iterations <= '0;
            cal1 <= 1'b0;
            cal4 <= 1'b0;
            trim <= MID_CODE;
            busy <= 1'b1;
            done <= 1'b0;
            t0_count <= '0;
            failed <= 1'b0;
        end else if (state == WAITING) begin
            if (frame_end) begin
                state <= MEASURING;
                trim <= MID_CODE;
                cal1 <= 1'b1;
            end
        end else if (state == MEASURING) begin
            if (step == IDLE) begin
                if (frame_end) begin
                    if (!cal4) begin
                        if (single_valid && single_again) begin
                            n1 <= reading[9:0];
                            single_again <= 1'b0;
                            next_step(DIFFERENCE);
                        end else if (single_valid) begin
                            n1 <= reading[9:0];
                            cal1 <= 1'b0;
                            cal4 <= 1'b1;
                        end else
                            reading_invalid();
                    end else begin
                        if (quadruple_valid) begin
                            n4 <= reading[8:0];
                            next_step(DIFFERENCE);
                        end else
                            reading_invalid();
                    end
                end
            end else if (loading) begin
                loading <= 1'b0;
                if (step == DIVIDE_CODE) begin
                    multiplicand <= ACC'(slope) <<< 6;
                    multiplier <= '0;
                    iterations <= 4'd6;
                end else if (step == DIVIDE_T0) begin
                    multiplicand <= ACC'(3) <<< 8;
                    multiplier <= '0;
                    iterations <= 4'd9;
                end else begin
                    if (!accumulate) acc <= preset;
                    multiplicand <= operand;
                    multiplier <= factor;
                end
            end else if (dividing && iterations != 4'd0) begin
                if (quotient_bit) acc <= total;
                multiplier <= {multiplier[FACTOR-2:0], quotient_bit};
                multiplicand <= multiplicand >>> 1;
                iterations <= iterations - 4'd1;
            end else if (!dividing && multiplier != '0) begin
                acc <= total;
                multiplicand <= multiplicand <<< 1;
                multiplier <= multiplier >> 1;
            end else begin
                // the step's product or quotient is complete
                case (step)
                    DIFFERENCE:
                        if (difference_valid) begin
                            difference <= acc[8:0];
                            next_step(SUM_CODE);
                        end else begin
                            reading_invalid();
                            // the 100 nA pulse is four times longer, so it is the likelier to have been
                            // disturbed; it is measured again and n4 kept
                            if (!retried) begin
                                single_again <= 1'b1;
                                cal1 <= 1'b1;
                                cal4 <= 1'b0;
                            end
                        end
                    SUM_CODE: begin
                        sum_code <= acc[7:0];
                        next_step(SUM_DIFFERENCE);
                    end
                    SUM_DIFFERENCE: begin
                        sum_difference <= acc[10:0];
                        next_step(SUM_SQUARE);
                    end
                    SUM_SQUARE: begin
                        sum_square <= acc[12:0];
                        next_step(SUM_PRODUCT);
                    end
                    SUM_PRODUCT: begin
                        sum_product <= acc[15:0];
                        pairs <= pairs + 3'd1;
                        if (pairs < SEARCH_PAIRS - 3'd1) begin
                            trim <= search_kept | (search_bit >> 1);
                            cal1 <= 1'b1;
                            cal4 <= 1'b0;
                            step <= IDLE;
                        end else
                            next_step(SLOPE_PRODUCT);
                    end
                    SLOPE_PRODUCT: next_step(SLOPE_CROSS);
                    SLOPE_CROSS:
                        if (acc_negative || acc == '0)
                            finish_failed();
                        else begin
                            slope <= acc[19:0];
                            next_step(SPREAD_SQUARE);
                        end
                    SPREAD_SQUARE: next_step(SPREAD_CROSS);
                    SPREAD_CROSS: next_step(NUMERATOR_SPREAD);
                    NUMERATOR_SPREAD: next_step(NUMERATOR_PRODUCT);
                    NUMERATOR_PRODUCT: next_step(NUMERATOR_CROSS);
                    NUMERATOR_CROSS:
                        if (acc_negative) begin
                            // the line reaches the target below code 0
                            multiplier <= '0;
                            step <= DIVIDE_CODE;
                            iterations <= '0;
                        end else
                            next_step(DIVIDEND);
                    DIVIDEND: next_step(DIVIDE_CODE);
                    DIVIDE_CODE: begin
                        trim <= fitted_code;
                        if (pairs == SEARCH_PAIRS) begin
                            cal1 <= 1'b1;
                            cal4 <= 1'b0;
                            step <= IDLE;
                        end else
                            next_step(T0_QUADRUPLE);
                    end
                    T0_QUADRUPLE: next_step(T0_SINGLE);
                    T0_SINGLE:
                        if (acc_negative) begin
                            multiplier <= '0;
                            step <= DIVIDE_T0;
                            iterations <= '0;
                        end else
                            next_step(DIVIDE_T0);
                    DIVIDE_T0: begin
                        state <= FINISHED;
                        step <= IDLE;
                        cal1 <= 1'b0;
                        cal4 <= 1'b0;
                        t0_count <= t0_quotient > {1'b0, T0_LARGEST} ? T0_LARGEST : t0_quotient[7:0];
                        busy <= 1'b0;
                        done <= 1'b1;
                    end
                    default: step <= IDLE;
                endcase
            end
        end
    end

endmodule
