`timescale 1ns / 1ps
// Closed-loop testbench of yqs_logic around a behavioural line and detector
module tb_logic;
  import line_model_pkg::*;

  localparam real LSB_PS  = 2.0;
  localparam real R_TRUE  = 35.25;
  localparam real BASE_PS = 230.0;

  localparam int IDLE = 0, RAMP = 1, TRACK = 2;
  localparam int A_CONTROL = 0, A_REF_PS = 1, A_STATUS = 2, A_R = 3, A_FINE_STEP = 4, A_K = 5,
                 A_CODE0 = 6, A_PRESET = 10;

  logic             clk = 1'b0;
  logic             rst_n = 1'b0;
  logic             decision = 1'b0;
  logic             ref_ok = 1'b1;
  logic [3:0]       reg_addr = '0;
  logic [15:0]      reg_wdata = '0;
  logic             reg_we = 1'b0;
  logic [15:0]      reg_rdata;
  logic [3:0][10:0] coarse_therm;
  logic [3:0][5:0]  fine;
  logic             locked;

  yqs_logic dut (.*);

  always #8 clk = ~clk;

  line_model line;
  real         period_ps = 2000.0;
  int          force_mode = 0;   // 0 detector, 1 early, 2 late, 3 random
  int unsigned rng = 32'd12345;
  int          failures = 0;
  int          updates = 0;

  function automatic int next_random();
    rng = rng * 32'd1103515245 + 32'd12345;
    return int'(rng >> 16);
  endfunction

  function automatic void check(bit condition, string message);
    if (!condition) begin
      failures++;
      if (failures <= 40) $display("FAIL t=%0t ns: %s", $time, message);
    end
  endfunction

  function automatic int coarse_of(int s);
    int c = 0;
    for (int j = 0; j < 11; j++) c += int'(coarse_therm[s][j]);
    return c;
  endfunction

  function automatic real segment_ps(int s);
    return line.segment(s, coarse_of(s), int'(fine[s]));
  endfunction

  function automatic real line_ps();
    real total = 0.0;
    for (int s = 0; s < 4; s++) total += segment_ps(s);
    return total;
  endfunction

  // detector
  always @(negedge clk)
    case (force_mode)
      1:       decision <= 1'b1;
      2:       decision <= 1'b0;
      3:       decision <= next_random() % 2 == 1;
      default: decision <= line_ps() < period_ps;
    endcase

  // reference model, stepped once per edge with loops over time
  int ref_coarse[4], ref_fine[4], ref_ptr, ref_state;
  int ref_enable, ref_manual, ref_wsel, ref_rsel, ref_ref_ps, ref_ratio, ref_fine_step, ref_k;
  int ref_target_c[4], ref_target_f[4], ref_loss;
  int ref_wcount, ref_balance, ref_run, ref_last, ref_locked, ref_lost;
  int moved[4];

  function automatic void reference_registers_reset();
    ref_enable = 1; ref_manual = 0; ref_wsel = 1; ref_rsel = 3;
    ref_ref_ps = 2000; ref_ratio = 140; ref_fine_step = 512; ref_k = 4;
    ref_loss = 0;
    for (int s = 0; s < 4; s++) begin ref_target_c[s] = 0; ref_target_f[s] = 0; end
  endfunction

  function automatic void reference_lock_clear();
    ref_wcount = 0; ref_balance = 0; ref_run = 0; ref_last = 0; ref_locked = 0; ref_lost = 0;
  endfunction

  function automatic void reference_sequencer_reset();
    for (int s = 0; s < 4; s++) begin ref_coarse[s] = 0; ref_fine[s] = 0; end
    ref_ptr = 0; ref_state = IDLE;
    reference_lock_clear();
  endfunction

  // one step at a time; a second handover ends the update
  function automatic bit reference_track(bit up);
    int rr = (ref_ratio + 2) / 4;
    int handovers = 0;
    bit saturated = 0;
    for (int s = 0; s < 4; s++) moved[s] = 0;
    for (int j = 0; j < ref_k; j++) begin
      int s = up ? ref_ptr : (ref_ptr + 3) % 4;
      int f = ref_fine[s] + (up ? 1 : -1);
      if (f > 63 || f < 0) begin
        if (up ? ref_coarse[s] < 11 : ref_coarse[s] > 0) begin
          if (handovers == 1) break;
          handovers++;
          ref_coarse[s] += up ? 1 : -1;
          f += up ? -rr : rr;
          f = f > 63 ? 63 : (f < 0 ? 0 : f);
          moved[s] += up ? 1 : -1;
        end else begin
          saturated = 1;
          f = up ? 63 : 0;
        end
      end else begin
        moved[s] += up ? 1 : -1;
      end
      ref_fine[s] = f;
      ref_ptr = up ? (ref_ptr + 1) % 4 : (ref_ptr + 3) % 4;
    end
    return saturated;
  endfunction

  function automatic void reference_lock(bit early, bit saturated);
    int next_balance = ref_balance + (early ? 1 : -1);
    int next_run = (ref_run != 0 && int'(early) == ref_last) ? (ref_run == 127 ? 127 : ref_run + 1) : 1;
    bit done = ref_wcount == 4 * (ref_wsel + 1) - 1;
    bit one_sided = next_run >= 4 * (ref_rsel + 1);
    ref_lost = 0;
    ref_run = next_run;
    ref_last = int'(early);
    if (done) begin ref_wcount = 0; ref_balance = 0; end
    else begin ref_wcount++; ref_balance = next_balance; end
    if (ref_locked == 1 && (one_sided || saturated)) begin
      ref_locked = 0; ref_lost = 1;
    end else if (ref_locked == 0 && done && next_balance <= 2 && next_balance >= -2 && !one_sided && !saturated)
      ref_locked = 1;
  endfunction

  // edge monitor
  int  prev_coarse[4], prev_fine[4];
  bit  prev_seq = 0, prev_reg = 0;
  bit  async_seq = 0, async_reg = 0;
  bit  check_spread = 0;
  real worst_handover_ps = 0.0, worst_all_segment_ps = 0.0, worst_spread_ps = 0.0;
  real all_segment_bound = 0.0;
  int  handovers_seen = 0;

  always @(negedge rst_n) begin async_reg = 1; async_seq = 1; end
  always @(negedge ref_ok) async_seq = 1;

  always @(posedge clk) begin
    #1;
    monitor();
  end

  function automatic void monitor();
    bit seq_ok = prev_seq && dut.seq_rst_n && !async_seq;
    bit reg_ok = prev_reg && dut.reg_rst_n && !async_reg;
    bit preset = reg_we && reg_addr == 4'(A_PRESET);
    bit tracked = 0;
    bit saturated = 0;
    bit coarse_moved = 0;
    int old_state = ref_state;

    // sequencer
    if (!seq_ok) begin
      reference_sequencer_reset();
    end else begin
      bit tracking = ref_state == TRACK && ref_enable == 1 && ref_manual == 0;
      bit clear = ref_manual == 1 || preset || ref_state != TRACK;
      int old_coarse[4] = ref_coarse;
      if (ref_manual == 1) ref_state = IDLE;
      else if (preset) begin ref_state = RAMP; ref_ptr = 0; end
      else case (ref_state)
        IDLE:  if (ref_enable == 1) ref_state = TRACK;
        RAMP:  if (ref_coarse == ref_target_c && ref_fine == ref_target_f) ref_state = TRACK;
        TRACK: if (ref_enable == 1) begin saturated = reference_track(decision); tracked = 1; end
        default: ;
      endcase
      if (ref_manual == 1 || old_state == RAMP)
        for (int s = 0; s < 4; s++) begin
          if (old_coarse[s] < ref_target_c[s]) ref_coarse[s] = old_coarse[s] + 1;
          else if (old_coarse[s] > ref_target_c[s]) ref_coarse[s] = old_coarse[s] - 1;
          ref_fine[s] = ref_target_f[s];
        end
      if (clear) reference_lock_clear();
      else if (tracking) reference_lock(decision, saturated);
    end

    // registers
    if (!reg_ok) begin
      reference_registers_reset();
    end else begin
      if (ref_lost_delayed && ref_loss < 15) ref_loss++;
      if (reg_we)
        case (int'(reg_addr))
          A_CONTROL:   begin ref_enable = reg_wdata[0]; ref_manual = reg_wdata[1];
                             ref_wsel = reg_wdata[5:2]; ref_rsel = reg_wdata[9:6]; end
          A_REF_PS:    ref_ref_ps = reg_wdata;
          A_R:         ref_ratio = reg_wdata[7:0];
          A_FINE_STEP: ref_fine_step = reg_wdata;
          A_K:         ref_k = reg_wdata[3:0] == 0 ? 1 : reg_wdata[3:0];
          6, 7, 8, 9:  begin ref_target_c[reg_addr - 6] = reg_wdata[3:0] > 11 ? 11 : reg_wdata[3:0];
                             ref_target_f[reg_addr - 6] = reg_wdata[13:8]; end
          default: ;
        endcase
    end
    ref_lost_delayed = seq_ok && ref_lost == 1;

    // outputs against the reference
    for (int s = 0; s < 4; s++) begin
      int c = coarse_of(s);
      check(coarse_therm[s] == 11'((1 << c) - 1), $sformatf("segment %0d thermometer %b", s, coarse_therm[s]));
      check(c <= 11, $sformatf("segment %0d coarse %0d", s, c));
      check(c == ref_coarse[s] && int'(fine[s]) == ref_fine[s],
            $sformatf("segment %0d code %0d/%0d, reference %0d/%0d", s, c, fine[s], ref_coarse[s], ref_fine[s]));
      if (seq_ok) begin
        check(c - prev_coarse[s] <= 1 && prev_coarse[s] - c <= 1,
              $sformatf("segment %0d coarse moved %0d -> %0d in one update", s, prev_coarse[s], c));
        if (c != prev_coarse[s]) coarse_moved = 1;
      end
    end
    check(int'(dut.state) == ref_state, $sformatf("state %0d, reference %0d", dut.state, ref_state));
    check(int'(locked) == ref_locked, $sformatf("locked %0d, reference %0d", locked, ref_locked));
    check(int'(dut.loss_count) == ref_loss, $sformatf("loss count %0d, reference %0d", dut.loss_count, ref_loss));

    // handover against the line
    if (tracked && coarse_moved) begin
      real actual = 0.0, expected = 0.0, error, bound, all_segment;
      for (int s = 0; s < 4; s++) begin
        actual += segment_ps(s) - line.segment(s, prev_coarse[s], prev_fine[s]);
        expected += line.segment(s, prev_coarse[s], prev_fine[s] + moved[s])
                  - line.segment(s, prev_coarse[s], prev_fine[s]);
      end
      error = actual - expected;
      bound = (1.0 + r_error()) * LSB_PS;
      // an all-segment handover moves F back by round(4r), that is by R itself
      all_segment = (4.0 * R_TRUE - real'(ref_ratio)) * LSB_PS;
      handovers_seen++;
      if (abs_real(error) > worst_handover_ps) worst_handover_ps = abs_real(error);
      if (abs_real(all_segment) > worst_all_segment_ps) worst_all_segment_ps = abs_real(all_segment);
      if (all_segment_bound == 0.0 || bound < all_segment_bound) all_segment_bound = bound;
      check(abs_real(error) <= bound,
            $sformatf("handover moved the line %.2f ps against %.2f ps for the LSBs moved", actual, expected));
    end

    // spread between segments
    if (check_spread && seq_ok && ref_state == TRACK) begin
      real low = 1e9, high = -1e9;
      for (int s = 0; s < 4; s++) begin
        if (segment_ps(s) < low) low = segment_ps(s);
        if (segment_ps(s) > high) high = segment_ps(s);
      end
      if (high - low > worst_spread_ps) worst_spread_ps = high - low;
      check(high - low <= (1.4 + r_error()) * LSB_PS,
            $sformatf("segments differ by %.2f ps", high - low));
    end

    for (int s = 0; s < 4; s++) begin prev_coarse[s] = coarse_of(s); prev_fine[s] = int'(fine[s]); end
    prev_seq = dut.seq_rst_n;
    prev_reg = dut.reg_rst_n;
    async_seq = 0;
    async_reg = 0;
    if (tracked) updates++;
  endfunction

  bit ref_lost_delayed = 0;

  // error of the rounded r that a handover uses
  function automatic real r_error();
    return abs_real(real'((ref_ratio + 2) / 4) - R_TRUE);
  endfunction

  function automatic real abs_real(real x);
    return x < 0.0 ? -x : x;
  endfunction

  // register port
  task automatic write_reg(int address, int data);
    @(negedge clk);
    reg_addr = 4'(address);
    reg_wdata = 16'(data);
    reg_we = 1'b1;
    @(negedge clk);
    reg_we = 1'b0;
  endtask

  task automatic read_reg(int address, output int data);
    @(negedge clk);
    reg_addr = 4'(address);
    #1 data = int'(reg_rdata);
  endtask

  task automatic expect_reg(int address, int value, string name);
    int data;
    read_reg(address, data);
    check(data == value, $sformatf("%s reads 0x%04x, expected 0x%04x", name, data, value));
  endtask

  task automatic preset_all(int coarse, int fine_code, int k, int ratio);
    write_reg(A_R, ratio);
    write_reg(A_K, k);
    for (int s = 0; s < 4; s++) write_reg(A_CODE0 + s, coarse | fine_code << 8);
    write_reg(A_PRESET, 1);
  endtask

  task automatic wait_track(output int cycles);
    cycles = 0;
    while (dut.state != 3'(TRACK) && cycles < 100) begin @(posedge clk); #2; cycles++; end
  endtask

  // updates until the flag rises, limit by count
  task automatic wait_lock(int limit, output int count);
    count = 0;
    while (!locked && count < limit) begin @(posedge clk); #2; count++; end
  endtask

  task automatic measure_lock_error(int count, output real mean);
    real sum = 0.0;
    for (int i = 0; i < count; i++) begin
      @(posedge clk); #2;
      sum += line_ps() - period_ps;
    end
    mean = sum / count;
  endtask

  // cases
  task automatic case_registers();
    int data;
    expect_reg(A_CONTROL, 16'h00c5, "CONTROL reset");
    expect_reg(A_REF_PS, 2000, "REF_PS reset");
    expect_reg(A_R, 140, "R reset");
    expect_reg(A_FINE_STEP, 512, "FINE_STEP reset");
    expect_reg(A_K, 4, "K reset");
    expect_reg(A_PRESET, 0, "PRESET");

    write_reg(A_CONTROL, 16'hfffc);  expect_reg(A_CONTROL, 16'h03fc, "CONTROL");
    write_reg(A_CONTROL, 16'h0150);  expect_reg(A_CONTROL, 16'h0150, "CONTROL");
    write_reg(A_REF_PS, 16'ha5a5);   expect_reg(A_REF_PS, 16'ha5a5, "REF_PS");
    write_reg(A_REF_PS, 16'h5a5a);   expect_reg(A_REF_PS, 16'h5a5a, "REF_PS");
    write_reg(A_R, 16'hffa5);        expect_reg(A_R, 16'h00a5, "R");
    write_reg(A_R, 16'h005a);        expect_reg(A_R, 16'h005a, "R");
    write_reg(A_FINE_STEP, 16'h1234); expect_reg(A_FINE_STEP, 16'h1234, "FINE_STEP");
    write_reg(A_FINE_STEP, 16'hedcb); expect_reg(A_FINE_STEP, 16'hedcb, "FINE_STEP");
    write_reg(A_K, 16'hfff9);        expect_reg(A_K, 9, "K");
    write_reg(A_K, 0);               expect_reg(A_K, 1, "K written 0");
    write_reg(A_STATUS, 16'hffff);   read_reg(A_STATUS, data);
    check(data[15:8] == 0 && data[7:4] == 0, $sformatf("STATUS after a write 0x%04x", data));

    // present codes read back through manual mode, coarse 13 clamps to 11
    write_reg(A_CODE0, 16'h3f0d);
    write_reg(A_CODE0 + 1, 16'h2a05);
    write_reg(A_CODE0 + 2, 16'h0000);
    write_reg(A_CODE0 + 3, 16'h1509);
    write_reg(A_CONTROL, 16'h0002);
    repeat (14) @(posedge clk);
    expect_reg(A_CODE0, 16'h3f0b, "CODE0");
    expect_reg(A_CODE0 + 1, 16'h2a05, "CODE1");
    expect_reg(A_CODE0 + 2, 16'h0000, "CODE2");
    expect_reg(A_CODE0 + 3, 16'h1509, "CODE3");
    read_reg(A_STATUS, data);
    check(data[2:0] == 3'(IDLE) && data[3] == 0, $sformatf("STATUS in manual 0x%04x", data));

    // manual swing from the top to the bottom, one coarse step an update
    for (int s = 0; s < 4; s++) write_reg(A_CODE0 + s, 0);
    repeat (14) @(posedge clk);
    for (int s = 0; s < 4; s++) expect_reg(A_CODE0 + s, 0, "CODE after manual swing");

    write_reg(A_CONTROL, 16'h00c5);
    write_reg(A_REF_PS, 2000);
    write_reg(A_R, 140);
    write_reg(A_FINE_STEP, 512);
    write_reg(A_K, 4);
  endtask

  task automatic case_lock_from_preset(int coarse, int fine_code, string name);
    int ramp, count;
    real mean;
    period_ps = 2000.0;
    check_spread = 0;
    preset_all(coarse, fine_code, 4, 140);
    wait_track(ramp);
    check_spread = 1;
    $display("%s: line %.1f ps against %.1f ps at the start of tracking", name, line_ps(), period_ps);
    wait_lock(200, count);
    $display("%s: locked after %0d updates", name, count);
    check(locked && count <= 40, $sformatf("%s: %0d updates to lock, limit 40", name, count));
    measure_lock_error(64, mean);
    $display("%s: mean error in lock %.2f ps", name, mean);
    check(locked, $sformatf("%s: lock lost while measuring", name));
    check(abs_real(mean) <= 4 * LSB_PS / 2 + LSB_PS, $sformatf("%s: mean error %.2f ps", name, mean));
    check_spread = 0;
  endtask

  task automatic case_handover(int coarse, int fine_code, real period, int ratio, int k, bit decisive,
                               string name);
    int ramp, count;
    real mean;
    int start_coarse[4];
    worst_handover_ps = 0.0;
    worst_all_segment_ps = 0.0;
    all_segment_bound = 0.0;
    handovers_seen = 0;
    check_spread = 0;
    period_ps = period;
    preset_all(coarse, fine_code, k, ratio);
    wait_track(ramp);
    check_spread = 1;
    for (int s = 0; s < 4; s++) start_coarse[s] = coarse_of(s);
    wait_lock(200, count);
    measure_lock_error(16, mean);
    for (int s = 0; s < 4; s++)
      check(coarse_of(s) != start_coarse[s], $sformatf("%s: segment %0d never handed over", name, s));
    check(handovers_seen >= 4, $sformatf("%s: %0d handovers", name, handovers_seen));
    check(locked, $sformatf("%s: not locked after %0d updates", name, count));
    $display("%s: %0d handovers, worst jump against the LSBs moved %.2f ps, all-segment handover would jump %.2f ps",
             name, handovers_seen, worst_handover_ps, worst_all_segment_ps);
    // with r 1 LSB off, the jump of an all-segment handover must be one that the check rejects
    if (decisive)
      check(worst_all_segment_ps > all_segment_bound,
            $sformatf("%s: an all-segment jump of %.2f ps would pass the %.2f ps bound", name,
                      worst_all_segment_ps, all_segment_bound));
    check_spread = 0;
  endtask

  task automatic case_run_loss(int run_sel);
    int count, status_before, data;
    write_reg(A_CONTROL, 16'h0005 | run_sel << 6);
    period_ps = 2000.0;
    preset_all(3, 29, 4, 140);
    wait_track(count);
    wait_lock(200, count);
    check(locked, "run loss: no lock to start from");
    read_reg(A_STATUS, status_before);
    force_mode = 1;
    count = 0;
    while (locked && count < 200) begin @(posedge clk); #2; count++; end
    force_mode = 0;
    $display("run loss, L = %0d: flag fell after %0d forced updates", 4 * (run_sel + 1), count);
    check(!locked && count <= 4 * (run_sel + 1) + 1 && count >= 4 * (run_sel + 1) - 3,
          $sformatf("run loss: fell after %0d updates for L = %0d", count, 4 * (run_sel + 1)));
    @(posedge clk);
    read_reg(A_STATUS, data);
    check(data[7:4] == status_before[7:4] + 1, $sformatf("loss count %0d after %0d", data[7:4], status_before[7:4]));
    write_reg(A_CONTROL, 16'h00c5);
  endtask

  task automatic case_ref_ok();
    int count, data;
    period_ps = 2000.0;
    preset_all(3, 29, 4, 140);
    wait_track(count);
    wait_lock(200, count);
    check(locked, "ref_ok: no lock to start from");
    write_reg(A_REF_PS, 1999);
    @(negedge clk);
    #3 ref_ok = 1'b0;
    #0.5 check(!locked, "ref_ok low: flag still high before the next clock");
    repeat (6) begin
      read_reg(A_STATUS, data);
      check(data[3:0] == 0, $sformatf("ref_ok low: STATUS 0x%04x", data));
      for (int s = 0; s < 4; s++) check(coarse_of(s) == 0 && fine[s] == 0, "ref_ok low: codes not at 0");
    end
    expect_reg(A_REF_PS, 1999, "REF_PS kept while ref_ok is low");
    @(negedge clk);
    ref_ok = 1'b1;
    repeat (4) @(posedge clk);
    #2 check(dut.state == 3'(TRACK), "ref_ok back: not tracking");
    write_reg(A_REF_PS, 2000);
  endtask

  task automatic case_saturation(int coarse, int fine_code, real lock_period, real push_period, string name);
    int count;
    write_reg(A_CONTROL, 16'h03c5);
    period_ps = lock_period;
    preset_all(coarse, fine_code, 4, 140);
    wait_track(count);
    wait_lock(200, count);
    check(locked, $sformatf("%s: no lock to start from", name));
    period_ps = push_period;
    count = 0;
    while (locked && count < 200) begin @(posedge clk); #2; count++; end
    $display("%s: flag fell %0d updates after the push", name, count);
    check(!locked && count < 64, $sformatf("%s: flag fell after %0d updates", name, count));
    check(dut.saturated || coarse_of(0) == 0 || coarse_of(0) == 11, $sformatf("%s: not at an end", name));
    write_reg(A_CONTROL, 16'h00c5);
  endtask

  task automatic case_random(int count);
    force_mode = 3;
    for (int i = 0; i < count; i++) begin
      if (i % 50 == 0) write_reg(A_K, 1 + next_random() % 15);
      if (i % 400 == 0) write_reg(A_R, 100 + next_random() % 100);
      @(posedge clk);
    end
    force_mode = 0;
    write_reg(A_K, 4);
    write_reg(A_R, 140);
  endtask

  initial begin
    line = new(32'd2026, BASE_PS, R_TRUE * LSB_PS, LSB_PS);
    reference_registers_reset();
    reference_sequencer_reset();
    repeat (3) @(posedge clk);
    #3 rst_n = 1'b1;
    repeat (3) @(posedge clk);

    case_registers();
    case_lock_from_preset(3, 17, "preset 100 ps short");
    case_lock_from_preset(3, 42, "preset 100 ps long");
    case_handover(3, 50, 2300.0, 140, 4, 0, "handover up, k = 4");
    case_handover(4, 10, 1990.0, 140, 4, 0, "handover down, k = 4");
    case_handover(3, 50, 2300.0, 140, 3, 0, "handover up, k = 3");
    case_handover(4, 10, 1990.0, 140, 7, 0, "handover down, k = 7");
    case_handover(3, 50, 2300.0, 145, 4, 1, "handover up, r 1 LSB high");
    case_handover(4, 10, 1990.0, 145, 4, 1, "handover down, r 1 LSB high");
    case_handover(3, 50, 2300.0, 137, 4, 1, "handover up, r 1 LSB low");
    case_run_loss(3);
    case_run_loss(7);
    case_ref_ok();
    case_saturation(11, 50, 4470.0, 4600.0, "saturation at the top");
    case_saturation(0, 10, 1000.0, 880.0, "saturation at the bottom");
    case_random(3000);

    // reset in the middle of tracking
    @(negedge clk);
    #4 rst_n = 1'b0;
    #1 check(!locked && coarse_therm == '0 && fine == '0, "rst_n low: outputs not cleared");
    repeat (2) @(posedge clk);
    #3 rst_n = 1'b1;
    expect_reg(A_CONTROL, 16'h00c5, "CONTROL after rst_n");
    repeat (4) @(posedge clk);

    $display("updates = %0d", updates);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
