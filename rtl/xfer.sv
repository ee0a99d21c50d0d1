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
  input  logic                 allow,      // the narrow gear allowed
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
  output logic                 wide,       // the eoc side's gear, through two clk flops

  // eoc side
  output logic                 apply,
  output logic [1:0]           x_op /* verilator public_flat_rd */,
  output logic [1:0]           x_mode,
  output logic [2:0]           x_p,
  output logic [4:0]           x_band,
  output logic [8:0]           x_fine,
  output logic signed [IW-1:0] x_value,
  output shift_t               x_shifts,
  output logic                 x_allow,    // allow, through two eoc flops
  output logic                 x_fstep_arm,
  output logic                 x_entry,
  output logic                 x_dither,
  output logic                 x_rearm,
  output logic                 x_track_clear,
  input  logic signed [EW-1:0] e_integ,
  input  logic signed [23:0]   e_sum_e,
  input  logic signed [23:0]   e_sum_u,
  input  logic                 e_track_done,
  input  logic                 e_wide
);
  logic req /* verilator public_flat_rd */;
  logic req_meta, req_sync, req_seen;
  logic ack_meta, ack_sync, wide_meta, allow_meta;
  logic snap_req, snap_meta, snap_sync, snap_seen, snap_ack_meta, snap_ack_sync;
  logic [1:0] sent, applied, snap_mark, mark;
  logic       apply_d;

  assign busy  = req != ack_sync;
  assign apply = req_sync != req_seen;

  // request word, held while busy and clocked only when a request goes; the value is held in
  // the 27 bits that request gives it
  logic                 word_clk;
  logic signed [26:0]   x_value_r;

  assign x_value = IW'(x_value_r);

  clock_gate u_word_gate (.clk(clk), .en(send && !busy || !rst_clk_n), .gclk(word_clk));

  always_ff @(posedge clk or negedge rst_clk_n)
    if (!rst_clk_n) begin
      req      <= 1'b0;
      sent     <= '0;
      ack_meta  <= 1'b0;
      ack_sync  <= 1'b0;
      wide_meta <= 1'b1;
      wide      <= 1'b1;
    end else begin
      ack_meta  <= req_seen;
      ack_sync  <= ack_meta;
      wide_meta <= e_wide;
      wide      <= wide_meta;
      if (send && !busy) begin
        req  <= !req;
        sent <= sent + 2'd1;
      end
    end

  always_ff @(posedge word_clk or negedge rst_clk_n)
    if (!rst_clk_n) begin
      x_op          <= OP_CTL;
      x_mode        <= M_HOLD;
      x_p           <= '0;
      x_band        <= '0;
      x_fine        <= '0;
      x_value_r     <= '0;
      x_shifts      <= PRE_SHIFT;
      x_fstep_arm   <= 1'b1;
      x_entry       <= 1'b0;
      x_dither      <= 1'b0;
      x_rearm       <= 1'b0;
      x_track_clear <= 1'b0;
    end else begin
      x_op          <= op;
      x_mode        <= mode;
      x_p           <= p;
      x_band        <= band;
      x_fine        <= fine;
      x_value_r     <= 27'(value);
      x_shifts      <= shifts;
      x_fstep_arm   <= fstep_arm;
      x_entry       <= entry;
      x_dither      <= dither;
      x_rearm       <= rearm;
      x_track_clear <= track_clear;
    end

  always_ff @(posedge eoc or negedge rst_eoc_n)
    if (!rst_eoc_n) begin
      req_meta   <= 1'b0;
      req_sync   <= 1'b0;
      allow_meta <= 1'b0;
      x_allow    <= 1'b0;
      req_seen <= 1'b0;
      apply_d  <= 1'b0;
      applied  <= '0;
    end else begin
      req_meta   <= req;
      req_sync   <= req_meta;
      allow_meta <= allow;
      x_allow    <= allow_meta;
      req_seen <= req_sync;
      // a load's band and integrator follow its p by an eoc
      apply_d  <= apply;
      if (apply_d) applied <= applied + 2'd1;
    end

  // snapshot: the eoc side copies its state when snap_req has passed two flops; the clk side
  // copies the integrator once the copy's ack has passed two flops, and asks again
  logic signed [EW-1:0] s_integ;
  logic                 s_done, s_seen, take, snap_clk, copy_clk;

  assign take = snap_ack_sync == snap_req;

  always_ff @(posedge eoc or negedge rst_eoc_n)
    if (!rst_eoc_n) begin
      snap_meta <= 1'b0;
      snap_sync <= 1'b0;
      snap_seen <= 1'b0;
    end else begin
      snap_meta <= snap_req;
      snap_sync <= snap_meta;
      snap_seen <= snap_sync;
    end

  clock_gate u_snap_gate (.clk(eoc), .en(snap_sync != snap_seen || !rst_eoc_n), .gclk(snap_clk));

  // The tracking sums are read where they stand, with no clk copy. Once done they change only
  // when a request clears them, and a request sent at the edge that reads them reaches these
  // registers three eoc later at the earliest; the reader also waits for a fresh snapshot.
  always_ff @(posedge snap_clk or negedge rst_eoc_n)
    if (!rst_eoc_n) begin
      s_integ <= '0;
      sum_e   <= '0;
      sum_u   <= '0;
      s_done  <= 1'b0;
      s_seen  <= 1'b0;
      mark    <= '0;
    end else begin
      s_integ <= e_integ;
      sum_e   <= e_sum_e;
      sum_u   <= e_sum_u;
      s_done  <= e_track_done;
      s_seen  <= x_track_clear;
      mark    <= applied;
    end

  always_ff @(posedge clk or negedge rst_clk_n)
    if (!rst_clk_n) begin
      snap_req      <= 1'b0;
      snap_ack_meta <= 1'b0;
      snap_ack_sync <= 1'b0;
    end else begin
      snap_ack_meta <= snap_seen;
      snap_ack_sync <= snap_ack_meta;
      if (take) snap_req <= !snap_req;
    end

  clock_gate u_copy_gate (.clk(clk), .en(take || !rst_clk_n), .gclk(copy_clk));

  always_ff @(posedge copy_clk or negedge rst_clk_n)
    if (!rst_clk_n) begin
      snap_mark  <= 2'd3;
      integ      <= '0;
      track_done <= 1'b0;
      track_seen <= 1'b0;
    end else begin
      integ      <= s_integ;
      track_done <= s_done;
      track_seen <= s_seen;
      snap_mark  <= mark;
    end

  // the snapshot shows every request made so far
  assign fresh = snap_mark == sent && !busy;
endmodule
