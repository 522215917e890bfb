// testbench that stops with an error

module fatal_tb;
    initial begin
        $display("ok first check");
        $fatal(1, "model diverged");
    end
endmodule
