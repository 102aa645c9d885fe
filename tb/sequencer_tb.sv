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
  localparam int PowerUps    = 64;

  logic clk = 1'b0;
  logic en  = 1'b0;
  logic por_n = 1'b1;
  wire  bias_en;
  wire  clamp;
  wire  ready;

  sievra_sequencer dut (
    .clk    (clk),
    .en     (en),
    .por_n  (por_n),
    .bias_en(bias_en),
    .clamp  (clamp),
    .ready  (ready)
  );

  // 20 MHz, edges on whole nanoseconds
  always #25 clk = ~clk;

  // reference model
  // Edges of the gated clock are counted from the rise of en and por_n
  // together, including a runt edge when the later one rises with clk high.
  wire awake     = en & por_n;
  wire clk_awake = clk & awake;
  int  edges;

  always @(posedge clk_awake or negedge awake)
    if (!awake)
      edges <= 0;
    else if (edges < ReadyStart)
      edges <= edges + 1;

  wire expect_bias  = awake && edges >= ClampStart;
  wire expect_clamp = awake && edges >= ClampStart && edges < ClampEnd;
  wire expect_ready = awake && edges >= ReadyStart;

  // compare half a nanosecond after every event, when both have settled
  // Comparison stops while the flops hold the random states of a power-up,
  // before the power-on reset is asserted.
  int failures = 0;
  int checks   = 0;
  bit judged   = 1'b1;

  always @(clk or en or por_n) begin
    #0.5;
    if (judged) begin
      checks++;
      if (ready === 1'b1 && (bias_en !== 1'b1 || clamp !== 1'b0)) begin
        failures++;
        if (failures <= ReportLimit)
          $display("ready at %0t ps with bias_en=%b clamp=%b", $time, bias_en, clamp);
      end else if (bias_en !== expect_bias || clamp !== expect_clamp || ready !== expect_ready) begin
        failures++;
        if (failures <= ReportLimit)
          $display("mismatch at %0t ps: en=%b por_n=%b edges=%0d bias_en=%b/%b clamp=%b/%b ready=%b/%b",
                   $time, en, por_n, edges, bias_en, expect_bias, clamp, expect_clamp, ready, expect_ready);
      end
    end
  end

  // power-up
  // Every flop starts from a state drawn from its seed, with en already high,
  // as when both rails rise with EN tied high. Among them is ready high with
  // the clock gate closed, which only a reset can leave. The power-on reset
  // is then asserted and released at a random clock phase, and the normal
  // wake must follow.
  int unsigned power_seed;
  int unsigned state;
  int          power_readies = 0;

  task automatic power_up(int unsigned seed);
    power_seed = seed;
    state = $urandom(power_seed);
    judged = 1'b0;
    por_n = 1'b1;
    en = 1'b1;
    dut.sync_meta = state[0];
    dut.sync_en   = state[1];
    dut.bias_en   = state[2];
    dut.clamp     = state[3];
    dut.ready     = state[4];
    dut.count     = state[9:5];
    #1;
    #(1 + $urandom % 100);
    por_n = 1'b0;
    #1;
    judged = 1'b1;
    #($urandom % 400);
    if ($time % 50 == 25)
      #1;
    por_n = 1'b1;
    #(50 * (ReadyStart + 4));
    if (ready === 1'b1)
      power_readies++;
    en = 1'b0;
    #(100 + $urandom % 100);
  endtask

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
    for (int number = 0; number < PowerUps; number++)
      power_up(32'd7919 * (number + 1));
    if (power_readies != PowerUps) begin
      failures++;
      $display("power-up: ready reached after %0d of %0d releases", power_readies, PowerUps);
    end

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
    $display("checked %0d points, %0d power-ups, %0d bursts reached ready, %0d runt pulses, %0d runt clocks",
             checks, PowerUps, readies, runts, cuts);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
