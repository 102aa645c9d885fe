`timescale 1ns/1ps

module sequencer_tb;

  localparam int Period       = 50;
  localparam int ClampCycles  = 24;
  localparam int SettleCycles = 16;
  localparam int HoldCycles   = 4;
  localparam int WindCycles   = 20;
  localparam int WakeTime     = Period * (3 + ClampCycles + SettleCycles);
  localparam int SleepTime    = Period * (3 + HoldCycles + WindCycles);
  localparam int Bursts       = 600;
  localparam int PowerUps     = 64;
  localparam int MinReady     = 100;
  localparam int MinRunts     = 100;
  localparam int MinCuts      = 100;
  localparam int MinSleeps    = 60;
  localparam int MinReturns   = 40;
  localparam int MinToggles   = 100;
  localparam int MinFlips     = 50;
  localparam int MinPowerInv  = 16;
  localparam int ReportLimit  = 10;

  logic clk = 1'b0;
  logic en  = 1'b0;
  logic por_n = 1'b0;
  logic inv = 1'b0;
  wire  bias_en;
  wire  clamp;
  wire  ready;
  wire  inv_q;

  sievra_sequencer dut (
    .clk    (clk),
    .en     (en),
    .por_n  (por_n),
    .inv    (inv),
    .bias_en(bias_en),
    .clamp  (clamp),
    .ready  (ready),
    .inv_q  (inv_q)
  );

  // 20 MHz, edges on multiples of 25 ns
  always #(Period / 2) clk = ~clk;

  // reference model
  // Which edges of clk reach the sequencer follows from its own phase, so
  // the model keeps a copy of the clock path (en or running, the power-on
  // reset, and the clock gate that closes at ready). A runt edge, when en or
  // por_n rises with clk high, counts as an edge.
  typedef enum int {Asleep, Clamping, Settling, Ready, Holding, Winding} phase_t;

  phase_t phase = Asleep;
  int     count = 0;
  bit     running = 1'b0;
  bit     seen_early = 1'b0;
  bit     seen = 1'b0;
  bit     ready_flag = 1'b0;
  bit     gate_open = 1'b1;
  bit     polarity = 1'b0;

  wire model_enable = (en || running) && por_n;
  wire model_awake  = clk && model_enable;
  wire model_clock  = model_awake && gate_open;

  always @*
    if (!model_awake)
      gate_open = !ready_flag;

  always @(posedge model_clock or negedge model_enable)
    if (!model_enable) begin
      seen_early <= 1'b0;
      seen       <= 1'b0;
    end else begin
      seen_early <= en;
      seen       <= seen_early;
    end

  // coverage of the sleep entry
  int entries = 0;
  int sleeps = 0;
  int returns_holding = 0;
  int returns_winding = 0;
  int wake_flips = 0;
  int restart_flips = 0;

  task automatic enter(phase_t next);
    if (next == Holding && phase != Holding)
      entries++;
    if (next == Asleep)
      sleeps++;
    if (next == Clamping && phase == Holding)
      returns_holding++;
    if (next == Clamping && phase == Winding)
      returns_winding++;
    phase <= next;
    count <= 0;
  endtask

  // polarity loaded at a wake or restart
  task automatic wake();
    if (inv != polarity && phase == Asleep)
      wake_flips++;
    if (inv != polarity && phase != Asleep)
      restart_flips++;
    polarity <= inv;
    enter(Clamping);
  endtask

  always @(posedge model_clock or negedge por_n)
    if (!por_n) begin
      phase <= Asleep;
      count <= 0;
      polarity <= 1'b0;
    end else
      case (phase)
        Asleep:
          if (seen)
            wake();
        Clamping:
          if (!seen)
            enter(Holding);
          else if (count == ClampCycles - 1)
            enter(Settling);
          else
            count <= count + 1;
        Settling:
          if (!seen)
            enter(Holding);
          else if (count == SettleCycles - 1)
            phase <= Ready;
          else
            count <= count + 1;
        Ready:
          if (!seen)
            enter(Holding);
        Holding:
          if (seen)
            wake();
          else if (count == HoldCycles - 1)
            enter(Winding);
          else
            count <= count + 1;
        Winding:
          if (seen)
            wake();
          else if (count == WindCycles - 1)
            enter(Asleep);
          else
            count <= count + 1;
      endcase

  // ready follows en at once, and is set again on the next edge while the
  // settle count is complete and en is still seen high
  always @(posedge model_clock or negedge en or negedge por_n)
    if (!en || !por_n)
      ready_flag <= 1'b0;
    else
      ready_flag <= seen && (phase == Ready || (phase == Settling && count == SettleCycles - 1));

  always @(negedge model_clock or negedge por_n)
    if (!por_n)
      running <= 1'b0;
    else
      running <= seen || phase != Asleep;

  wire expect_bias  = phase == Clamping || phase == Settling || phase == Ready || phase == Holding;
  wire expect_clamp = phase == Clamping || phase == Holding || phase == Winding;
  wire expect_ready = phase == Ready && ready_flag;

  // compare half a nanosecond after every event, when both have settled
  // Comparison stops while the flops hold the random states of a power-up,
  // before the power-on reset is asserted.
  int failures = 0;
  int checks   = 0;
  bit judged   = 1'b0;

  task automatic fail(string message);
    failures++;
    if (failures <= ReportLimit)
      $display("%s at %0t ps", message, $time);
  endtask

  always @(clk or en or por_n) begin
    #0.5;
    if (judged) begin
      checks++;
      if (ready === 1'b1 && (bias_en !== 1'b1 || clamp !== 1'b0))
        fail($sformatf("ready with bias_en=%b clamp=%b", bias_en, clamp));
      else if (bias_en !== expect_bias || clamp !== expect_clamp || ready !== expect_ready
               || inv_q !== polarity)
        fail($sformatf("mismatch in %s count %0d: en=%b por_n=%b inv=%b bias_en=%b/%b clamp=%b/%b ready=%b/%b inv_q=%b/%b",
                       phase.name(), count, en, por_n, inv, bias_en, expect_bias, clamp, expect_clamp,
                       ready, expect_ready, inv_q, polarity));
    end
  end

  // the clamp must hold OUT whenever the bias stops, except in a reset
  always @(negedge bias_en)
    if (judged && por_n && clamp !== 1'b1)
      fail($sformatf("bias_en fell with clamp=%b", clamp));

  // asleep, no flop may be clocked
  int asleep_clocks = 0;

  always @(posedge dut.clk_run)
    if (judged && por_n && !en && !running && phase == Asleep) begin
      asleep_clocks++;
      fail("sequencer clocked while asleep");
    end

  // inv stimulus
  // INV may change only while no wake or restart is pending: with en low and
  // nothing in the synchroniser, or once the wake runs with en seen high.
  // Changes land a quarter nanosecond off the whole-nanosecond grid of en,
  // por_n and clk, so they never race an edge.
  int unsigned inv_seed = 32'd104729;
  bit          inv_free = 1'b0;
  int          inv_changes[Winding + 1];

  wire inv_open = (!en && !seen_early && !seen)
                  || (en && seen_early && seen && (phase == Clamping || phase == Settling || phase == Ready));

  initial
    forever begin
      #(1 + $unsigned($random(inv_seed)) % 300);
      #0.25;
      if (inv_free && por_n && inv_open) begin
        inv = !inv;
        inv_changes[phase]++;
      end
      #0.75;
    end

  // power-up
  // Every flop starts from a state drawn from its seed, with en already high,
  // as when both rails rise with EN tied high. Among them is ready high with
  // the clock gate closed, which only a reset can leave. The power-on reset
  // is then asserted and released at a random clock phase, and the normal
  // wake must follow. INV is drawn too, and drawn again while the reset is held.
  int unsigned power_seed;
  int unsigned state;
  int          power_readies = 0;
  int          power_inv_q = 0;
  int          power_inv = 0;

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
    dut.leaving   = state[10];
    dut.awake     = state[11];
    dut.inv_q     = state[12];
    inv           = state[13];
    if (state[12])
      power_inv_q++;
    #1;
    #(1 + $urandom % 100);
    por_n = 1'b0;
    #1;
    judged = 1'b1;
    #($urandom % 200);
    inv = state[14];
    #($urandom % 200);
    if ($time % (Period / 2) == 0)
      #1;
    por_n = 1'b1;
    #(WakeTime + 4 * Period);
    if (ready === 1'b1)
      power_readies++;
    if (inv_q === 1'b1)
      power_inv++;
    en = 1'b0;
    #(SleepTime + 100 + $urandom % 100);
  endtask

  // en stimulus
  // en never changes on a clk edge, where a zero-delay model cannot tell
  // whether the gated clock pulses
  int unsigned seed = 32'd5381;
  int          runts = 0;
  int          readies = 0;
  int          cuts = 0;

  function automatic int unsigned pick(int unsigned low, int unsigned high);
    return low + ($unsigned($random(seed)) % (high - low + 1));
  endfunction

  task automatic off_edge();
    if ($time % (Period / 2) == 0)
      #1;
  endtask

  task automatic set_en(logic level);
    off_edge();
    if (level && clk)
      cuts++;
    en = level;
  endtask

  initial begin
    #333;
    judged = 1'b1;
    por_n = 1'b1;
    #333;
    for (int number = 0; number < PowerUps; number++)
      power_up(32'd7919 * (number + 1));
    if (power_readies != PowerUps)
      fail($sformatf("power-up: ready reached after %0d of %0d releases", power_readies, PowerUps));
    inv_free = 1'b1;

    // en back high at every clock of the sleep entry and a little beyond,
    // on either clock phase
    for (int wait_clocks = 0; wait_clocks < 3 + HoldCycles + WindCycles + 3; wait_clocks++)
      for (int offset = 5; offset < Period; offset += 20) begin
        set_en(1'b1);
        #(WakeTime + Period);
        if (ready)
          readies++;
        set_en(1'b0);
        #(Period * wait_clocks + offset);
      end
    set_en(1'b1);
    #(WakeTime + Period);
    set_en(1'b0);
    #(SleepTime + Period);

    // random bursts, from runts to whole wakes and sleep entries
    for (int burst = 0; burst < Bursts; burst++) begin
      int unsigned high_time;
      int unsigned low_time;
      int unsigned kind;

      kind = pick(0, 9);
      if (kind < 3)
        high_time = pick(1, 30);
      else if (kind < 6)
        high_time = pick(31, WakeTime);
      else
        high_time = pick(WakeTime, WakeTime + 1800);
      set_en(1'b1);
      #(high_time);
      if (ready)
        readies++;

      kind = pick(0, 9);
      if (kind < 3)
        low_time = pick(1, 30);
      else if (kind < 7)
        low_time = pick(31, SleepTime);
      else
        low_time = pick(SleepTime, SleepTime + 1000);
      if (high_time <= 30 || low_time <= 30)
        runts++;
      set_en(1'b0);
      #(low_time);
    end

    inv_free = 1'b0;
    #(SleepTime + 200);
    if (readies < MinReady)
      fail($sformatf("coverage: ready reached in %0d bursts, expected at least %0d", readies, MinReady));
    if (runts < MinRunts)
      fail($sformatf("coverage: %0d runt pulses, expected at least %0d", runts, MinRunts));
    if (cuts < MinCuts)
      fail($sformatf("coverage: en rose %0d times with clk high, expected at least %0d", cuts, MinCuts));
    if (sleeps < MinSleeps)
      fail($sformatf("coverage: %0d whole sleep entries, expected at least %0d", sleeps, MinSleeps));
    if (returns_holding < MinReturns || returns_winding < MinReturns)
      fail($sformatf("coverage: en back high %0d times before and %0d times after bias_en fell, expected %0d each",
                     returns_holding, returns_winding, MinReturns));
    foreach (inv_changes[index]) begin
      phase_t which;
      which = phase_t'(index);
      if (inv_changes[index] < MinToggles)
        fail($sformatf("coverage: inv changed %0d times in %s, expected at least %0d",
                       inv_changes[index], which.name(), MinToggles));
    end
    if (wake_flips < MinFlips || restart_flips < MinFlips)
      fail($sformatf("coverage: polarity changed at %0d wakes and %0d restarts, expected %0d each",
                     wake_flips, restart_flips, MinFlips));
    if (power_inv_q < MinPowerInv || power_inv < MinPowerInv)
      fail($sformatf("coverage: inv_q drawn high at %0d power-ups and loaded high at %0d, expected %0d each",
                     power_inv_q, power_inv, MinPowerInv));
    $display("checked %0d points, %0d power-ups, %0d bursts reached ready, %0d runt pulses, %0d runt clocks",
             checks, PowerUps, readies, runts, cuts);
    $display("%0d sleep entries, %0d whole, en back high %0d times before and %0d times after bias_en fell",
             entries, sleeps, returns_holding, returns_winding);
    $display("inv changed %0d, %0d, %0d, %0d, %0d and %0d times asleep, clamping, settling, ready, holding and winding",
             inv_changes[Asleep], inv_changes[Clamping], inv_changes[Settling], inv_changes[Ready],
             inv_changes[Holding], inv_changes[Winding]);
    $display("polarity changed at %0d wakes and %0d restarts, inv_q drawn high at %0d power-ups and loaded high at %0d",
             wake_flips, restart_flips, power_inv_q, power_inv);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
