// Test counter that measures the divided VCO clock against the bench reference.

`timescale 1ns / 1ps

module counter (
    input  logic        clk_div,  // divided VCO clock, about 300 MHz
    input  logic        ref_clk,  // REF (ref is a keyword), 10 or 40 MHz
    input  logic        start,
    input  logic        periods,  // 0: one REF period, 1: 256
    input  logic        en,       // low: power-down, held in reset
    output logic [13:0] count,
    output logic        flag,
    output logic        done
);

  localparam logic [13:0] FLAG_LOW = 14'd7600;
  localparam logic [13:0] FLAG_HIGH = 14'd7800;

  logic       reset;
  logic [1:0] request;  // Gray count of START edges
  logic [1:0] seen;     // request as sampled at the last REF edge
  logic [1:0] taken;    // the request that the open or last window answers
  logic       pending;  // a START waits for its window, results held at zero
  logic       clear;

  assign reset   = ~en;
  assign pending = request != taken;
  assign clear   = reset | pending;

  // START CAPTURE
  // Each START edge steps a two-bit Gray count, so its edge alone raises
  // pending and clears the results with both clocks stopped, and a START during
  // a count is never merged into it. Only one bit moves at an edge, so a REF
  // edge samples either the old request or the new one.
  always_ff @(posedge start or posedge reset)
    if (reset) request <= 2'b00;
    else request <= {request[0], ~request[1]};

  // REF DOMAIN GATE
  // The gate opens at the first REF edge after START. One period later taken
  // becomes the request seen at that opening edge, so any START after it keeps
  // pending high: the gate then closes for one period and reopens. gate and
  // seen sample the other domain at the same edge. If they disagree, either
  // the gate opens a period late or it restarts once, and no request is lost.
  // pending falls one REF period after the opening, before any clk_div edge
  // could load a result, so the result registers leave reset with D equal to Q.
  logic       gate;
  logic       gate_last;  // gate one REF period earlier
  logic [7:0] elapsed;    // REF periods since the gate opened
  logic       last_period;

  assign last_period = elapsed == (periods ? 8'd255 : 8'd0);

  always_ff @(posedge ref_clk or posedge reset)
    if (reset) begin
      gate      <= 1'b0;
      gate_last <= 1'b0;
      seen      <= 2'b00;
      taken     <= 2'b00;
      elapsed   <= '0;
    end else begin
      if (gate) gate <= ~(last_period | (pending & gate_last));
      else gate <= pending;

      gate_last <= gate;
      seen      <= request;
      if (gate & ~gate_last) taken <= seen;
      elapsed <= gate ? elapsed + 8'd1 : 8'd0;
    end

  // CLK_DIV DOMAIN COUNT
  logic        gate_meta;
  logic        gate_sync;
  logic        gate_seen;
  logic [13:0] ticks;

  always_ff @(posedge clk_div or posedge reset)
    if (reset) begin
      gate_meta <= 1'b0;
      gate_sync <= 1'b0;
      gate_seen <= 1'b0;
      ticks     <= '0;
    end else begin
      gate_meta <= gate;
      gate_sync <= gate_meta;
      gate_seen <= gate_sync;

      if (!gate_sync) ticks <= '0;
      else if (ticks != '1) ticks <= ticks + 14'd1;
    end

  // RESULT
  always_ff @(posedge clk_div or posedge clear)
    if (clear) begin
      count <= '0;
      flag  <= 1'b0;
      done  <= 1'b0;
    end else if (gate_seen && !gate_sync) begin
      count <= ticks;
      flag  <= ticks >= FLAG_LOW && ticks <= FLAG_HIGH;
      done  <= 1'b1;
    end

endmodule
