`timescale 1ps/1ps

module logic_bench;

`include "channel.svh"

    initial begin
        rst_n = 1'b1;
        fclk = 1'b0;
        pw = 1'b0;
        #(CLOCK_PS);
        rst_n = 1'b0;
        #1;
        armed = 1'b1;
        check_unknown();

        run_cases();
        report();
        $finish;
    end

endmodule
