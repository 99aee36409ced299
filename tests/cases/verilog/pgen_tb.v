`timescale 1ns/1ps

// every change of CLK and P with its time in ps
module pgen_tb;
  reg CLK;
  wire P;

  PGEN_DE generator (.CLK(CLK), .P(P));

  always @(CLK) $display("%0t CLK=%b", $realtime, CLK);
  always @(P) $display("%0t P=%b", $realtime, P);

  initial begin
    CLK = 0;
    #0.1 $display("%0t P=%b", $realtime, P);

    // one pulse after each edge
    #0.9 CLK = 1;
    #1 CLK = 0;

    // an edge whose pulse starts before the last one ends
    #1 CLK = 1;
    #0.05 CLK = 0;
    #1 CLK = 1;

    // an edge while P is high whose pulse starts after P falls
    #1 CLK = 0;
    #0.17 CLK = 1;

    // through x to the other level, then back to the same level
    #1 CLK = 1'bx;
    #0.05 CLK = 0;
    #1 CLK = 1'bx;
    #0.1 CLK = 0;
  end
endmodule
