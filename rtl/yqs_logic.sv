// Sequencer and tracking logic of the quadrature DLL.
// The sequencer calibrates the detector offset and searches the coarse codes, finds the fine count
// at lock, measures the fine counts per coarse step and from them sets the update step k, then
// tracks with k counts an update, dealt round-robin over the four segments. The lock detector
// watches the tracking updates. A stopped reference clears the flag at once and holds the codes,
// and once it returns, or when tracking saturates or runs one way far too long, the sequence
// starts again from the search.
module yqs_logic (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              decision,
  input  logic              decision0,
  input  logic              ref_ok,
  input  logic [3:0]        reg_addr,
  input  logic [15:0]       reg_wdata,
  input  logic              reg_we,
  output logic [15:0]       reg_rdata,
  output logic [3:0][6:0]   coarse_therm,
  output logic [3:0][5:0]   fine,
  output logic [4:0]        offset,
  output logic              locked,
  output logic              cal_en
);

  // resets
  // The lock detector's reset also takes ref_ok, so that the flag clears without a clock when the
  // reference stops.
  logic seq_rst_n;
  logic ref_rst_n;

  yqs_reset_sync u_seq_reset (.clk(clk), .arst_n(rst_n),          .rst_n(seq_rst_n));
  yqs_reset_sync u_ref_reset (.clk(clk), .arst_n(rst_n & ref_ok), .rst_n(ref_rst_n));

  // registers
  logic             enable;
  logic             manual;
  logic [3:0]       window_sel;
  logic [3:0]       run_sel;
  logic [2:0]       threshold;
  logic [15:0]      ref_ps;
  logic [15:0]      lowest;
  logic             preset_write;
  logic             arithmetic_write;
  logic             step_write;
  logic             cal_load;
  logic             step_load;
  logic [7:0]       cal_ratio;
  logic [15:0]      cal_fine_step;
  logic [3:0]       cal_step_k;
  logic             cal_kept;
  logic [7:0]       ratio;
  logic [15:0]      fine_step;
  logic             step_held;
  logic [3:0]       step_k;
  logic [3:0][2:0]  target_coarse;
  logic [3:0][5:0]  target_fine;
  logic [4:0]       target_offset;
  logic [3:0]       state;
  logic             lost;
  logic             runaway;
  logic             cal_failed;
  logic [2:0]       fail_cause;
  logic             offset_end;
  logic [3:0][2:0]  coarse;

  yqs_registers u_registers (
    .clk           (clk),
    .rst_n         (seq_rst_n),
    .reg_addr      (reg_addr),
    .reg_wdata     (reg_wdata),
    .reg_we        (reg_we),
    .reg_rdata     (reg_rdata),
    .enable        (enable),
    .manual        (manual),
    .window_sel    (window_sel),
    .run_sel       (run_sel),
    .threshold     (threshold),
    .ref_ps        (ref_ps),
    .lowest        (lowest),
    .preset_write  (preset_write),
    .arithmetic_write (arithmetic_write),
    .step_write    (step_write),
    .cal_load      (cal_load),
    .step_load     (step_load),
    .cal_ratio     (cal_ratio),
    .cal_fine_step (cal_fine_step),
    .cal_step_k    (cal_step_k),
    .cal_kept      (cal_kept),
    .ratio         (ratio),
    .fine_step     (fine_step),
    .step_held     (step_held),
    .step_k        (step_k),
    .target_coarse (target_coarse),
    .target_fine   (target_fine),
    .target_offset (target_offset),
    .state         (state),
    .locked        (locked),
    .lost          (lost),
    .cal_failed    (cal_failed),
    .fail_cause    (fail_cause),
    .offset_end    (offset_end),
    .ref_stopped   (!ref_ok),
    .coarse        (coarse),
    .fine          (fine),
    .offset        (offset)
  );

  // sequencer
  logic       tracking;
  logic       estimate_ok;
  logic       settled;
  logic       decide;
  logic [1:0] update;      // by decision, late then early
  logic [1:0] update_up;

  yqs_sequencer u_sequencer (
    .clk           (clk),
    .rst_n         (seq_rst_n),
    .ref_ok        (ref_ok),
    .decision      (decision),
    .decision0     (decision0),
    .runaway       (runaway),
    .locked        (locked),
    .window_settled (settled),
    .enable        (enable),
    .manual        (manual),
    .threshold     (threshold),
    .preset_write  (preset_write),
    .arithmetic_write (arithmetic_write),
    .step_write    (step_write),
    .ref_ps        (ref_ps),
    .lowest        (lowest),
    .ratio         (ratio),
    .fine_step     (fine_step),
    .step_held     (step_held),
    .step_k        (step_k),
    .target_coarse (target_coarse),
    .target_fine   (target_fine),
    .target_offset (target_offset),
    .coarse        (coarse),
    .fine          (fine),
    .offset        (offset),
    .state_code    (state),
    .cal_en        (cal_en),
    .cal_load      (cal_load),
    .step_load     (step_load),
    .cal_ratio     (cal_ratio),
    .cal_fine_step (cal_fine_step),
    .cal_step_k    (cal_step_k),
    .cal_kept      (cal_kept),
    .cal_failed    (cal_failed),
    .fail_cause    (fail_cause),
    .offset_end    (offset_end),
    .tracking      (tracking),
    .estimate_ok   (estimate_ok),
    .decide        (decide),
    .update        (update),
    .update_up     (update_up)
  );

  // lock
  yqs_lock_detect u_lock (
    .clk        (clk),
    .rst_n      (ref_rst_n),
    .clear      (!tracking),
    .estimate_ok (estimate_ok),
    .decide     (decide),
    .early      (decision),
    .update     (update),
    .up         (update_up),
    .window_sel (window_sel),
    .run_sel    (run_sel),
    .locked     (locked),
    .settled    (settled),
    .lost       (lost),
    .runaway    (runaway)
  );

  // coarse select as a thermometer
  for (genvar s = 0; s < 4; s++) begin : g_therm
    for (genvar j = 1; j <= 7; j++) begin : g_bit
      assign coarse_therm[s][j-1] = coarse[s] >= 3'(j);
    end
  end

endmodule
