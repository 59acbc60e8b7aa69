module biglum_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fclk,
    input  logic       pw,
    output logic       cal1,
    output logic       cal4,
    output logic [4:0] trim,
    output logic       busy,
    output logic       done,
    output logic [7:0] t0_count
);

    // 300 fC gives Q (1/100 nA - 1/400 nA) = 2.25 us, in 10 ns half periods
    localparam logic [11:0] TARGET = 12'd225;
    localparam logic [4:0]  MID_CODE = 5'd16;
    localparam logic [7:0]  T0_FAILED = 8'd255;
    localparam logic [7:0]  T0_LARGEST = 8'd254;
    localparam logic [9:0]  COUNT_FULL = 10'd1023;

    typedef enum logic [1:0] {WAITING, MEASURING, FINISHED} state_t;

    // reset release synchroniser
    logic reset_meta, reset_n_sync;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {reset_n_sync, reset_meta} <= 2'b00;
        else        {reset_n_sync, reset_meta} <= {reset_meta, 1'b1};

    // frame clock synchroniser
    logic fclk_meta, fclk_sync, fclk_last;
    always_ff @(posedge clk or negedge reset_n_sync)
        if (!reset_n_sync) {fclk_last, fclk_sync, fclk_meta} <= 3'b000;
        else               {fclk_last, fclk_sync, fclk_meta} <= {fclk_sync, fclk_meta, fclk};

    wire frame_end = fclk_last & ~fclk_sync;

    // pw synchronisers, one on each clk edge
    logic rise_meta, rise_sync, rise_last;
    always_ff @(posedge clk or negedge reset_n_sync)
        if (!reset_n_sync) {rise_last, rise_sync, rise_meta} <= 3'b000;
        else               {rise_last, rise_sync, rise_meta} <= {rise_sync, rise_meta, pw};

    logic fall_meta, fall_sync;
    always_ff @(negedge clk or negedge reset_n_sync)
        if (!reset_n_sync) {fall_sync, fall_meta} <= 2'b00;
        else               {fall_sync, fall_meta} <= {fall_meta, pw};

    // half period counts, cleared after each frame's reading
    logic       clear_fall;
    logic [9:0] count_rise, count_fall;
    logic       pulse_ended;

    always_ff @(posedge clk or negedge reset_n_sync)
        if (!reset_n_sync)               count_rise <= '0;
        else if (frame_end)              count_rise <= '0;
        else if (rise_sync && count_rise != COUNT_FULL) count_rise <= count_rise + 10'd1;

    always_ff @(negedge clk or negedge reset_n_sync)
        if (!reset_n_sync)               count_fall <= '0;
        else if (clear_fall)             count_fall <= '0;
        else if (fall_sync && count_fall != COUNT_FULL) count_fall <= count_fall + 10'd1;

    // a reading counts only if pw ended while fclk was still high
    always_ff @(posedge clk or negedge reset_n_sync)
        if (!reset_n_sync)                       pulse_ended <= 1'b0;
        else if (frame_end)                      pulse_ended <= 1'b0;
        else if (rise_last && !rise_sync && fclk_sync) pulse_ended <= 1'b1;

    // the falling-edge count is held on the rising edge, so the search's paths from it take a whole period
    logic [9:0] count_fall_held;
    always_ff @(posedge clk or negedge reset_n_sync)
        if (!reset_n_sync) count_fall_held <= '0;
        else               count_fall_held <= count_fall;

    wire [10:0] reading = {1'b0, count_rise} + {1'b0, count_fall_held};
    wire reading_valid = pulse_ended && reading != 11'd0
                         && count_rise != COUNT_FULL && count_fall_held != COUNT_FULL;

    // search registers
    state_t      state;
    logic [3:0]  measurement;
    logic [4:0]  trial;
    logic [10:0] n1;
    logic [4:0]  search_code;
    logic [10:0] search_n1, search_n4;
    logic [4:0]  corrective_code;

    wire  [2:0]  pair = measurement[3:1];
    wire  [2:0]  bit_index = 3'd4 - pair;
    wire signed [11:0] difference = $signed({1'b0, n1}) - $signed({1'b0, reading});
    wire         bit_kept = difference <= $signed(TARGET);
    wire  [4:0]  search_result = bit_kept ? trial : trial & ~(5'd1 << bit_index);

    // nearer of the last search pair and the corrective pair
    wire signed [11:0] search_difference = $signed({1'b0, search_n1}) - $signed({1'b0, search_n4});
    wire [11:0] search_distance = search_difference >= $signed(TARGET)
                                  ? 12'(search_difference - $signed(TARGET))
                                  : 12'($signed(TARGET) - search_difference);
    wire [11:0] corrective_distance = difference >= $signed(TARGET)
                                      ? 12'(difference - $signed(TARGET))
                                      : 12'($signed(TARGET) - difference);
    wire corrective_chosen = corrective_distance < search_distance
                             || (corrective_distance == search_distance && corrective_code < search_code);
    wire [4:0]  chosen_code = corrective_chosen ? corrective_code : search_code;
    wire [10:0] chosen_n1 = corrective_chosen ? n1 : search_n1;
    wire [10:0] chosen_n4 = corrective_chosen ? reading : search_n4;

    // t0 = (4 N4 - N1) / 3, rounded; 21846 / 65536 is exact for dividends below 32768
    wire signed [13:0] t0_dividend = $signed({1'b0, chosen_n4, 2'b00}) - $signed({3'b000, chosen_n1});
    wire [13:0] t0_rounded = t0_dividend < 0 ? 14'd0 : 14'(t0_dividend + 14'sd1);
    wire [13:0] t0_quotient = 14'((30'(t0_rounded) * 30'd21846) >> 16);
    wire [7:0]  t0_value = t0_quotient > 14'(T0_LARGEST) ? T0_LARGEST : t0_quotient[7:0];

    always_ff @(posedge clk or negedge reset_n_sync)
        if (!reset_n_sync) clear_fall <= 1'b0;
        else               clear_fall <= frame_end;

    always_ff @(posedge clk or negedge reset_n_sync) begin
        if (!reset_n_sync) begin
            state <= WAITING;
            measurement <= '0;
            trial <= MID_CODE;
            n1 <= '0;
            search_code <= '0;
            search_n1 <= '0;
            search_n4 <= '0;
            corrective_code <= '0;
            cal1 <= 1'b0;
            cal4 <= 1'b0;
            trim <= MID_CODE;
            busy <= 1'b1;
            done <= 1'b0;
            t0_count <= '0;
        end else if (frame_end) begin
            case (state)
                WAITING: begin
                    state <= MEASURING;
                    measurement <= '0;
                    trial <= MID_CODE;
                    trim <= MID_CODE;
                    cal1 <= 1'b1;
                end

                MEASURING: begin
                    if (!reading_valid) begin
                        // no pulse end before fclk fell, or no pulse: the search stops at the middle code
                        state <= FINISHED;
                        cal1 <= 1'b0;
                        cal4 <= 1'b0;
                        trim <= MID_CODE;
                        t0_count <= T0_FAILED;
                        busy <= 1'b0;
                        done <= 1'b1;
                    end else if (!measurement[0]) begin
                        n1 <= reading;
                        cal1 <= 1'b0;
                        cal4 <= 1'b1;
                        measurement <= measurement + 4'd1;
                    end else if (pair < 3'd5) begin
                        search_code <= trial;
                        search_n1 <= n1;
                        search_n4 <= reading;
                        if (pair < 3'd4) begin
                            trial <= search_result | (5'd1 << (bit_index - 3'd1));
                            trim <= search_result | (5'd1 << (bit_index - 3'd1));
                        end else begin
                            corrective_code <= bit_kept ? (search_result == 5'd31 ? 5'd31 : search_result + 5'd1)
                                                        : search_result;
                            trim <= bit_kept ? (search_result == 5'd31 ? 5'd31 : search_result + 5'd1)
                                             : search_result;
                        end
                        cal1 <= 1'b1;
                        cal4 <= 1'b0;
                        measurement <= measurement + 4'd1;
                    end else begin
                        state <= FINISHED;
                        cal1 <= 1'b0;
                        cal4 <= 1'b0;
                        trim <= chosen_code;
                        t0_count <= t0_value;
                        busy <= 1'b0;
                        done <= 1'b1;
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
