// Tracking logic of the quadrature DLL.
// Every logic clock we read the held detector decision and move the line by k fine LSBs, dealt
// round-robin over the four segments from a rotating pointer, so the segments never differ by more
// than one LSB. A segment whose fine code runs off an end hands over to its own coarse code, its
// fine code moving back by round(r), and only one segment hands over in an update. A preset write
// ramps the codes to their targets, one coarse step per update, and then tracking resumes.
module yqs_logic (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              decision,
  input  logic              ref_ok,
  input  logic [3:0]        reg_addr,
  input  logic [15:0]       reg_wdata,
  input  logic              reg_we,
  output logic [15:0]       reg_rdata,
  output logic [3:0][10:0]  coarse_therm,
  output logic [3:0][5:0]   fine,
  output logic              locked
);

  localparam logic [3:0] ADDR_CONTROL   = 4'd0;
  localparam logic [3:0] ADDR_REF_PS    = 4'd1;
  localparam logic [3:0] ADDR_STATUS    = 4'd2;
  localparam logic [3:0] ADDR_R         = 4'd3;
  localparam logic [3:0] ADDR_FINE_STEP = 4'd4;
  localparam logic [3:0] ADDR_K         = 4'd5;
  localparam logic [3:0] ADDR_CODE0     = 4'd6;
  localparam logic [3:0] ADDR_CODE3     = 4'd9;
  localparam logic [3:0] ADDR_PRESET    = 4'd10;

  localparam logic [3:0] COARSE_TOP = 4'd11;

  typedef enum logic [2:0] {
    STATE_IDLE  = 3'd0,
    STATE_RAMP  = 3'd1,
    STATE_TRACK = 3'd2
  } state_t;

  // resets
  // The registers keep their values while the reference is away; only the sequencer is held in
  // reset by ref_ok, because its clock stops with the reference.
  logic reg_rst_n;
  logic seq_rst_n;

  yqs_reset_sync u_reg_reset (.clk(clk), .arst_n(rst_n),          .rst_n(reg_rst_n));
  yqs_reset_sync u_seq_reset (.clk(clk), .arst_n(rst_n & ref_ok), .rst_n(seq_rst_n));

  // register file
  logic             enable;
  logic             manual;
  logic [3:0]       window_sel;
  logic [3:0]       run_sel;
  logic [15:0]      ref_ps;
  logic [7:0]       ratio;
  logic [15:0]      fine_step_ps;
  logic [3:0]       step_k;
  logic [3:0][3:0]  target_coarse;
  logic [3:0][5:0]  target_fine;
  logic [3:0]       loss_count;

  logic             preset_write;
  logic             code_access;
  logic [1:0]       code_index;
  logic             lost;

  assign preset_write = reg_we && reg_addr == ADDR_PRESET;
  assign code_access  = reg_addr >= ADDR_CODE0 && reg_addr <= ADDR_CODE3;
  assign code_index   = 2'(reg_addr - ADDR_CODE0);

  always_ff @(posedge clk or negedge reg_rst_n)
    if (!reg_rst_n) begin
      enable        <= 1'b1;
      manual        <= 1'b0;
      window_sel    <= 4'd1;
      run_sel       <= 4'd3;
      ref_ps        <= 16'd2000;
      ratio         <= 8'd140;
      fine_step_ps  <= 16'd512;
      step_k        <= 4'd4;
      target_coarse <= '0;
      target_fine   <= '0;
      loss_count    <= '0;
    end else begin
      if (reg_we) begin
        case (reg_addr)
          ADDR_CONTROL: begin
            enable     <= reg_wdata[0];
            manual     <= reg_wdata[1];
            window_sel <= reg_wdata[5:2];
            run_sel    <= reg_wdata[9:6];
          end
          ADDR_REF_PS:    ref_ps       <= reg_wdata;
          ADDR_R:         ratio        <= reg_wdata[7:0];
          ADDR_FINE_STEP: fine_step_ps <= reg_wdata;
          // k = 0 would stop the loop without any sign of it, so it is stored as 1
          ADDR_K:         step_k       <= (reg_wdata[3:0] == 4'd0) ? 4'd1 : reg_wdata[3:0];
          default: ;
        endcase

        if (code_access) begin
          target_coarse[code_index] <= (reg_wdata[3:0] > COARSE_TOP) ? COARSE_TOP : reg_wdata[3:0];
          target_fine[code_index]   <= reg_wdata[13:8];
        end
      end

      if (lost && loss_count != 4'hf)
        loss_count <= loss_count + 4'd1;
    end

  // sequencer
  state_t          state;
  logic [3:0][3:0] coarse;
  logic [1:0]      pointer;

  state_t          state_next;
  logic [3:0][3:0] coarse_next;
  logic [3:0][5:0] fine_next;
  logic [1:0]      pointer_next;
  logic            tracking;
  logic            saturated;

  // interleaved fine steps
  logic [6:0]      fine_per_coarse;
  logic [3:0][2:0] count;
  logic [1:0]      step_pointer;
  logic [3:0][3:0] step_coarse;
  logic [3:0][5:0] step_fine;
  logic [3:0]      step_saturated;

  assign fine_per_coarse = 7'((10'(ratio) + 10'd2) >> 2);

  yqs_step_deal u_deal (
    .up           (decision),
    .pointer      (pointer),
    .step_k       (step_k),
    .coarse       (coarse),
    .fine         (fine),
    .count        (count),
    .pointer_next (step_pointer)
  );

  for (genvar s = 0; s < 4; s++) begin : g_segment
    yqs_segment_step u_step (
      .coarse          (coarse[s]),
      .fine            (fine[s]),
      .count           (count[s]),
      .up              (decision),
      .fine_per_coarse (fine_per_coarse),
      .coarse_next     (step_coarse[s]),
      .fine_next       (step_fine[s]),
      .saturated       (step_saturated[s])
    );
  end

  assign tracking  = state == STATE_TRACK && enable && !manual;
  assign saturated = |step_saturated;

  always_comb begin
    state_next   = state;
    coarse_next  = coarse;
    fine_next    = fine;
    pointer_next = pointer;

    if (manual) begin
      state_next = STATE_IDLE;
    end else if (preset_write) begin
      state_next   = STATE_RAMP;
      pointer_next = 2'd0;
    end else begin
      case (state)
        STATE_IDLE:
          if (enable) state_next = STATE_TRACK;
        STATE_RAMP:
          if (coarse == target_coarse && fine == target_fine) state_next = STATE_TRACK;
        STATE_TRACK:
          if (enable) begin
            coarse_next  = step_coarse;
            fine_next    = step_fine;
            pointer_next = step_pointer;
          end
        default:
          state_next = STATE_IDLE;
      endcase
    end

    // slew to targets, one coarse step per update
    if (manual || state == STATE_RAMP)
      for (int s = 0; s < 4; s++) begin
        if (coarse[s] < target_coarse[s])
          coarse_next[s] = coarse[s] + 4'd1;
        else if (coarse[s] > target_coarse[s])
          coarse_next[s] = coarse[s] - 4'd1;
        fine_next[s] = target_fine[s];
      end
  end

  always_ff @(posedge clk or negedge seq_rst_n)
    if (!seq_rst_n) begin
      state   <= STATE_IDLE;
      coarse  <= '0;
      fine    <= '0;
      pointer <= 2'd0;
    end else begin
      state   <= state_next;
      coarse  <= coarse_next;
      fine    <= fine_next;
      pointer <= pointer_next;
    end

  // lock
  yqs_lock_detect u_lock (
    .clk        (clk),
    .rst_n      (seq_rst_n),
    .clear      (manual || preset_write || state != STATE_TRACK),
    .update     (tracking),
    .early      (decision),
    .saturated  (saturated),
    .window_sel (window_sel),
    .run_sel    (run_sel),
    .locked     (locked),
    .lost       (lost)
  );

  // outputs
  for (genvar s = 0; s < 4; s++) begin : g_therm
    for (genvar j = 1; j <= 11; j++) begin : g_bit
      assign coarse_therm[s][j-1] = coarse[s] >= 4'(j);
    end
  end

  always_comb
    if (code_access)
      reg_rdata = {2'd0, fine[code_index], 4'd0, coarse[code_index]};
    else case (reg_addr)
      ADDR_CONTROL:   reg_rdata = {6'd0, run_sel, window_sel, manual, enable};
      ADDR_REF_PS:    reg_rdata = ref_ps;
      // calibration failure [8] and its cause [11:9] read 0 until calibration is in
      ADDR_STATUS:    reg_rdata = {7'd0, 1'b0, loss_count, locked, state};
      ADDR_R:         reg_rdata = {8'd0, ratio};
      ADDR_FINE_STEP: reg_rdata = fine_step_ps;
      ADDR_K:         reg_rdata = {12'd0, step_k};
      default:        reg_rdata = 16'd0;
    endcase

endmodule
