// vlnggen reorders the ports of the top module, so d_cosim sees one vector each way, its first port at the top bit
module biglum_cal_cosim #(
    parameter int OUTPUTS
) (
    input  logic [3:0]         inputs,
    output logic [OUTPUTS-1:0] outputs
);

    // the outputs are left off the instance and read through it below
    // verilator lint_off PINMISSING
    biglum_cal calibration (
        .clk(inputs[3]),
        .rst_n(inputs[2]),
        .fclk(inputs[1]),
        .pw(inputs[0])
    );
    // verilator lint_on PINMISSING

    // port order, so a new output is one more name here
    assign outputs = {calibration.\release , calibration.cal1, calibration.cal4, calibration.trim, calibration.busy,
                      calibration.done, calibration.t0_count, calibration.failed};

endmodule
