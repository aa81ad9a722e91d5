// Wake-up timing of the sequencer as specified, counted in clock edges since release.

module seq_reference #(
  parameter int SyncStages = 2,
  parameter int OpenCount  = 68,
  parameter int ReadyCount = 76
) (
  input  logic clk,
  input  logic pd,
  input  logic core_ok,
  output logic fshort,
  output logic ready
);

  logic held;
  int   edges = 0;  // rising clock edges since the last release

  assign held = pd || !core_ok;

  always @(held)
    if (held) edges = 0;

  always @(posedge clk)
    if (held === 1'b0) edges = edges + 1;

  // The count starts once the release has passed the synchroniser, so count N
  // is reached on edge SyncStages + N.
  assign fshort = held || edges < SyncStages + OpenCount;
  assign ready  = !held && edges >= SyncStages + ReadyCount;

endmodule
