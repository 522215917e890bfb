// small self-checking testbench with one failure

module small_selfcheck_tb;
    initial begin
        $display("ok first check");
        $display("FAIL second check at 10.000 ns");
        $display("selfcheck done: 2 checks, 1 failed");
        $finish;
    end
endmodule
