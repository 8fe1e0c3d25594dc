module mertx_logic (
  input  logic        clk250,
  input  logic        clk250_buffered,
  input  logic        rst_n,
  input  logic [15:0] w,
  input  logic        wsync,
  input  logic        sck,
  input  logic        csn,
  input  logic        mosi,
  output logic        miso,
  input  logic        cmp_out,
  output logic        cmp_clk,
  input  logic        bias_ok,
  output logic [7:0]  b,
  output logic [5:0]  trim0,
  output logic [5:0]  trim1,
  output logic [5:0]  trim2,
  output logic [5:0]  trim3,
  output logic [2:0]  swing,
  output logic        pe_en,
  output logic [1:0]  pe_i,
  output logic [2:0]  pe_dur,
  output logic        drv_en,
  output logic        bias_en
);

  import mertx_regs_pkg::*;

  logic [1:0] rst_sync;
  logic       rst_sync_n;

  // reset synchroniser
  always_ff @(posedge clk250 or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};

  assign rst_sync_n = rst_sync[1];

  logic cmp_sync, bias_ok_sync;

  mertx_sync sync_cmp  (.clk250, .rst_n(rst_sync_n), .d(cmp_out), .q(cmp_sync));
  mertx_sync sync_bias (.clk250, .rst_n(rst_sync_n), .d(bias_ok), .q(bias_ok_sync));

  // serial bus
  logic [6:0] address_next;
  logic       address_load;
  logic [7:0] read_data, write_data;
  logic       write;

  mertx_spi spi (
    .clk250, .rst_n(rst_sync_n), .sck, .csn, .mosi, .miso,
    .address_next, .address_load, .read_data, .write, .write_data
  );

  // registers
  logic [7:0] ctrl, swing_reg, pe_reg, pattern_reg, calcfg;
  logic [5:0] trim_reg [4];
  logic       cal_start_write, cal_abort_write, seq_start_write, seq_stop_write;
  logic [11:0] selected;

  logic [5:0] loop_trim1, loop_trim2, loop_trim3;
  logic [3:0] loop_pattern;
  logic       loop_busy, loop_done, loop_fail, loop_finish, loop_start, loop_abort, seq_cal_abort;
  logic [1:0] loop_sat;
  logic [2:0] seq_state;
  logic [2:0] seq_flag;
  logic       seq_cal_start, seq_bias, seq_drive, seq_halted, seq_ready;

  always_ff @(posedge clk250 or negedge rst_sync_n)
    if (!rst_sync_n) begin
      ctrl            <= MERTX_CTRL_RESET;
      swing_reg       <= MERTX_SWING_RESET;
      pe_reg          <= MERTX_PE_RESET;
      pattern_reg     <= MERTX_PATTERN_RESET;
      calcfg          <= MERTX_CALCFG_RESET;
      trim_reg[0]     <= 6'(MERTX_TRIM0_RESET);
      trim_reg[1]     <= 6'(MERTX_TRIM1_RESET);
      trim_reg[2]     <= 6'(MERTX_TRIM2_RESET);
      trim_reg[3]     <= 6'(MERTX_TRIM3_RESET);
      cal_start_write <= 1'b0;
      cal_abort_write <= 1'b0;
      seq_start_write <= 1'b0;
      seq_stop_write  <= 1'b0;
      selected        <= 12'h000;
    end else begin
      cal_start_write <= write && selected[MERTX_CAL_ADDR] && |(write_data & MERTX_CAL_START_MASK);
      cal_abort_write <= write && selected[MERTX_CAL_ADDR] && |(write_data & MERTX_CAL_ABORT_MASK);
      seq_start_write <= write && selected[MERTX_SEQ_ADDR] && |(write_data & MERTX_SEQ_START_MASK);
      seq_stop_write  <= write && selected[MERTX_SEQ_ADDR] && |(write_data & MERTX_SEQ_STOP_MASK);

      // the address is decoded as the command loads, a cycle ahead of the read fetch and while
      // the data byte of a write still shifts in
      if (address_load)
        selected <= address_next < 7'd12 ? 12'h001 << address_next : 12'h000;

      if (write && selected[MERTX_CTRL_ADDR])    ctrl        <= write_data & MERTX_CTRL_WMASK;
      if (write && selected[MERTX_SWING_ADDR])   swing_reg   <= write_data & MERTX_SWING_WMASK;
      if (write && selected[MERTX_PE_ADDR])      pe_reg      <= write_data & MERTX_PE_WMASK;
      if (write && selected[MERTX_PATTERN_ADDR]) pattern_reg <= write_data & MERTX_PATTERN_WMASK;
      if (write && selected[MERTX_CALCFG_ADDR])  calcfg      <= write_data & MERTX_CALCFG_WMASK;
      if (write && selected[MERTX_TRIM0_ADDR])   trim_reg[0] <= 6'(write_data & MERTX_TRIM0_WMASK);

      // the loop owns trim1 to trim3 while it runs and hands back its result
      if (loop_busy || loop_finish) begin
        trim_reg[1] <= loop_trim1;
        trim_reg[2] <= loop_trim2;
        trim_reg[3] <= loop_trim3;
      end else begin
        if (write && selected[MERTX_TRIM1_ADDR]) trim_reg[1] <= 6'(write_data & MERTX_TRIM1_WMASK);
        if (write && selected[MERTX_TRIM2_ADDR]) trim_reg[2] <= 6'(write_data & MERTX_TRIM2_WMASK);
        if (write && selected[MERTX_TRIM3_ADDR]) trim_reg[3] <= 6'(write_data & MERTX_TRIM3_WMASK);
      end
    end

  // the read mux works from the registered one-hot select, so no address decode stands in
  // front of the bus's read register
  logic [7:0] register_value [12];

  always_comb begin
    for (int k = 0; k < 12; k++)
      register_value[k] = 8'h00;
    register_value[MERTX_ID_ADDR]      = MERTX_ID_RESET;
    register_value[MERTX_CTRL_ADDR]    = ctrl;
    register_value[MERTX_SWING_ADDR]   = swing_reg;
    register_value[MERTX_PE_ADDR]      = pe_reg;
    register_value[MERTX_TRIM0_ADDR]   = {2'b00, trim_reg[0]};
    register_value[MERTX_TRIM1_ADDR]   = {2'b00, trim_reg[1]};
    register_value[MERTX_TRIM2_ADDR]   = {2'b00, trim_reg[2]};
    register_value[MERTX_TRIM3_ADDR]   = {2'b00, trim_reg[3]};
    register_value[MERTX_PATTERN_ADDR] = pattern_reg;
    register_value[MERTX_CAL_ADDR]     = 8'(loop_busy) << MERTX_CAL_BUSY_SHIFT | 8'(loop_done) << MERTX_CAL_DONE_SHIFT
                                       | 8'(loop_fail) << MERTX_CAL_FAIL_SHIFT | 8'(loop_sat) << MERTX_CAL_SAT_SHIFT;
    register_value[MERTX_SEQ_ADDR]     = 8'(seq_state) << MERTX_SEQ_STATE_SHIFT | 8'(seq_flag) << MERTX_SEQ_FLAG_SHIFT;
    register_value[MERTX_CALCFG_ADDR]  = calcfg;

    read_data = 8'h00;
    for (int k = 0; k < 12; k++)
      if (selected[k]) read_data = read_data | register_value[k];
  end

  // phase-correction loop and sequencer
  // the bus and the sequencer reach the loop through one flop each, which keeps their OR out
  // of the loop's decode; the bus may start the loop only in ready, because it measures the
  // driven lane and the sequencer starts it itself in the calibration step
  always_ff @(posedge clk250 or negedge rst_sync_n)
    if (!rst_sync_n) begin
      loop_start <= 1'b0;
      loop_abort <= 1'b0;
    end else begin
      loop_start <= cal_start_write && seq_ready || seq_cal_start;
      loop_abort <= cal_abort_write || seq_cal_abort;
    end

  mertx_phase_loop loop (
    .clk250, .rst_n(rst_sync_n), .start(loop_start), .abort(loop_abort),
    .settle(calcfg[MERTX_CALCFG_SETTLE_SHIFT +: 4]), .count(calcfg[MERTX_CALCFG_COUNT_SHIFT +: 4]),
    .cmp(cmp_sync), .trim1_in(trim_reg[1]), .trim2_in(trim_reg[2]), .trim3_in(trim_reg[3]),
    .trim1(loop_trim1), .trim2(loop_trim2), .trim3(loop_trim3), .pattern(loop_pattern), .cmp_clk,
    .busy(loop_busy), .done(loop_done), .fail(loop_fail), .sat(loop_sat), .finish(loop_finish)
  );

  mertx_sequencer sequencer (
    .clk250, .rst_n(rst_sync_n), .start(seq_start_write), .stop(seq_stop_write), .bias_ok(bias_ok_sync),
    .cal_finish(loop_finish), .cal_fail(loop_fail), .cal_sat(loop_sat), .state(seq_state), .flag(seq_flag),
    .cal_start(seq_cal_start), .cal_abort(seq_cal_abort), .bias(seq_bias), .drive(seq_drive),
    .halted(seq_halted)
  );

  assign seq_ready = seq_state == 3'(MERTX_SEQ_STATE_READY);

  // data sources
  logic [7:0] word_byte, prbs7_byte, prbs31_byte;
  logic [1:0] source;
  logic [3:0] pat;
  logic       prbs_on;

  assign source  = ctrl[MERTX_CTRL_SRC_SHIFT +: 2];
  assign pat     = pattern_reg[MERTX_PATTERN_PAT_SHIFT +: 4];
  assign prbs_on = source == 2'(MERTX_CTRL_SRC_PRBS);

  mertx_gearbox gearbox (.w, .clk250, .rst_n, .wsync, .b(word_byte));

  // the generators hold while another source is selected
  mertx_prbs #(.LENGTH(7), .TAP(6)) prbs7 (
    .clk250, .rst_n(rst_sync_n), .enable(prbs_on && !ctrl[MERTX_CTRL_PRBS31_SHIFT]), .bits(prbs7_byte)
  );
  mertx_prbs #(.LENGTH(31), .TAP(28)) prbs31 (
    .clk250, .rst_n(rst_sync_n), .enable(prbs_on && ctrl[MERTX_CTRL_PRBS31_SHIFT]), .bits(prbs31_byte)
  );

  // a pattern sends its nibble in both halves of the byte; b0..b7 leave on the buffered clk250
  // that clocks tx_mux84, so their window there does not move with the logic's own clock tree.
  // b0..b7 are held at zero while the driver is off, so the serialiser and pre-driver rest
  always_ff @(posedge clk250_buffered or negedge rst_sync_n)
    if (!rst_sync_n)
      b <= 8'h00;
    else if (!drv_en)
      b <= 8'h00;
    else if (loop_busy)
      b <= {loop_pattern, loop_pattern};
    else
      case (source)
        2'(MERTX_CTRL_SRC_PRBS):
          b <= ctrl[MERTX_CTRL_PRBS31_SHIFT] ? prbs31_byte : prbs7_byte;
        2'(MERTX_CTRL_SRC_PATTERN):
          b <= {pat, pat};
        default:
          b <= word_byte;
      endcase

  // analog enables, from the sequencer alone
  always_ff @(posedge clk250 or negedge rst_sync_n)
    if (!rst_sync_n) begin
      drv_en  <= 1'b0;
      bias_en <= 1'b0;
    end else begin
      drv_en  <= seq_drive;
      bias_en <= seq_bias;
    end

  assign trim0  = trim_reg[0];
  assign trim1  = trim_reg[1];
  assign trim2  = trim_reg[2];
  assign trim3  = trim_reg[3];
  assign swing  = swing_reg[MERTX_SWING_SWING_SHIFT +: 3];
  assign pe_en  = pe_reg[MERTX_PE_PE_EN_SHIFT] && drv_en;
  assign pe_i   = pe_reg[MERTX_PE_PE_I_SHIFT +: 2];
  assign pe_dur = pe_reg[MERTX_PE_PE_DUR_SHIFT +: 3];

endmodule
