`timescale 1ns / 1ps

module fri5t_seq_tb;

  localparam int RANDOM_TICKS = 6000;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic en = 1'b0;
  logic we = 1'b0;
  logic [3:0] a = '0;
  logic [15:0] d = '0;
  wire dis, read, wlen, wen, sae;
  wire [3:0] addr;
  wire [15:0] data;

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

  // reference model
  // Half ticks since the last start, so 0 is tick 0 rise and 5 is tick 2 fall.
  int half = 99;
  logic writing = 1'b0;
  int starts = 0;
  int failures = 0;
  int checks = 0;
  int stops = 0;
  int spacing[2][4:12];
  logic [3:0] held_address = '0;
  logic [15:0] held_data = '0;
  int moved = 0;

  // dis read wlen wen sae per half tick
  function automatic logic [4:0] expected();
    case (half)
      0, 1: return writing ? 5'b00110 : 5'b01100;
      2: return writing ? 5'b00110 : 5'b01101;
      3: return writing ? 5'b00010 : 5'b01000;
      4: return 5'b00000;
      default: return 5'b10100;
    endcase
  endfunction

  task automatic compare(input string where);
    logic [4:0] want, seen;
    logic [19:0] held, out;
    want = expected();
    seen = {dis, read, wlen, wen, sae};
    checks++;
    for (int i = 0; i < 5; i++)
      if (seen[i] !== want[i]) begin
        failures++;
        if (failures <= 20)
          $display("mismatch at %0.3f ns (%s, half tick %0d): dis read wlen wen sae = %b, expected %b",
                   $realtime, where, half, seen, want);
      end

    // address and data from the last idle edge, whatever the inputs have done since
    held = {held_address, held_data};
    out = {addr, data};
    if ({a, d} !== held) moved++;
    for (int i = 0; i < 20; i++)
      if (out[i] !== held[i]) begin
        failures++;
        if (failures <= 20)
          $display("mismatch at %0.3f ns (%s, half tick %0d): addr data = %h %h, expected %h %h",
                   $realtime, where, half, addr, data, held_address, held_data);
      end
  endtask

  int seed = 20240417;
  int weight;
  logic [31:0] draw;

  int churn_seed = 20261225;
  logic [31:0] noise;

  // inputs other than en move at random, as a requester's next address and data would
  task automatic churn();
    noise = $random(churn_seed);
    a = noise[3:0];
    d = noise[31:16];
    we = noise[4];
  endtask

  // one tick
  // en and we take their values a quarter nanosecond before the rising edge, and A, D and we
  // move again 0.3 ns after each edge. Outputs are compared one nanosecond after each edge,
  // late enough for the unit-delay cell models.
  task automatic tick(input logic enable, input logic write);
    churn();
    en = enable;
    we = write;
    #0.25;
    clk = 1'b1;
    if (half < 99) half++;

    // the address and data registers load at every edge while idle
    if (half >= 8) begin
      held_address = a;
      held_data = d;
    end
    if (en && half >= 8) begin
      spacing[writing][half < 24 ? half / 2 : 12]++;
      half = 0;
      writing = we;
      starts++;
    end
    #0.3 churn();
    #0.7 compare("rise");
    #0.25;
    clk = 1'b0;
    if (half < 99) half++;
    #0.3 churn();
    #0.7 compare("fall");
  endtask

  task automatic ticks(input int count, input logic enable, input logic write);
    repeat (count) tick(enable, write);
  endtask

  // clock stop
  // The clock is held low only after en has been low for a whole cycle, the one allowed stop.
  task automatic stop(input int length, input logic enable_during, input logic write_during);
    ticks(4, 1'b0, 1'b0);
    en = enable_during;
    we = write_during;
    stops++;
    repeat (length) begin
      #1.25 churn();
      #1.25 compare("stop");
    end
  endtask

  // idle gap between two starts
  task automatic gap(input int idle, input logic write);
    int waited;
    tick(1'b1, write);
    ticks(idle, 1'b0, write);
    waited = 0;
    do begin
      tick(1'b1, ~write);
      waited++;
    end while (half != 0 && waited < 12);
    ticks(4, 1'b0, 1'b0);
  endtask

  initial begin
    // reset
    #1.0 rst_n = 1'b0;
    ticks(2, 1'b0, 1'b0);
    #0.5 rst_n = 1'b1;
    #0.75;
    ticks(6, 1'b0, 1'b0);

    // back-to-back reads and writes
    ticks(16, 1'b1, 1'b0);
    ticks(16, 1'b1, 1'b1);
    ticks(4, 1'b0, 1'b0);

    // read and write mixes
    for (int pattern = 0; pattern < 16; pattern++)
      for (int cycle = 0; cycle < 4; cycle++) begin
        tick(1'b1, pattern[cycle]);
        tick(1'b1, ~pattern[cycle]);
        tick(1'b1, pattern[cycle]);
        tick(1'b1, ~pattern[cycle]);
      end
    ticks(4, 1'b0, 1'b0);

    // every idle length after a start
    for (int idle = 0; idle < 8; idle++) begin
      gap(idle, 1'b0);
      gap(idle, 1'b1);
    end
    ticks(4, 1'b0, 1'b0);

    // en pulses inside a cycle
    for (int offset = 1; offset < 4; offset++)
      for (int width = 1; width < 4; width++) begin
        tick(1'b1, 1'b0);
        ticks(offset - 1, 1'b0, 1'b0);
        ticks(width, 1'b1, 1'b1);
        ticks(8, 1'b0, 1'b0);
      end

    // clock stops
    stop(20, 1'b0, 1'b0);
    tick(1'b1, 1'b0);
    stop(7, 1'b1, 1'b1);
    tick(1'b1, 1'b1);
    ticks(3, 1'b1, 1'b0);
    stop(13, 1'b1, 1'b0);
    ticks(9, 1'b1, 1'b1);
    stop(40, 1'b0, 1'b1);

    // random traffic
    for (int i = 0; i < RANDOM_TICKS; i++) begin
      weight = 1 + (i / 500) % 6;
      draw = $random(seed);
      tick(draw[2:0] < weight, draw[3]);
      if (draw[31:24] == 0) stop(1 + draw[7:4], draw[8], draw[9]);
    end
    ticks(4, 1'b0, 1'b0);

    // coverage
    // Every spacing from four to eight ticks must have followed both a read and a write.
    for (int kind = 0; kind < 2; kind++)
      for (int distance = 4; distance <= 8; distance++)
        if (spacing[kind][distance] == 0) begin
          failures++;
          $display("bench error: no start %0d ticks after a %s", distance, kind ? "write" : "read");
        end
    if (starts < 1000 || stops < 10) begin
      failures++;
      $display("bench error: only %0d cycles and %0d stops", starts, stops);
    end
    if (moved < checks / 2) begin
      failures++;
      $display("bench error: the inputs differed from the held address and data at only %0d of %0d checks",
               moved, checks);
    end
    $display("cycles = %0d, stops = %0d, checks = %0d, checks with moved inputs = %0d", starts, stops, checks, moved);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
