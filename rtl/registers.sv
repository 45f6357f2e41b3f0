// Register port

module registers (
  input  logic        refclk,
  input  logic        reset_n,

  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_write,
  output logic [15:0] reg_rdata,

  output logic        half,
  output logic        track_enable,
  output logic        start,
  output logic        prbs_clear_toggle,
  output logic        write_coarse,
  output logic        write_trim_r,
  output logic        write_trim_a,
  output logic        write_trim_b,
  output logic        retrim_request,

  input  logic        busy,
  input  logic        tracking,
  input  logic        cal_done,
  input  logic        cal_timeout,
  input  logic        trim_limit,
  input  logic        track_wait,
  input  logic [3:0]  loop_timeout,
  input  logic        sequence_timeout,
  input  logic        count_timeout,
  input  logic        retrim_due,
  input  logic        retrim_active,
  input  logic        retrim_timeout,
  input  logic [6:0]  coarse,
  input  logic [6:0]  trim_r,
  input  logic [6:0]  trim_a,
  input  logic [6:0]  trim_b,
  input  logic        measure_done,
  input  logic        measure_long,
  input  logic [15:0] measure_count,
  input  logic [15:0] target,
  input  logic [7:0]  offset_a,
  input  logic [7:0]  offset_b,
  input  logic [6:0]  band_centre,
  input  logic [3:0]  coarse_equivalent,
  input  logic [7:0]  step_coarse,
  input  logic [7:0]  step_trim_r,
  input  logic [7:0]  step_trim_a,
  input  logic [7:0]  step_trim_b,
  input  logic [15:0] prbs_errors,
  input  logic        prbs_locked
);

  localparam logic [3:0] CONTROL = 4'h0;
  localparam logic [3:0] STATUS = 4'h1;
  localparam logic [3:0] COARSE = 4'h2;
  localparam logic [3:0] TRIM_R = 4'h3;
  localparam logic [3:0] TRIM_A = 4'h4;
  localparam logic [3:0] TRIM_B = 4'h5;
  localparam logic [3:0] COUNT = 4'h6;
  localparam logic [3:0] SUM = 4'h7;
  localparam logic [3:0] TARGET = 4'h8;
  localparam logic [3:0] OFFSETS = 4'h9;
  localparam logic [3:0] STEPS_REPLICA = 4'ha;
  localparam logic [3:0] STEPS_PAIR = 4'hb;
  localparam logic [3:0] BAND = 4'hc;
  localparam logic [3:0] PRBS_ERRORS = 4'hd;

  logic [15:0] last_count;
  logic [15:0] last_sum;

  wire control_write = reg_write && reg_addr == CONTROL;

  assign start = control_write && reg_wdata[1];
  assign retrim_request = control_write && reg_wdata[4];
  assign write_coarse = reg_write && reg_addr == COARSE;
  assign write_trim_r = reg_write && reg_addr == TRIM_R;
  assign write_trim_a = reg_write && reg_addr == TRIM_A;
  assign write_trim_b = reg_write && reg_addr == TRIM_B;

  // mode, tracking enable, PRBS clear, last counts
  always_ff @(posedge refclk or negedge reset_n) begin
    if (!reset_n) begin
      half <= 1'b1;
      track_enable <= 1'b1;
      prbs_clear_toggle <= 1'b0;
      last_count <= 16'd0;
      last_sum <= 16'd0;
    end else begin
      if (control_write) begin
        half <= reg_wdata[0];
        track_enable <= reg_wdata[2];
        if (reg_wdata[3])
          prbs_clear_toggle <= ~prbs_clear_toggle;
      end
      if (measure_done) begin
        if (measure_long)
          last_sum <= measure_count;
        else
          last_count <= measure_count;
      end
    end
  end

  // read back one cycle after the address
  always_ff @(posedge refclk or negedge reset_n) begin
    if (!reset_n) begin
      reg_rdata <= 16'd0;
    end else begin
      case (reg_addr)
        CONTROL:       reg_rdata <= {11'd0, retrim_active, 1'b0, track_enable, busy, half};
        STATUS:        reg_rdata <= {retrim_timeout, retrim_active, retrim_due, prbs_locked, count_timeout,
                                     sequence_timeout, loop_timeout, tracking, busy,
                                     track_wait, trim_limit, cal_timeout, cal_done};
        COARSE:        reg_rdata <= {9'd0, coarse};
        TRIM_R:        reg_rdata <= {9'd0, trim_r};
        TRIM_A:        reg_rdata <= {9'd0, trim_a};
        TRIM_B:        reg_rdata <= {9'd0, trim_b};
        COUNT:         reg_rdata <= last_count;
        SUM:           reg_rdata <= last_sum;
        TARGET:        reg_rdata <= target;
        OFFSETS:       reg_rdata <= {offset_b, offset_a};
        STEPS_REPLICA: reg_rdata <= {step_coarse, step_trim_r};
        STEPS_PAIR:    reg_rdata <= {step_trim_b, step_trim_a};
        BAND:          reg_rdata <= {1'b0, band_centre, 4'd0, coarse_equivalent};
        PRBS_ERRORS:   reg_rdata <= prbs_errors;
        default:       reg_rdata <= 16'd0;
      endcase
    end
  end

endmodule
