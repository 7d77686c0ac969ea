// Rouqa controller
//
// Clocked by the 400 MHz reference, it powers the loop up, picks the VCO band by counting fb through the
// calibration path, locks the loop there, then searches the ILFD tail code for its two lock edges with
// the VCO held and runs the loop through the ILFD at the midpoint. Lock is an exact fb count with no slip
// in four windows in a row, and loss of lock, a lost reference or a register write gates the outputs
// first and then restarts or stops the sequence.
module rouqa_ctrl
  import rouqa_tables::*;
#(
  parameter int DAC_BITS = 6
) (
  input  logic                ref_clk,
  input  logic                rst_n,
  input  logic                fb,
  input  logic                slip,
  input  logic                ref_lost,
  input  logic [3:0]          reg_addr,
  input  logic                reg_write,
  input  logic [15:0]         reg_wdata,
  output logic [15:0]         reg_rdata,
  output logic                en_bias, en_vco, en_ilfd,
  output logic [3:0]          band,
  output logic [DAC_BITS-1:0] dac,
  output logic [3:0]          icp,
  output logic [1:0]          msel,
  output logic                cal_sel, cal_en,
  output logic                hold, preset,
  output logic                div_rst,
  output logic                pfd_clr,
  output logic                out_en,
  output logic                locked, cal_done, cal_fail
);

  // register map
  localparam logic [3:0] ADDR_CTRL         = 4'd0;
  localparam logic [3:0] ADDR_STATUS       = 4'd1;
  localparam logic [3:0] ADDR_DAC          = 4'd2;
  localparam logic [3:0] ADDR_EDGES        = 4'd3;
  localparam logic [3:0] ADDR_ICP_TABLE    = 4'd4;
  localparam logic [3:0] ADDR_PRESET_INDEX = 4'd8;
  localparam logic [3:0] ADDR_PRESET       = 4'd9;

  // sequence timing in reference cycles
  localparam int START_CYCLES   = 40;
  localparam int BAND_SETTLE    = 8;
  localparam int BAND_WINDOW    = 64;
  localparam int RESTART_CYCLES = 4;
  localparam int LOCK_WINDOW    = 32;
  localparam int LOCK_WINDOWS   = 4;
  localparam int LOCK_TIMEOUT   = 800;
  localparam int ILFD_SETTLE    = 16;
  localparam int CODE_SETTLE    = 8;
  localparam int STOP_CYCLES    = 2;

  localparam int COUNT_BITS = 10;
  localparam int CODE_BITS  = DAC_BITS + 2;
  localparam logic [DAC_BITS-1:0] CODE_MAX = '1;
  localparam logic [3:0] START_BAND = 4'd8;

  typedef enum logic [3:0] {
    S_OFF, S_STOP, S_START, S_BAND_SETTLE, S_BAND_COUNT, S_LOCK_PRESET, S_RESTART, S_LOCK_WAIT,
    S_EDGE_SETUP, S_EDGE_SETTLE, S_EDGE_COUNT, S_RUN_SETTLE, S_RUN_WAIT, S_RUN, S_FAIL
  } state_t;

  typedef enum logic [2:0] {
    FIND, LOW_GALLOP, LOW_BISECT, HIGH_GALLOP, HIGH_BISECT
  } search_t;

  // Reset, released on ref. The fb and slip flops take it too, because div_rst and pfd_clr hold fb and
  // slip still until after its release, and a reset that is low from power-up reaches them through its
  // first ref edge.
  logic ref_rst_n;

  rouqa_sync u_reset_sync (.clk(ref_clk), .rst_n(rst_n), .d(1'b1), .q(ref_rst_n));

  // inputs into the ref domain
  logic [COUNT_BITS-1:0] fb_count;
  logic slip_seen, stall_event, ref_lost_sync;

  rouqa_fb_counter #(.WIDTH(COUNT_BITS)) u_fb_counter (
    .ref_clk(ref_clk), .rst_n(ref_rst_n), .fb(fb), .count(fb_count)
  );

  rouqa_slip_sync u_slip (
    .ref_clk(ref_clk), .rst_n(ref_rst_n), .slip(slip), .slip_seen(slip_seen)
  );

  rouqa_ref_watchdog u_watchdog (
    .ref_clk(ref_clk), .rst_n(ref_rst_n), .fb(fb), .stall_event(stall_event)
  );

  rouqa_sync u_ref_lost_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(ref_lost), .q(ref_lost_sync));

  // registers
  logic                enable, override;
  logic [1:0]          rate;
  logic [DAC_BITS-1:0] forced_code;
  logic [DAC_BITS-1:0] low_edge, high_edge;
  logic [1:0]          index_rate;
  logic [3:0]          index_band;
  logic                ref_lost_flag;

  // sequence state
  state_t                state, stop_next, restart_next;
  logic [9:0]            timer, timeout;
  logic [COUNT_BITS-1:0] window_base;
  logic                  window_slip, second_count, slip_strike;
  logic                  clear_request;
  logic [2:0]            clean_windows;
  logic                  settled;

  // band search
  logic [3:0]            band_result, band_other;
  logic [1:0]            band_bit;
  logic                  band_final, other_tried, other_valid;
  logic [COUNT_BITS-1:0] last_count;
  logic                  band_fast;
  logic [3:0]            band_counted;

  // edge search
  search_t                mode;
  logic signed [CODE_BITS-1:0] probe, lower, upper, good, bad, anchor, step;

  // window count
  logic [COUNT_BITS-1:0] window_count;
  logic                  window_end, window_clean;

  assign window_count = fb_count - window_base;
  assign window_end   = (timer == '0);
  assign window_clean = (window_count == COUNT_BITS'(LOCK_WINDOW)) && !window_slip && !slip_seen;

  // lock needs LOCK_WINDOWS clean windows in a row, so that the filter's slow tail has settled before
  // the pump holds for the edge search or the outputs open
  assign settled = window_end && window_clean && (clean_windows == 3'(LOCK_WINDOWS - 1));

  // a band at or above the target, and the bracketing band counted before the present one
  assign band_fast    = (window_count >= COUNT_BITS'(BAND_WINDOW));
  assign band_counted = (band == band_result) ? band_result + 1'b1 : band_result;

  function automatic logic [COUNT_BITS-1:0] distance(input logic [COUNT_BITS-1:0] count);
    return (count >= COUNT_BITS'(BAND_WINDOW)) ? count - COUNT_BITS'(BAND_WINDOW)
                                                : COUNT_BITS'(BAND_WINDOW) - count;
  endfunction

  // edge search step: the next probe, or the edges once both are bracketed
  logic        code_locked, code_fast;
  search_t     next_mode;
  logic signed [CODE_BITS-1:0] next_probe, next_lower, next_upper, next_good, next_bad, next_anchor;
  logic signed [CODE_BITS-1:0] next_step, next_low_edge;
  logic        search_done, search_fail;

  localparam logic signed [CODE_BITS-1:0] TOP = {2'b00, CODE_MAX};

  assign code_locked = (window_count == COUNT_BITS'(LOCK_WINDOW));
  assign code_fast   = (window_count > COUNT_BITS'(LOCK_WINDOW));

  always_comb begin
    next_mode     = mode;
    next_probe    = probe;
    next_lower    = lower;
    next_upper    = upper;
    next_good     = good;
    next_bad      = bad;
    next_anchor   = anchor;
    next_step     = step;
    next_low_edge = {2'b00, low_edge};
    search_done   = 1'b0;
    search_fail   = 1'b0;

    // result of the probe
    case (mode)
      FIND:
        if (code_locked) begin
          next_anchor = probe;
          next_good   = probe;
          next_step   = 1;
          next_mode   = LOW_GALLOP;
        end else if (code_fast)
          next_upper = probe - 1;
        else
          next_lower = probe + 1;
      LOW_GALLOP, HIGH_GALLOP:
        if (code_locked) begin
          next_good = probe;
          next_step = step <<< 1;
        end else begin
          next_bad  = probe;
          if (mode == LOW_GALLOP)
            next_mode = LOW_BISECT;
          else
            next_mode = HIGH_BISECT;
        end
      LOW_BISECT, HIGH_BISECT:
        if (code_locked)
          next_good = probe;
        else
          next_bad = probe;
      default: ;
    endcase

    // next probe, passing on from a side once its edge is bracketed
    if (next_mode == FIND) begin
      if (next_lower > next_upper)
        search_fail = 1'b1;
      else
        next_probe = (next_lower + next_upper) >>> 1;
    end
    if (next_mode == LOW_GALLOP && next_good == 0) begin
      next_low_edge = 0;
      next_mode     = HIGH_GALLOP;
      next_good     = next_anchor;
      next_step     = 1;
    end
    if (next_mode == LOW_BISECT && next_good - next_bad <= 1) begin
      next_low_edge = next_good;
      next_mode     = HIGH_GALLOP;
      next_good     = next_anchor;
      next_step     = 1;
    end
    if (next_mode == LOW_GALLOP)
      next_probe = (next_good > next_step) ? next_good - next_step : 0;
    if (next_mode == LOW_BISECT)
      next_probe = (next_good + next_bad) >>> 1;
    if (next_mode == HIGH_GALLOP) begin
      if (next_good == TOP)
        search_done = 1'b1;
      else
        next_probe = (next_good + next_step < TOP) ? next_good + next_step : TOP;
    end
    if (next_mode == HIGH_BISECT) begin
      if (next_bad - next_good <= 1)
        search_done = 1'b1;
      else
        next_probe = (next_good + next_bad) >>> 1;
    end
  end

  // register writes that move the sequence
  logic ctrl_write, request_off, request_start;
  logic [1:0] write_rate;

  assign ctrl_write    = reg_write && (reg_addr == ADDR_CTRL);
  assign write_rate    = (reg_wdata[2:1] == 2'd3) ? 2'd2 : reg_wdata[2:1];
  assign request_off   = ctrl_write && !reg_wdata[0];
  assign request_start = ctrl_write && reg_wdata[0] &&
                         (state == S_OFF || reg_wdata[3] || write_rate != rate);

  // the watchdog restarts every enabled state except the fail state, which waits for a write
  logic watching;
  assign watching = (state != S_OFF) && (state != S_FAIL);

  logic [DAC_BITS-1:0] preset_now;
  assign preset_now = DAC_BITS'(preset_code(rate, band));

  // sequence
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      state         <= S_OFF;
      stop_next     <= S_OFF;
      restart_next  <= S_LOCK_WAIT;
      timer         <= '0;
      timeout       <= '0;
      window_base   <= '0;
      window_slip   <= 1'b0;
      second_count  <= 1'b0;
      slip_strike   <= 1'b0;
      clear_request <= 1'b1;
      clean_windows <= '0;
      band_result   <= '0;
      band_other    <= '0;
      band_bit      <= '0;
      band_final    <= 1'b0;
      other_tried   <= 1'b0;
      other_valid   <= 1'b0;
      last_count    <= '0;
      mode          <= FIND;
      probe         <= '0;
      lower         <= '0;
      upper         <= '0;
      good          <= '0;
      bad           <= '0;
      anchor        <= '0;
      step          <= '0;
      low_edge      <= '0;
      high_edge     <= '0;
      en_bias       <= 1'b0;
      en_vco        <= 1'b0;
      en_ilfd       <= 1'b0;
      band          <= START_BAND;
      dac           <= '0;
      cal_sel       <= 1'b1;
      cal_en        <= 1'b0;
      hold          <= 1'b1;
      preset        <= 1'b0;
      div_rst       <= 1'b1;
      out_en        <= 1'b0;
      locked        <= 1'b0;
      cal_done      <= 1'b0;
      cal_fail      <= 1'b0;
    end else begin
      if (slip_seen)
        window_slip <= 1'b1;
      if (timer != '0)
        timer <= timer - 1'b1;
      if (timeout != '0)
        timeout <= timeout - 1'b1;

      if (request_off) begin
        // disable: outputs first, then the rings
        out_en    <= 1'b0;
        locked    <= 1'b0;
        stop_next <= S_OFF;
        if (state != S_OFF) begin
          state <= S_STOP;
          if (state != S_STOP)
            timer <= 10'(STOP_CYCLES - 1);
        end
      end else if (request_start && state == S_OFF) begin
        state    <= S_START;
        timer    <= 10'(START_CYCLES - 1);
        en_bias  <= 1'b1;
        en_vco   <= 1'b1;
        cal_sel  <= 1'b1;
        cal_en   <= 1'b1;
        hold     <= 1'b1;
        preset   <= 1'b1;
        div_rst  <= 1'b1;
        band     <= START_BAND;
        cal_fail <= 1'b0;
        clear_request <= 1'b1;
      end else if (request_start || (watching && stall_event) ||
                   (state == S_RUN && out_en && ref_lost_sync)) begin
        out_en    <= 1'b0;
        locked    <= 1'b0;
        stop_next <= S_START;
        state     <= S_STOP;
        if (state != S_STOP)
          timer <= 10'(STOP_CYCLES - 1);
      end else begin
        case (state)
          S_OFF: ;

          S_STOP:
            if (timer == '0) begin
              en_ilfd       <= 1'b0;
              cal_sel       <= 1'b1;
              hold          <= 1'b1;
              clear_request <= 1'b1;
              div_rst       <= 1'b1;
              cal_done      <= 1'b0;
              cal_fail      <= 1'b0;
              if (stop_next == S_OFF) begin
                state   <= S_OFF;
                en_vco  <= 1'b0;
                en_bias <= 1'b0;
                cal_en  <= 1'b0;
                preset  <= 1'b0;
              end else begin
                state   <= S_START;
                timer   <= 10'(START_CYCLES - 1);
                en_bias <= 1'b1;
                en_vco  <= 1'b1;
                cal_en  <= 1'b1;
                preset  <= 1'b1;
                band    <= START_BAND;
              end
            end

          // preset both filter nodes, then run the divider on the calibration path
          S_START:
            if (timer == '0) begin
              div_rst     <= 1'b0;
              band_result <= '0;
              band_bit    <= 2'd3;
              band_final  <= 1'b0;
              band        <= START_BAND;
              other_tried <= 1'b0;
              state       <= S_BAND_SETTLE;
              timer       <= 10'(BAND_SETTLE - 1);
            end

          S_BAND_SETTLE:
            if (timer == '0) begin
              window_base <= fb_count;
              window_slip <= 1'b0;
              state       <= S_BAND_COUNT;
              timer       <= 10'(BAND_WINDOW - 1);
            end

          // binary search for the last band at or above the target, then the nearer of it and the next
          S_BAND_COUNT:
            if (window_end) begin
              state <= S_BAND_SETTLE;
              timer <= 10'(BAND_SETTLE - 1);
              if (!band_final) begin
                band_result <= band_fast ? band : band_result;
                last_count  <= window_count;
                if (band_bit != 2'd0) begin
                  band     <= (band_fast ? band : band_result) | (4'd1 << (band_bit - 1'b1));
                  band_bit <= band_bit - 1'b1;
                end else if (band_fast && band == 4'd15) begin
                  other_valid  <= 1'b0;
                  preset       <= 1'b0;
                  restart_next <= S_LOCK_WAIT;
                  state        <= S_RESTART;
                  timer        <= 10'(RESTART_CYCLES);
                end else begin
                  band       <= band_fast ? band + 1'b1 : band_result;
                  band_final <= 1'b1;
                end
              end else begin
                // keep the nearer of the two bracketing bands, the other waits for a time-out
                if (distance(window_count) < distance(last_count)) begin
                  band_other <= band_counted;
                end else begin
                  band       <= band_counted;
                  band_other <= band;
                end
                other_valid  <= 1'b1;
                preset       <= 1'b0;
                restart_next <= S_LOCK_WAIT;
                state        <= S_RESTART;
                timer        <= 10'(RESTART_CYCLES);
              end
            end

          // second try of reference lock on the other bracketing band
          S_LOCK_PRESET: begin
            div_rst <= 1'b1;
            if (timer == '0) begin
              preset       <= 1'b0;
              restart_next <= S_LOCK_WAIT;
              state        <= S_RESTART;
              timer        <= 10'(RESTART_CYCLES);
            end
          end

          // divider restart: pump on hold and PFD cleared, pfd_clr released half a cycle before the
          // restarting ref edge, then div_rst and hold together on that edge
          S_RESTART: begin
            div_rst <= 1'b1;
            if (timer == 10'd1)
              clear_request <= 1'b0;
            if (timer == '0) begin
              div_rst     <= 1'b0;
              hold        <= 1'b0;
              window_base <= fb_count;
              window_slip <= 1'b0;
              slip_strike <= 1'b0;
              clean_windows <= '0;
              state       <= restart_next;
              timer       <= 10'(LOCK_WINDOW - 1);
              timeout     <= 10'(LOCK_TIMEOUT - 1);
            end
          end

          // reference lock through the calibration path
          S_LOCK_WAIT:
            if (settled) begin
              hold          <= 1'b1;
              clear_request <= 1'b1;
              state         <= S_EDGE_SETUP;
              timer         <= 10'(ILFD_SETTLE + 1);
            end else if (timeout == '0) begin
              hold          <= 1'b1;
              clear_request <= 1'b1;
              if (other_valid && !other_tried) begin
                other_tried <= 1'b1;
                band        <= band_other;
                preset      <= 1'b1;
                state       <= S_LOCK_PRESET;
                timer       <= 10'(START_CYCLES - 1);
              end else begin
                cal_fail <= 1'b1;
                div_rst  <= 1'b1;
                state    <= S_FAIL;
              end
            end else if (window_end) begin
              window_base   <= fb_count;
              window_slip   <= 1'b0;
              timer         <= 10'(LOCK_WINDOW - 1);
              clean_windows <= window_clean ? clean_windows + 1'b1 : '0;
            end

          // VCO held, divider moved onto the ILFD
          S_EDGE_SETUP: begin
            div_rst <= 1'b1;
            if (timer == 10'(ILFD_SETTLE)) begin
              cal_sel <= 1'b0;
              cal_en  <= 1'b0;
              en_ilfd <= 1'b1;
              dac     <= override ? forced_code : preset_now;
            end
            if (timer == '0) begin
              if (override) begin
                state <= S_RUN_SETTLE;
                timer <= 10'(CODE_SETTLE - 1);
              end else begin
                mode    <= FIND;
                lower   <= '0;
                upper   <= TOP;
                probe   <= CODE_BITS'(preset_now);
                state   <= S_EDGE_SETTLE;
                timer   <= 10'(CODE_SETTLE - 1);
              end
            end
          end

          // each code restarts the divider on a ref edge, so a locked ILFD puts fb well clear of the
          // falling ref edge that samples the count, whatever phase the last unlocked code left
          S_EDGE_SETTLE: begin
            dac     <= probe[DAC_BITS-1:0];
            div_rst <= (timer >= 10'(CODE_SETTLE - RESTART_CYCLES));
            if (timer == '0) begin
              window_base  <= fb_count;
              second_count <= 1'b0;
              state        <= S_EDGE_COUNT;
              timer        <= 10'(LOCK_WINDOW - 1);
            end
          end

          // a locked code counts exactly 32, and a code is counted twice before it is called unlocked
          S_EDGE_COUNT:
            if (window_end) begin
              if (!code_locked && !second_count) begin
                second_count <= 1'b1;
                window_base  <= fb_count;
                timer        <= 10'(LOCK_WINDOW - 1);
              end else begin
                mode  <= next_mode;
                probe <= next_probe;
                lower <= next_lower;
                upper <= next_upper;
                good  <= next_good;
                bad   <= next_bad;
                anchor <= next_anchor;
                step  <= next_step;
                low_edge <= next_low_edge[DAC_BITS-1:0];
                if (search_fail) begin
                  cal_fail <= 1'b1;
                  en_ilfd  <= 1'b0;
                  div_rst  <= 1'b1;
                  state    <= S_FAIL;
                end else if (search_done) begin
                  high_edge <= next_good[DAC_BITS-1:0];
                  dac       <= DAC_BITS'((next_low_edge + next_good) >>> 1);
                  state     <= S_RUN_SETTLE;
                  timer     <= 10'(CODE_SETTLE - 1);
                end else begin
                  state <= S_EDGE_SETTLE;
                  timer <= 10'(CODE_SETTLE - 1);
                end
              end
            end

          S_RUN_SETTLE:
            if (timer == '0) begin
              cal_done     <= 1'b1;
              restart_next <= S_RUN_WAIT;
              state        <= S_RESTART;
              timer        <= 10'(RESTART_CYCLES);
            end

          // acquisition through the ILFD path; loss of lock is not armed yet
          S_RUN_WAIT:
            if (settled) begin
              out_en      <= 1'b1;
              locked      <= 1'b1;
              state       <= S_RUN;
              window_base <= fb_count;
              window_slip <= 1'b0;
              timer       <= 10'(LOCK_WINDOW - 1);
            end else if (timeout == '0) begin
              hold          <= 1'b1;
              clear_request <= 1'b1;
              div_rst       <= 1'b1;
              en_ilfd       <= 1'b0;
              cal_fail      <= 1'b1;
              state         <= S_FAIL;
            end else if (window_end) begin
              window_base   <= fb_count;
              window_slip   <= 1'b0;
              timer         <= 10'(LOCK_WINDOW - 1);
              clean_windows <= window_clean ? clean_windows + 1'b1 : '0;
            end

          // locked: a wrong count, or slips in two windows in a row, is loss of lock
          S_RUN:
            if (window_end) begin
              window_base <= fb_count;
              window_slip <= 1'b0;
              timer       <= 10'(LOCK_WINDOW - 1);
              slip_strike <= window_slip || slip_seen;
              if (window_count != COUNT_BITS'(LOCK_WINDOW) || (slip_strike && (window_slip || slip_seen))) begin
                out_en    <= 1'b0;
                locked    <= 1'b0;
                stop_next <= S_START;
                state     <= S_STOP;
                timer     <= 10'(STOP_CYCLES - 1);
              end
            end

          S_FAIL: ;

          default: state <= S_OFF;
        endcase
      end
    end

  // pfd_clr follows its request on the falling edge of ref, half a cycle from any ref or fb edge in lock
  always_ff @(negedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n)
      pfd_clr <= 1'b1;
    else
      pfd_clr <= clear_request;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      icp  <= icp_code(START_BAND);
      msel <= 2'd0;
    end else begin
      icp  <= icp_code(band);
      msel <= rate;
    end

  // register port
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      enable        <= 1'b0;
      rate          <= 2'd0;
      override      <= 1'b0;
      forced_code   <= '0;
      index_rate    <= 2'd0;
      index_band    <= 4'd0;
      ref_lost_flag <= 1'b0;
    end else begin
      if (ctrl_write) begin
        enable   <= reg_wdata[0];
        rate     <= write_rate;
        override <= reg_wdata[4];
      end
      if (reg_write && reg_addr == ADDR_DAC)
        forced_code <= reg_wdata[DAC_BITS-1:0];
      if (reg_write && reg_addr == ADDR_PRESET_INDEX) begin
        index_band <= reg_wdata[3:0];
        index_rate <= (reg_wdata[5:4] == 2'd3) ? 2'd2 : reg_wdata[5:4];
      end
      if (ctrl_write)
        ref_lost_flag <= 1'b0;
      else if ((watching && stall_event) || (out_en && ref_lost_sync))
        ref_lost_flag <= 1'b1;
    end

  // four pump codes a word, band 4k in the low nibble of word k
  logic [1:0]  icp_word_index;
  logic [15:0] icp_word;

  assign icp_word_index = reg_addr[1:0];
  assign icp_word = {icp_code({icp_word_index, 2'd3}), icp_code({icp_word_index, 2'd2}),
                     icp_code({icp_word_index, 2'd1}), icp_code({icp_word_index, 2'd0})};

  always_comb begin
    reg_rdata = '0;
    case (reg_addr)
      ADDR_CTRL:         reg_rdata = {11'd0, override, 1'b0, rate, enable};
      ADDR_STATUS:       reg_rdata = {8'd0, band, ref_lost_flag, cal_fail, cal_done, locked};
      ADDR_DAC:          reg_rdata[DAC_BITS-1:0] = dac;
      ADDR_EDGES:        reg_rdata = {8'(high_edge), 8'(low_edge)};
      ADDR_ICP_TABLE, ADDR_ICP_TABLE + 4'd1, ADDR_ICP_TABLE + 4'd2, ADDR_ICP_TABLE + 4'd3:
        reg_rdata = icp_word;
      ADDR_PRESET_INDEX: reg_rdata = {10'd0, index_rate, index_band};
      ADDR_PRESET:       reg_rdata = 16'(preset_code(index_rate, index_band));
      default:           reg_rdata = '0;
    endcase
  end

endmodule
