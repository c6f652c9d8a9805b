// Register block of the westrim control logic, with range checks on every write.
module westrim_regs
  import westrim_pkg::*;
(
  input  logic        clk_i,
  input  logic        rst_ni,

  // REGISTER PORT
  input  logic [4:0]  addr_i,
  input  logic [7:0]  wdata_i,
  input  logic        we_i,
  output logic [7:0]  rdata_o,

  // CONFIGURATION
  output logic        trim_en_o,
  output logic        monitor_en_o,
  output logic [1:0]  sel_o,
  output logic        sel_write_o,   // any accepted write of sel
  output logic        icp2_write_o,  // any write of ICP2, ICP2_MIN or ICP2_MAX
  output logic [5:0]  icp1_o,
  output logic [5:0]  icp2_o,
  output logic [5:0]  icp2_min_o,
  output logic [5:0]  icp2_max_o,
  output logic [4:0]  mon_n_o,
  output logic [7:0]  mon_m_o,
  output logic [7:0]  mon_k_o,

  // TRIM
  input  logic        trim_we_i,
  input  logic [5:0]  trim_code_i,

  // STATUS
  input  logic        locked_i,
  input  logic        band_fail_i,
  input  logic        monitor_fail_i,
  input  logic        trim_done_i,
  input  logic        searching_i,
  input  logic [2:0]  band_i,
  input  logic [15:0] estimate_i,
  input  logic [3:0]  state_i
);

  logic [1:0] ctrl_q;
  logic [1:0] sel_q;
  logic [5:0] icp1_q, icp2_q, icp2_min_q, icp2_max_q;
  logic [4:0] mon_n_q;
  logic [7:0] mon_m_q, mon_k_q;
  logic       write_error_q;

  // WRITE CHECKS
  // Codes above 63 are clamped, sel and N out of range are refused, and so is a limit
  // that would put ICP2_MIN above ICP2_MAX. Each sets write_error until it is cleared.
  logic [5:0] wcode;
  logic       wcode_clamped;
  logic       write_bad;

  assign wcode         = (wdata_i > 8'd63) ? 6'd63 : wdata_i[5:0];
  assign wcode_clamped = (wdata_i > 8'd63);

  always_comb begin
    write_bad = 1'b0;
    unique case (addr_i)
      AddrCtrl:    write_bad = (wdata_i[7:2] != '0);
      AddrSel:     write_bad = (wdata_i > 8'd3);
      AddrIcp1:    write_bad = wcode_clamped;
      AddrIcp2:    write_bad = wcode_clamped || (wcode < icp2_min_q) || (wcode > icp2_max_q);
      AddrIcp2Min: write_bad = wcode_clamped || (wcode > icp2_max_q);
      AddrIcp2Max: write_bad = wcode_clamped || (wcode < icp2_min_q);
      AddrMonN:    write_bad = (wdata_i == 8'd0) || (wdata_i > 8'd16);
      AddrMonM:    write_bad = (wdata_i == 8'd0);
      AddrMonK:    write_bad = (wdata_i == 8'd0);
      AddrStatus:  write_bad = 1'b0;
      default:     write_bad = 1'b1;
    endcase
  end

  // REGISTERS
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      ctrl_q        <= 2'b11;
      sel_q         <= ResetSel;
      icp1_q        <= icp1_for_sel(ResetSel);
      icp2_q        <= ResetIcp2;
      icp2_min_q    <= ResetIcp2Min;
      icp2_max_q    <= ResetIcp2Max;
      mon_n_q       <= ResetMonN;
      mon_m_q       <= ResetMonM;
      mon_k_q       <= ResetMonK;
      write_error_q <= 1'b0;
    end else begin
      // The trim's writes pass the same clamp as the port's.
      if (trim_we_i) begin
        if (trim_code_i < icp2_min_q)      icp2_q <= icp2_min_q;
        else if (trim_code_i > icp2_max_q) icp2_q <= icp2_max_q;
        else                               icp2_q <= trim_code_i;
      end

      if (we_i) begin
        unique case (addr_i)
          AddrCtrl: ctrl_q <= wdata_i[1:0];
          AddrSel: begin
            if (wdata_i <= 8'd3) begin
              sel_q  <= wdata_i[1:0];
              icp1_q <= icp1_for_sel(wdata_i[1:0]);
            end
          end
          AddrIcp1: icp1_q <= wcode;
          AddrIcp2: begin
            if (wcode < icp2_min_q)      icp2_q <= icp2_min_q;
            else if (wcode > icp2_max_q) icp2_q <= icp2_max_q;
            else                         icp2_q <= wcode;
          end
          AddrIcp2Min: begin
            if (wcode <= icp2_max_q) begin
              icp2_min_q <= wcode;
              if (icp2_q < wcode) icp2_q <= wcode;
            end
          end
          AddrIcp2Max: begin
            if (wcode >= icp2_min_q) begin
              icp2_max_q <= wcode;
              if (icp2_q > wcode) icp2_q <= wcode;
            end
          end
          AddrMonN: begin
            if (wdata_i != 8'd0 && wdata_i <= 8'd16) mon_n_q <= wdata_i[4:0];
          end
          AddrMonM: begin
            if (wdata_i != 8'd0) mon_m_q <= wdata_i;
          end
          AddrMonK: begin
            if (wdata_i != 8'd0) mon_k_q <= wdata_i;
          end
          default: ;
        endcase

        if (write_bad) begin
          write_error_q <= 1'b1;
        end else if (addr_i == AddrStatus && wdata_i[StatusWriteError]) begin
          write_error_q <= 1'b0;
        end
      end
    end
  end

  assign sel_write_o  = we_i && (addr_i == AddrSel) && (wdata_i <= 8'd3);
  assign icp2_write_o = we_i && (addr_i == AddrIcp2 || addr_i == AddrIcp2Min ||
                                 addr_i == AddrIcp2Max);
  assign trim_en_o    = ctrl_q[0];
  assign monitor_en_o = ctrl_q[1];
  assign sel_o        = sel_q;
  assign icp1_o       = icp1_q;
  assign icp2_o       = icp2_q;
  assign icp2_min_o   = icp2_min_q;
  assign icp2_max_o   = icp2_max_q;
  assign mon_n_o      = mon_n_q;
  assign mon_m_o      = mon_m_q;
  assign mon_k_o      = mon_k_q;

  // READ MUX
  logic [7:0] status;

  always_comb begin
    status                    = '0;
    status[StatusLocked]      = locked_i;
    status[StatusBandFail]    = band_fail_i;
    status[StatusMonitorFail] = monitor_fail_i;
    status[StatusWriteError]  = write_error_q;
    status[StatusTrimDone]    = trim_done_i;
    status[StatusSearching]   = searching_i;
  end

  always_comb begin
    unique case (addr_i)
      AddrCtrl:    rdata_o = {6'd0, ctrl_q};
      AddrSel:     rdata_o = {6'd0, sel_q};
      AddrIcp1:    rdata_o = {2'd0, icp1_q};
      AddrIcp2:    rdata_o = {2'd0, icp2_q};
      AddrIcp2Min: rdata_o = {2'd0, icp2_min_q};
      AddrIcp2Max: rdata_o = {2'd0, icp2_max_q};
      AddrMonN:    rdata_o = {3'd0, mon_n_q};
      AddrMonM:    rdata_o = mon_m_q;
      AddrMonK:    rdata_o = mon_k_q;
      AddrStatus:  rdata_o = status;
      AddrBand:    rdata_o = {5'd0, band_i};
      AddrEstLow:  rdata_o = estimate_i[7:0];
      AddrEstHigh: rdata_o = estimate_i[15:8];
      AddrState:   rdata_o = {4'd0, state_i};
      default:     rdata_o = 8'd0;
    endcase
  end

endmodule
