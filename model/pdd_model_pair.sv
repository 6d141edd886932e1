// Two model cells and pdd_ctrl on one input, with their 50 MHz clock and the ADC input

`timescale 1ns / 1ps

module pdd_model_pair #(
    parameter real VTH = 0.25
) (
    input  real        vin,
    input  logic       rst_n,
    input  logic       read,
    input  logic       reset,
    input  logic       tsel,
    input  logic       force_write,
    input  logic       force_read,
    output logic       clk,
    output logic [1:0] pk,
    output logic [1:0] wi,
    output logic [1:0] wg,
    output logic [1:0] rs,
    output logic [1:0] os,
    output logic       pk_fnd,
    output logic       addr,
    output logic       valid,
    output real        pdd_out
);

  localparam real PERIOD_NS = 20.0;

  real vth, vout0, vout1, hold0, hold1;

  assign vth = VTH;

  pdh_model cell0 (
      .vin(vin), .vth(vth), .wi(wi[0]), .wg(wg[0]), .rs(rs[0]), .os(os[0]),
      .pk(pk[0]), .vout(vout0), .hold(hold0)
  );

  pdh_model cell1 (
      .vin(vin), .vth(vth), .wi(wi[1]), .wg(wg[1]), .rs(rs[1]), .os(os[1]),
      .pk(pk[1]), .vout(vout1), .hold(hold1)
  );

  pdd_ctrl ctrl (.*);

  // The 3 pF ADC input keeps the last selected output while no cell drives it.
  initial pdd_out = VTH;
  always @(os or vout0 or vout1)
    if (os[0]) pdd_out = vout0;
    else if (os[1]) pdd_out = vout1;

  // rising at 5 ns as in the whole-circuit benches
  initial begin
    clk = 1'b0;
    #5;
    forever begin
      clk = 1'b1;
      #(PERIOD_NS / 2);
      clk = 1'b0;
      #(PERIOD_NS / 2);
    end
  end

endmodule
