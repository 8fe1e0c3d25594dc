module mertx_sequencer #(
  // step lengths as powers of two of clk250 cycles
  parameter int BIAS_TIMEOUT  = 14,
  parameter int DRIVER_SETTLE = 8,
  parameter int CAL_TIMEOUT   = 22
) (
  input  logic       clk250,
  input  logic       rst_n,
  input  logic       start,
  input  logic       stop,
  input  logic       bias_ok,
  input  logic       cal_finish,
  input  logic       cal_fail,
  input  logic [1:0] cal_sat,
  output logic [2:0] state,
  output logic [2:0] flag,
  output logic       cal_start,
  output logic       cal_abort,
  output logic       bias,
  output logic       drive,
  output logic       halted
);

  import mertx_regs_pkg::*;

  localparam logic [2:0] IDLE   = 3'(MERTX_SEQ_STATE_IDLE);
  localparam logic [2:0] BIAS   = 3'(MERTX_SEQ_STATE_BIAS);
  localparam logic [2:0] DRIVER = 3'(MERTX_SEQ_STATE_DRIVER);
  localparam logic [2:0] CAL    = 3'(MERTX_SEQ_STATE_CAL);
  localparam logic [2:0] READY  = 3'(MERTX_SEQ_STATE_READY);
  localparam logic [2:0] HALT   = 3'(MERTX_SEQ_STATE_HALT);

  // a step ends a cycle or two after bit N of its cycle count sets
  logic [23:0] elapsed;
  logic        restart;
  logic        bias_over, driver_over, cal_over;
  logic        aborted;

  mertx_counter #(.BYTES(3)) step_count (
    .clk250, .rst_n, .load(restart), .load_value(24'd0), .enable(1'b1), .value(elapsed)
  );

  // a loop that ends with fail and no saturated trim was aborted
  assign aborted = cal_sat == 2'(MERTX_CAL_SAT_NONE);

  always_ff @(posedge clk250 or negedge rst_n)
    if (!rst_n) begin
      state       <= IDLE;
      flag        <= 3'(MERTX_SEQ_FLAG_NONE);
      restart     <= 1'b0;
      bias_over   <= 1'b0;
      driver_over <= 1'b0;
      cal_over    <= 1'b0;
      cal_start   <= 1'b0;
      cal_abort   <= 1'b0;
    end else begin
      cal_start   <= 1'b0;
      cal_abort   <= 1'b0;
      restart     <= 1'b0;
      bias_over   <= !restart && elapsed[BIAS_TIMEOUT];
      driver_over <= !restart && elapsed[DRIVER_SETTLE];
      cal_over    <= !restart && elapsed[CAL_TIMEOUT];

      if (stop) begin
        state     <= IDLE;
        cal_abort <= 1'b1;
      end else
        case (state)
          IDLE, HALT:
            if (start) begin
              state   <= BIAS;
              flag    <= 3'(MERTX_SEQ_FLAG_NONE);
              restart <= 1'b1;
            end

          BIAS:
            if (bias_ok) begin
              state   <= DRIVER;
              restart <= 1'b1;
            end else if (bias_over && !restart) begin
              state <= HALT;
              flag  <= 3'(MERTX_SEQ_FLAG_BIAS_TIMEOUT);
            end

          DRIVER:
            if (!bias_ok) begin
              state <= HALT;
              flag  <= 3'(MERTX_SEQ_FLAG_BIAS_LOST);
            end else if (driver_over && !restart) begin
              state     <= CAL;
              restart   <= 1'b1;
              cal_start <= 1'b1;
            end

          CAL:
            if (!bias_ok) begin
              state     <= HALT;
              flag      <= 3'(MERTX_SEQ_FLAG_BIAS_LOST);
              cal_abort <= 1'b1;
            end else if (cal_finish && cal_fail) begin
              state <= HALT;
              flag  <= aborted ? 3'(MERTX_SEQ_FLAG_CAL_ABORTED) : 3'(MERTX_SEQ_FLAG_CAL_FAIL);
            end else if (cal_finish) begin
              state <= READY;
            end else if (cal_over && !restart) begin
              state     <= HALT;
              flag      <= 3'(MERTX_SEQ_FLAG_CAL_TIMEOUT);
              cal_abort <= 1'b1;
            end

          // a calibration started over the bus in ready halts the lane if it saturates a trim,
          // and an aborted one leaves the trims it started from, so the lane runs on
          READY:
            if (!bias_ok) begin
              state     <= HALT;
              flag      <= 3'(MERTX_SEQ_FLAG_BIAS_LOST);
              cal_abort <= 1'b1;
            end else if (cal_finish && cal_fail && !aborted) begin
              state <= HALT;
              flag  <= 3'(MERTX_SEQ_FLAG_CAL_FAIL);
            end else if (start) begin
              state     <= BIAS;
              flag      <= 3'(MERTX_SEQ_FLAG_NONE);
              restart   <= 1'b1;
              cal_abort <= 1'b1;
            end

          default: state <= HALT;
        endcase
    end

  assign bias   = state == BIAS || state == DRIVER || state == CAL || state == READY;
  assign drive  = state == DRIVER || state == CAL || state == READY;
  assign halted = state == HALT;

endmodule
