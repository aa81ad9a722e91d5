// Reset test of the sequencer, which counts every unknown output from time zero on.
`timescale 1ns/1ps

module reset_tb;

  localparam realtime Period = 50.0;     // 20 MHz
  localparam realtime Step = 1.0;        // sampling interval
  localparam realtime ClockStart = 100.0;
  localparam realtime Release = 1010.0;
  localparam realtime PulseStart = 6010.0;
  localparam realtime PulseEnd = 6060.0;
  localparam realtime End = 11010.0;
  localparam int Starts = 6;
  localparam int NeverCleared = 5;

  // START STATES
  // Each sequencer starts from time zero with its own inputs. The first two are
  // held by a low core_ok and by PD, set at time zero. The third is cleared and
  // released within time zero itself, the shortest reset it can get. The next
  // two are held as the first two but from before time zero: their inputs are
  // set in the declaration, which makes no event, so the asynchronous clear
  // sees no edge and only the outputs' own gating defines them until a clock
  // edge arrives. The last is released from before time zero and never cleared
  // until the PD pulse. It is not a state of the macro, where core_ok is low
  // while the sequencer's switched supply comes up, so it is counted apart.
  // The clock stands still for the first 100 ns.
  logic              clk = 1'b0;
  logic [Starts-1:0] pd = 6'b010xxx;
  logic [Starts-1:0] core_ok = 6'b110xxx;
  logic [Starts-1:0] fshort;
  logic [Starts-1:0] ready;

  string   start_name [Starts] = '{"held by a low core_ok", "held by PD", "released at time zero",
                                   "held by a low core_ok from before time zero",
                                   "held by PD from before time zero", "never cleared"};
  int      unknown [Starts] = '{0, 0, 0, 0, 0, 0};
  realtime first_unknown [Starts] = '{-1.0, -1.0, -1.0, -1.0, -1.0, -1.0};
  realtime last_unknown [Starts] = '{-1.0, -1.0, -1.0, -1.0, -1.0, -1.0};
  int      samples = 0;
  int      unknown_outputs = 0;

  // The zero-width reset waits one delta so that every flop already waits on
  // its clear, and is released one delta after it is applied.
  initial begin
    pd[1:0] = 2'b10;
    core_ok[1:0] = 2'b10;
    #0;
    pd[2] = 1'b1;
    core_ok[2] = 1'b0;
    #0;
    pd[2] = 1'b0;
    core_ok[2] = 1'b1;
  end

  initial begin
    #(ClockStart);
    forever #(Period / 2) clk = !clk;
  end

  for (genvar index = 0; index < Starts; index++) begin : start
    tafra_seq dut (
      .clk     (clk),
      .pd      (pd[index]),
      .core_ok (core_ok[index]),
      .fshort  (fshort[index]),
      .ready   (ready[index])
    );
  end

  // SAMPLING
  // "From reset on" is taken as from time zero for every start, the instant at
  // which each is in reset or cleared. Each sample reads one output.
  task automatic sample();
    for (int index = 0; index < Starts; index++) begin
      samples += 2;
      if ($isunknown(fshort[index]) || $isunknown(ready[index])) begin
        unknown[index] += $isunknown(fshort[index]) + $isunknown(ready[index]);
        if (first_unknown[index] < 0.0) first_unknown[index] = $realtime;
        last_unknown[index] = $realtime;
      end
    end
  endtask

  initial begin
    #0.001;
    forever begin
      sample();
      #(Step);
    end
  end

  // Outputs are also sampled just after each of their changes, so a glitch
  // shorter than the interval is seen.
  always @(fshort or ready)
    fork
      begin
        #0.001;
        sample();
      end
    join_none

  // SEQUENCE
  initial begin
    #(Release);
    pd = '0;
    core_ok = '1;

    #(PulseStart - Release);
    pd = '1;
    #(PulseEnd - PulseStart);
    pd = '0;

    #(End - PulseEnd);
    for (int index = 0; index < Starts; index++) begin
      if (index != NeverCleared) unknown_outputs += unknown[index];
      if (unknown[index] == 0)
        $display("reset: %s, no unknown output", start_name[index]);
      else
        $display("reset: %s, %0d unknown outputs from %0.3f ns to %0.3f ns", start_name[index], unknown[index],
                 first_unknown[index], last_unknown[index]);
      if (ready[index] !== 1'b1)
        $display("reset: %s, READY is %b at the end", start_name[index], ready[index]);
    end
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("never_cleared_unknown = %0d", unknown[NeverCleared]);
    $display("samples = %0d", samples);
    if (samples == 0) $fatal(1, "the test sampled no output");
    $finish;
  end

endmodule
