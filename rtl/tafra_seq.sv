// Wake-up sequencer that shorts the VREF filter and raises ready once the core has settled.

module tafra_seq (
  input  logic clk,      // gated 20 MHz clock
  input  logic pd,       // power-down, active high
  input  logic core_ok,  // core up and supply in range
  output logic fshort,   // high closes the filter short
  output logic ready
);

  localparam int unsigned OpenCount  = 68;
  localparam int unsigned ReadyCount = 76;

  logic       clear;
  logic [1:0] sync;
  logic [6:0] count;
  logic       running;
  logic       released;  // filter short opened
  logic       settled;

  // RESET
  assign clear   = pd | ~core_ok;
  assign running = sync[1];

  // RELEASE SYNCHRONISER
  always_ff @(posedge clk or posedge clear) begin
    if (clear) sync <= 2'b00;
    else       sync <= {sync[0], 1'b1};
  end

  // SATURATING COUNTER
  always_ff @(posedge clk or posedge clear) begin
    if (clear)                          count <= '0;
    else if (running && count != '1)    count <= count + 7'd1;
  end

  // EVENTS
  always_ff @(posedge clk or posedge clear) begin
    if (clear) begin
      released <= 1'b0;
      settled  <= 1'b0;
    end else if (running) begin
      if (count >= 7'(OpenCount - 1))  released <= 1'b1;
      if (count >= 7'(ReadyCount - 1)) settled  <= 1'b1;
    end
  end

  // OUTPUTS
  // The reset also forces both outputs, because in simulation a flop that powers
  // up set keeps its state under a held reset until a clock edge arrives. Each
  // output is a flop gated only by the reset, so no count decode reaches it.
  assign fshort = ~released | clear;
  assign ready  = settled & ~clear;

endmodule
