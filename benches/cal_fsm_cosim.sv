// cal_fsm with one port a bit, for ngspice's d_cosim (Icarus): the channel
// benches run the RTL itself as the channel's logic.
`timescale 1ns/1ps
module cal_fsm_cosim (
    input  logic clk, rst_n, en, cmp,
    output logic rst_pr, rst_ro, clk_cmp,
    output logic code0, code1, code2, code3, code4, code5, code6, code7,
    output logic done, err
);
  logic [7:0] code;
  cal_fsm u_fsm (.clk(clk), .rst_n(rst_n), .en(en), .cmp(cmp), .rst_pr(rst_pr),
                 .rst_ro(rst_ro), .clk_cmp(clk_cmp), .code(code), .done(done), .err(err));
  assign {code7, code6, code5, code4, code3, code2, code1, code0} = code;
endmodule
