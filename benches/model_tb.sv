// Model bench: short write and read sequence
`timescale 1ns / 1ps

module model_bench;
  parameter real TCLK_NS = 1000.0;
  parameter real SUPPLY = 0.50;
  parameter real CELSIUS = 27.0;

  logic       clk = 1'b0, en = 1'b0, we = 1'b0, oe = 1'b0;
  logic [5:0] a = '0;
  logic [3:0] d = '0;
  logic [3:0] q;
  real        vdd = SUPPLY, temp = CELSIUS;

  kunzite_sram dut (.CLK(clk), .EN(en), .WE(we), .OE(oe), .A(a), .D(d), .Q(q), .VDD(vdd), .TEMP(temp));

  // fitted parameters of the corner
  `include "fitted.svh"

  // Cycle k rises at (k + 0.5) tclk and falls at (k + 1) tclk.
  initial forever begin
    #(TCLK_NS / 2) clk = 1'b1;
    #(TCLK_NS / 2) clk = 1'b0;
  end

  // Record the last change of Q after each falling edge
  realtime last_fall = 0.0, slowest = 0.0;
  integer  changes = 0;
  logic    armed = 1'b0;
  always @(negedge clk) last_fall = $realtime;
  always @(q) if (armed && $realtime > last_fall) begin
    changes = changes + 1;
    if ($realtime - last_fall > slowest) slowest = $realtime - last_fall;
  end

  integer errors = 0;

  task automatic launch(input logic enable, input logic write, input logic [5:0] address, input logic [3:0] data);
    #10 en = enable;
    we = write;
    a = address;
    d = data;
    @(negedge clk);
  endtask

  // Check the read launched two falling edges ago
  task automatic check(input logic [3:0] wanted);
    for (int bit_index = 0; bit_index < 4; bit_index++)
      if (q[bit_index] !== wanted[bit_index]) errors = errors + 1;
  endtask

  // Launch 10 ns after each falling edge, with OE raised after the first cycle
  initial begin
    @(negedge clk);
    #10 oe = 1'b1;
    launch(1'b0, 1'b0, 6'd0, 4'd0);
    armed = 1'b1;
    launch(1'b1, 1'b1, 6'd5, 4'b1010);
    launch(1'b1, 1'b1, 6'd42, 4'b0101);
    launch(1'b1, 1'b0, 6'd5, 4'd0);
    launch(1'b1, 1'b0, 6'd42, 4'd0);
    check(4'b1010);
    launch(1'b1, 1'b0, 6'd5, 4'd0);
    check(4'b0101);
    launch(1'b0, 1'b0, 6'd0, 4'd0);
    check(4'b1010);

    $display("errors = %0d", errors);
    if (changes >= 3) $display("access_ns = %.4f", slowest);
    $display("law_access_ns = %.4f", 1.0e9 * dut.access_time(SUPPLY, CELSIUS, TCLK_NS * 0.5e-9));
    $display("swing_pct = %.4f", 100.0 * dut.bitline_swing(SUPPLY, CELSIUS, TCLK_NS * 0.5e-9) / SUPPLY);
    $display("margin_mv = %.4f", 1.0e3 * dut.write_margin(SUPPLY, CELSIUS));
    $finish;
  end
endmodule
