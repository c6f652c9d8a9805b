// Reset test of westrim_ctrl: every output must be known during and after reset.
`timescale 1ps / 1ps

module westrim_reset_tb;

  logic        clk = 1'b0;
  logic        fb_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [7:0]  rdata;
  logic        locked, run, pump_en, hold_en, preset, div_rst, pfd_rst;
  logic [2:0]  band;
  logic [1:0]  sel;
  logic [5:0]  icp1, icp2;
  logic [6:0]  coarse, fine_top, fine_bot;
  logic [4:0]  addr = 5'h00;

  westrim_ctrl u_dut (
    .clk_i       (clk),
    .rst_ni      (rst_n),
    .standby_i   (1'b0),
    .reg_addr_i  (addr),
    .reg_wdata_i (8'h00),
    .reg_we_i    (1'b0),
    .reg_rdata_o (rdata),
    .locked_o    (locked),
    .band_o      (band),
    .sel_o       (sel),
    .icp1_o      (icp1),
    .icp2_o      (icp2),
    .run_o       (run),
    .pump_en_o   (pump_en),
    .hold_en_o   (hold_en),
    .preset_o    (preset),
    .div_rst_o   (div_rst),
    .pfd_rst_o   (pfd_rst),
    .coarse_o    (coarse),
    .fine_top_o  (fine_top),
    .fine_bot_o  (fine_bot),
    .fb_clk_i    (fb_clk),
    .early_i     (1'b0),
    .late_i      (1'b0),
    .hit_top_i   (1'b0),
    .hit_bot_i   (1'b0)
  );

  // CLOCKS
  always #2000 clk = !clk;
  always #1700 fb_clk = !fb_clk;

  // UNKNOWN COUNT
  // All outputs in one vector, 61 bits, each counted when it is x or z.
  logic [60:0] outputs;
  int          unknowns = 0;
  int          samples = 0;

  assign outputs = {rdata, locked, band, sel, icp1, icp2, run, pump_en, hold_en, preset,
                    div_rst, pfd_rst, coarse, fine_top, fine_bot};

  task automatic sample(input string tag);
    int bad;
    bad = 0;
    for (int i = 0; i < 61; i++) begin
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) bad++;
    end
    samples++;
    unknowns += bad;
    if (bad != 0) $display("UNKNOWN %s %0d bits, outputs %b", tag, bad, outputs);
  endtask

  // Reset falls from power-up, with every flop still unknown.
  initial begin
    #500;
    rst_n = 1'b0;
    #1000;
    sample("in_reset_1ns");
    repeat (3) @(posedge clk);
    #100;
    sample("in_reset_3_cycles");
    @(negedge clk);
    rst_n = 1'b1;
    for (int k = 0; k < 200; k++) begin
      @(negedge clk);
      addr = 5'(k % 21);
      #1;
      sample($sformatf("cycle_%0d", k));
    end
    $display("RESET unknowns=%0d samples=%0d", unknowns, samples);
    $finish;
  end

endmodule
