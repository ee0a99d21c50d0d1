`timescale 1ns / 1ps
// code crossing: the offered codes change every refb (fine 255 <-> 256, nine bits) while eoc
// slides through every phase of refb, exactly on it included; through the handshake the eoc
// registers load only codes that have stood still for an eoc period, two to three eoc after
// the request, and in direct mode they take the codes of the last refb at every eoc
module tb_cross;
  logic       clk = 1'b0, eoc = 1'b0, rst_n = 1'b0, direct = 1'b0;
  logic [2:0] p_d = '0, p_x, p;
  logic [4:0] band_d = '0, band_x, band;
  logic [8:0] fine_d = 9'd255, fine_x, fine;
  logic       busy;
  int         failures = 0, loads = 0, eocs_since = 0, late = 0;
  real        t_change = 0.0, t_eoc = 19.37;

  code_cross u_cross (.clk(clk), .rst_clk_n(rst_n), .eoc(eoc), .rst_eoc_n(rst_n), .*);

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

  // a new code every refb
  always @(posedge clk) begin
    fine_d <= (fine_d == 9'd255) ? 9'd256 : 9'd255;
    band_d <= band_d + 5'd1;
  end

  always @({p_x, band_x, fine_x}) begin
    t_change = $realtime;
    eocs_since = 0;
  end

  logic [16:0] held, offered;
  always @(posedge eoc) begin
    held = {p, band, fine};
    offered = {p_d, band_d, fine_d};
    eocs_since++;
    #0.01;
    if (rst_n && {p, band, fine} != held) begin
      loads++;
      if (!direct && {p, band, fine} != {p_x, band_x, fine_x}) begin
        failures++;
        $display("# %0t: eoc loaded %0d/%0d/%0d, offered %0d/%0d/%0d", $time, p, band, fine,
                 p_x, band_x, fine_x);
      end
      if (!direct && $realtime - t_change < t_eoc - 0.02) begin
        failures++;
        $display("# %0t: eoc loaded a code offered %0.2f ns earlier", $time, $realtime - t_change);
      end
      if (!direct && eocs_since > 4) late++;
      if (!direct && eocs_since < 3) begin
        failures++;
        $display("# %0t: eoc loaded a code %0d eoc after it was offered", $time, eocs_since);
      end
    end
    if (direct && $realtime > 6100.0 && {p, band, fine} != offered) begin
      failures++;
      $display("# %0t: direct mode, eoc registers %0d, offered %0d", $time, fine, offered[8:0]);
    end
  end

  initial begin
    #25 rst_n = 1'b1;
    #2000;
    t_eoc = 20.0;            // eoc on refb's edge exactly
    #2000;
    t_eoc = 20.0 - 0.37;
    #2000;
    if (loads < 50) begin failures++; $display("# only %0d handshake loads", loads); end
    if (late > 0) begin failures++; $display("# %0d loads came later than four eoc", late); end
    @(negedge clk) direct = 1'b1;
    #2000;
    $display("# %0d loads", loads);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
