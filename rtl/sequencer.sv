`timescale 1ns / 1ps
// sequencer: the wake-up sequencer of batteryref.
//
// Counts rising clock edges after rst_n rises. Each output rises on its own count and is held
// until the next reset: ready on the N_READY-th edge, avg on the N_AVG-th, and the three gear
// lines on N_GEAR1, N_GEAR2 and N_GEAR3. The counter saturates at the last of these counts, so it
// never wraps.
//
// Every flop has an asynchronous active-low reset: the sequencer's domain is powered only while
// en_sync is high (seq_switch), so its flops wake with random state, and the clock need not have an
// edge while rst_n = en_sync & bias_ok is low. A synchronous reset would let that random state
// raise ready at once (DR-10, DR-12). No initial blocks: flops start unknown in simulation too.
module sequencer #(parameter int N_READY = 6, N_AVG = 3, N_GEAR1 = 4, N_GEAR2 = 6, N_GEAR3 = 10)
  (input logic clk, rst_n, output logic ready, avg, gear1, gear2, gear3);

  function automatic int larger(int a, int b);
    return (a > b) ? a : b;
  endfunction

  localparam int N_LAST = larger(larger(N_READY, N_AVG), larger(larger(N_GEAR1, N_GEAR2), N_GEAR3));
  localparam int W = $clog2(N_LAST + 1);

  logic [W-1:0] count;
  logic [W-1:0] count_next;

  // Saturating increment: holds at N_LAST.
  assign count_next = (count >= W'(N_LAST)) ? count : count + W'(1);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= '0;
      ready <= 1'b0;
      avg   <= 1'b0;
      gear1 <= 1'b0;
      gear2 <= 1'b0;
      gear3 <= 1'b0;
    end else begin
      count <= count_next;
      ready <= (count_next >= W'(N_READY));
      avg   <= (count_next >= W'(N_AVG));
      gear1 <= (count_next >= W'(N_GEAR1));
      gear2 <= (count_next >= W'(N_GEAR2));
      gear3 <= (count_next >= W'(N_GEAR3));
    end
  end

endmodule
