// testbench that does not compile

module broken_tb;
    initial $display("ok never")
endmodule
