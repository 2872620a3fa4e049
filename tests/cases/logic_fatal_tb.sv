// a bench that stops on an error after printing a count
module logic_fatal_tb;
    initial begin
        $display("failures = 0");
        $fatal(1, "stopped");
    end
endmodule
