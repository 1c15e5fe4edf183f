`timescale 1ns / 1ps

module fri5t_seq_reset_tb;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic we = 1'b0;
  logic [3:0] a = '0;
  logic [15:0] d = '0;
  wire dis, read, wlen, wen, sae;
  wire [3:0] addr;
  wire [15:0] data;

  // The mapped netlist is reset from time 0, which the level-sensitive cell models see. The RTL
  // reset is edge-triggered, so there rst_n starts high and falls half a nanosecond later.
`ifdef NETLIST
  logic rst_n = 1'b0;
`else
  logic rst_n = 1'b1;
`endif

  fri5t_seq dut (
    .clk  (clk),
    .rst_n(rst_n),
    .en   (en),
    .we   (we),
    .a    (a),
    .d    (d),
    .dis  (dis),
    .read (read),
    .wlen (wlen),
    .wen  (wen),
    .sae  (sae),
    .addr (addr),
    .data (data)
  );

  int unknown = 0;
  int samples = 0;
  int scenarios = 0;

  task automatic sample(input string where);
    logic [24:0] seen;
    seen = {dis, read, wlen, wen, sae, addr, data};
    samples++;
    for (int i = 0; i < 25; i++)
      if ($isunknown(seen[i])) begin
        unknown++;
        if (unknown <= 20)
          $display("unknown output at %0.3f ns (%s): dis read wlen wen sae = %b, addr data = %h %h",
                   $realtime, where, seen[24:20], addr, data);
      end
  endtask

  // one half tick
  // rst_n moves half a nanosecond into the half tick, away from both clock edges. Outputs are
  // sampled 1.1 ns in, after the unit delay of the cell flops. A sample at exactly 1 ns raced the
  // first load of the address and data registers, which have no reset.
  task automatic half_tick(input logic level, input logic move_reset, input logic reset_value);
    clk = level;
    #0.5;
    if (move_reset) rst_n = reset_value;
    #0.6 sample(level ? "rise" : "fall");
    #0.15;
  endtask

  task automatic tick(input logic enable, input logic write);
    en = enable;
    we = write;
    a = a + 4'd5;
    d = {d[14:0], ~d[15]};
    half_tick(1'b1, 1'b0, 1'b0);
    half_tick(1'b0, 1'b0, 1'b0);
  endtask

  // reset inside a cycle
  // A read or a write starts, rst_n falls a given number of half ticks later, is held for three
  // ticks and released, and en stays at one level from the start edge onwards.
  task automatic reset_at(input int offset, input logic enable, input logic write);
    ticks(4, 1'b0, 1'b0);
    en = 1'b1;
    we = write;
    for (int h = 0; h <= offset; h++) begin
      half_tick(~h[0], h == offset, 1'b0);
      en = enable;
    end
    if (!offset[0]) half_tick(1'b0, 1'b0, 1'b0);
    ticks(3, enable, ~write);
    en = enable;
    half_tick(1'b1, 1'b0, 1'b0);
    half_tick(1'b0, 1'b1, 1'b1);
    ticks(10, enable, write);
    scenarios++;
  endtask

  task automatic ticks(input int count, input logic enable, input logic write);
    repeat (count) tick(enable, write);
  endtask

  initial begin
    // power-up reset
    // The clock stays low for the first tick so that the clock gate's latch, which has no reset,
    // takes the cleared sense_gate before its first rising edge.
`ifdef NETLIST
    #2.5;
`else
    #0.5 rst_n = 1'b0;
    #2.0;
`endif
    ticks(3, 1'b1, 1'b0);
    en = 1'b0;
    half_tick(1'b1, 1'b0, 1'b0);
    half_tick(1'b0, 1'b1, 1'b1);
    ticks(8, 1'b1, 1'b1);

    // every half tick of a cycle
    for (int offset = 0; offset < 8; offset++)
      for (int enable = 0; enable < 2; enable++)
        for (int write = 0; write < 2; write++)
          reset_at(offset, enable[0], write[0]);

    $display("scenarios = %0d, samples = %0d", scenarios, samples);
    $display("reset_unknown_outputs = %0d", unknown);
    $finish(0);
  end

endmodule
