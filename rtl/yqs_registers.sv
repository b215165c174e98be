// Register file and read mux of the sequencer
module yqs_registers (
  input  logic             clk,
  input  logic             rst_n,

  input  logic [3:0]       reg_addr,
  input  logic [15:0]      reg_wdata,
  input  logic             reg_we,
  output logic [15:0]      reg_rdata,

  // control
  output logic             enable,
  output logic             manual,
  output logic [3:0]       window_sel,
  output logic [3:0]       run_sel,
  output logic [2:0]       threshold,
  output logic [15:0]      ref_ps,
  output logic [15:0]      lowest,
  output logic             preset_write,
  output logic             arithmetic_write,   // REF_PS or LOWEST written
  output logic             step_write,         // r, the step, k or a preset written

  // calibrated values, written by software or by the calibration; step_load takes the step and
  // k of a rerun of the arithmetic alone
  input  logic             cal_load,
  input  logic             step_load,
  input  logic [7:0]       cal_ratio,
  input  logic [15:0]      cal_fine_step,
  input  logic [3:0]       cal_step_k,
  input  logic             cal_kept,
  output logic [7:0]       ratio,
  output logic [15:0]      fine_step,
  output logic             step_held,
  output logic [3:0]       step_k,

  // targets for preset and manual
  output logic [3:0][2:0]  target_coarse,
  output logic [3:0][5:0]  target_fine,
  output logic [4:0]       target_offset,

  // status and present codes
  input  logic [3:0]       state,
  input  logic             locked,
  input  logic             lost,
  input  logic             cal_failed,
  input  logic [2:0]       fail_cause,
  input  logic             offset_end,
  input  logic             ref_stopped,
  input  logic [3:0][2:0]  coarse,
  input  logic [3:0][5:0]  fine,
  input  logic [4:0]       offset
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
  localparam logic [3:0] ADDR_OFFSET    = 4'd11;
  localparam logic [3:0] ADDR_LOWEST    = 4'd12;

  localparam logic [3:0] COARSE_TOP = 4'd7;

  logic [3:0]  loss_count;
  logic        ref_stale;
  logic       code_access;
  logic [1:0] code_index;

  assign preset_write     = reg_we && reg_addr == ADDR_PRESET;
  assign arithmetic_write = reg_we && (reg_addr == ADDR_REF_PS || reg_addr == ADDR_LOWEST);
  assign step_write       = reg_we && (reg_addr == ADDR_R || reg_addr == ADDR_FINE_STEP
                                       || reg_addr == ADDR_K || reg_addr == ADDR_PRESET);
  assign code_access  = reg_addr >= ADDR_CODE0 && reg_addr <= ADDR_CODE3;
  assign code_index   = 2'(reg_addr - ADDR_CODE0);

  // clock gate
  // Every register here changes only on a write, a calibrated load or a loss. The clock also
  // runs in reset, because a simulator applies the reset only on an edge.
  logic registers_clk;

  yqs_clock_gate u_clock_gate (.clk(clk), .enable(reg_we || cal_load || step_load || lost || !rst_n),
                               .gated_clk(registers_clk));

  // writes
  always_ff @(posedge registers_clk or negedge rst_n)
    if (!rst_n) begin
      enable        <= 1'b1;
      manual        <= 1'b0;
      window_sel    <= 4'd1;
      run_sel       <= 4'd3;
      threshold     <= 3'd4;
      ref_ps        <= 16'd2000;
      ratio         <= 8'd140;
      // 3.33 ps. The extracted tables' steps run 3.1 to 4.0 ps at one period (2.8 ps with REF_PS
      // 10% long) and 2.2 ps at most at two, so a first calibration that finds under 3/4 of this,
      // 2.5 ps, has locked a period late.
      fine_step     <= 16'd853;
      step_held     <= 1'b0;
      ref_stale     <= 1'b0;
      step_k        <= 4'd4;
      target_coarse <= '0;
      target_fine   <= '0;
      target_offset <= '0;
      // 11.3 steps: the extracted segment's tables read 11.30 to 11.46 over the corners
      lowest        <= 16'd181;
      loss_count    <= '0;
    end else begin
      if (cal_load)
        ratio <= cal_ratio;
      if (cal_load || step_load) begin
        fine_step <= cal_fine_step;
        step_k    <= cal_step_k;
        step_held <= 1'b1;
        ref_stale <= cal_kept;
      end

      if (reg_we) begin
        case (reg_addr)
          ADDR_CONTROL: begin
            enable     <= reg_wdata[0];
            manual     <= reg_wdata[1];
            window_sel <= reg_wdata[5:2];
            run_sel    <= reg_wdata[9:6];
            threshold  <= (reg_wdata[12:10] == 3'd0) ? 3'd1 : reg_wdata[12:10];
          end
          ADDR_REF_PS: begin
            ref_ps    <= reg_wdata;
            ref_stale <= 1'b0;
          end
          ADDR_R:         ratio         <= reg_wdata[7:0];
          ADDR_FINE_STEP: fine_step     <= reg_wdata;
          // k = 0 would stop the loop without any sign of it, so it is stored as 1
          ADDR_K:         step_k        <= (reg_wdata[3:0] == 4'd0) ? 4'd1 : reg_wdata[3:0];
          ADDR_OFFSET:    target_offset <= reg_wdata[4:0];
          ADDR_LOWEST:    lowest        <= reg_wdata;
          default: ;
        endcase

        if (code_access) begin
          target_coarse[code_index] <= (reg_wdata[3:0] > COARSE_TOP) ? 3'(COARSE_TOP)
                                                                       : reg_wdata[2:0];
          target_fine[code_index]   <= reg_wdata[13:8];
        end
      end

      // A preset stands for a calibrated loop, so its step is held like a calibration's. A plain
      // write of the step only describes the line to the first calibration.
      if (preset_write)
        step_held <= 1'b1;

      if (lost && loss_count != 4'hf)
        loss_count <= loss_count + 4'd1;
    end

  // reads
  always_comb
    if (code_access)
      reg_rdata = {2'd0, fine[code_index], 5'd0, coarse[code_index]};
    else case (reg_addr)
      ADDR_CONTROL:   reg_rdata = {3'd0, threshold, run_sel, window_sel, manual, enable};
      ADDR_REF_PS:    reg_rdata = ref_ps;
      ADDR_STATUS:    reg_rdata = {ref_stale, ref_stopped, offset_end, fail_cause, cal_failed,
                                   loss_count, locked, state};
      ADDR_R:         reg_rdata = {8'd0, ratio};
      ADDR_FINE_STEP: reg_rdata = fine_step;
      ADDR_K:         reg_rdata = {12'd0, step_k};
      ADDR_OFFSET:    reg_rdata = {11'd0, offset};
      ADDR_LOWEST:    reg_rdata = lowest;
      default:        reg_rdata = 16'd0;
    endcase

endmodule
