// Model behaviour testbench
`timescale 1ns / 1ps

module model_tb;
  parameter real TCLK_NS = 1000.0;
  parameter real SUPPLY = 0.50;
  parameter real CELSIUS = 27.0;
  parameter real V_TRIP = 0.15;
  parameter real T_SHIFT = 4.0e-9;
  parameter real C_BITLINE = 25.0e-15;

  logic       clk = 1'b0, en = 1'b0, we = 1'b0, oe = 1'b0;
  logic [5:0] a = '0;
  logic [3:0] d = '0;
  logic [3:0] q;
  real        vdd = SUPPLY, temp = CELSIUS;

  kunzite_sram #(.V_TRIP(V_TRIP), .T_SHIFT(T_SHIFT), .C_BITLINE(C_BITLINE)) dut (
      .CLK(clk), .EN(en), .WE(we), .OE(oe), .A(a), .D(d), .Q(q), .VDD(vdd), .TEMP(temp));

  // Cycle k rises at (k + 0.5) tclk and falls at (k + 1) tclk.
  initial forever begin
    #(TCLK_NS / 2) clk = 1'b1;
    #(TCLK_NS / 2) clk = 1'b0;
  end

  task automatic cycle(input logic enable, input logic write, input logic [5:0] address, input logic [3:0] data);
    #10 en = enable;
    we = write;
    a = address;
    d = data;
    @(negedge clk);
  endtask

  // Launch 10 ns after each falling edge, sample Q two falling edges after the read's launch
  initial begin
    for (int word = 0; word < 64; word++) dut.mem[word] = 4'b1010;
    @(negedge clk);
    #10 oe = 1'b1;
    cycle(1'b0, 1'b0, 6'd0, 4'd0);
    cycle(1'b1, 1'b1, 6'd37, 4'b0110);
    cycle(1'b1, 1'b0, 6'd37, 4'd0);
    cycle(1'b0, 1'b0, 6'd0, 4'd0);
    $display("read = %b", q);
    $display("stored = %b", dut.mem[37]);
    oe = 1'b0;
    #1 $display("disabled = %b", q);
    $finish;
  end
endmodule
