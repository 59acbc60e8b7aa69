`timescale 1ps/1ps

module reset_bench;

`include "channel.svh"

    // inputs unknown at power-up, and while the first reset holds
    initial begin
        rst_n = 1'bx;
        fclk = 1'bx;
        pw = 1'bx;
        #(5 * CLOCK_PS + 3_000);
        rst_n = 1'b0;
        #1;
        armed = 1'b1;
        file_name = "power-up";
        case_name = "reset";
        check_unknown();
        if (outputs !== RESET_OUTPUTS) fail($sformatf("outputs %b after the first reset", outputs));
        #(20 * CLOCK_PS);
        if (outputs !== RESET_OUTPUTS) fail($sformatf("outputs %b with fclk and pw unknown in reset", outputs));
        fclk = 1'b0;
        pw = 1'b0;
        #(5 * CLOCK_PS);

        run_cases();
        report();
        $display("reset_unknowns = %0d", $countones(unknown_bits));
        $finish;
    end

endmodule
