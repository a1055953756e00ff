// kr_hd: functional Verilog models of the kr_hd standard cells.
// Written by `python -m keeperroute.char` (keeperroute/char/verilog.py): do not edit.
// specify figures: lib/liberty/kr_hd__tt_027C_1v80.lib interpolated at a 37.5 ps (20-80 %)
// input transition and a load of 4 x drive sky130_fd_sc_hd__inv_1 inputs; ns.
`timescale 1ns / 1ps

`celldefine
module kr_hd__inv_1 (
    Y,
    A
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);
    output Y;
    input A;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
    wire pwr_ok = (VPWR === 1'b1) && (VGND === 1'b0);
`else
    wire pwr_ok = 1'b1;
`endif
    assign Y = pwr_ok ? (~A) : 1'bx;
    specify
        (A -=> Y) = (0.0882, 0.0579);
    endspecify
endmodule
`endcelldefine

`celldefine
module kr_hd__buf_2 (
    X,
    A
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);
    output X;
    input A;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
    wire pwr_ok = (VPWR === 1'b1) && (VGND === 1'b0);
`else
    wire pwr_ok = 1'b1;
`endif
    assign X = pwr_ok ? (A) : 1'bx;
    specify
        (A +=> X) = (0.1429, 0.1518);
    endspecify
endmodule
`endcelldefine

`celldefine
module kr_hd__ipdco_2 (
    Q,
    D,
    CLK
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);
    output Q;
    input D;
    input CLK;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
    wire pwr_ok = (VPWR === 1'b1) && (VGND === 1'b0);
`else
    wire pwr_ok = 1'b1;
`endif
    reg notifier;
    reg iq_Q;
    always @(posedge CLK) iq_Q <= D;
    always @(notifier) iq_Q <= 1'bx;
    assign Q = pwr_ok ? iq_Q : 1'bx;
    specify
        (posedge CLK => (Q +: D)) = (0.3687, 0.2575);
        $setup(D, posedge CLK, 0.0000, notifier);  // Liberty: -0.0240 ns
        $hold(posedge CLK, D, 0.1354, notifier);
        $width(posedge CLK, 0.1925, 0, notifier);
        $width(negedge CLK, 0.3233, 0, notifier);
    endspecify
endmodule
`endcelldefine

`celldefine
module kr_hd__ipdcopcs_4 (
    Q,
    D,
    CLK
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);
    output Q;
    input D;
    input CLK;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
    wire pwr_ok = (VPWR === 1'b1) && (VGND === 1'b0);
`else
    wire pwr_ok = 1'b1;
`endif
    reg notifier;
    reg iq_Q;
    always @(posedge CLK) iq_Q <= D;
    always @(notifier) iq_Q <= 1'bx;
    assign Q = pwr_ok ? iq_Q : 1'bx;
    specify
        (posedge CLK => (Q +: D)) = (0.3819, 0.2763);
        $setup(D, posedge CLK, 0.0000, notifier);  // Liberty: -0.0473 ns
        $hold(posedge CLK, D, 0.1567, notifier);
        $width(posedge CLK, 0.2024, 0, notifier);
        $width(negedge CLK, 0.3954, 0, notifier);
    endspecify
endmodule
`endcelldefine

`celldefine
module kr_hd__ipdco_1 (
    Q,
    D,
    CLK
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);
    output Q;
    input D;
    input CLK;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
    wire pwr_ok = (VPWR === 1'b1) && (VGND === 1'b0);
`else
    wire pwr_ok = 1'b1;
`endif
    reg notifier;
    reg iq_Q;
    always @(posedge CLK) iq_Q <= D;
    always @(notifier) iq_Q <= 1'bx;
    assign Q = pwr_ok ? iq_Q : 1'bx;
    specify
        (posedge CLK => (Q +: D)) = (0.3470, 0.2733);
        $setup(D, posedge CLK, 0.0000, notifier);  // Liberty: -0.0162 ns
        $hold(posedge CLK, D, 0.1360, notifier);
        $width(posedge CLK, 0.1906, 0, notifier);
        $width(negedge CLK, 0.3491, 0, notifier);
    endspecify
endmodule
`endcelldefine
