`timescale 1ns/1ps

// both storage cells side by side; every sample is taken 1 ns after the last change
module latch_tb;
  reg D, P;
  wire cd, ep;

  DFFCD_1 cd_cell (.D(D), .P(P), .Q(cd));
  DFFEPDCO_1 ep_cell (.D(D), .P(P), .Q(ep));

  task sample;
    #1 $display("P=%b D=%b Q=%b %b", P, D, cd, ep);
  endtask

  initial begin
    P = 0;
    D = 0;
    sample;

    // transparent while P is high
    P = 1;
    sample;
    D = 1;
    sample;

    // holds while P is low
    P = 0;
    sample;
    D = 0;
    sample;
    D = 1;
    #0.2 D = 0;
    sample;

    // captures again on the next pulse
    P = 1;
    sample;
    P = 0;
    D = 1;
    sample;
  end
endmodule
