`timescale 1ps/1fs

// Real-number model of the KULM-CLOCK loop: detector, pump, filter and VCO.
// The divider is outside, so the testbench can close the loop through the RTL
// or through an ideal counter. Every parameter is in SI units and can be set
// by a plusarg of the same name (+rp=2.8e3); +mode picks the typical pump and
// resistor of a mode.
module kulm_loop (
  input  wire ref_clk,
  input  wire fb_clk,
  output reg  vco_clk = 1'b0
);

  real ip_up, ip_down;
  real rp, c1, c2;
  real v480, kvco, f_top, f_floor;
  real t_reset;
  real vc_start, phase_start;
  real strike_q, strike_time;
  real tau_rise, tau_fall;
  real step;

  localparam real F_LOCK = 480e6;

  string mode;

  initial begin
    if (!$value$plusargs("mode=%s", mode)) mode = "hard";
    if (mode == "hard") begin
      ip_up = 160e-6;
      rp    = 2.8e3;
    end else if (mode == "normal") begin
      ip_up = 40e-6;
      rp    = 5.6e3;
    end else
      $fatal(1, "kulm_loop: +mode=%s is neither hard nor normal", mode);
    ip_down     = ip_up;
    c1          = 60e-12;
    c2          = 2e-12;
    v480        = 0.79;
    kvco        = 800e6;
    f_top       = 592e6;
    f_floor     = 0.0;
    t_reset     = 300e-12;
    vc_start    = 0.8;
    phase_start = 0.0;
    strike_q    = 0.0;
    strike_time = 200e-9;
    tau_rise    = 50e-12;
    tau_fall    = 200e-12;
    step        = 5e-12;

    void'($value$plusargs("ip_up=%f", ip_up));
    void'($value$plusargs("ip_down=%f", ip_down));
    void'($value$plusargs("rp=%f", rp));
    void'($value$plusargs("c1=%f", c1));
    void'($value$plusargs("c2=%f", c2));
    void'($value$plusargs("v480=%f", v480));
    void'($value$plusargs("kvco=%f", kvco));
    void'($value$plusargs("f_top=%f", f_top));
    void'($value$plusargs("f_floor=%f", f_floor));
    void'($value$plusargs("t_reset=%f", t_reset));
    void'($value$plusargs("vc_start=%f", vc_start));
    void'($value$plusargs("phase_start=%f", phase_start));
    void'($value$plusargs("strike_q=%f", strike_q));
    void'($value$plusargs("strike_time=%f", strike_time));
    void'($value$plusargs("tau_rise=%f", tau_rise));
    void'($value$plusargs("tau_fall=%f", tau_fall));
    void'($value$plusargs("step=%f", step));
  end

  // phase-frequency detector, reset once both outputs are high
  reg up = 1'b0;
  reg down = 1'b0;

  always @(posedge ref_clk) up <= 1'b1;
  always @(posedge fb_clk) down <= 1'b1;

  always @(posedge (up & down)) begin
    #(t_reset / 1e-12);
    up <= 1'b0;
    down <= 1'b0;
  end

  // pump charge, integrated exactly between detector events
  real i_pump = 0.0;
  real q_pump = 0.0;
  real t_mark = 0.0;

  always @(up or down) begin
    q_pump = q_pump + i_pump * ($realtime * 1e-12 - t_mark);
    t_mark = $realtime * 1e-12;
    i_pump = (up ? ip_up : 0.0) - (down ? ip_down : 0.0);
  end

  // strike: i(t) = q / (tau_fall - tau_rise) x (exp(-t / tau_fall) - exp(-t / tau_rise)),
  // its charge over [t0, t1] in closed form
  function real strike_charge(input real t0, input real t1);
    real a, b;
    begin
      a = (t0 > strike_time) ? t0 - strike_time : 0.0;
      b = (t1 > strike_time) ? t1 - strike_time : 0.0;
      strike_charge = strike_q / (tau_fall - tau_rise)
                    * (tau_fall * ($exp(-a / tau_fall) - $exp(-b / tau_fall))
                     - tau_rise * ($exp(-a / tau_rise) - $exp(-b / tau_rise)));
    end
  endfunction

  // VCO: linear about the lock point, clamped at the top
  function real vco_frequency(input real v);
    real f;
    begin
      f = F_LOCK + kvco * (v - v480);
      if (f > f_top) f = f_top;
      if (f < f_floor) f = f_floor;
      vco_frequency = f;
    end
  endfunction

  // filter: C2 from vc to ground, C1 from vc to x, Rp from x to ground
  //   C2 dvc/dt = i - vx / Rp
  //   dq1/dt   = vx / Rp,   vx = vc - q1 / C1
  real vc;
  real vx;
  real q1;
  real phase;
  real t_now;

  initial begin
    #0;
    vc = vc_start;
    q1 = c1 * vc_start;
    vx = 0.0;
    phase = phase_start;
    vco_clk = (phase - $floor(phase)) < 0.5;

    forever begin : advance
      real q, f, next, crossing;

      // a rising edge at each whole cycle of phase, a falling one half way
      f = vco_frequency(vc);
      next = phase + f * step;
      if ($floor(2.0 * next) > $floor(2.0 * phase)) begin
        crossing = $floor(2.0 * next) / 2.0;
        vco_clk <= #(((crossing - phase) / f) / 1e-12) (crossing == $floor(crossing));
      end
      phase = next;

      #(step / 1e-12);
      t_now = $realtime * 1e-12;
      q = q_pump + i_pump * (t_now - t_mark) + strike_charge(t_now - step, t_now);
      q_pump = 0.0;
      t_mark = t_now;

      vx = vc - q1 / c1;
      q1 = q1 + vx / rp * step;
      vc = vc + (q - vx / rp * step) / c2;
    end
  end

endmodule
