`timescale 1ns / 1ps
// batteryref wake-up sequencer
module sequencer #(parameter int N_READY = 6, N_AVG = 3, N_GEAR1 = 4, N_GEAR2 = 6, N_GEAR3 = 10)
  (input logic clk, rst_n, supply_ok, output logic ready, avg, gear1, gear2, gear3);

  function automatic int larger(int a, int b);
    return (a > b) ? a : b;
  endfunction

  function automatic int smaller(int a, int b);
    return (a < b) ? a : b;
  endfunction

  localparam int N_LAST = larger(larger(N_READY, N_AVG), larger(larger(N_GEAR1, N_GEAR2), N_GEAR3));
  localparam int N_FIRST = smaller(smaller(N_READY, N_AVG), smaller(smaller(N_GEAR1, N_GEAR2), N_GEAR3));
  localparam int W = $clog2(N_LAST + 1);

  logic [W-1:0] count;
  logic [W-1:0] count_next;
  logic restarted;
  logic restart;

  // The edges before the first output rises (track mode) count whatever the monitor says, so that
  // a first decision read before the output has settled costs no time. Every later edge needs
  // supply_ok, and one without it starts the count over; after that every edge needs it, so
  // ready comes N_READY edges after the monitor passes again. supply_ok changes at the start of
  // p1, half a clock period away from the edges that sample it.
  assign restart = !supply_ok && (restarted || count >= W'(N_FIRST - 1));

  // Saturating edge count, back to zero on a restart
  assign count_next = restart ? '0 : (count >= W'(N_LAST)) ? count : count + W'(1);

  // Asynchronous reset: the domain is powered only while en_sync is high, so the flops wake with
  // random state and may see no clock edge before rst_n rises (DR-10, DR-12).
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count     <= '0;
      restarted <= 1'b0;
      ready     <= 1'b0;
      avg       <= 1'b0;
      gear1     <= 1'b0;
      gear2     <= 1'b0;
      gear3     <= 1'b0;
    end else begin
      count     <= count_next;
      restarted <= restarted || restart;
      ready     <= (count_next >= W'(N_READY));
      avg       <= (count_next >= W'(N_AVG));
      gear1     <= (count_next >= W'(N_GEAR1));
      gear2     <= (count_next >= W'(N_GEAR2));
      gear3     <= (count_next >= W'(N_GEAR3));
    end
  end

endmodule
