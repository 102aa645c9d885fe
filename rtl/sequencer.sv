`timescale 1ns/1ps

module sievra_sequencer (
  input  logic clk,
  input  logic en,
  input  logic por_n,
  input  logic inv,
  output logic bias_en,
  output logic clamp,
  output logic ready,
  output logic inv_q
);

  localparam int ClampCycles  = 24;
  localparam int SettleCycles = 16;
  localparam int HoldCycles   = 4;
  localparam int WindCycles   = 20;

  logic       awake;
  logic       clock_on;
  logic       clk_awake;
  logic       clk_run;
  logic       sync_meta;
  logic       sync_en;
  logic       leaving;
  logic [4:0] count;

  // clock held on through the sleep entry
  sky130_fd_sc_hd__or2_1 clock_hold (
    .A(en),
    .B(awake),
    .X(clock_on)
  );

  // clock stopped while asleep or in power-on reset
  sky130_fd_sc_hd__and3_1 clock_enable (
    .A(clk),
    .B(clock_on),
    .C(por_n),
    .X(clk_awake)
  );

  // clock stopped once ready
  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .CLK (clk_awake),
    .GATE(~ready),
    .GCLK(clk_run)
  );

  // resets
  // always_comb runs once at time zero, so an en or por_n that starts low
  // still gives the flops a reset edge in simulation. The power-on reset
  // alone clears the phase and awake, en low clears ready at once, and the
  // synchroniser is held only while its clock is stopped.
  logic reset_n;
  logic sync_reset_n;
  logic ready_reset_n;

  always_comb reset_n = por_n;
  always_comb sync_reset_n = clock_on & por_n;
  always_comb ready_reset_n = en & por_n;

  // en synchroniser
  // The and3 releases the synchroniser and its clock together, so the first
  // edge after en or por_n rises from sleep can be a runt cut from clk. Only
  // sync_meta samples a changing input on that edge, and every other flop
  // then holds its idle value. While awake, en falling is synchronised too.
  always_ff @(posedge clk_run or negedge sync_reset_n)
    if (!sync_reset_n) begin
      sync_meta <= 1'b0;
      sync_en   <= 1'b0;
    end else begin
      sync_meta <= en;
      sync_en   <= sync_meta;
    end

  // phases
  // The outputs hold the phase. Bias and clamp together are the clamp phase
  // of a wake, or the hold of a sleep entry when leaving is set. Ready can
  // only rise from a phase with clamp low.
  logic idle;
  logic holding;
  logic winding;
  logic clamp_done;
  logic settle_done;
  logic hold_done;
  logic wind_done;

  assign idle        = !bias_en && !clamp;
  assign holding     = bias_en && clamp && leaving;
  assign winding     = !bias_en && clamp;
  assign clamp_done  = bias_en && clamp && !leaving && count == 5'(ClampCycles - 1);
  assign settle_done = bias_en && !clamp && count == 5'(SettleCycles - 1);
  assign hold_done   = holding && count == 5'(HoldCycles - 1);
  assign wind_done   = winding && count == 5'(WindCycles - 1);

  // wake and sleep entry
  // sync_en low closes the clamp first, drops bias_en after HoldCycles and
  // opens the clamp once the core has wound down for WindCycles. sync_en
  // back high at any point of that restarts the wake with a full clamp count.
  always_ff @(posedge clk_run or negedge reset_n)
    if (!reset_n) begin
      bias_en <= 1'b0;
      clamp   <= 1'b0;
      leaving <= 1'b0;
      count   <= '0;
    end else if (sync_en) begin
      bias_en <= 1'b1;
      clamp   <= idle || (clamp && !clamp_done);
      leaving <= 1'b0;
      if (idle || holding || winding || clamp_done)
        count <= '0;
      else if (!settle_done)
        count <= count + 5'd1;
    end else begin
      bias_en <= bias_en && !hold_done;
      clamp   <= clamp ? !wind_done : bias_en;
      leaving <= !idle && !wind_done;
      if (!leaving || hold_done || wind_done)
        count <= '0;
      else
        count <= count + 5'd1;
    end

  // polarity of the frame
  // Loaded straight from the pin on the edge that starts or restarts a wake,
  // because a synchroniser would sample inv on the runt edge that the and3
  // can cut when en rises. INV must therefore hold from en rising until then.
  always_ff @(posedge clk_run or negedge reset_n)
    if (!reset_n)
      inv_q <= 1'b0;
    else if (sync_en && (idle || holding || winding))
      inv_q <= inv;

  // ready, cleared by en at once
  always_ff @(posedge clk_run or negedge ready_reset_n)
    if (!ready_reset_n)
      ready <= 1'b0;
    else
      ready <= sync_en && settle_done;

  // awake, on the falling edge so that it changes only while clk is low
  // Set from sync_en as well, a half clock before bias_en and clamp rise, so
  // that en falling cannot cut the clock on the edge that starts a wake.
  always_ff @(negedge clk_run or negedge reset_n)
    if (!reset_n)
      awake <= 1'b0;
    else
      awake <= sync_en || bias_en || clamp;

endmodule
