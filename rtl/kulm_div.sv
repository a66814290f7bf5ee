module kulm_div (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [4:0] n,
  output logic       div_out
);

  // reset release at full rate
  logic [1:0] run_sync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) run_sync <= 2'b00;
    else        run_sync <= {run_sync[0], 1'b1};

  logic half_clk;
  logic modulus;

  kulm_div_prescaler prescaler (
    .clk      (clk),
    .run_n    (run_sync[1]),
    .modulus  (modulus),
    .half_clk (half_clk)
  );

  // The half-rate state is tripled against single-event upsets: three copies of the reset
  // synchroniser, the count, the terminal count, the load flag and the output flop. Each copy
  // counts from its own state, so no voter sits in the counting loop, whose path leaves about
  // 0.03 ns of the 2.72 ns half-rate period at ss_n40C_1v60, where a maj3 takes up to 0.95 ns.
  // Each copy reloads on its own load flag, registered from the majority of the three terminal
  // counts, so a copy that an upset has put out of step is outvoted and rewritten at the next
  // reload.
  logic [2:0] terminal;
  logic [2:0] load;
  logic [2:0] running;
  logic [2:0] div_q;

  kulm_div_count copy_a (
    .half_clk (half_clk),
    .rst_n    (rst_n),
    .n        (n),
    .terminal_all (terminal),
    .terminal (terminal[0]),
    .load     (load[0]),
    .running  (running[0]),
    .div_q    (div_q[0])
  );

  kulm_div_count copy_b (
    .half_clk (half_clk),
    .rst_n    (rst_n),
    .n        (n),
    .terminal_all (terminal),
    .terminal (terminal[1]),
    .load     (load[1]),
    .running  (running[1]),
    .div_q    (div_q[1])
  );

  kulm_div_count copy_c (
    .half_clk (half_clk),
    .rst_n    (rst_n),
    .n        (n),
    .terminal_all (terminal),
    .terminal (terminal[2]),
    .load     (load[2]),
    .running  (running[2]),
    .div_q    (div_q[2])
  );

  // The modulus for the next half-rate cycle, from the majority of the load flags, so that no
  // upset copy reaches it. It stays low until the copies run, as each copy's own flops do; an
  // upset can only clear a copy's running flag, so any running copy will do. A voter there
  // missed setup by 0.149 ns at ss_n40C_1v60, and the or is faster. The modulus flop is
  // single: the prescaler reads it on a path with no room for a voter, and the flow gives it a
  // clock branch ahead of the half-rate root buffer. Its reset is rst_n itself, whose release
  // cannot meet a half_clk edge.
  logic load_vote, running_any;
  assign load_vote = (load[0] & load[1]) | (load[0] & load[2]) | (load[1] & load[2]);
  assign running_any = running[0] | running[1] | running[2];
  (* keep *)
  always_ff @(posedge half_clk or negedge rst_n)
    if (!rst_n) modulus <= 1'b0;
    else        modulus <= n[0] & load_vote & running_any;

  // the output is the majority of the three output flops, a fixed delay inside the loop
  logic div_vote;
  sky130_fd_sc_hd__maj3_1 div_voter (
    .A (div_q[0]),
    .B (div_q[1]),
    .C (div_q[2]),
    .X (div_vote)
  );

  // A flop's own output drives the pin, its wire and the detector's input with an edge of
  // 0.8 ns at ss, -40 C, 1.62 V, and the detector then fires about 120 ps from the pin's
  // mid-point. The buffer gives div_out an edge as sharp as the reference's.
  sky130_fd_sc_hd__clkbuf_4 div_out_buf (
    .A (div_vote),
    .X (div_out)
  );

endmodule

// One copy of the half-rate state. P = n[4:1] half-rate cycles per output cycle: the count
// runs from P down to 1, terminal rises after the count reads 3 and load after terminal, so
// that load is high while the count reads 1 and the next edge reloads P.
module kulm_div_count (
  input  logic       half_clk,
  input  logic       rst_n,
  input  logic [4:0] n,
  input  logic [2:0] terminal_all,
  output logic       terminal,
  output logic       load,
  output logic       running,
  output logic       div_q
);

  // reset release at half rate; half_clk is held still while the prescaler is in reset, so
  // the asynchronous release of rst_n cannot meet a half_clk edge
  // keep: the three copies see the same inputs, and synthesis would merge them into one
  logic [1:0] count_sync;
  (* keep *)
  always_ff @(posedge half_clk or negedge rst_n)
    if (!rst_n) count_sync <= 2'b00;
    else        count_sync <= {count_sync[0], 1'b1};

  // The load flag is held inverted, as counting, so that its flop resets rather than sets:
  // a set flop's clock-to-output was 1.6 ns at ss_n40C_1v60 on this load, a reset flop's
  // about half that.
  logic [3:0] count;
  logic       counting;
  assign running = count_sync[1];
  assign load = ~counting;

  (* keep *)
  always_ff @(posedge half_clk or negedge count_sync[1])
    if (!count_sync[1]) begin
      count    <= 4'd0;
      terminal <= 1'b0;
      counting <= 1'b0;
      div_q    <= 1'b0;
    end else begin
      count    <= counting ? count - 4'd1 : n[4:1];
      terminal <= count == 4'd3;
      counting <= ~((terminal_all[0] & terminal_all[1]) | (terminal_all[0] & terminal_all[2])
                  | (terminal_all[1] & terminal_all[2]));
      div_q    <= ~counting;
    end

endmodule

// 2/3 prescaler, divides by 3 in each half-rate cycle that follows a cycle
// with modulus high, and by 2 otherwise
module kulm_div_prescaler (
  input  logic clk,
  input  logic run_n,
  input  logic modulus,
  output logic half_clk
);

  // The loop is built from kit cells because synthesis would take the
  // complement of the toggle flop through an inverter, and at the slow corner
  // the loop has room for one nand2 only. The toggle flop has no reset, to
  // keep its clock-to-Q short, and hold_n low forces it to 1 on the next edge.
  logic toggle, toggle_n, toggle_d;
  logic hold_n, hold_d;

  sky130_fd_sc_hd__dfxbp_1 toggle_reg (
    .CLK (clk),
    .D   (toggle_d),
    .Q   (toggle),
    .Q_N (toggle_n)
  );

  // the release of run_n is delayed so that it clears the flop's removal
  // window, which at the slow corner is longer than the clock-to-Q of the
  // synchroniser
  logic run_late_n;

  sky130_fd_sc_hd__dlygate4sd1_1 run_delay (
    .A (run_n),
    .X (run_late_n)
  );

  sky130_fd_sc_hd__dfrtp_1 hold_reg (
    .CLK     (clk),
    .D       (hold_d),
    .RESET_B (run_late_n),
    .Q       (hold_n)
  );

  sky130_fd_sc_hd__nand2_1 toggle_gate (
    .A (toggle),
    .B (hold_n),
    .Y (toggle_d)
  );

  sky130_fd_sc_hd__nand2_1 hold_gate (
    .A (toggle_n),
    .B (modulus),
    .Y (hold_d)
  );

  // half-rate clock root
  sky130_fd_sc_hd__clkbuf_1 half_clk_buf (
    .A (toggle),
    .X (half_clk)
  );

endmodule
