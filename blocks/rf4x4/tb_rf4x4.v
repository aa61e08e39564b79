// rf4x4 testbench
`timescale 1ps/1ps

module tb_rf4x4;
  parameter LEAD = 2000;
  parameter PULSE = 2000;
  parameter REST = 2000;

  reg [3:0] D;
  reg [1:0] WE;
  reg [1:0] WL;
  wire [15:0] Q;

  reg [3:0] expected [0:3];
  integer errors;
  integer word;
  integer step;

  rf4x4 block (.D(D), .WE(WE), .WL(WL), .Q(Q));

  // flag two enables high at once
  always @(WE or WL)
    if (WE[0] + WE[1] + WL[0] + WL[1] > 1) begin
      $display("error at %t: WE=%b WL=%b enable more than one word", $realtime, WE, WL);
      errors = errors + 1;
    end

  // compare every word with what was last written to it
  task check;
    integer index;
    begin
      for (index = 0; index < 4; index = index + 1)
        if (Q[4 * index +: 4] !== expected[index]) begin
          $display("error at %t: word %0d reads %b, expected %b", $realtime, index, Q[4 * index +: 4],
                   expected[index]);
          errors = errors + 1;
        end
    end
  endtask

  // Set D LEAD ps before the enable rises and hold the enable for PULSE ps. The array
  // words see D through two vl_inv_1, so they need 582 ps from D to the falling WL, and
  // the latch words need 411 ps and a pulse of 379 ps.
  task write(input integer target, input [3:0] value);
    begin
      D = value;
      #LEAD;
      if (target < 2)
        WE[target] = 1'b1;
      else
        WL[target - 2] = 1'b1;
      #PULSE;
      WE = 2'b00;
      WL = 2'b00;
      #REST;
      expected[target] = value;
      $display("%t: wrote %b to word %0d", $realtime, value, target);
      check;
    end
  endtask

  initial begin
    $timeformat(-9, 3, " ns", 10);
    errors = 0;
    D = 4'b0000;
    WE = 2'b00;
    WL = 2'b00;

    // Expect unknown in every word until it is written, so a write into the wrong word
    // fails even before that word has been written.
    for (word = 0; word < 4; word = word + 1)
      expected[word] = 4'bxxxx;
    #REST;

    // write a different value to every word
    write(0, 4'b0011);
    write(1, 4'b0101);
    write(2, 4'b1010);
    write(3, 4'b1100);

    // write the inverses, last word first
    write(3, 4'b0011);
    write(2, 4'b0101);
    write(1, 4'b1010);
    write(0, 4'b1100);

    // walk a one and then a zero through every word
    for (step = 0; step < 4; step = step + 1)
      for (word = 0; word < 4; word = word + 1)
        write(word, 4'b0001 << ((word + step) % 4));
    for (step = 0; step < 4; step = step + 1)
      for (word = 0; word < 4; word = word + 1)
        write(word, ~(4'b0001 << ((word + step) % 4)));

    // read every word once more after the enables have rested
    #(5 * REST);
    check;

    // Exit through Icarus's $finish_and_return, because $fatal would print its own lines
    // after the verdict.
    if (errors == 0) begin
      $display("rf4x4 testbench: PASS");
      $finish(0);
    end
    else begin
      $display("rf4x4 testbench: FAIL (%0d errors)", errors);
      $finish_and_return(1);
    end
  end
endmodule
