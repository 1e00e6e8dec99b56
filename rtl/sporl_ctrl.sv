// Start-up sequencer, band search, pump trim, lock detection and registers of SPORL, on ref.
module sporl_ctrl
  import sporl_pkg::*;
(
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        lkd,
  input  logic [11:0] q,
  input  logic [2:0]  addr,
  input  logic [7:0]  wdata,
  input  logic        we,
  output logic [7:0]  rdata,
  output logic [1:0]  msel,
  output logic [2:0]  band,
  output logic [4:0]  trim,
  output logic        pd,
  output logic [1:0]  sel,
  output logic        div_rst,
  output logic        cnt_en,
  output logic        cnt_clr,
  output logic        locked,
  output logic        lol,
  output logic        cal_err,
  output logic        busy,
  output logic        valid
);

  // REGISTERS
  logic       standby;
  logic       band_ovr;
  logic       trim_ovr;
  logic [2:0] band_set;   // BAND override code
  logic [1:0] level_set;  // BAND override release level
  logic [4:0] trim_set;   // TRIM override code
  logic       msel_err;

  // SEQUENCER
  state_t      state;
  phase_t      phase;
  logic [9:0]  timer;
  logic [7:0]  window;      // length of the count in progress
  logic [2:0]  step;        // 0 to 2 search bits, 3 neighbour, 4 single trial
  logic [2:0]  last_band;
  logic [11:0] last_count;
  logic [11:0] count_zero;
  logic [11:0] count_plus;
  logic [11:0] count_minus;
  logic [11:0] count_last;  // last count read, for COUNT
  logic [1:0]  level;       // preset level used on release and held in standby
  logic        plus_last;   // the +dV count comes second, on the lock point's side of vd = 0
  logic        bias_done;
  logic        with_bias;
  logic        relock;      // acquisition after a wake or a short loss
  logic [9:0]  acquire_timer;
  logic [5:0]  lock_run;
  logic [6:0]  lkd_history;
  logic [3:0]  lost_highs;
  logic        lost_by_count;
  logic        lkd_meta, lkd_sync;

  logic [11:0] kvco_delta;
  logic        trim_start;
  logic        trim_done;
  logic [4:0]  trim_code;

  sporl_trim trim_unit (
    .clk  (ref_clk),
    .rst_n(rst_n),
    .start(trim_start),
    .delta(kvco_delta),
    .msel (msel),
    .done (trim_done),
    .code (trim_code)
  );

  // REGISTER WRITES
  logic write_ctrl, msel_refused, ctrl_ok, msel_change, override_change, restart_write;
  logic standby_next, recalibrate;

  always_comb begin
    write_ctrl      = we && addr == ADDR_CTRL;
    msel_refused    = write_ctrl && wdata[1:0] == 2'd3;
    ctrl_ok         = write_ctrl && !msel_refused;
    msel_change     = ctrl_ok && wdata[1:0] != msel;
    override_change = (ctrl_ok && (wdata[4] != band_ovr || wdata[5] != trim_ovr))
                   || (we && addr == ADDR_BAND && band_ovr
                       && (wdata[2:0] != band_set || wdata[5:4] != level_set))
                   || (we && addr == ADDR_TRIM && trim_ovr && wdata[4:0] != trim_set);
    restart_write   = ctrl_ok && wdata[3];
    standby_next    = ctrl_ok ? wdata[2] : standby;
    recalibrate     = msel_change || override_change || restart_write;
  end

  // COUNT RESULTS
  logic        window_done;
  logic [11:0] target32;
  logic [11:0] target128;
  logic        trial_low;
  logic        neighbour_nearer;
  logic        kvco_short;
  logic        window_off;
  logic [3:0]  lkd_recent;
  logic        counting;
  logic [2:0]  search_next;
  logic [1:0]  landing;

  always_comb begin
    window_done      = phase == PH_READ && timer == 10'd0;
    target32         = search_target(msel);
    target128        = kvco_target(msel);
    trial_low        = q < target32;
    neighbour_nearer = distance(q, target32) < distance(last_count, target32);
    kvco_short       = count_plus <= count_minus || target128 > count_plus
                    || target128 < count_minus;
    window_off       = distance(q, target32) >= 12'd2;
    lkd_recent       = 4'($countones({lkd_history, lkd_sync}));
    counting         = (state == ST_TRIAL || state == ST_KVCO_UP || state == ST_KVCO_DN)
                    && phase != PH_SETTLE;
    landing          = release_level(count_minus, count_zero, count_plus, msel);
    kvco_delta       = count_plus - count_minus;

    // keep the trial's bit when the count is low, then try the next bit down
    search_next = band;
    if (step < 3'd2) begin
      if (!trial_low) search_next[2'd2 - step[1:0]] = 1'b0;
      search_next[2'd1 - step[1:0]] = 1'b1;
    end
  end

  // SEQUENCE STEPS
  task automatic open_window(input logic [9:0] settle, input logic [7:0] length);
    phase   <= PH_SETTLE;
    timer   <= settle - 10'd1;
    window  <= length;
    cnt_clr <= 1'b1;
    cnt_en  <= 1'b0;
  endtask

  task automatic hold_loop();
    div_rst  <= 1'b1;
    cnt_en   <= 1'b0;
    cnt_clr  <= 1'b1;
    locked   <= 1'b0;
  endtask

  task automatic begin_search(input logic [9:0] settle);
    state <= ST_TRIAL;
    sel   <= SEL_ZERO;
    if (band_ovr) begin
      band <= band_set;
      step <= 3'd4;
    end else begin
      band <= 3'b100;
      step <= 3'd0;
    end
    open_window(settle, 8'(SEARCH_WINDOW));
  endtask

  // The count on the lock point's side of vd = 0 comes last, so the preset ends on that side and
  // the release moves it to vd = 0 at most, through the preset's own shorts and not bgr's buffers.
  task automatic begin_kvco(input logic [11:0] zero);
    count_zero <= zero;
    if ({2'd0, kvco_target(msel)} >= {zero, 2'b00}) begin
      plus_last <= 1'b1;
      state     <= ST_KVCO_DN;
      sel       <= SEL_MINUS;
    end else begin
      plus_last <= 1'b0;
      state     <= ST_KVCO_UP;
      sel       <= SEL_PLUS;
    end
    open_window(10'(KVCO_SETTLE), 8'(KVCO_WINDOW));
  endtask

  task automatic rest_between_counts();
    sel     <= SEL_ZERO;
    state   <= ST_KVCO_MID;
    phase   <= PH_SETTLE;
    timer   <= 10'(MID_CYCLES - 1);
    cnt_clr <= 1'b1;
  endtask

  task automatic release_loop();
    sel      <= SEL_OFF;
    div_rst  <= 1'b0;
    lock_run <= 6'd0;
    state    <= ST_ACQUIRE;
  endtask

  task automatic enter_standby();
    state <= ST_STANDBY;
    pd    <= 1'b1;
    sel   <= level;
    hold_loop();
  endtask

  task automatic fail_calibration(input logic [1:0] parked);
    cal_err <= 1'b1;
    valid   <= 1'b0;
    level   <= parked;
    sel     <= parked;
    state   <= ST_ERROR;
    hold_loop();
  endtask

  // SEQUENCER
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      msel          <= 2'd2;
      standby       <= 1'b0;
      band_ovr      <= 1'b0;
      trim_ovr      <= 1'b0;
      band_set      <= 3'd0;
      level_set     <= SEL_ZERO;
      trim_set      <= 5'd16;
      msel_err      <= 1'b0;
      lol           <= 1'b0;
      cal_err       <= 1'b0;
      valid         <= 1'b0;
      locked        <= 1'b0;
      rdata         <= 8'd0;
      state         <= ST_BIAS;
      phase         <= PH_SETTLE;
      timer         <= 10'(BIAS_CYCLES - 1);
      window        <= 8'(SEARCH_WINDOW);
      step          <= 3'd0;
      last_band     <= 3'd0;
      last_count    <= 12'd0;
      count_zero    <= 12'd0;
      count_plus    <= 12'd0;
      count_minus   <= 12'd0;
      count_last    <= 12'd0;
      level         <= SEL_ZERO;
      plus_last     <= 1'b0;
      bias_done     <= 1'b0;
      with_bias     <= 1'b0;
      relock        <= 1'b0;
      acquire_timer <= 10'd0;
      lock_run      <= 6'd0;
      lkd_history   <= 7'd0;
      lost_highs    <= 4'd0;
      lost_by_count <= 1'b0;
      lkd_meta      <= 1'b0;
      lkd_sync      <= 1'b0;
      trim_start    <= 1'b0;
      band          <= 3'b100;
      trim          <= 5'd16;
      pd            <= 1'b0;
      sel           <= SEL_ZERO;
      div_rst       <= 1'b1;
      cnt_en        <= 1'b0;
      cnt_clr       <= 1'b1;
    end else begin
      lkd_meta   <= lkd;
      lkd_sync   <= lkd_meta;
      trim_start <= 1'b0;

      // WINDOW COUNT
      // clear, one idle cycle, count, then let the ripple settle before q is taken
      if (state == ST_TRIAL || state == ST_KVCO_UP || state == ST_KVCO_DN
          || state == ST_LOCKED) begin
        case (phase)
          PH_SETTLE:
            if (timer == 10'd0) begin
              phase   <= PH_GAP;
              cnt_clr <= 1'b0;
            end else begin
              timer <= timer - 10'd1;
            end
          PH_GAP: begin
            phase  <= PH_COUNT;
            timer  <= 10'(window) - 10'd1;
            cnt_en <= 1'b1;
          end
          PH_COUNT:
            if (timer == 10'd0) begin
              phase  <= PH_READ;
              timer  <= 10'(READ_CYCLES - 1);
              cnt_en <= 1'b0;
            end else begin
              timer <= timer - 10'd1;
            end
          default:
            if (timer == 10'd0) count_last <= q;
            else timer <= timer - 10'd1;
        endcase
      end

      // STATES
      case (state)
        ST_BIAS:
          if (timer == 10'd0) begin
            bias_done <= 1'b1;
            with_bias <= 1'b0;
            begin_search(10'(BAND_SETTLE));
          end else begin
            timer <= timer - 10'd1;
          end

        ST_START: begin
          pd      <= 1'b0;
          cal_err <= 1'b0;
          relock  <= 1'b0;
          level   <= SEL_ZERO;
          hold_loop();
          if (band_ovr && trim_ovr) begin
            band  <= band_set;
            trim  <= trim_set;
            level <= level_set;
            sel   <= level_set;
            state <= ST_PRESET;
            timer <= 10'(RELEASE_SETTLE - 1);
          end else if (with_bias || !bias_done) begin
            sel   <= SEL_ZERO;
            state <= ST_BIAS;
            timer <= 10'(BIAS_CYCLES - 1);
          end else begin
            begin_search(10'(PRESET_SETTLE));
          end
        end

        // band search in binary order, then the neighbour of the last trial
        ST_TRIAL:
          if (window_done) begin
            case (step)
              3'd0, 3'd1: begin
                band <= search_next;
                step <= step + 3'd1;
                open_window(10'(BAND_SETTLE), 8'(SEARCH_WINDOW));
              end
              3'd2: begin
                last_band  <= band;
                last_count <= q;
                if (trial_low && band == 3'd7) begin
                  begin_kvco(q);
                end else begin
                  band <= trial_low ? band + 3'd1 : band - 3'd1;
                  step <= 3'd3;
                  open_window(10'(BAND_SETTLE), 8'(SEARCH_WINDOW));
                end
              end
              3'd3:
                if (neighbour_nearer) begin
                  begin_kvco(q);
                end else begin
                  band <= last_band;
                  begin_kvco(last_count);
                end
              default: begin_kvco(q);
            endcase
          end

        ST_KVCO_UP:
          if (window_done) begin
            count_plus <= q;
            if (plus_last) state <= ST_CHECK;
            else rest_between_counts();
          end

        ST_KVCO_MID:
          if (timer == 10'd0) begin
            if (plus_last) begin
              state <= ST_KVCO_UP;
              sel   <= SEL_PLUS;
            end else begin
              state <= ST_KVCO_DN;
              sel   <= SEL_MINUS;
            end
            open_window(10'(KVCO_SETTLE), 8'(KVCO_WINDOW));
          end else begin
            timer <= timer - 10'd1;
          end

        ST_KVCO_DN:
          if (window_done) begin
            count_minus <= q;
            if (plus_last) rest_between_counts();
            else state <= ST_CHECK;
          end

        // a target outside the +-dV counts leaves the band selected and parks the preset nearest it
        ST_CHECK:
          if (kvco_short) begin
            fail_calibration(target128 > count_plus ? SEL_PLUS : SEL_MINUS);
          end else begin
            level <= landing;
            sel   <= landing;
            timer <= 10'(RELEASE_SETTLE - 1);
            if (trim_ovr) begin
              trim  <= trim_set;
              state <= ST_PRESET;
            end else begin
              trim_start <= 1'b1;
              state      <= ST_TRIM;
            end
          end

        // the preset moves to the release level while the trim is worked out
        ST_TRIM: begin
          if (timer != 10'd0) timer <= timer - 10'd1;
          if (trim_done) begin
            trim  <= trim_code;
            state <= ST_PRESET;
          end
        end

        ST_PRESET:
          if (timer == 10'd0) begin
            valid         <= 1'b1;
            acquire_timer <= 10'(RELOCK_CYCLES - 1);
            release_loop();
          end else begin
            timer <= timer - 10'd1;
          end

        // lock after LOCK_CYCLES clean cycles; the count stays clear while div_rst is high
        ST_ACQUIRE: begin
          lock_run <= lkd_sync ? 6'd0 : lock_run + 6'd1;
          if (!lkd_sync && lock_run == 6'(LOCK_CYCLES - 1)) begin
            locked      <= 1'b1;
            lkd_history <= 7'd0;
            state       <= ST_LOCKED;
            open_window(10'd1, 8'(SEARCH_WINDOW));
          end else if (acquire_timer == 10'd0) begin
            if (relock) begin
              valid <= 1'b0;
              state <= ST_START;
            end else begin
              fail_calibration(level);
            end
          end else begin
            acquire_timer <= acquire_timer - 10'd1;
          end
        end

        // loss of lock is armed here only
        ST_LOCKED: begin
          lkd_history <= {lkd_history[5:0], lkd_sync};
          if (lkd_recent >= 4'd2 || (window_done && window_off)) begin
            lol           <= 1'b1;
            locked        <= 1'b0;
            lost_by_count <= !(lkd_recent >= 4'd2);
            lost_highs    <= 4'd0;
            cnt_en        <= 1'b0;
            cnt_clr       <= 1'b1;
            phase         <= PH_SETTLE;
            timer         <= 10'(LOST_CYCLES - 1);
            state         <= ST_LOST;
          end else if (window_done) begin
            open_window(10'd1, 8'(SEARCH_WINDOW));
          end
        end

        // a loss that lasts the next LOST_CYCLES cycles reruns the calibration without the bias wait
        ST_LOST:
          if (timer == 10'd0) begin
            if (lost_by_count || lost_highs + {3'd0, lkd_sync} >= 4'd2) begin
              valid <= 1'b0;
              state <= ST_START;
            end else begin
              relock        <= 1'b1;
              acquire_timer <= 10'(RELOCK_CYCLES - 1);
              lock_run      <= 6'd0;
              state         <= ST_ACQUIRE;
            end
          end else begin
            timer      <= timer - 10'd1;
            lost_highs <= lost_highs + {3'd0, lkd_sync};
          end

        ST_STANDBY:
          if (!standby) begin
            pd <= 1'b0;
            if (valid || (band_ovr && trim_ovr)) begin
              if (!valid) begin
                band  <= band_set;
                trim  <= trim_set;
                level <= level_set;
                sel   <= level_set;
              end
              relock        <= valid;
              acquire_timer <= 10'(RELOCK_CYCLES - 1);
              timer         <= 10'(WAKE_CYCLES - 1);
              state         <= ST_WAKE;
            end else begin
              state <= ST_START;
            end
          end

        ST_WAKE:
          if (timer == 10'd0) begin
            valid <= 1'b1;
            release_loop();
          end else begin
            timer         <= timer - 10'd1;
            acquire_timer <= acquire_timer - 10'd1;
          end

        default: ;  // ST_ERROR holds until a write or standby
      endcase

      // STANDBY
      // A count in progress finishes first, so standby during a search takes effect at the end
      // of the trial.
      if (standby && state != ST_STANDBY && !counting) enter_standby();

      // WRITES
      if (ctrl_ok) begin
        msel     <= wdata[1:0];
        standby  <= wdata[2];
        band_ovr <= wdata[4];
        trim_ovr <= wdata[5];
      end
      if (msel_refused) msel_err <= 1'b1;
      if (we && addr == ADDR_BAND) begin
        band_set  <= wdata[2:0];
        level_set <= (wdata[5:4] == SEL_OFF) ? SEL_ZERO : wdata[5:4];
      end
      if (we && addr == ADDR_TRIM) trim_set <= wdata[4:0];
      if (we && addr == ADDR_STATUS) begin
        if (wdata[1]) lol <= 1'b0;
        if (wdata[5]) msel_err <= 1'b0;
      end

      if (recalibrate) begin
        valid     <= 1'b0;
        with_bias <= restart_write;
        if (!standby_next) begin
          state <= ST_START;
          hold_loop();
        end
      end

      // READ PORT
      case (addr)
        ADDR_CTRL:     rdata <= {2'd0, trim_ovr, band_ovr, 1'b0, standby, msel};
        ADDR_BAND:     rdata <= {2'd0, level, 1'b0, band};
        ADDR_TRIM:     rdata <= {3'd0, trim};
        ADDR_STATUS:   rdata <= {2'd0, msel_err, valid, busy, cal_err, lol, locked};
        ADDR_STATE:    rdata <= {4'd0, state};
        ADDR_KVCO:     rdata <= kvco_delta[8:1];
        ADDR_COUNT_LO: rdata <= count_last[7:0];
        ADDR_COUNT_HI: rdata <= {4'd0, count_last[11:8]};
        default:       rdata <= 8'd0;
      endcase
    end
  end

  assign busy = !(state == ST_LOCKED || state == ST_STANDBY || state == ST_ERROR);

endmodule
