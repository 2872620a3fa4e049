// a bench that ends without its count
module logic_silent_tb;
    initial $finish;
endmodule
