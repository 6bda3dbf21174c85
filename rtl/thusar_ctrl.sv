// Controller of the Thusar SAR ADC: conversion logic, and held logic clock-gated in conversion.
`timescale 1ns/1ps

module thusar_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        cal_en,
  input  logic        test_req,
  input  logic [3:0]  mct_index,
  input  logic        cmp,
  input  logic        mod,
  output logic [11:0] dout,
  output logic [9:0]  raw,
  output logic        valid,
  output logic        cal_ready,
  output logic        cal_err,
  output logic        test_done,
  output logic [6:0]  count,
  output logic        track,
  output logic        rx,
  output logic        ra,
  output logic        sx,
  output logic        sa,
  output logic        sp,
  output logic        ota_en,
  output logic        isd_p2,
  output logic        int_rst,
  output logic        mstb,
  output logic        cstb,
  output logic        flip,
  output logic [10:0] code_a,
  output logic [10:0] code_b
);

  logic        held_clk;
  logic        held_enable;
  logic        count_clear, count_step, below, first_end, mct_end;
  logic [3:0]  mct;
  logic        arithmetic_start;
  logic        count_outside;
  logic [6:0]  weight0;
  logic [7:0]  weight1;
  logic [8:0]  weight2;
  logic [9:0]  weight3;
  logic [10:0] weight4;
  logic [11:0] weight5;

  thusar_conversion conversion (.*);

  thusar_clock_gate held_gate (.clk, .enable(held_enable), .gclk(held_clk));

  thusar_held held (.clk(held_clk), .*);

endmodule
