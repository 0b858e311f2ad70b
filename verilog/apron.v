// APRON cell models (Verilog), made by: $PYTHON_EXE flow/verilog.py
// from the typical corner's Liberty file (library apron_typ_3p30V_25C) and spec/apron.toml.
// Ports: signal ports in the order of cdl/apron.cdl; power is implicit.
// Specify delays (rise, fall) in ns: Liberty cell_rise and cell_fall of the
// typical corner at index_1[1] = 0.2 ns input transition x index_2[1] = 0.01 pF load.
// Tie cells: constant outputs (spec [library.functions]); no timing arcs.
// Latch cells (spec [library.latches]): positive-enable D latches; (D => Q) and
// (posedge G => (Q +: D)) delays at the same point; $setup, $hold and $width limits
// in ns: the greatest value of each Liberty constraint table, 0 if negative.
// Flip-flop cells (spec [library.flops]): positive-edge D flip-flops with an
// active-low asynchronous reset; (posedge CLK => (Q +: D)) and (negedge RESET_B =>
// (Q +: 1'b0)) delays at the same point (the clear arc's cell_fall twice: Q only
// falls on that path); $setup, $hold, $recovery, $removal and $width limits as the
// latches'.
`timescale 1ns/1ps

`celldefine
module apron_inv_1 (Y, A);
  output Y;
  input A;

  not (Y, A);

  specify
    (A => Y) = (0.129, 0.093);
  endspecify

endmodule
`endcelldefine

`celldefine
module apron_buf_1 (Y, A);
  output Y;
  input A;

  buf (Y, A);

  specify
    (A => Y) = (0.163, 0.190);
  endspecify

endmodule
`endcelldefine

`celldefine
// apron_tiehi: tie cell, HI held at 1 (spec [library.functions]); no timing arc
module apron_tiehi (HI);
  output HI;

  assign HI = 1'b1;

  specify
  endspecify

endmodule
`endcelldefine

`celldefine
// apron_tielo: tie cell, LO held at 0 (spec [library.functions]); no timing arc
module apron_tielo (LO);
  output LO;

  assign LO = 1'b0;

  specify
  endspecify

endmodule
`endcelldefine

`celldefine
// apron_latq_1: D latch, positive enable (spec [library.latches]): Q follows D
// while G = 1 and holds while G = 0.
module apron_latq_1 (Q, D, G);
  output Q;
  input D;
  input G;
  reg Q;

  always @* if (G) Q <= D;

  specify
    (D => Q) = (0.264, 0.273);
    (posedge G => (Q +: D)) = (0.338, 0.279);
    $setup(posedge D, negedge G, 0.221);
    $setup(negedge D, negedge G, 1.159);
    $hold(negedge G, posedge D, 0.106);
    $hold(negedge G, negedge D, 0.000);
    $width(posedge G, 0.173);
  endspecify

endmodule
`endcelldefine

`celldefine
// apron_dice_latq_1: D latch, positive enable (spec [library.latches]): Q follows D
// while G = 1 and holds while G = 0.
module apron_dice_latq_1 (Q, D, G);
  output Q;
  input D;
  input G;
  reg Q;

  always @* if (G) Q <= D;

  specify
    (D => Q) = (0.645, 0.405);
    (posedge G => (Q +: D)) = (0.629, 0.365);
    $setup(posedge D, negedge G, 2.812);
    $setup(negedge D, negedge G, 2.287);
    $hold(negedge G, posedge D, 0.000);
    $hold(negedge G, negedge D, 0.000);
    $width(posedge G, 2.970);
  endspecify

endmodule
`endcelldefine

`celldefine
// apron_dfrq_1: D flip-flop, positive edge, active-low asynchronous reset (spec [library.flops]):
// Q takes D at CLK rising; Q = 0 while RESET_B = 0.
module apron_dfrq_1 (Q, D, CLK, RESET_B);
  output Q;
  input D;
  input CLK;
  input RESET_B;
  reg Q;

  always @(posedge CLK or negedge RESET_B) if (!RESET_B) Q <= 1'b0; else Q <= D;

  specify
    (posedge CLK => (Q +: D)) = (0.290, 0.349);
    (negedge RESET_B => (Q +: 1'b0)) = (0.568, 0.568);
    $setup(posedge D, posedge CLK, 0.922);
    $setup(negedge D, posedge CLK, 0.502);
    $hold(posedge CLK, posedge D, 0.000);
    $hold(posedge CLK, negedge D, 0.162);
    $recovery(posedge RESET_B, posedge CLK, 0.189);
    $removal(posedge RESET_B, posedge CLK, 0.000);
    $width(posedge CLK, 0.512);
    $width(negedge CLK, 0.844);
    $width(negedge RESET_B, 1.059);
  endspecify

endmodule
`endcelldefine

`celldefine
// apron_dice_dfrq_1: D flip-flop, positive edge, active-low asynchronous reset (spec [library.flops]):
// Q takes D at CLK rising; Q = 0 while RESET_B = 0.
module apron_dice_dfrq_1 (Q, D, CLK, RESET_B);
  output Q;
  input D;
  input CLK;
  input RESET_B;
  reg Q;

  always @(posedge CLK or negedge RESET_B) if (!RESET_B) Q <= 1'b0; else Q <= D;

  specify
    (posedge CLK => (Q +: D)) = (0.314, 0.325);
    (negedge RESET_B => (Q +: 1'b0)) = (0.696, 0.696);
    $setup(posedge D, posedge CLK, 1.947);
    $setup(negedge D, posedge CLK, 1.518);
    $hold(posedge CLK, posedge D, 0.000);
    $hold(posedge CLK, negedge D, 0.000);
    $recovery(posedge RESET_B, posedge CLK, 1.908);
    $removal(posedge RESET_B, posedge CLK, 0.000);
    $width(posedge CLK, 1.205);
    $width(negedge CLK, 1.928);
    $width(negedge RESET_B, 1.469);
  endspecify

endmodule
`endcelldefine

`celldefine
// apron_tap: tap cell, no function and no ports
module apron_tap ();

  specify
  endspecify

endmodule
`endcelldefine

`celldefine
// apron_fill_1: fill cell, no function and no ports
module apron_fill_1 ();

  specify
  endspecify

endmodule
`endcelldefine

`celldefine
// apron_fill_2: fill cell, no function and no ports
module apron_fill_2 ();

  specify
  endspecify

endmodule
`endcelldefine

`celldefine
// apron_fill_4: fill cell, no function and no ports
module apron_fill_4 ();

  specify
  endspecify

endmodule
`endcelldefine
