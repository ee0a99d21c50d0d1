`timescale 1ns / 1ps
// The only paths between the two clocks. A request holds its word in clk registers and toggles
// req; the eoc side takes the word on the third eoc after the toggle and toggles ack. A snapshot
// of the eoc side goes the other way by its own toggle pair. No word is read while it can move;
// the eoc side still adds a request's value into its integrator and fine in logic.
module xfer
  import coqtile_pkg::*;
(
  input  logic                 clk,
  input  logic                 rst_clk_n,
  input  logic                 eoc,
  input  logic                 rst_eoc_n,

  // clk side
  input  logic                 send,
  input  logic [1:0]           op,
  input  logic [1:0]           mode,
  input  logic [2:0]           p,
  input  logic [4:0]           band,
  input  logic [8:0]           fine,
  input  logic signed [IW-1:0] value,
  input  shift_t               shifts,
  input  logic                 wide,
  input  logic                 fstep_arm,
  input  logic                 entry,
  input  logic                 dither,
  input  logic                 rearm,      // toggles
  input  logic                 track_clear,  // toggles
  output logic                 busy,
  output logic                 fresh,      // the snapshot was taken after the last request
  output logic signed [EW-1:0] integ,
  output logic signed [23:0]   sum_e,
  output logic signed [23:0]   sum_u,
  output logic                 track_done,
  output logic                 track_seen,  // track_clear as the eoc side last saw it

  // eoc side
  output logic                 apply,
  output logic [1:0]           x_op,
  output logic [1:0]           x_mode,
  output logic [2:0]           x_p,
  output logic [4:0]           x_band,
  output logic [8:0]           x_fine,
  output logic signed [IW-1:0] x_value,
  output shift_t               x_shifts,
  output logic                 x_wide,
  output logic                 x_fstep_arm,
  output logic                 x_entry,
  output logic                 x_dither,
  output logic                 x_rearm,
  output logic                 x_track_clear,
  input  logic signed [EW-1:0] e_integ,
  input  logic signed [23:0]   e_sum_e,
  input  logic signed [23:0]   e_sum_u,
  input  logic                 e_track_done
);
  logic req, req_meta, req_sync, req_seen;
  logic ack_meta, ack_sync;
  logic snap_req, snap_meta, snap_sync, snap_seen, snap_ack_meta, snap_ack_sync;
  logic [1:0] sent, applied, snap_mark, mark;
  logic       apply_d;

  assign busy  = req != ack_sync;
  assign apply = req_sync != req_seen;

  // request word, held while busy
  always_ff @(posedge clk or negedge rst_clk_n)
    if (!rst_clk_n) begin
      req           <= 1'b0;
      sent          <= '0;
      x_op          <= OP_CTL;
      x_mode        <= M_HOLD;
      x_p           <= '0;
      x_band        <= '0;
      x_fine        <= '0;
      x_value       <= '0;
      x_shifts      <= PRE_SHIFT;
      x_wide        <= 1'b1;
      x_fstep_arm   <= 1'b1;
      x_entry       <= 1'b0;
      x_dither      <= 1'b0;
      x_rearm       <= 1'b0;
      x_track_clear <= 1'b0;
      ack_meta      <= 1'b0;
      ack_sync      <= 1'b0;
    end else begin
      ack_meta <= req_seen;
      ack_sync <= ack_meta;
      if (send && !busy) begin
        req           <= !req;
        sent          <= sent + 2'd1;
        x_op          <= op;
        x_mode        <= mode;
        x_p           <= p;
        x_band        <= band;
        x_fine        <= fine;
        x_value       <= value;
        x_shifts      <= shifts;
        x_wide        <= wide;
        x_fstep_arm   <= fstep_arm;
        x_entry       <= entry;
        x_dither      <= dither;
        x_rearm       <= rearm;
        x_track_clear <= track_clear;
      end
    end

  always_ff @(posedge eoc or negedge rst_eoc_n)
    if (!rst_eoc_n) begin
      req_meta <= 1'b0;
      req_sync <= 1'b0;
      req_seen <= 1'b0;
      apply_d  <= 1'b0;
      applied  <= '0;
    end else begin
      req_meta <= req;
      req_sync <= req_meta;
      req_seen <= req_sync;
      // a load's band and integrator follow its p by an eoc
      apply_d  <= apply;
      if (apply_d) applied <= applied + 2'd1;
    end

  // snapshot: the eoc side copies its state when snap_req has passed two flops; the clk side
  // reads it once the copy's ack has passed two flops, and asks again
  logic signed [EW-1:0] s_integ;
  logic signed [23:0]   s_sum_e, s_sum_u;
  logic                 s_done, s_seen;

  always_ff @(posedge eoc or negedge rst_eoc_n)
    if (!rst_eoc_n) begin
      snap_meta <= 1'b0;
      snap_sync <= 1'b0;
      snap_seen <= 1'b0;
      s_integ   <= '0;
      s_sum_e   <= '0;
      s_sum_u   <= '0;
      s_done    <= 1'b0;
      s_seen    <= 1'b0;
      mark      <= '0;
    end else begin
      snap_meta <= snap_req;
      snap_sync <= snap_meta;
      snap_seen <= snap_sync;
      if (snap_sync != snap_seen) begin
        s_integ <= e_integ;
        s_sum_e <= e_sum_e;
        s_sum_u <= e_sum_u;
        s_done  <= e_track_done;
        s_seen  <= x_track_clear;
        mark    <= applied;
      end
    end

  always_ff @(posedge clk or negedge rst_clk_n)
    if (!rst_clk_n) begin
      snap_req      <= 1'b0;
      snap_ack_meta <= 1'b0;
      snap_ack_sync <= 1'b0;
      snap_mark     <= 2'd3;
      integ         <= '0;
      sum_e         <= '0;
      sum_u         <= '0;
      track_done    <= 1'b0;
      track_seen    <= 1'b0;
    end else begin
      snap_ack_meta <= snap_seen;
      snap_ack_sync <= snap_ack_meta;
      if (snap_ack_sync == snap_req) begin
        integ      <= s_integ;
        sum_e      <= s_sum_e;
        sum_u      <= s_sum_u;
        track_done <= s_done;
        track_seen <= s_seen;
        snap_mark  <= mark;
        snap_req   <= !snap_req;
      end
    end

  // the snapshot shows every request made so far
  assign fresh = snap_mark == sent && !busy;
endmodule
