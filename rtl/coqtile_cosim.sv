`timescale 1ns / 1ps
// d_cosim wrapper (bench glue, kept out of synthesis): one input vector and one output vector
// at the deck, since vlnggen reorders ports.
// din:  [0] clk (refb)  [1] rst_n  [2] eoc  [3] lead  [35:4] q[31:0]  [36] hold  [37] bypass
//       [40:38] p_preset  [45:41] band_preset  [54:46] fine_preset
// dout: [2:0] p  [7:3] band  [16:8] fine  [17] tdc_en  [18] clk_en  [19] locked  [20] wide
// din arrives as din_hi = din[54:32] and din_lo = din[31:0]: ngspice's Verilator shim sets and
// reads port bits with a 32-bit (1 << i), so a port wider than 32 bits aliases its upper bits.
// d_cosim fills ports in order, MSB first, so the deck still lists d_din54 ... d_din0.
//
// After reset the presets are written into level p_preset (fine with a zero fraction, narrow
// shifts a1 = 2, a2 = 3), one write a refb, and then CTRL with en, restore and fstep (track off,
// hold and bypass from din). The presets drive p, band and fine until the logic's eoc registers
// leave their reset value. When p_preset later changes, the same writes go to the new level and
// CTRL is written with en and that level, restore clear: a level change while the loop runs,
// as software would make it (the level change bench, design review R6).
// RESTORE_REQ_RISE = 8: with rst_n rising at 3 ns, the restore's load leaves the logic as a
// request on the refb of reference rise 8 (counted from 0). LOAD_EOC = 4: the eoc side takes p
// on the third eoc after it and band, fine and the integrator on the fourth, and first acts on
// the code of the fb that follows that fourth eoc.
`ifndef SYNTHESIS
module coqtile_cosim #(
  parameter logic FSTEP = 1'b1
) (
  input  logic [22:0] din_hi,
  input  logic [31:0] din_lo,
  output logic [20:0] dout
);
  logic [54:0] din;
  assign din = {din_hi, din_lo};

  wire clk   = din[0];  // clocks through named wires
  wire eoc   = din[2];
  wire rst_n = din[1];

  logic [2:0]  p_preset, p_logic;
  logic [4:0]  band_preset, band_logic;
  logic [8:0]  fine_preset, fine_logic;
  logic        hold, bypass;
  assign hold        = din[36];
  assign bypass      = din[37];
  assign p_preset    = din[40:38];
  assign band_preset = din[45:41];
  assign fine_preset = din[54:46];

  logic        rst_clk_n, follow;
  logic [2:0]  step;
  logic [2:0]  p_run;    // the level last written to CTRL
  logic        change;   // the writes under way are a level change
  logic        reg_we;
  logic [3:0]  reg_addr;
  logic [15:0] reg_wdata, reg_rdata;
  logic        mode_hold, mode_bypass;
  logic        busy, cal_fail;

  rst_sync u_rs (.clk(clk), .rst_n(rst_n), .rst_n_sync(rst_clk_n));

  // preset writes, then CTRL again whenever hold or bypass change; a new p_preset starts the
  // writes again as a level change
  always_ff @(posedge clk or negedge rst_clk_n)
    if (!rst_clk_n) begin
      step        <= '0;
      mode_hold   <= 1'b0;
      mode_bypass <= 1'b0;
      p_run       <= '0;
      change      <= 1'b0;
    end else begin
      if (step != 3'd5) step <= step + 3'd1;
      else if (p_preset != p_run) begin
        step   <= '0;
        change <= 1'b1;
      end
      if (step == 3'd4) begin
        p_run  <= p_preset;
        change <= 1'b0;
      end
      if (step == 3'd4 || (step == 3'd5 && reg_we)) begin
        mode_hold   <= hold;
        mode_bypass <= bypass;
      end
    end

  always_comb begin
    reg_we    = 1'b1;
    reg_addr  = 4'd0;
    reg_wdata = '0;
    case (step)
      3'd0: begin reg_addr = 4'd2; reg_wdata = {13'd0, p_preset}; end
      3'd1: begin reg_addr = 4'd3; reg_wdata = {11'd0, band_preset}; end
      3'd2: begin reg_addr = 4'd4; reg_wdata = {fine_preset, 7'd0}; end
      3'd3: begin reg_addr = 4'd5; reg_wdata = {8'd0, 4'd3, 4'd2}; end
      3'd4: begin
        reg_addr  = 4'd0;
        reg_wdata = {7'd0, FSTEP, 1'b0, !change, bypass, hold, 1'b1, p_preset};
      end
      default: begin
        reg_addr  = 4'd0;
        reg_wdata = {7'd0, FSTEP, 1'b0, 1'b1, bypass, hold, 1'b1, p_run};
        reg_we    = (hold != mode_hold) || (bypass != mode_bypass);
      end
    endcase
  end

  coqtile_logic u_logic (
    .clk(clk), .rst_n(rst_n), .eoc(eoc), .lead(din[3]), .q(din[35:4]),
    .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
    .p(p_logic), .band(band_logic), .fine(fine_logic), .tdc_en(dout[17]),
    .clk_en(dout[18]), .lock(dout[19]), .busy(busy), .cal_fail(cal_fail), .wide(dout[20])
  );

  // presets until the logic's band and fine have left their reset value (their first load
  // carries the restored codes, an eoc after its p) or equal the presets
  logic follow_q, loaded;
  assign loaded = step == 3'd5 && ({band_logic, fine_logic} != '0
                  || {p_logic, band_logic, fine_logic} == {p_preset, band_preset, fine_preset});
  assign follow = follow_q || loaded;

  always_ff @(posedge clk or negedge rst_clk_n)
    if (!rst_clk_n)  follow_q <= 1'b0;
    else if (loaded) follow_q <= 1'b1;

  assign dout[2:0]  = follow ? p_logic    : p_preset;
  assign dout[7:3]  = follow ? band_logic : band_preset;
  assign dout[16:8] = follow ? fine_logic : fine_preset;

  wire unused = &{1'b0, reg_rdata, busy, cal_fail};
endmodule
`endif
