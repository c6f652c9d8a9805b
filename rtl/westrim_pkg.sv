// Register map, reset values and timing constants of the westrim control logic.
package westrim_pkg;

  // REGISTER ADDRESSES
  localparam logic [4:0] AddrCtrl    = 5'h00;
  localparam logic [4:0] AddrSel     = 5'h01;
  localparam logic [4:0] AddrIcp1    = 5'h02;
  localparam logic [4:0] AddrIcp2    = 5'h03;
  localparam logic [4:0] AddrIcp2Min = 5'h04;
  localparam logic [4:0] AddrIcp2Max = 5'h05;
  localparam logic [4:0] AddrMonN    = 5'h06;
  localparam logic [4:0] AddrMonM    = 5'h07;
  localparam logic [4:0] AddrMonK    = 5'h08;
  localparam logic [4:0] AddrStatus  = 5'h10;
  localparam logic [4:0] AddrBand    = 5'h11;
  localparam logic [4:0] AddrEstLow  = 5'h12;
  localparam logic [4:0] AddrEstHigh = 5'h13;
  localparam logic [4:0] AddrState   = 5'h14;

  // RESET VALUES
  // Pump codes follow the fitted loop model's defaults. A write of sel loads icp1 for the
  // new ratio, so the loop keeps its bandwidth over N.
  localparam logic [1:0] ResetSel     = 2'd3;
  localparam logic [5:0] Icp1Sel0     = 6'd22;
  localparam logic [5:0] Icp1Sel1     = 6'd20;
  localparam logic [5:0] Icp1Sel2     = 6'd19;
  localparam logic [5:0] Icp1Sel3     = 6'd14;
  localparam logic [5:0] ResetIcp2    = 6'd54;
  localparam logic [5:0] ResetIcp2Min = 6'd47;
  localparam logic [5:0] ResetIcp2Max = 6'd63;
  localparam logic [4:0] ResetMonN    = 5'd4;
  localparam logic [7:0] ResetMonM    = 8'd200;
  localparam logic [7:0] ResetMonK    = 8'd41;

  function automatic logic [5:0] icp1_for_sel(logic [1:0] sel);
    unique case (sel)
      2'd0:    return Icp1Sel0;
      2'd1:    return Icp1Sel1;
      2'd2:    return Icp1Sel2;
      default: return Icp1Sel3;
    endcase
  endfunction

  // STATUS BITS
  localparam int unsigned StatusLocked      = 0;
  localparam int unsigned StatusBandFail    = 1;
  localparam int unsigned StatusMonitorFail = 2;
  localparam int unsigned StatusWriteError  = 3;
  localparam int unsigned StatusTrimDone    = 4;
  localparam int unsigned StatusSearching   = 5;

  // BAND SEARCH
  localparam int unsigned CountWidth    = 12;
  localparam int unsigned CountCycles   = 256;
  localparam int unsigned CountTarget   = 256;
  localparam int unsigned SettleCycles  = 16;
  localparam int unsigned PresetCycles  = 32;

  // LOCK DETECTION
  localparam int unsigned LockCycles    = 64;
  localparam int unsigned MissWindow    = 16;
  localparam int unsigned MissLimit     = 4;
  localparam int unsigned FreqTolerance = 5;     // counts of 256, just under 2 %
  localparam int unsigned MaskCycles    = 128;
  localparam int unsigned AcquireCycles = 2048;
  localparam int unsigned DeadCycles    = 64;

  // REFERENCE WATCHDOG
  // fb edges with no reference toggle seen before the reference counts as lost. The fastest fb
  // is the ring's top, 9.73 GHz at ff, over N = 10: 3.9 edges a reference period, and the
  // synchroniser moves each toggle seen by up to one fb edge, so at most 5 edges lie between
  // two toggles seen (6 at the logic bench's 1.2 GHz crossing case). 16 is over twice that,
  // and in lock it trips 64 ns after the last reference edge.
  localparam int unsigned RefWatchEdges = 16;

  // WAKE AND TRIM
  localparam int unsigned WakeCycles    = 25;    // 100 ns of bias and ring start
  localparam int unsigned TrimSettle    = 256;
  // Codes in a row that may measure no lower than the best before the trim turns or ends.
  // At a count of 4096 the estimate scatters by 1.3 to 1.5% a measurement, about as much as one
  // code moves the loop's jitter, and a trial of the trim on the noise budget ended within 3% of
  // the least in every case at 8, against 22% when it stopped at the first higher reading.
  localparam int unsigned TrimPatience  = 8;

  // SEQUENCER STATES
  typedef enum logic [3:0] {
    StReset   = 4'd0,
    StPreset  = 4'd1,
    StSearch  = 4'd2,
    StAlign   = 4'd3,
    StLock    = 4'd4,
    StStandby = 4'd5,
    StWake    = 4'd6,
    StFail    = 4'd7
  } seq_state_e;

endpackage
