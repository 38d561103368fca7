// Register block: control, status, stored codes and the code override.
module pemtick_registers
  import pemtick_pkg::*;
(
  input  logic        clk,
  input  logic        gated_clk,     // stopped high in standby
  input  logic        rst_n,
  input  logic        strap_load,
  input  logic [1:0]  test_ratio,
  input  logic        reg_write,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,

  // read-only contents
  input  logic [15:0] status,
  input  logic [15:0] drift,
  input  logic [15:0] live,
  input  logic [5:0]  stored_band  [4],
  input  logic [10:0] stored_fine  [4],
  input  logic [8:0]  stored_align [4],

  // fields
  output logic        enable,
  output logic        standby,
  output logic [1:0]  ratio,
  output logic        override_enable,
  output logic [5:0]  override_band,
  output logic [10:0] override_fine,
  output logic [8:0]  override_align
);

  // WRITES
  // The bus is taken on the rising edge. The ratio comes from the strap
  // after reset, so a preset start needs no write. Only the control word
  // stays clocked in standby, so it can end standby, and a write to the
  // override registers in standby is lost.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable  <= 1'b1;
      standby <= 1'b0;
      ratio   <= 2'd3;
    end else if (strap_load) begin
      ratio <= test_ratio;
    end else if (reg_write && reg_addr == ADDR_CONTROL) begin
      enable  <= reg_wdata[CONTROL_ENABLE];
      standby <= reg_wdata[CONTROL_STANDBY];
      ratio   <= reg_wdata[CONTROL_RATIO +: 2];
    end
  end

  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) begin
      override_enable <= 1'b0;
      override_band   <= 6'd32;
      override_fine   <= 11'd1024;
      override_align  <= 9'd256;
    end else if (reg_write) begin
      case (reg_addr)
        ADDR_OVERRIDE_BAND: begin
          override_band   <= reg_wdata[5:0];
          override_enable <= reg_wdata[15];
        end
        ADDR_OVERRIDE_FINE:  override_fine  <= reg_wdata[10:0];
        ADDR_OVERRIDE_ALIGN: override_align <= reg_wdata[8:0];
        default: ;
      endcase
    end
  end

  // READS
  logic [1:0] store_ratio;
  logic       store_fine_word;

  assign store_ratio     = reg_addr[2:1];
  assign store_fine_word = reg_addr[0];

  always_comb begin
    case (reg_addr)
      ADDR_CONTROL:        reg_rdata = {12'd0, ratio, standby, enable};
      ADDR_STATUS:         reg_rdata = status;
      ADDR_DRIFT:          reg_rdata = drift;
      ADDR_LIVE:           reg_rdata = live;
      ADDR_OVERRIDE_BAND:  reg_rdata = {override_enable, 9'd0, override_band};
      ADDR_OVERRIDE_FINE:  reg_rdata = {5'd0, override_fine};
      ADDR_OVERRIDE_ALIGN: reg_rdata = {7'd0, override_align};
      default:
        if (reg_addr < ADDR_STORE_BASE)
          reg_rdata = '0;
        else if (!store_fine_word)
          reg_rdata = {1'b0, stored_align[store_ratio], stored_band[store_ratio]};
        else
          reg_rdata = {5'd0, stored_fine[store_ratio]};
    endcase
  end

endmodule
