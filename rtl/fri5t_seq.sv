module fri5t_seq (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en,
  input  logic        we,
  input  logic [3:0]  a,
  input  logic [15:0] d,
  output logic        dis,
  output logic        read,
  output logic        wlen,
  output logic        wen,
  output logic        sae,
  output logic [3:0]  addr,
  output logic [15:0] data
);

  // phase register, one-hot
  // Idle is held inverted, as busy, so that it resets to 0. A flop that sets is 0.4 ns slower
  // at the slow corner, which the enable of the address and data registers cannot spare.
  logic busy, phase1, phase2, phase3;
  logic idle, start;

  assign idle  = ~busy;
  assign start = idle & en;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      busy   <= 1'b0;
      phase1 <= 1'b0;
      phase2 <= 1'b0;
      phase3 <= 1'b0;
    end else begin
      busy   <= (busy | en) & ~phase3;
      phase1 <= start;
      phase2 <= phase1;
      phase3 <= phase2;
    end

  // strobes launched at tick 0
  logic read_q, write_q, active_q, sense_gate;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      read_q     <= 1'b0;
      write_q    <= 1'b0;
      active_q   <= 1'b0;
      sense_gate <= 1'b0;
    end else begin
      read_q     <= (start & ~we) | (read_q & phase1);
      write_q    <= (start & we) | (write_q & phase1);
      active_q   <= start | phase1;
      sense_gate <= start & ~we;
    end

  // address and data
  // The registers load at every edge while the sequencer is idle, so the edge that starts a cycle
  // takes the requester's values and they hold until the cycle ends. The enable is busy straight
  // from its flop, with no decode of en. Each flop has a mux in front rather than a clock gate,
  // whose delay would add to the address. They need no reset, because reset holds busy low and
  // the first edge loads them. busy reaches the 20 muxes through a buffer, because unbuffered in
  // the Yosys netlist it rose 1.45 ns after the edge at ss_cold and the registers took the next
  // request at tick 1.
  logic busy_load;

  sky130_fd_sc_hd__buf_8 busy_buffer (
    .A(busy),
    .X(busy_load)
  );

  always_ff @(posedge clk)
    if (!busy_load) begin
      addr <= a;
      data <= d;
    end

  // falling-edge registers
  // Each of these takes a rising-edge flop output with no gate in front, because one gate plus
  // the flop delay overruns the half period at the slow corner.
  logic wlen_close, active_late;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      wlen_close  <= 1'b0;
      active_late <= 1'b0;
    end else begin
      wlen_close  <= phase2;
      active_late <= active_q;
    end

  // sense enable
  // SAE rises straight from clk through the clock gate, since a flop's clock-to-output
  // is too slow for the access budget.
  sky130_fd_sc_hd__dlclkp_1 sense_clock_gate (
    .CLK (clk),
    .GATE(sense_gate),
    .GCLK(sae)
  );

  // outputs
  // WLEN is low only from the fall of tick 1 to the fall of tick 2. It closes the word line, and
  // the word line opens on READ or WEN and DIS alone, so no gate on the way to WLEN delays it.
  // The late copy of active overlaps the early one across every edge, so the OR cannot glitch.
  assign read = read_q;
  assign wen  = write_q;
  assign wlen = ~wlen_close;
  assign dis  = ~(active_q | active_late);

endmodule
