`timescale 1ns / 1ps
// tb_sequencer: self-checking Icarus bench and reset test of rtl/sequencer.sv.
//
// Four instances share clk, rst_n and supply_ok, each with its own counts (N_READY, N_AVG,
// N_GEAR1..3): the default (6, 3, 4, 6, 10), where avg starts before ready; (2, 5, 6, 7, 9);
// (4, 4, 4, 4, 4), where every output rises on one edge; and (3, 1, 2, 3, 5), where every edge
// needs supply_ok. A reference count k[i] for each instance gives the expected outputs: each
// output is high once k[i] >= its count. k[i] counts rising edges since rst_n rose; the edges
// before the instance's first count count whatever supply_ok is, and after them an edge with
// supply_ok low sets k[i] to 0, after which every edge needs supply_ok. Once an edge that needed
// supply_ok has had it (armed), supply_ok low holds k[i] at 0 at once, with or without an edge.
// Every check compares with !==, so an unknown or undriven (x, z) output is a failure, never a
// pass.
//
// Cases, in order:
//  1. power-up with en high (DR-12): flops unknown (the RTL has no initial blocks), rst_n and
//     supply_ok unknown, then rst_n falls with NO clock edge; outputs must be 0 at once, and stay 0
//     while the clock starts with rst_n still low;
//  2. count after rst_n rises, supply_ok high: every output checked after every edge, to the last
//     count + 3;
//  3. hold for 40 edges more (past any wrap of the counter);
//  4. re-enable: rst_n falls while clk is high (between edges), outputs 0 at once; count again;
//  5. a 1 us reset with the clock stopped (no edge during reset, DR-10); count again;
//  6. the monitor's first decisions fail: supply_ok low from reset for 1, 2 and 5 edges, then high;
//  7. the monitor drops once while every output is high, and for 3 edges; count again;
//  8. the clock stops high, the monitor drops with no edge (the watchdog) and passes again just
//     after the restart's first fall: outputs 0 at once, and the count starts over;
//  9. the same with the clock stopped low, the monitor passing just after the restart's rise;
// 10. the monitor drops for half a period between two rising edges, while counting;
// 11. the monitor passes at the first edge after reset and drops for one edge before the
//     instance's first count: the edges before it count, except where the instance was armed.
// Prints checks, failures and reset_unknowns (x/z outputs seen after reset was first asserted).
module tb_sequencer;
  localparam real T = 5000.0;  // 200 kHz

  logic clk = 1'b0;
  logic rst_n;                 // left unknown until case 1 drives it
  logic supply_ok;             // unknown until case 2
  logic run_clk = 1'b0;

  logic [3:0] ready, avg, gear1, gear2, gear3;

  sequencer dut0 (.clk, .rst_n, .supply_ok, .ready(ready[0]), .avg(avg[0]),
                  .gear1(gear1[0]), .gear2(gear2[0]), .gear3(gear3[0]));
  sequencer #(.N_READY(2), .N_AVG(5), .N_GEAR1(6), .N_GEAR2(7), .N_GEAR3(9))
            dut1 (.clk, .rst_n, .supply_ok, .ready(ready[1]), .avg(avg[1]),
                  .gear1(gear1[1]), .gear2(gear2[1]), .gear3(gear3[1]));
  sequencer #(.N_READY(4), .N_AVG(4), .N_GEAR1(4), .N_GEAR2(4), .N_GEAR3(4))
            dut2 (.clk, .rst_n, .supply_ok, .ready(ready[2]), .avg(avg[2]),
                  .gear1(gear1[2]), .gear2(gear2[2]), .gear3(gear3[2]));
  sequencer #(.N_READY(3), .N_AVG(1), .N_GEAR1(2), .N_GEAR2(3), .N_GEAR3(5))
            dut3 (.clk, .rst_n, .supply_ok, .ready(ready[3]), .avg(avg[3]),
                  .gear1(gear1[3]), .gear2(gear2[3]), .gear3(gear3[3]));

  int checks = 0, failures = 0, reset_unknowns = 0;
  int k[4] = '{0, 0, 0, 0};     // reference counts, one an instance
  bit restarted[4] = '{0, 0, 0, 0};
  bit armed[4] = '{0, 0, 0, 0};

  always #(T / 2) if (run_clk) clk = ~clk; else clk = 1'b0;

  // The instances' counts, by index (Icarus has no unpacked array parameters); output o of
  // instance i: 0 ready, 1 avg, 2 to 4 gear1 to gear3.
  function automatic int count_of(int i, int o);
    case (o)
      0: return (i == 0) ? 6 : (i == 1) ? 2 : (i == 2) ? 4 : 3;
      1: return (i == 0) ? 3 : (i == 1) ? 5 : (i == 2) ? 4 : 1;
      2: return (i == 0) ? 4 : (i == 1) ? 6 : (i == 2) ? 4 : 2;
      3: return (i == 0) ? 6 : (i == 1) ? 7 : (i == 2) ? 4 : 3;
      default: return (i == 0) ? 10 : (i == 1) ? 9 : (i == 2) ? 4 : 5;
    endcase
  endfunction

  function automatic int first_of(int i);
    int first = count_of(i, 0);
    for (int o = 1; o < 5; o++) if (count_of(i, o) < first) first = count_of(i, o);
    return first;
  endfunction

  // Clear the reference counts (reset asserted)
  task automatic clear_counts();
    for (int i = 0; i < 4; i++) begin
      k[i] = 0;
      restarted[i] = 0;
      armed[i] = 0;
    end
  endtask

  // Drive supply_ok between edges; a drop holds an armed instance's count at 0 at once
  task automatic set_supply(logic value);
    supply_ok = value;
    if (value !== 1'b1) for (int i = 0; i < 4; i++) if (armed[i]) k[i] = 0;
  endtask

  // Advance the reference counts by one edge, as the specification of the sequencer reads
  task automatic step_counts();
    for (int i = 0; i < 4; i++) begin
      bit needs = restarted[i] || k[i] >= first_of(i) - 1;
      if (armed[i] && supply_ok !== 1'b1) begin
        k[i] = 0;
      end else if (needs && supply_ok !== 1'b1) begin
        k[i] = 0;
        restarted[i] = 1;
      end else begin
        if (needs) armed[i] = 1;
        k[i]++;
      end
    end
  endtask

  task automatic check_one(string what, int i, logic got, logic expected);
    checks++;
    if ($isunknown(got)) reset_unknowns++;
    if (got !== expected) begin
      failures++;
      $display("FAIL %s dut%0d at %0t ns: got %b, expected %b (k %0d)", what, i, $time, got, expected, k[i]);
    end
  endtask

  task automatic check_all(string what);
    for (int i = 0; i < 4; i++) begin
      check_one({what, " ready"}, i, ready[i], (k[i] >= count_of(i, 0)));
      check_one({what, " avg"}, i, avg[i], (k[i] >= count_of(i, 1)));
      check_one({what, " gear1"}, i, gear1[i], (k[i] >= count_of(i, 2)));
      check_one({what, " gear2"}, i, gear2[i], (k[i] >= count_of(i, 3)));
      check_one({what, " gear3"}, i, gear3[i], (k[i] >= count_of(i, 4)));
    end
  endtask

  // Checks half a period after each rising edge, i.e. at the falling edge, away from any change.
  task automatic count_edges(string what, int n);
    repeat (n) begin
      @(posedge clk);
      if (rst_n === 1'b1) step_counts();
      @(negedge clk);
      check_all(what);
    end
  endtask

  // Hold supply_ok low for n edges from the next falling edge, then high again
  task automatic monitor_low(string what, int n);
    @(negedge clk);
    set_supply(1'b0);
    #1 check_all({what, ", at the drop"});
    count_edges(what, n);
    set_supply(1'b1);
  endtask

  initial begin
    // 1. power-up: rst_n unknown, no clock; then reset falls with no clock edge
    #1;
    rst_n = 1'b0;
    clear_counts();
    #1 check_all("power-up reset, no clock edge");
    #(3 * T) check_all("reset held, no clock edge");
    run_clk = 1'b1;
    count_edges("reset held, clock running", 3);

    // 2. release between edges (clk low), then count
    supply_ok = 1'b1;
    #(T / 4) rst_n = 1'b1;
    count_edges("count", 13);

    // 3. hold past any wrap
    count_edges("hold", 40);

    // 4. re-enable: reset falls while clk is high, between edges
    @(posedge clk);
    #(T / 4) rst_n = 1'b0;
    clear_counts();
    #1 check_all("re-enable, reset asserted");
    count_edges("re-enable, reset held", 2);
    #(T / 4) rst_n = 1'b1;
    count_edges("re-enable, count", 13);

    // 5. 1 us reset with the clock stopped
    @(negedge clk);
    run_clk = 1'b0;
    #(T) rst_n = 1'b0;
    clear_counts();
    #1 check_all("clock stopped, reset asserted");
    #999 rst_n = 1'b1;
    #1 check_all("clock stopped, reset released");
    #(T) run_clk = 1'b1;
    count_edges("after stopped-clock reset, count", 13);

    // 6. the monitor fails its first decisions after reset, for 1, 2 and 5 edges
    for (int lost = 1; lost <= 5; lost += (lost == 2) ? 3 : 1) begin
      @(negedge clk);
      rst_n = 1'b0;
      clear_counts();
      supply_ok = 1'b0;
      count_edges("monitor late, reset held", 1);
      rst_n = 1'b1;
      count_edges("monitor late, supply_ok low", lost);
      supply_ok = 1'b1;
      count_edges("monitor late, count", 13);
    end

    // 7. the monitor drops while every output is high, for one edge and for three
    monitor_low("monitor drop, one edge", 1);
    count_edges("after a monitor drop, count", 13);
    monitor_low("monitor drop, three edges", 3);
    count_edges("after a monitor drop, count", 13);

    // 8. clock stopped high; the watchdog drops supply_ok with no edge; restart with a fall
    @(posedge clk);
    run_clk = 1'b0;
    force clk = 1'b1;
    #(T) set_supply(1'b0);
    #1 check_all("clock stopped high, monitor dropped");
    #(10 * T) release clk;
    clk = 1'b0;
    run_clk = 1'b1;
    #20 set_supply(1'b1);
    #1 check_all("clock restarted with a fall, monitor passed");
    count_edges("after a clock stopped high, count", 13);

    // 9. clock stopped low; the watchdog drops supply_ok; restart with a rise
    @(negedge clk);
    run_clk = 1'b0;
    #(T) set_supply(1'b0);
    #1 check_all("clock stopped low, monitor dropped");
    #(10 * T) run_clk = 1'b1;
    @(posedge clk);
    if (rst_n === 1'b1) step_counts();
    #20 set_supply(1'b1);
    #1 check_all("clock restarted with a rise, monitor passed");
    @(negedge clk);
    check_all("after a clock stopped low, first edge");
    count_edges("after a clock stopped low, count", 13);

    // 10. a drop for half a period, between two rising edges, while counting
    count_edges("before a short drop", 2);
    set_supply(1'b0);
    #1 check_all("short drop");
    @(posedge clk);
    if (rst_n === 1'b1) step_counts();
    #1 check_all("short drop, at a held edge");
    set_supply(1'b1);
    @(negedge clk);
    count_edges("after a short drop, count", 13);

    // 11. the monitor passes at the first edge, then drops for one edge before the first count
    @(negedge clk);
    rst_n = 1'b0;
    clear_counts();
    set_supply(1'b1);
    count_edges("early drop, reset held", 1);
    rst_n = 1'b1;
    count_edges("early drop, first edge", 1);
    set_supply(1'b0);
    #1 check_all("early drop");
    count_edges("early drop, supply_ok low", 1);
    set_supply(1'b1);
    count_edges("after an early drop, count", 13);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

  initial begin
    #(2e6) $display("tb_sequencer: time-out");
    $fatal(1, "time-out");
  end
endmodule
