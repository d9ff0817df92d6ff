// ----------------------------------------------------------------------------
// tile_ctrl: the logic of the 4 x 4 tile (sg13g2_stdcell, 1.2 V, clk 6.4 MHz)
// ----------------------------------------------------------------------------
// Serial registers, the row scan of the readout multiplexer, and the
// stimulation and blanking sequence. One clock domain; rst_n is asserted
// asynchronously and released through a two-flop synchroniser. sclk, sdi,
// cs_n and stim_go are synchronised by two flops each. Every output is a
// flop, so the level shifters see no glitch.
//
// Safe states (reset): rst = all 1, en = 0, tx = 0, rx = 0, col_rst = 1,
// sample = 0, row = 0, sdo = 0, trim[i] = 11.
//
// Serial port (sclk at most clk/4; cs_n low frames a transfer): 16 bits, MSB
// first, sdi sampled on sclk's rising edge:
//   bit 15     1 = write, 0 = read
//   bits 14:8  address
//   bits 7:0   data (write); on a read, sdo gives the register's bits 7..0
// sdo changes 2 to 3 clk periods after sclk's rising edges 8 to 15 of the
// frame: the master samples data bit 7 on rising edge 9, ..., bit 0 on rising
// edge 16 (setup of at least one clk period at sclk = clk/4). A write takes
// effect on the 16th rising edge; bits past the 16th are ignored; cs_n high
// ends the frame. sdo is 0 outside a read's data phase.
//
// Register map (8-bit reads; unused bits and addresses read 0):
//   0x00-0x0F  trim[i], bits 4:0: channel i's trim word         reset 11
//   0x10       stim_mask[7:0]: units that a stimulation drives  reset 0
//   0x11       stim_mask[15:8]                                  reset 0
//   0x12       blank_len: rst held this many slots after tx     reset 80
//   0x13       ctrl, bit 0: scan on                             reset 0
//
// Row scan: a slot is 8 clk periods (1.25 us). Period 0 of a slot: every rx
// 0, col_rst 1 (column lines reset to vcmr); periods 1-7: rx[row] 1,
// col_rst 0; sample is 1 in period 7; row names the slot's row, 0 to 3 in
// turn (every channel sampled each 5 us). An rx falls one full period before
// the next one rises. ctrl[0] takes effect at the next slot's start; with the
// scan off, rx = 0, col_rst = 1, sample = 0, row = 0.
//
// Stimulation (times in slots, counted in clk periods): stim_go rising ->
// en of the masked units (mask taken then); 16 slots (20 us) later, tx of
// the same units; once tx is on and stim_go is low, tx holds 80 slots
// (100 us, the electrode back to the bath's level), then tx and en fall
// together. A stim_go pulse shorter than 16 slots still runs the whole
// sequence. stim_go rising while a sequence runs is ignored.
// Blanking: every rst is 1 from stim_go rising until blank_len slots after tx
// rises, and for RstHoldSlots = 88 slots (110 us) after the synchronised
// release of rst_n (a stimulation never shortens that hold).
// ----------------------------------------------------------------------------

module tile_ctrl #(
  parameter int unsigned NumCh        = 16,  // channels (4 rows x 4 columns)
  parameter int unsigned NumRows      = 4,
  parameter int unsigned TrimW        = 5,
  parameter int unsigned SlotClk      = 8,   // clk periods a slot
  parameter int unsigned EnToTxSlots  = 16,  // en to tx: 20 us
  parameter int unsigned TxHoldSlots  = 80,  // tx after stim_go falls: 100 us
  parameter int unsigned RstHoldSlots = 88,  // rst after reset: 110 us
  parameter logic [TrimW-1:0] TrimReset = 5'd11,
  parameter logic [7:0]  BlankReset   = 8'd80
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   sclk,
  input  logic                   sdi,
  input  logic                   cs_n,
  input  logic                   stim_go,
  output logic                   sdo,
  output logic                   sample,
  output logic [1:0]             row,
  output logic [NumRows-1:0]     rx,
  output logic                   col_rst,
  output logic [NumCh-1:0]       rst,
  output logic [NumCh-1:0]       en,
  output logic [NumCh-1:0]       tx,
  output logic [NumCh*TrimW-1:0] trim
);

  localparam int unsigned PhaseW = $clog2(SlotClk);
  localparam int unsigned TimerW = 11;  // 255 slots x 8 = 2040 clk periods
  localparam logic [PhaseW-1:0] LastPhase = PhaseW'(SlotClk - 1);

  localparam logic [4:0] CmdBits   = 5'd8;    // read/write bit and address
  localparam logic [4:0] FrameBits = 5'd16;

  localparam logic [6:0] AddrMaskLo = 7'h10;
  localparam logic [6:0] AddrMaskHi = 7'h11;
  localparam logic [6:0] AddrBlank  = 7'h12;
  localparam logic [6:0] AddrCtrl   = 7'h13;

  // --------------------------------------------------------------------------
  // Reset synchroniser: asserted at once, released after two clk edges
  // --------------------------------------------------------------------------
  logic [1:0] rst_sync_q;
  logic       rst_ni;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rst_sync_q <= 2'b00;
    else        rst_sync_q <= {rst_sync_q[0], 1'b1};
  end
  assign rst_ni = rst_sync_q[1];

  // --------------------------------------------------------------------------
  // Input synchronisers, and the previous sclk and stim_go for their edges
  // --------------------------------------------------------------------------
  logic [1:0] sclk_q, sdi_q, cs_n_q, go_q;
  logic       sclk_prev_q, go_prev_q;

  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      sclk_q      <= 2'b00;
      sdi_q       <= 2'b00;
      cs_n_q      <= 2'b11;
      go_q        <= 2'b00;
      sclk_prev_q <= 1'b0;
      go_prev_q   <= 1'b0;
    end else begin
      sclk_q      <= {sclk_q[0], sclk};
      sdi_q       <= {sdi_q[0], sdi};
      cs_n_q      <= {cs_n_q[0], cs_n};
      go_q        <= {go_q[0], stim_go};
      sclk_prev_q <= sclk_q[1];
      go_prev_q   <= go_q[1];
    end
  end

  logic sdi_s, cs_n_s, go_s, sclk_rise, go_rise;
  assign sdi_s     = sdi_q[1];
  assign cs_n_s    = cs_n_q[1];
  assign go_s      = go_q[1];
  assign sclk_rise = sclk_q[1] & ~sclk_prev_q & ~cs_n_s;
  assign go_rise   = go_s & ~go_prev_q;

  // --------------------------------------------------------------------------
  // Serial port and registers
  // --------------------------------------------------------------------------
  // After rising edge k of a frame (k = 1..16) bit_cnt_q is k and shift_q
  // holds the first k bits, the first one highest.
  logic [4:0]       bit_cnt_d, bit_cnt_q;
  logic [14:0]      shift_d, shift_q;
  logic [7:0]       sdo_sr_d, sdo_sr_q;   // sdo is its bit 7
  logic [NumCh-1:0][TrimW-1:0] trim_d, trim_q;
  logic [7:0]       mask_lo_d, mask_lo_q, mask_hi_d, mask_hi_q;  // stim_mask
  logic [7:0]       blank_len_d, blank_len_q;
  logic             scan_on_d, scan_on_q;

  logic [6:0]       rd_addr, wr_addr;
  logic [3:0]       rd_ch, wr_ch;
  logic [7:0]       rdata, wdata, sdo_next;
  logic [TrimW-1:0] rd_trim, wr_trim;
  logic [14:0]      shift_in;
  logic             is_read, is_write, wr_scan;

  // On the 8th rising edge the command byte is {shift_q[6:0], sdi};
  // on the 16th the frame is {shift_q[14:0], sdi}.
  assign shift_in = {shift_q[13:0], sdi_s};
  assign rd_addr  = shift_in[6:0];
  assign is_read  = sclk_rise && bit_cnt_q == CmdBits - 5'd1 && !shift_q[6];
  assign wr_addr  = shift_q[13:7];
  assign wdata    = {shift_q[6:0], sdi_s};
  assign is_write = sclk_rise && bit_cnt_q == FrameBits - 5'd1 && shift_q[14];
  assign rd_ch    = rd_addr[3:0];
  assign wr_ch    = wr_addr[3:0];
  assign rd_trim  = trim_q[rd_ch];
  assign wr_trim  = wdata[TrimW-1:0];
  assign wr_scan  = wdata[0];
  assign sdo_next = {sdo_sr_q[6:0], 1'b0};

  always_comb begin
    rdata = 8'h00;
    if (rd_addr < 7'(NumCh)) begin
      rdata = 8'(rd_trim);
    end else begin
      case (rd_addr)
        AddrMaskLo: rdata = mask_lo_q;
        AddrMaskHi: rdata = mask_hi_q;
        AddrBlank:  rdata = blank_len_q;
        AddrCtrl:   rdata = {7'b0, scan_on_q};
        default:    rdata = 8'h00;
      endcase
    end
  end

  always_comb begin
    bit_cnt_d = bit_cnt_q;
    shift_d   = shift_q;
    sdo_sr_d  = sdo_sr_q;
    if (cs_n_s) begin
      bit_cnt_d = '0;
      sdo_sr_d  = '0;
    end else if (sclk_rise && bit_cnt_q < FrameBits) begin
      bit_cnt_d = bit_cnt_q + 5'd1;
      shift_d   = shift_in;
      if (is_read)                  sdo_sr_d = rdata;
      else if (bit_cnt_q < CmdBits) sdo_sr_d = '0;
      else                          sdo_sr_d = sdo_next;
    end
  end

  always_comb begin
    trim_d      = trim_q;
    mask_lo_d   = mask_lo_q;
    mask_hi_d   = mask_hi_q;
    blank_len_d = blank_len_q;
    scan_on_d   = scan_on_q;
    if (is_write) begin
      if (wr_addr < 7'(NumCh)) begin
        trim_d[wr_ch] = wr_trim;
      end else begin
        case (wr_addr)
          AddrMaskLo: mask_lo_d   = wdata;
          AddrMaskHi: mask_hi_d   = wdata;
          AddrBlank:  blank_len_d = wdata;
          AddrCtrl:   scan_on_d   = wr_scan;
          default:    ;
        endcase
      end
    end
  end

  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      bit_cnt_q   <= '0;
      shift_q     <= '0;
      sdo_sr_q    <= '0;
      trim_q      <= {NumCh{TrimReset}};
      mask_lo_q   <= '0;
      mask_hi_q   <= '0;
      blank_len_q <= BlankReset;
      scan_on_q   <= 1'b0;
    end else begin
      bit_cnt_q   <= bit_cnt_d;
      shift_q     <= shift_d;
      sdo_sr_q    <= sdo_sr_d;
      trim_q      <= trim_d;
      mask_lo_q   <= mask_lo_d;
      mask_hi_q   <= mask_hi_d;
      blank_len_q <= blank_len_d;
      scan_on_q   <= scan_on_d;
    end
  end

  assign sdo  = sdo_sr_q[7];
  assign trim = trim_q;  // trim[5*i+4:5*i] is channel i's word

  // --------------------------------------------------------------------------
  // Slot timing and row scan
  // --------------------------------------------------------------------------
  // phase counts the clk periods of a slot and runs whether the scan is on or
  // not (the stimulation's times are slots too). The outputs are registered
  // from the counters' next values, so they change with the counters.
  logic [PhaseW-1:0]  phase_d, phase_q;
  logic [1:0]         row_d, row_q;
  logic               scanning_d, scanning_q;  // ctrl[0], taken at a slot's start
  logic [NumRows-1:0] rx_d, rx_q;
  logic               col_rst_d, col_rst_q, sample_d, sample_q;

  always_comb begin
    phase_d    = (phase_q == LastPhase) ? '0 : phase_q + 1'b1;
    row_d      = row_q;
    scanning_d = scanning_q;
    if (phase_d == '0) begin
      scanning_d = scan_on_q;
      row_d      = scan_on_q ? row_q + 2'd1 : 2'd0;
      if (!scanning_q) row_d = 2'd0;   // a scan starts with row 0
    end
    rx_d      = '0;
    col_rst_d = 1'b1;
    sample_d  = 1'b0;
    if (scanning_d && phase_d != '0) begin
      rx_d[row_d] = 1'b1;              // one row, and none in period 0
      col_rst_d   = 1'b0;
    end
    if (scanning_d && phase_d == LastPhase) sample_d = 1'b1;
  end

  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      phase_q    <= '0;
      row_q      <= '0;
      scanning_q <= 1'b0;
      rx_q       <= '0;
      col_rst_q  <= 1'b1;
      sample_q   <= 1'b0;
    end else begin
      phase_q    <= phase_d;
      row_q      <= row_d;
      scanning_q <= scanning_d;
      rx_q       <= rx_d;
      col_rst_q  <= col_rst_d;
      sample_q   <= sample_d;
    end
  end

  assign rx      = rx_q;
  assign col_rst = col_rst_q;
  assign sample  = sample_q;
  assign row     = row_q;

  // --------------------------------------------------------------------------
  // Stimulation sequence and blanking
  // --------------------------------------------------------------------------
  typedef enum logic [1:0] {
    StIdle,    // en and tx 0
    StEnable,  // en on, tx waits EnToTxSlots
    StTx,      // tx on while stim_go is high
    StHold     // stim_go low: tx holds TxHoldSlots, then all off
  } stim_state_e;

  stim_state_e         state_d, state_q;
  logic [TimerW-1:0]   seq_cnt_d, seq_cnt_q;    // clk periods left in a state
  logic [TimerW-1:0]   blank_cnt_d, blank_cnt_q;
  logic                blank_wait_d, blank_wait_q;  // rst held until tx rises
  logic [NumCh-1:0]    en_d, en_q, tx_d, tx_q;
  logic                tx_start;
  logic [TimerW-1:0]   blank_len_clk;

  assign blank_len_clk = TimerW'(blank_len_q) * TimerW'(SlotClk);

  localparam logic [TimerW-1:0] EnToTxClk  = TimerW'(EnToTxSlots * SlotClk);
  localparam logic [TimerW-1:0] TxHoldClk  = TimerW'(TxHoldSlots * SlotClk);
  localparam logic [TimerW-1:0] RstHoldClk = TimerW'(RstHoldSlots * SlotClk);

  always_comb begin
    state_d   = state_q;
    seq_cnt_d = (seq_cnt_q != '0) ? seq_cnt_q - 1'b1 : '0;
    tx_start  = 1'b0;
    case (state_q)
      StIdle: begin
        if (go_rise) begin
          state_d   = StEnable;
          seq_cnt_d = EnToTxClk - 1'b1;
        end
      end
      StEnable: begin
        if (seq_cnt_q == '0) begin
          state_d  = StTx;
          tx_start = 1'b1;
        end
      end
      StTx: begin
        if (!go_s) begin
          state_d   = StHold;
          seq_cnt_d = TxHoldClk - 1'b1;
        end
      end
      StHold: begin
        if (seq_cnt_q == '0) state_d = StIdle;
      end
      default: state_d = StIdle;
    endcase

    // en takes stim_mask at stim_go and holds it; tx follows en's units.
    en_d = '0;
    if (state_d != StIdle) en_d = (state_q == StIdle) ? {mask_hi_q, mask_lo_q} : en_q;
    tx_d = (state_d == StTx || state_d == StHold) ? en_q : '0;

    // Blanking: held from stim_go until tx rises, then blank_len slots more.
    blank_wait_d = blank_wait_q;
    blank_cnt_d  = (blank_cnt_q != '0) ? blank_cnt_q - 1'b1 : '0;
    if (state_q == StIdle && go_rise) blank_wait_d = 1'b1;
    if (tx_start) begin
      blank_wait_d = 1'b0;
      if (blank_len_clk > blank_cnt_d) blank_cnt_d = blank_len_clk;
    end
  end

  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q      <= StIdle;
      seq_cnt_q    <= '0;
      en_q         <= '0;
      tx_q         <= '0;
      blank_wait_q <= 1'b0;
      blank_cnt_q  <= RstHoldClk;   // rst held after reset
    end else begin
      state_q      <= state_d;
      seq_cnt_q    <= seq_cnt_d;
      en_q         <= en_d;
      tx_q         <= tx_d;
      blank_wait_q <= blank_wait_d;
      blank_cnt_q  <= blank_cnt_d;
    end
  end

  // rst: a flop of its own, all sixteen channels together.
  logic rst_all_d, rst_all_q;
  assign rst_all_d = blank_wait_d || (blank_cnt_d != '0);

  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) rst_all_q <= 1'b1;
    else         rst_all_q <= rst_all_d;
  end

  assign rst = {NumCh{rst_all_q}};
  assign en  = en_q;
  assign tx  = tx_q;

endmodule
