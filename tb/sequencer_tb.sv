`timescale 1ns/1ps

module sequencer_tb;

  localparam int Bursts      = 600;
  localparam int ClampStart  = 3;
  localparam int ClampEnd    = ClampStart + 24;
  localparam int ReadyStart  = ClampEnd + 16;
  localparam int MinReady    = 100;
  localparam int MinRunts    = 100;
  localparam int MinCuts     = 100;
  localparam int ReportLimit = 10;

  logic clk = 1'b0;
  logic en  = 1'b0;
  wire  bias_en;
  wire  clamp;
  wire  ready;

  sievra_sequencer dut (
    .clk    (clk),
    .en     (en),
    .bias_en(bias_en),
    .clamp  (clamp),
    .ready  (ready)
  );

  // 20 MHz, edges on whole nanoseconds
  always #25 clk = ~clk;

  // reference model
  // Edges of the gated clock are counted from the rise of en, including a
  // runt edge when en rises with clk high.
  wire clk_awake = clk & en;
  int  edges;

  always @(posedge clk_awake or negedge en)
    if (!en)
      edges <= 0;
    else if (edges < ReadyStart)
      edges <= edges + 1;

  wire expect_bias  = en && edges >= ClampStart;
  wire expect_clamp = en && edges >= ClampStart && edges < ClampEnd;
  wire expect_ready = en && edges >= ReadyStart;

  // compare half a nanosecond after every event, when both have settled
  int failures = 0;
  int checks   = 0;

  always @(clk or en) begin
    #0.5;
    checks++;
    if (bias_en !== expect_bias || clamp !== expect_clamp || ready !== expect_ready) begin
      failures++;
      if (failures <= ReportLimit)
        $display("mismatch at %0t ps: en=%b edges=%0d bias_en=%b/%b clamp=%b/%b ready=%b/%b",
                 $time, en, edges, bias_en, expect_bias, clamp, expect_clamp, ready, expect_ready);
    end
  end

  // en stimulus
  int unsigned seed = 32'd5381;
  int          runts = 0;
  int          readies = 0;
  int          cuts = 0;

  function automatic int unsigned pick(int unsigned low, int unsigned high);
    return low + ($unsigned($random(seed)) % (high - low + 1));
  endfunction

  task automatic hold(int unsigned length);
    #(length);
  endtask

  initial begin
    hold(333);
    for (int burst = 0; burst < Bursts; burst++) begin
      int unsigned high_time;
      int unsigned low_time;
      int unsigned kind;

      // en never rises on a falling clk edge, where a zero-delay model
      // cannot tell whether the gated clock pulses
      if ($time % 50 == 25)
        hold(1);

      kind = pick(0, 9);
      if (kind < 3)
        high_time = pick(1, 30);
      else if (kind < 6)
        high_time = pick(31, 2200);
      else
        high_time = pick(2200, 4000);
      if (clk)
        cuts++;
      en = 1'b1;
      hold(high_time);
      if (ready)
        readies++;

      kind = pick(0, 9);
      low_time = kind < 4 ? pick(1, 30) : pick(31, 1000);
      if (high_time <= 30 || low_time <= 30)
        runts++;
      en = 1'b0;
      hold(low_time);
    end

    hold(200);
    if (readies < MinReady) begin
      failures++;
      $display("coverage: ready reached in %0d bursts, expected at least %0d", readies, MinReady);
    end
    if (runts < MinRunts) begin
      failures++;
      $display("coverage: %0d runt pulses, expected at least %0d", runts, MinRunts);
    end
    if (cuts < MinCuts) begin
      failures++;
      $display("coverage: en rose %0d times with clk high, expected at least %0d", cuts, MinCuts);
    end
    $display("checked %0d points, %0d bursts reached ready, %0d runt pulses, %0d runt clocks",
             checks, readies, runts, cuts);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
