`timescale 1ns / 1ps
// clk to eoc requests and the snapshot back, while eoc slides through every phase of refb
// (exactly on it included) and its period moves between 16 and 45 ns: every request is applied
// once, in order, on the third eoc after its toggle, with a word that has stood still for an eoc
// period; a snapshot marked fresh holds the eoc value of after the last request
module tb_xfer;
  import coqtile_pkg::*;
  logic       clk = 1'b0, eoc = 1'b0, rst_n = 1'b0;
  logic       send = 1'b0;
  logic [8:0] fine = '0;
  logic       busy, fresh, apply;
  logic [1:0] x_op, x_mode;
  logic [2:0] x_p;
  logic [4:0] x_band;
  logic [8:0] x_fine;
  logic signed [IW-1:0] x_value;
  logic [7:0] x_shifts;
  logic       x_allow, wide, x_fstep_arm, x_entry, x_dither, x_rearm, x_track_clear;
  logic signed [EW-1:0] integ, e_integ = '0;
  logic signed [23:0]   sum_e, sum_u;
  logic                 track_done, track_seen;
  int failures = 0, sent = 0, applied = 0, eocs = 0, fresh_reads = 0;
  int toggle_eoc [$];
  real t_word = 0.0, t_eoc = 19.37;

  xfer u_xfer (
    .clk(clk), .rst_clk_n(rst_n), .eoc(eoc), .rst_eoc_n(rst_n),
    .send(send), .op(OP_CTL), .mode(M_OPEN), .p(3'd0), .band(5'd0), .fine(fine),
    .value('0), .shifts(8'd0), .allow(1'b0), .fstep_arm(1'b0), .entry(1'b0), .dither(1'b0),
    .rearm(1'b0), .track_clear(1'b0), .busy(busy), .fresh(fresh), .integ(integ),
    .sum_e(sum_e), .sum_u(sum_u), .track_done(track_done), .track_seen(track_seen), .wide(wide),
    .apply(apply), .x_op(x_op), .x_mode(x_mode), .x_p(x_p), .x_band(x_band), .x_fine(x_fine),
    .x_value(x_value), .x_shifts(x_shifts), .x_allow(x_allow), .x_fstep_arm(x_fstep_arm),
    .x_entry(x_entry), .x_dither(x_dither), .x_rearm(x_rearm), .x_track_clear(x_track_clear),
    .e_integ(e_integ), .e_sum_e(24'd0), .e_sum_u(24'd0), .e_track_done(1'b0), .e_wide(1'b1));

  always #10 clk = !clk;
  initial begin
    #10;
    forever begin
      eoc = 1'b1;
      #(t_eoc / 2.0);
      eoc = 1'b0;
      #(t_eoc / 2.0);
    end
  end

  // a new word most times the crossing is free; fine counts the requests
  always @(posedge clk) begin
    send <= 1'b0;
    if (rst_n && !busy && !send && $urandom_range(0, 3) != 0) begin
      send <= 1'b1;
      fine <= 9'(sent + 1);
    end
    if (send && !busy) sent++;
  end

  always @(x_fine) if (rst_n) begin
    t_word = $realtime;
    toggle_eoc.push_back(eocs);
  end

  // the eoc side's value follows the applied word, so that a fresh snapshot must show it
  always @(posedge eoc) begin
    eocs++;
    if (apply) begin
      applied++;
      if (x_fine != 9'(applied)) begin
        failures++;
        $display("# request %0d applied with word %0d", applied, x_fine);
      end
      if ($realtime - t_word < t_eoc) begin
        failures++;
        $display("# request %0d applied %0.2f ns after its word changed", applied, $realtime - t_word);
      end
      if (toggle_eoc.size() == 0 || eocs - toggle_eoc.pop_front() != 3) begin
        failures++;
        $display("# request %0d not applied on the third eoc after its toggle", applied);
      end
      e_integ <= EW'(x_fine);
    end
  end

  always @(posedge clk)
    if (rst_n && fresh) begin
      fresh_reads++;
      if (integ != EW'(x_fine)) begin
        failures++;
        $display("# fresh snapshot %0d, the last request %0d", integ, x_fine);
      end
    end

  initial begin
    #25 rst_n = 1'b1;
    // eoc's period steps through refb's phase, then far slower and far faster
    repeat (400) begin
      @(posedge clk);
      t_eoc = 19.37 + 0.013 * $itor($urandom_range(0, 100));
    end
    t_eoc = 45.0;
    repeat (200) @(posedge clk);
    t_eoc = 16.0;
    repeat (200) @(posedge clk);
    #100;
    $display("# %0d requests sent, %0d applied, %0d fresh snapshots read", sent, applied, fresh_reads);
    if (applied < 100 || applied + 1 < sent) begin
      failures++;
      $display("# requests lost");
    end
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
