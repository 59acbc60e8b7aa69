// vlnggen reorders the ports of the top module, so d_cosim sees one vector each way
module biglum_cal_cosim (
    input  logic [3:0]  inputs,
    output logic [16:0] outputs
);

    logic clk, rst_n, fclk, pw;
    logic cal1, cal4, busy, done;
    logic [4:0] trim;
    logic [7:0] t0_count;

    // d_cosim's first port is the vector's top bit
    assign {clk, rst_n, fclk, pw} = inputs;
    assign outputs = {cal1, cal4, trim, busy, done, t0_count};

    biglum_cal calibration (
        .clk(clk),
        .rst_n(rst_n),
        .fclk(fclk),
        .pw(pw),
        .cal1(cal1),
        .cal4(cal4),
        .trim(trim),
        .busy(busy),
        .done(done),
        .t0_count(t0_count)
    );

endmodule
