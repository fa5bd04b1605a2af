// annularclock blocks as real-number models, wired as at the top level, without the controller

`timescale 1ps / 1fs

module ac_model_core (
  input  logic       ref_in,
  input  logic       en,
  input  logic       preset,
  input  logic       inj_en,
  input  logic [2:0] band,
  input  logic [2:0] nsel,
  input  logic [2:0] icp,
  input  logic [4:0] trim,
  input  logic       locked,
  output logic       clk_out,
  output logic       refb,
  output logic       div,
  output logic       reflost,
  output logic       armedq,
  output logic       wideq,
  output logic       earlyq,
  output real        vctrl
);
  localparam real VCTRL_LOW = 0.55;
  localparam real VCTRL_HIGH = 1.25;

  logic refbd, mux, line, sel, fb, fbref, pfdrst, wclr, wide, early;
  logic up, upb, dn, dnb;
  real iref, vpreset, pump_current, switch_conductance, switch_source;

  ac_refbuf_model u_refbuf (.in(ref_in), .out(refb), .outd(refbd));

  ac_ring_model u_ring (.mux(mux), .line(line), .vctrl(vctrl), .band(band), .refb(refbd), .sel(sel));

  ac_divider_model u_divider (
    .mux(mux), .line(line), .refb(refb), .refbd(refbd), .nsel(nsel), .inj_en(inj_en),
    .wide(wide), .early(early), .locked(locked), .band(band), .sel(sel), .fb(fb), .fbref(fbref), .pfdrst(pfdrst),
    .wclr(wclr), .div(div), .reflost(reflost), .armedq(armedq), .wideq(wideq), .earlyq(earlyq)
  );

  ac_pfd_model u_pfd (
    .ref_in(fbref), .fb(fb), .rst(pfdrst), .up(up), .upb(upb), .dn(dn), .dnb(dnb),
    .wide(wide), .wclr(wclr)
  );

  ac_cpump_model u_cpump (
    .up(up), .upb(upb), .dn(dn), .dnb(dnb), .icp(icp), .trim(trim), .preset(preset),
    .iref(iref), .vpreset(vpreset), .current(pump_current),
    .conductance(switch_conductance), .source_v(switch_source)
  );

  ac_loopcap_model u_loopcap (
    .current(pump_current), .conductance(switch_conductance), .source_v(switch_source), .vctrl(vctrl)
  );

  ac_bias_model u_bias (.en(en), .iref(iref), .vpreset(vpreset));

  ac_outbuf_model u_outbuf (.in(mux), .out(clk_out));

  ac_early_model u_early (.line(line), .refbd(refbd), .sel(sel), .wclr(wclr), .early(early));

  // VCTRL stays in its window once it has first come up to it
  logic in_window, window_reached;
  int vctrl_excursions, fb_edges, double_fb;
  real vctrl_min, vctrl_max;

  initial begin
    window_reached = 1'b0;
    in_window = 1'b1;
    vctrl_excursions = 0;
    fb_edges = 0;
    double_fb = 0;
    vctrl_min = 1.0e9;
    vctrl_max = -1.0e9;
  end

  always @(vctrl) begin
    if (vctrl >= VCTRL_LOW)
      window_reached = 1'b1;
    if (window_reached) begin
      if (vctrl < vctrl_min) vctrl_min = vctrl;
      if (vctrl > vctrl_max) vctrl_max = vctrl;
      if (in_window && (vctrl < VCTRL_LOW || vctrl > VCTRL_HIGH)) begin
        vctrl_excursions++;
        assert (0) else $error("VCTRL at %0.3f V, outside %0.2f to %0.2f V", vctrl, VCTRL_LOW, VCTRL_HIGH);
      end
      in_window = vctrl >= VCTRL_LOW && vctrl <= VCTRL_HIGH;
    end
  end

  // At most one FB edge for each REFB edge. An armed FB edge comes between REFB's fall and a
  // ring half period after its rise, so FB edges are counted from one REFB fall to the next.
  // A window longer than one and a half reference periods had a missing REFB edge, where FB
  // edges without a reference are expected until REFLOST, so it is not judged.
  localparam real REFERENCE_PS = 10000.0;
  realtime last_refb_fall;

  initial last_refb_fall = 0;

  always @(posedge fb) fb_edges++;

  always @(negedge refb) begin
    if (fb_edges > 1 && $realtime - last_refb_fall < 1.5 * REFERENCE_PS) begin
      double_fb++;
      assert (0) else $error("%0d FB edges in one reference cycle", fb_edges);
    end
    fb_edges = 0;
    last_refb_fall = $realtime;
  end

  always @(nsel) assert (nsel <= 3'd4) else $error("NSEL = %0d, so N is outside 4 to 8", nsel);
endmodule
