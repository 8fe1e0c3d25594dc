module mertx_phase_loop (
  input  logic       clk250,
  input  logic       rst_n,
  input  logic       start,
  input  logic       abort,
  input  logic [3:0] settle,
  input  logic [3:0] count,
  input  logic       cmp,
  input  logic [5:0] trim1_in,
  input  logic [5:0] trim2_in,
  input  logic [5:0] trim3_in,
  output logic [5:0] trim1,
  output logic [5:0] trim2,
  output logic [5:0] trim3,
  output logic [3:0] pattern,
  output logic       cmp_clk,
  output logic       busy,
  output logic       done,
  output logic       fail,
  output logic [1:0] sat,
  output logic       finish
);

  typedef enum logic [1:0] {CONTRAST_1100, CONTRAST_1001, CONTRAST_1010} contrast_t;
  typedef enum logic [2:0] {
    SEARCH_IDLE, SEARCH_FIRST, SEARCH_SEEK, SEARCH_UP, SEARCH_DOWN, SEARCH_CENTRE
  } search_t;
  typedef enum logic [1:0] {MEASURE_IDLE, MEASURE_SETTLE, MEASURE_STROBE, MEASURE_DRAIN} measure_t;
  typedef enum logic [1:0] {ACTION_NONE, ACTION_UP, ACTION_DOWN, ACTION_RESTORE} action_t;
  typedef enum logic [1:0] {TRIM_KEEP, TRIM_PLUS, TRIM_MINUS, TRIM_STOP} trim_move_t;

  // pattern nibbles with b0 in bit 0: 1100, 1001 and 1010 in the order sent
  function automatic logic [3:0] nibble(contrast_t contrast);
    case (contrast)
      CONTRAST_1100: return 4'b0011;
      CONTRAST_1001: return 4'b1001;
      default:       return 4'b0101;
    endcase
  endfunction

  contrast_t contrast;
  search_t   search;
  measure_t  measure;
  action_t   action;

  logic        complement;
  logic        measure_start, measure_done;
  logic        pattern_decision;
  logic signed [1:0] error;

  // counters for the settling time, the strobes and the votes; each one is cleared or
  // preset while its phase is not running, so it holds its start value on entry
  logic [15:0] elapsed, strobes, votes;
  logic        settled, strobes_full, drained, issue;
  logic [3:0]  settle_group;
  logic [1:0]  strobe_phase;
  logic [3:0]  strobe_pipe;

  // a vote count that starts at 0x7fff less half the strobes reaches bit 15 exactly when
  // more than half of the strobes saw 1
  logic [15:0] votes_start;

  // settle and count as they were when the loop started, so a bus write changes nothing until
  // the next start
  logic [3:0]  settle_run, count_run;
  logic [15:0] count_bit;

  always_ff @(posedge clk250 or negedge rst_n)
    if (!rst_n) begin
      settle_run <= 4'd0;
      count_run  <= 4'd0;
      count_bit  <= 16'h0001;
    end else if (start && !busy) begin
      settle_run <= settle;
      count_run  <= count;
      count_bit  <= 16'h0001 << count;
    end

  assign votes_start = 16'h7FFF & ~(16'h8000 >> (5'd16 - count_run));

  // one strobe every four cycles leaves the strobe count and its carry time to settle
  assign issue = measure == MEASURE_STROBE && strobe_phase == 2'd0 && !strobes_full;

  mertx_counter elapsed_count (
    .clk250, .rst_n, .load(measure != MEASURE_SETTLE), .load_value(16'h0000),
    .enable(1'b1), .value(elapsed)
  );
  mertx_counter strobe_count (
    .clk250, .rst_n, .load(measure != MEASURE_STROBE), .load_value(16'h0000),
    .enable(cmp_clk), .value(strobes)
  );
  mertx_counter vote_count (
    .clk250, .rst_n, .load(measure == MEASURE_SETTLE), .load_value(votes_start),
    .enable(strobe_pipe[3] && cmp), .value(votes)
  );

  // cmp_out is counted as sampled two cycles after its strobe, so the comparator and latch
  // have 8 ns to settle, and the next strobe cannot reach the sample
  always_ff @(posedge clk250 or negedge rst_n)
    if (!rst_n) begin
      strobe_pipe  <= 4'b0000;
      strobe_phase <= 2'd0;
      settle_group <= 4'b0000;
      settled      <= 1'b0;
      strobes_full <= 1'b0;
      drained      <= 1'b0;
    end else begin
      strobe_pipe  <= {strobe_pipe[2:0], issue};
      strobe_phase <= measure == MEASURE_STROBE ? strobe_phase + 2'd1 : 2'd0;
      // bit settle of the elapsed count, picked in two registered steps of four
      settle_group <= {elapsed[{2'd3, settle_run[1:0]}], elapsed[{2'd2, settle_run[1:0]}],
                       elapsed[{2'd1, settle_run[1:0]}], elapsed[{2'd0, settle_run[1:0]}]};
      settled      <= settle_group[settle_run[3:2]];
      strobes_full <= |(strobes & count_bit);
      drained      <= strobe_pipe == 4'b0000;
    end

  // one decision on the pattern and one on its complement
  always_ff @(posedge clk250 or negedge rst_n)
    if (!rst_n) begin
      measure          <= MEASURE_IDLE;
      complement       <= 1'b0;
      cmp_clk          <= 1'b0;
      pattern_decision <= 1'b0;
      measure_done     <= 1'b0;
      error            <= 2'sd0;
    end else begin
      measure_done <= 1'b0;
      cmp_clk      <= issue;

      if (abort) begin
        measure <= MEASURE_IDLE;
      end else case (measure)
        MEASURE_IDLE:
          if (measure_start) begin
            measure    <= MEASURE_SETTLE;
            complement <= 1'b0;
          end

        MEASURE_SETTLE:
          if (settled) measure <= MEASURE_STROBE;

        MEASURE_STROBE:
          if (strobe_phase == 2'd0 && strobes_full) measure <= MEASURE_DRAIN;

        MEASURE_DRAIN:
          if (drained && strobe_pipe == 4'b0000) begin
            if (!complement) begin
              pattern_decision <= votes[15];
              complement       <= 1'b1;
              measure          <= MEASURE_SETTLE;
            end else begin
              error        <= $signed({1'b0, pattern_decision}) - $signed({1'b0, votes[15]});
              measure_done <= 1'b1;
              measure      <= MEASURE_IDLE;
            end
          end
      endcase
    end

  assign pattern = complement ? ~nibble(contrast) : nibble(contrast);

  // the search works in single steps along the contrast's direction: up is +1 on trim2 for
  // 1100, +1 on trim1 and -1 on trim3 for 1001, +1 on both for 1010
  logic [5:0]  start1, start2, start3;
  logic [5:0]  stop1, stop2, stop3;
  logic [5:0]  plus1, plus2, plus3, minus1, minus2, minus3;
  logic        top1, top2, top3, bottom1, bottom2, bottom3;
  logic signed [1:0] first_error, stop_error;
  logic [6:0]  span;
  logic [5:0]  centre, centre_less;
  logic        centred, centring;
  logic        preparing, applying, then_measure, then_down;
  trim_move_t  move1, move2, move3;
  logic        stuck;
  logic [1:0]  stuck_sat;
  logic        up_blocked, down_blocked, blocked;
  logic [1:0]  up_sat, down_sat;
  logic        decided, seek, at_edge;

  // neighbours, range ends and the centring walk's next count, registered a cycle after they
  // change so that a step needs no adder or compare in front of its registers; a centring step
  // comes at most every third cycle, so each is ready in time
  always_ff @(posedge clk250 or negedge rst_n)
    if (!rst_n) begin
      {plus1, plus2, plus3}       <= {3{6'd33}};
      {minus1, minus2, minus3}    <= {3{6'd31}};
      {top1, top2, top3}          <= 3'b000;
      {bottom1, bottom2, bottom3} <= 3'b000;
      centred                     <= 1'b1;
      centre_less                 <= 6'd63;
    end else begin
      {plus1, plus2, plus3}       <= {trim1 + 6'd1, trim2 + 6'd1, trim3 + 6'd1};
      {minus1, minus2, minus3}    <= {trim1 - 6'd1, trim2 - 6'd1, trim3 - 6'd1};
      {top1, top2, top3}          <= {trim1 == 6'd63, trim2 == 6'd63, trim3 == 6'd63};
      {bottom1, bottom2, bottom3} <= {trim1 == 6'd0, trim2 == 6'd0, trim3 == 6'd0};
      centred                     <= centre == 6'd0;
      centre_less                 <= centre - 6'd1;
    end

  always_comb
    case (contrast)
      CONTRAST_1100: begin
        up_blocked   = top2;
        down_blocked = bottom2;
        up_sat       = 2'd2;
        down_sat     = 2'd2;
      end
      CONTRAST_1001: begin
        up_blocked   = top1 || bottom3;
        down_blocked = bottom1 || top3;
        up_sat       = top1 ? 2'd1 : 2'd3;
        down_sat     = bottom1 ? 2'd1 : 2'd3;
      end
      default: begin
        up_blocked   = top1 || top3;
        down_blocked = bottom1 || bottom3;
        up_sat       = top1 ? 2'd1 : 2'd3;
        down_sat     = bottom1 ? 2'd1 : 2'd3;
      end
    endcase

  function automatic logic [5:0] moved(trim_move_t move, logic [5:0] trim, plus, minus, stop);
    case (move)
      TRIM_PLUS:  return plus;
      TRIM_MINUS: return minus;
      TRIM_STOP:  return stop;
      default:    return trim;
    endcase
  endfunction

  assign blocked  = action == ACTION_UP && up_blocked || action == ACTION_DOWN && down_blocked;
  assign centring = search == SEARCH_CENTRE && !preparing && !applying && !centred;

  // step against e into the deadband, walk up to the first e = +1 and down to the first
  // e = -1, then move up half the span between them; the search waits idle through every
  // measurement, so its reading of e is registered and acted on a cycle after the decision
  always_ff @(posedge clk250 or negedge rst_n)
    if (!rst_n) begin
      decided <= 1'b0;
      seek    <= 1'b0;
      at_edge <= 1'b0;
    end else begin
      decided <= measure_done;
      seek    <= search == SEARCH_FIRST && error != 0 || search == SEARCH_SEEK && error == first_error;
      at_edge <= search == SEARCH_UP && error == 1 || search == SEARCH_DOWN && error == -1;
    end

  always_ff @(posedge clk250 or negedge rst_n)
    if (!rst_n) begin
      first_error <= 2'sd0;
      stop_error  <= 2'sd0;
      span        <= 7'd0;
      centre      <= 6'd0;
      {stop1, stop2, stop3} <= {3{6'd32}};
    end else if (decided) begin
      if (search == SEARCH_FIRST) first_error <= error;
      if (search == SEARCH_FIRST || search == SEARCH_SEEK) begin
        if (!seek) begin
          {stop1, stop2, stop3} <= {trim1, trim2, trim3};
          stop_error <= error;
          span       <= 7'd1;
        end
      end else if (!at_edge || search == SEARCH_UP && stop_error != -1) begin
        span <= span + 7'd1;
      end
      if (at_edge) centre <= span[6:1];
    end else if (centring) begin
      centre <= centre_less;
    end

  // the trims see only registered selects, which keeps the search's decode out of their path
  always_ff @(posedge clk250 or negedge rst_n)
    if (!rst_n) begin
      {trim1, trim2, trim3} <= {3{6'd32}};
    end else if (start && !busy) begin
      {trim1, trim2, trim3} <= {trim1_in, trim2_in, trim3_in};
    end else if (applying && stuck) begin
      {trim1, trim2, trim3} <= {start1, start2, start3};
    end else if (applying) begin
      trim1 <= moved(move1, trim1, plus1, minus1, stop1);
      trim2 <= moved(move2, trim2, plus2, minus2, stop2);
      trim3 <= moved(move3, trim3, plus3, minus3, stop3);
    end

  always_ff @(posedge clk250 or negedge rst_n)
    if (!rst_n) begin
      search        <= SEARCH_IDLE;
      contrast      <= CONTRAST_1100;
      action        <= ACTION_NONE;
      preparing     <= 1'b0;
      applying      <= 1'b0;
      move1         <= TRIM_KEEP;
      move2         <= TRIM_KEEP;
      move3         <= TRIM_KEEP;
      stuck         <= 1'b0;
      stuck_sat     <= 2'd0;
      then_measure  <= 1'b0;
      then_down     <= 1'b0;
      measure_start <= 1'b0;
      busy          <= 1'b0;
      done          <= 1'b0;
      fail          <= 1'b0;
      sat           <= 2'd0;
      finish        <= 1'b0;
      {start1, start2, start3} <= {3{6'd32}};
    end else begin
      measure_start <= 1'b0;
      finish        <= 1'b0;

      // an abort ends a cycle later through the failed-step branch, naming no trim
      if (abort && busy) begin
        preparing <= 1'b0;
        applying  <= 1'b1;
        stuck     <= 1'b1;
        stuck_sat <= 2'd0;
        then_down <= 1'b0;

      end else if (!busy) begin
        if (start) begin
          search        <= SEARCH_FIRST;
          contrast      <= CONTRAST_1100;
          preparing     <= 1'b0;
          applying      <= 1'b0;
          then_down     <= 1'b0;
          busy          <= 1'b1;
          done          <= 1'b0;
          fail          <= 1'b0;
          sat           <= 2'd0;
          measure_start <= 1'b1;
          {start1, start2, start3} <= {trim1_in, trim2_in, trim3_in};
        end

      // turn the planned action into a move for each trim, and check the range ends
      end else if (preparing) begin
        preparing <= 1'b0;
        applying  <= 1'b1;
        stuck     <= blocked;
        stuck_sat <= action == ACTION_UP ? up_sat : down_sat;
        move1     <= TRIM_KEEP;
        move2     <= TRIM_KEEP;
        move3     <= TRIM_KEEP;
        case (action)
          ACTION_UP:
            case (contrast)
              CONTRAST_1100: move2 <= TRIM_PLUS;
              CONTRAST_1001: {move1, move3} <= {TRIM_PLUS, TRIM_MINUS};
              default:       {move1, move3} <= {TRIM_PLUS, TRIM_PLUS};
            endcase
          ACTION_DOWN:
            case (contrast)
              CONTRAST_1100: move2 <= TRIM_MINUS;
              CONTRAST_1001: {move1, move3} <= {TRIM_MINUS, TRIM_PLUS};
              default:       {move1, move3} <= {TRIM_MINUS, TRIM_MINUS};
            endcase
          ACTION_RESTORE: {move1, move2, move3} <= {TRIM_STOP, TRIM_STOP, TRIM_STOP};
          default: ;
        endcase

      // a step past code 0 or 63 ends the calibration
      end else if (applying && stuck) begin
        search   <= SEARCH_IDLE;
        applying <= 1'b0;
        busy     <= 1'b0;
        done     <= 1'b1;
        fail     <= 1'b1;
        sat      <= stuck_sat;
        finish   <= 1'b1;

      end else if (applying) begin
        applying      <= 1'b0;
        measure_start <= then_measure;

      // plan the next step from a decision
      end else if (decided) begin
        preparing    <= 1'b1;
        then_measure <= !at_edge;
        if (seek) begin
          action <= action_t'(error == 1 ? ACTION_DOWN : ACTION_UP);
          search <= SEARCH_SEEK;
        end else if (search == SEARCH_FIRST || search == SEARCH_SEEK) begin
          action <= action_t'(error == 1 ? ACTION_DOWN : ACTION_UP);
          search <= search_t'(error == 1 ? SEARCH_DOWN : SEARCH_UP);
        end else if (!at_edge) begin
          action <= action_t'(search == SEARCH_UP ? ACTION_UP : ACTION_DOWN);
        end else if (search == SEARCH_UP && stop_error != -1) begin
          action    <= ACTION_RESTORE;
          search    <= SEARCH_DOWN;
          then_down <= 1'b1;
        end else begin
          action <= action_t'(search == SEARCH_UP ? ACTION_RESTORE : ACTION_NONE);
          search <= SEARCH_CENTRE;
        end

      // the first step down from the restored stop code, then the steps up to the centre
      end else if (then_down) begin
        then_down    <= 1'b0;
        preparing    <= 1'b1;
        then_measure <= 1'b1;
        action       <= ACTION_DOWN;

      end else if (centring) begin
        preparing    <= 1'b1;
        then_measure <= 1'b0;
        action       <= ACTION_UP;

      end else if (search == SEARCH_CENTRE) begin
        if (contrast == CONTRAST_1010) begin
          search <= SEARCH_IDLE;
          busy   <= 1'b0;
          done   <= 1'b1;
          finish <= 1'b1;
        end else begin
          search        <= SEARCH_FIRST;
          contrast      <= contrast_t'(contrast == CONTRAST_1100 ? CONTRAST_1001 : CONTRAST_1010);
          measure_start <= 1'b1;
        end
      end
    end

endmodule
