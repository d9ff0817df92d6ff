// ----------------------------------------------------------------------------
// tile_ctrl_cosim: rtl/tile_ctrl.sv as ngspice's d_cosim sees it (Icarus)
// ----------------------------------------------------------------------------
// Simulation only, never synthesised. d_cosim's Icarus shim maps the top
// module's ports in their declared order, each port MSB first, and carries
// a port's value in one 32-bit VPI word: so no port here is wider than 32
// bits (trim goes out as five 16-bit ports, one a trim bit). d_cosim holds
// every output at 0 until the first time step, so each output is sent
// as the XOR of its reset value: 0 at the operating point means the safe
// state; spice/tile_ctrl.spice inverts the *_x ports back (~ on the bridge).
// Its XSPICE vectors, in this order:
//   inputs  [clk rst_n sclk sdi cs_n stim_go]
//   outputs [sdo sample row1 row0 rx3..rx0 col_rst_x rst_x15..rst_x0
//            en15..en0 tx15..tx0 t4_15..t4_0 t3_x15..t3_x0 t2_15..t2_0
//            t1_x15..t1_x0 t0_x15..t0_x0]
// The time unit must be given here: the shim steps Icarus in its units.

`timescale 1ns / 1ps

module tile_ctrl_cosim (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        sclk,
  input  logic        sdi,
  input  logic        cs_n,
  input  logic        stim_go,
  output logic        sdo,
  output logic        sample,
  output logic [1:0]  row,
  output logic [3:0]  rx,
  output logic        col_rst_x,   // col_rst, inverted
  output logic [15:0] rst_x,       // rst, inverted
  output logic [15:0] en,
  output logic [15:0] tx,
  output logic [15:0] t4,          // trim bit 4 of channels 15..0 (reset 0)
  output logic [15:0] t3_x,        // bit 3, inverted (reset 1)
  output logic [15:0] t2,          // bit 2 (reset 0)
  output logic [15:0] t1_x,        // bit 1, inverted (reset 1)
  output logic [15:0] t0_x         // bit 0, inverted (reset 1)
);

  localparam int unsigned NumCh = 16;
  localparam int unsigned TrimW = 5;

  logic                        col_rst;
  logic [NumCh-1:0]            rst;
  logic [NumCh-1:0][TrimW-1:0] trim;

  tile_ctrl u_tile_ctrl (
    .clk, .rst_n, .sclk, .sdi, .cs_n, .stim_go,
    .sdo, .sample, .row, .rx, .col_rst, .rst, .en, .tx, .trim
  );

  assign col_rst_x = ~col_rst;
  assign rst_x     = ~rst;
  for (genvar i = 0; i < NumCh; i++) begin : g_trim_bits
    assign t4[i]   =  trim[i][4];
    assign t3_x[i] = ~trim[i][3];
    assign t2[i]   =  trim[i][2];
    assign t1_x[i] = ~trim[i][1];
    assign t0_x[i] = ~trim[i][0];
  end

endmodule
