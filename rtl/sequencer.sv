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
  logic restarted;   // an edge has started the count over since rst_n rose
  logic armed;       // an edge that needed supply_ok has had it since rst_n rose
  logic needs;       // this edge needs supply_ok
  logic restart;
  logic run_n;       // reset of the count and the outputs

  // The edges before the first output rises (track mode) count whatever the monitor says, so that
  // a first decision read before the output has settled costs no time. Every later edge needs
  // supply_ok, and one without it starts the count over; after that every edge needs it, so
  // ready comes N_READY edges after the monitor passes again. supply_ok changes at the start of
  // p1, half a clock period away from the edges that sample it.
  assign needs = restarted || count >= W'(N_FIRST - 1);
  assign restart = !supply_ok && needs;

  // Once the monitor has passed at an edge that needed it, a drop of supply_ok resets the count
  // and the outputs at once, with or without a clock edge, and the count starts over as after a
  // restart. This covers the watchdog, which clears supply_ok while the clock stands: a clock
  // stopped high restarts with a fall, at which the monitor passes before any rising edge could
  // see it low. armed rises only at an edge with supply_ok high, so run_n has no glitch. After a
  // stop, supply_ok returns once the watchdog's timer has been emptied in the phase that the
  // restart's first edge begins, about 0.1 us after that edge, so run_n never releases at an edge.
  assign run_n = rst_n && (supply_ok || !armed);

  // Saturating edge count, back to zero on a restart
  assign count_next = restart ? '0 : (count >= W'(N_LAST)) ? count : count + W'(1);

  // Asynchronous resets: the domain is powered only while en_sync is high, so the flops wake with
  // random state and may see no clock edge before rst_n rises (DR-10, DR-12).
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      restarted <= 1'b0;
      armed     <= 1'b0;
    end else begin
      restarted <= restarted || restart;
      armed     <= armed || (needs && supply_ok);
    end
  end

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      count     <= '0;
      ready     <= 1'b0;
      avg       <= 1'b0;
      gear1     <= 1'b0;
      gear2     <= 1'b0;
      gear3     <= 1'b0;
    end else begin
      count     <= count_next;
      ready     <= (count_next >= W'(N_READY));
      avg       <= (count_next >= W'(N_AVG));
      gear1     <= (count_next >= W'(N_GEAR1));
      gear2     <= (count_next >= W'(N_GEAR2));
      gear3     <= (count_next >= W'(N_GEAR3));
    end
  end

endmodule
