// westrim_ctrl for ngspice d_cosim, with one input vector and output vectors of at most 32 bits.
module westrim_ctrl_cosim (
  input  logic [21:0] in_i,
  output logic [31:0] out_o,
  output logic [20:0] line_o,      // coarse, fine_top, fine_bot
  output logic [15:0] estimate_o,  // ESTIMATE register
  output logic [3:0]  state_o      // STATE register
);

  // INPUT VECTOR, MOST SIGNIFICANT FIRST
  logic       clk, rst_n, standby, reg_we;
  logic [4:0] reg_addr;
  logic [7:0] reg_wdata;
  logic       fb_clk, early, late, hit_top, hit_bot;

  assign {clk, rst_n, standby, reg_we, reg_addr, reg_wdata, fb_clk, early, late, hit_top, hit_bot} = in_i;

  // OUTPUT VECTORS, MOST SIGNIFICANT FIRST
  // The d_cosim shim reads output bits with a 32-bit shift, so no vector is wider than 32 bits.
  // d_cosim numbers the bits of all vectors in the order of the generated outputs.h.
  logic [7:0] reg_rdata;
  logic       locked, run, pump_en, hold_en, preset, div_rst, pfd_rst;
  logic [2:0] band;
  logic [1:0] sel;
  logic [5:0] icp1, icp2;

  logic [6:0] coarse, fine_top, fine_bot;

  assign out_o      = {reg_rdata, locked, band, sel, icp1, icp2, run, pump_en, hold_en, preset,
                       div_rst, pfd_rst};
  assign line_o     = {coarse, fine_top, fine_bot};
  assign estimate_o = u_ctrl.estimate_q;
  assign state_o    = u_ctrl.state_q;

  westrim_ctrl u_ctrl (
    .clk_i       (clk),
    .rst_ni      (rst_n),
    .standby_i   (standby),
    .reg_addr_i  (reg_addr),
    .reg_wdata_i (reg_wdata),
    .reg_we_i    (reg_we),
    .reg_rdata_o (reg_rdata),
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
    .early_i     (early),
    .late_i      (late),
    .hit_top_i   (hit_top),
    .hit_bot_i   (hit_bot)
  );

endmodule
