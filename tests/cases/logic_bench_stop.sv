`timescale 1ns / 1ps

// stands in for the logic bench when it reaches its cycle limit
module logic_bench;

  initial begin
    #300;
    $display("logic_bench: stopped after 3 cycles");
    $fatal(1);
  end

endmodule
