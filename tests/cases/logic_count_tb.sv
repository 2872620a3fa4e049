// a bench that finds two failures
module logic_count_tb;
    initial begin
        $display("FAIL first");
        $display("FAIL second");
        $display("failures = %0d", 2);
        $finish;
    end
endmodule
