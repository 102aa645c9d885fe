`timescale 1ns/1ps

module sievra_sequencer (
  input  logic clk,
  input  logic en,
  input  logic por_n,
  output logic bias_en,
  output logic clamp,
  output logic ready
);

  localparam int ClampCycles  = 24;
  localparam int SettleCycles = 16;

  logic       clk_awake;
  logic       clk_run;
  logic       sync_meta;
  logic       sync_en;
  logic [4:0] count;
  logic       reset_n;

  // por_n releases the flops exactly as en does, so a release by either one
  // meets the same runt-edge rule below. always_comb runs once at time zero,
  // so an en or por_n that starts low still gives the flops a reset edge in
  // simulation.
  always_comb reset_n = en & por_n;

  // clock stopped while asleep or in power-on reset
  sky130_fd_sc_hd__and3_1 clock_enable (
    .A(clk),
    .B(en),
    .C(por_n),
    .X(clk_awake)
  );

  // clock stopped once ready
  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .CLK (clk_awake),
    .GATE(~ready),
    .GCLK(clk_run)
  );

  // en synchroniser
  // The first clock edge after en or por_n rises can be a runt cut from clk by
  // the and3, at the instant the reset is released. Only sync_meta samples a
  // changing input on that edge, and every other flop then holds its reset value.
  always_ff @(posedge clk_run or negedge reset_n)
    if (!reset_n) begin
      sync_meta <= 1'b0;
      sync_en   <= 1'b0;
    end else begin
      sync_meta <= 1'b1;
      sync_en   <= sync_meta;
    end

  // wake sequence
  // The outputs themselves hold the state, and ready can only rise from a
  // state with clamp low.
  logic start;
  logic clamp_done;
  logic settle_done;

  assign start       = sync_en && !bias_en;
  assign clamp_done  = clamp && count == 5'(ClampCycles - 1);
  assign settle_done = bias_en && !clamp && count == 5'(SettleCycles - 1);

  always_ff @(posedge clk_run or negedge reset_n)
    if (!reset_n) begin
      bias_en <= 1'b0;
      clamp   <= 1'b0;
      ready   <= 1'b0;
      count   <= '0;
    end else begin
      bias_en <= sync_en;
      clamp   <= start || (clamp && !clamp_done);
      ready   <= ready || settle_done;
      if (start || clamp_done)
        count <= '0;
      else if (bias_en)
        count <= count + 5'd1;
    end

endmodule
