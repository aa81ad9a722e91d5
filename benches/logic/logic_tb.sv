// Self-checking testbench of the sequencer against its timing reference.
`timescale 1ns/1ps

module logic_tb;

  localparam realtime Period = 50.0;        // 20 MHz
  localparam realtime Margin = 2.0;         // least distance of an input change from a clock edge
  localparam int SyncStages = 2;
  localparam int OpenCount = 68;
  localparam int ReadyCount = 76;
  localparam int OpenEdge = SyncStages + OpenCount;
  localparam int ReadyEdge = SyncStages + ReadyCount;
  localparam int RandomCycles = 20000;      // clock periods for each seed
  localparam realtime TimeLimit = 10.0e6;   // 10 ms, about twice the whole run
  int pulse_edges [11] = '{1, 2, 3, 35, 68, 69, 70, 76, 77, 78, 130};  // edges after release

  logic clk_free = 1'b0;
  logic gated = 1'b0;
  logic stopped = 1'b0;
  logic clk;
  logic pd;
  logic core_ok;
  logic held;
  logic fshort;
  logic ready;
  logic fshort_expected;
  logic ready_expected;

  string   test_case = "start";
  int      failures = 0;
  int      checks = 0;
  int      periods = 0;
  int      short_openings = 0;
  int      ready_rises = 0;
  realtime short_opened = -1.0;
  integer  seed;

  // CLOCK
  always #(Period / 2) clk_free = !clk_free;

  always @(posedge clk_free) periods++;

  // In gated mode the clock passes through the macro's gate, which holds it
  // high while READY or PD is high and turns the falling edges of the free
  // clock into the rising edges that the sequencer counts.
  assign clk = stopped ? 1'b1 : gated ? !(clk_free && !ready && !pd) : clk_free;

  // DESIGN AND REFERENCE
  tafra_seq dut (
    .clk     (clk),
    .pd      (pd),
    .core_ok (core_ok),
    .fshort  (fshort),
    .ready   (ready)
  );

  seq_reference #(
    .SyncStages (SyncStages),
    .OpenCount  (OpenCount),
    .ReadyCount (ReadyCount)
  ) reference (
    .clk     (clk),
    .pd      (pd),
    .core_ok (core_ok),
    .fshort  (fshort_expected),
    .ready   (ready_expected)
  );

  assign held = pd || !core_ok;

  // CHECKS
  task automatic fail(input string what);
    failures++;
    $display("FAIL %s, at %0.1f ns: %s", test_case, $realtime, what);
  endtask

  task automatic check_invariants();
    checks++;
    if (ready === 1'b1 && fshort !== 1'b0) fail("READY high with the short closed");
    if (ready === 1'b1 && held !== 1'b0) fail("READY high while PD is high or core_ok low");
    if (fshort === 1'b0 && held !== 1'b0) fail("short open while PD is high or core_ok low");
  endtask

  task automatic compare(input string moment);
    checks++;
    if (fshort !== fshort_expected || ready !== ready_expected)
      fail($sformatf("%s, short %b and READY %b against %b and %b", moment, fshort, ready,
                     fshort_expected, ready_expected));
    check_invariants();
  endtask

  always @(clk_free) begin
    #1.0;
    compare("after a clock edge");
  end

  always @(pd or core_ok)
    fork
      begin
        #0.5;
        compare("after an input change");
      end
    join_none

  always @(posedge ready) begin
    ready_rises++;
    checks++;
    if (fshort !== 1'b0 || short_opened == $realtime) fail("READY rose before the short opened");
    if (held !== 1'b0) fail("READY rose while PD is high or core_ok low");
  end

  always @(negedge fshort) begin
    short_openings++;
    short_opened = $realtime;
    checks++;
    if (held !== 1'b0) fail("the short opened while PD is high or core_ok low");
  end

  // STIMULUS
  // An input that moves on a clock edge meets the synchroniser's own race,
  // which resolves one clock either way, so inputs keep clear of both edges.
  function automatic realtime edge_distance(input realtime moment);
    realtime phase;
    phase = moment - Period / 2 * $floor(moment / (Period / 2));
    return phase < Period / 2 - phase ? phase : Period / 2 - phase;
  endfunction

  task automatic drive(input logic pd_level, input logic core_ok_level);
    if (edge_distance($realtime) < Margin)
      $fatal(1, "bench error: %s moves an input %0.3f ns from a clock edge", test_case,
             edge_distance($realtime));
    pd = pd_level;
    core_ok = core_ok_level;
  endtask

  task automatic wait_edges(input int count, input realtime offset);
    repeat (count) @(posedge clk_free);
    #(offset);
  endtask

  // Every case starts from a cleared sequencer, 10 ns after a clock edge.
  task automatic begin_case(input string name);
    test_case = name;
    wait_edges(1, 10.0);
    drive(1'b1, 1'b1);
    wait_edges(3, 10.0);
  endtask

  task automatic hold(input logic pd_level, input logic core_ok_level, input int edges);
    drive(pd_level, core_ok_level);
    wait_edges(edges, 10.0);
  endtask

  task automatic settle();
    wait_edges(ReadyEdge + 10, 10.0);
  endtask

  // DIRECTED CASES
  task automatic release_case();
    int opened;
    int rose;
    begin_case("release");
    hold(1'b1, 1'b0, 3);
    hold(1'b1, 1'b1, 3);
    drive(1'b0, 1'b1);
    opened = 0;
    rose = 0;
    for (int edge_number = 1; edge_number <= 200; edge_number++) begin
      wait_edges(1, 2.0);
      if (opened == 0 && fshort === 1'b0) opened = edge_number;
      if (rose == 0 && ready === 1'b1) rose = edge_number;
    end
    checks++;
    if (opened != OpenEdge || rose != ReadyEdge)
      fail($sformatf("short opened on edge %0d and READY rose on edge %0d after release, against %0d and %0d",
                     opened, rose, OpenEdge, ReadyEdge));
    $display("release: the short opened on edge %0d and READY rose on edge %0d after release", opened, rose);
  endtask

  typedef enum {OneClock, BetweenEdges, AcrossEdge} pulse_t;

  function automatic string pulse_name(input pulse_t kind);
    case (kind)
      OneClock: return "of one clock";
      BetweenEdges: return "between edges";
      default: return "across an edge";
    endcase
  endfunction

  // The pulse starts once the given number of edges have passed since release.
  task automatic pd_pulse_case(input pulse_t kind, input int after_edges);
    begin_case($sformatf("PD pulse %s, %0d edges after release", pulse_name(kind), after_edges));
    drive(1'b0, 1'b1);
    case (kind)
      OneClock: begin
        wait_edges(after_edges, 10.0);
        drive(1'b1, 1'b1);
        wait_edges(1, 10.0);
      end
      BetweenEdges: begin
        wait_edges(after_edges, 5.0);
        drive(1'b1, 1'b1);
        #15.0;
      end
      default: begin
        wait_edges(after_edges, 40.0);
        drive(1'b1, 1'b1);
        wait_edges(1, 10.0);
      end
    endcase
    drive(1'b0, 1'b1);
    settle();
  endtask

  task automatic core_ok_case(input int after_edges, input logic whole_clocks);
    int count;
    string length;
    count = after_edges > SyncStages ? after_edges - SyncStages : 0;
    length = "between edges";
    if (whole_clocks) length = "for two clocks";
    begin_case($sformatf("core_ok low %s at count %0d, %0d edges after release", length, count, after_edges));
    drive(1'b0, 1'b1);
    wait_edges(after_edges, 10.0);
    drive(1'b0, 1'b0);
    if (whole_clocks) wait_edges(2, 10.0);
    else #10.0;
    drive(1'b0, 1'b1);
    settle();
  endtask

  task automatic together_case();
    begin_case("PD and core_ok released together");
    hold(1'b1, 1'b0, 3);
    hold(1'b0, 1'b1, ReadyEdge + 10);

    test_case = "PD and core_ok asserted and released together after READY";
    hold(1'b1, 1'b0, 2);
    hold(1'b0, 1'b1, ReadyEdge + 10);

    test_case = "core_ok rises after PD falls";
    hold(1'b1, 1'b0, 2);
    hold(1'b0, 1'b0, 20);
    hold(1'b0, 1'b1, ReadyEdge + 10);

    test_case = "PD falls as core_ok falls";
    hold(1'b1, 1'b1, 2);
    hold(1'b0, 1'b0, 20);
    hold(1'b0, 1'b1, ReadyEdge + 10);

    test_case = "core_ok dips while PD is high";
    hold(1'b1, 1'b1, 5);
    drive(1'b1, 1'b0);
    #10.0;
    hold(1'b1, 1'b1, 3);
    hold(1'b0, 1'b1, ReadyEdge + 10);

    test_case = "PD pulse while core_ok is low";
    hold(1'b0, 1'b0, 2);
    drive(1'b1, 1'b0);
    #10.0;
    hold(1'b0, 1'b0, 2);
    hold(1'b0, 1'b1, ReadyEdge + 10);

    test_case = "PD and core_ok overlapping after READY";
    hold(1'b1, 1'b1, 3);
    hold(1'b1, 1'b0, 3);
    hold(1'b0, 1'b0, 3);
    hold(1'b0, 1'b1, ReadyEdge + 10);
  endtask

  // The gate is switched only while PD holds the sequencer in reset.
  task automatic gated_case();
    begin_case("gated clock, release");
    gated = 1'b1;
    hold(1'b0, 1'b1, ReadyEdge + 10);

    test_case = "gated clock, PD for one clock after READY";
    hold(1'b1, 1'b1, 1);
    hold(1'b0, 1'b1, ReadyEdge + 10);

    test_case = "gated clock, core_ok dip after READY";
    drive(1'b0, 1'b0);
    #10.0;
    hold(1'b0, 1'b1, ReadyEdge + 10);

    test_case = "gated clock, PD pulse between edges mid-count";
    hold(1'b1, 1'b1, 1);
    hold(1'b0, 1'b1, 30);
    drive(1'b1, 1'b1);
    #10.0;
    hold(1'b0, 1'b1, ReadyEdge + 10);

    hold(1'b1, 1'b1, 1);
    gated = 1'b0;
  endtask

  // The clock stops high and restarts while the free clock is high, so
  // neither makes an edge of its own.
  task automatic stopped_case(input int after_edges);
    begin_case($sformatf("clock stopped for 10 us, %0d edges after release", after_edges));
    drive(1'b0, 1'b1);
    wait_edges(after_edges, 10.0);
    stopped = 1'b1;
    wait_edges(200, 10.0);
    checks++;
    if (ready !== 1'b0) fail("READY is not low while the clock is stopped");
    stopped = 1'b0;
    settle();
  endtask

  // RANDOM SEQUENCES
  function automatic int draw(input int range);
    return $unsigned($random(seed)) % range;
  endfunction

  // An offset after a rising edge of the free clock, clear of both its edges
  function automatic realtime draw_offset();
    realtime offset;
    offset = Margin + 0.1 * draw(int'((Period / 2 - 2 * Margin) * 10.0));
    return draw(2) ? offset + Period / 2 : offset;
  endfunction

  // A pulse width, from 0.1 ns to two periods, that ends clear of both edges
  task automatic draw_width(output realtime width);
    do width = 0.1 * (1 + draw(int'(Period * 20.0)));
    while (edge_distance($realtime + width) < Margin);
  endtask

  task automatic random_case(input int seed_value, input logic through_gate);
    int last_period;
    int dwell;
    int rises;
    int openings;
    realtime width;
    logic pd_was;
    logic core_ok_was;
    string clock;
    seed = seed_value;
    clock = "free clock";
    if (through_gate) clock = "gated clock";
    begin_case($sformatf("random sequence, seed %0d, %s", seed_value, clock));
    gated = through_gate;
    rises = ready_rises;
    openings = short_openings;
    last_period = periods + RandomCycles;
    while (periods < last_period) begin
      case (draw(10))
        0, 1, 2, 3: dwell = draw(4);
        4, 5, 6: dwell = draw(80);
        default: dwell = 60 + draw(120);
      endcase
      repeat (dwell) @(posedge clk_free);
      @(posedge clk_free);
      #(draw_offset());
      pd_was = pd;
      core_ok_was = core_ok;
      case (draw(8))
        0, 1: drive(draw(10) < 3, core_ok);
        2, 3: drive(pd, draw(10) < 8);
        4: begin
          draw_width(width);
          drive(!pd, core_ok);
          #(width);
          drive(pd_was, core_ok);
        end
        5: begin
          draw_width(width);
          drive(pd, !core_ok);
          #(width);
          drive(pd, core_ok_was);
        end
        6: drive(draw(10) < 3, draw(10) < 8);
        default: begin
          draw_width(width);
          drive(!pd, !core_ok);
          #(width);
          drive(pd_was, core_ok_was);
        end
      endcase
    end
    rises = ready_rises - rises;
    openings = short_openings - openings;
    checks++;
    if (rises == 0) fail("the sequence never raised READY");
    $display("%s: %0d short openings and %0d READY rises in %0d periods", test_case, openings, rises,
             RandomCycles);
    drive(1'b1, 1'b1);
    wait_edges(1, 10.0);
    gated = 1'b0;
  endtask

  // RUN
  initial begin
    pd = 1'b1;
    core_ok = 1'b0;

    release_case();

    foreach (pulse_edges[index]) begin
      pd_pulse_case(OneClock, pulse_edges[index]);
      pd_pulse_case(BetweenEdges, pulse_edges[index]);
      pd_pulse_case(AcrossEdge, pulse_edges[index]);
    end

    for (int after_edges = 0; after_edges <= 80 + SyncStages; after_edges++) begin
      core_ok_case(after_edges, 1'b1);
      core_ok_case(after_edges, 1'b0);
    end

    together_case();
    gated_case();
    stopped_case(1);
    stopped_case(40);
    stopped_case(ReadyEdge - 1);

    random_case(11, 1'b0);
    random_case(23, 1'b0);
    random_case(37, 1'b1);

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    if (checks == 0) $fatal(1, "the bench made no check");
    $finish;
  end

  initial begin
    #(TimeLimit);
    $fatal(1, "bench error: still running at %0.1f ns in %s", $realtime, test_case);
  end

endmodule
