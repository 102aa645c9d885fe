`timescale 1ns/1ps

module reset_tb;

  logic clk = 1'b0;
  logic en  = 1'b0;
  logic por_n = 1'b0;
  logic inv = 1'b1;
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

  always #25 clk = ~clk;

  // sample every clock phase
  int unknown_outputs = 0;
  int samples = 0;
  bit ready_seen = 1'b0;

  always @(clk) begin
    #0.5;
    samples++;
    // xor reduction, because $isunknown of a concatenation of nets is
    // always 1 in Icarus 13
    if ((^{bias_en, clamp, ready, inv_q}) === 1'bx) begin
      unknown_outputs++;
      if (unknown_outputs <= 10)
        $display("unknown at %0t ps: en=%b por_n=%b bias_en=%b clamp=%b ready=%b inv_q=%b",
                 $time, en, por_n, bias_en, clamp, ready, inv_q);
    end
    if (ready === 1'b1)
      ready_seen = 1'b1;
  end

  // power-on reset released before en rises
  initial begin
    #505;
    por_n = 1'b1;
    #505;
    en = 1'b1;
    #3000;
    if (!ready_seen && unknown_outputs == 0)
      $fatal(1, "ready never rose, so the wake sequence was not covered");
    $display("sampled %0d points", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
