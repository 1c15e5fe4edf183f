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
  logic idle, phase1, phase2, phase3;
  logic start;

  assign start = idle & en;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      idle   <= 1'b1;
      phase1 <= 1'b0;
      phase2 <= 1'b0;
      phase3 <= 1'b0;
    end else begin
      idle   <= (idle & ~en) | phase3;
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

  // address and data, captured at the start edge
  // These are enable flops rather than flops behind a clock gate, because a gate would add its
  // delay to their clock and so to the address, which must settle before the word line opens.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      addr <= '0;
      data <= '0;
    end else if (start) begin
      addr <= a;
      data <= d;
    end

  // falling-edge stretch
  // Each of these takes a rising-edge flop output with no gate in front, because one gate plus
  // the flop delay overruns the half period at the slow corner.
  logic wlen_late, active_late;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      wlen_late   <= 1'b0;
      active_late <= 1'b0;
    end else begin
      wlen_late   <= phase1;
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
  // The late copies overlap the early ones across every edge, so the ORs cannot glitch.
  assign read = read_q;
  assign wen  = write_q;
  assign wlen = phase1 | wlen_late;
  assign dis  = ~(active_q | active_late);

endmodule
