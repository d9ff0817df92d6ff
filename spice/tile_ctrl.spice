* ----------------------------------------------------------------------------
* tile_ctrl.spice: the tile logic (rtl/tile_ctrl.sv) in ngspice, through
* d_cosim and Icarus, with its bridges to the analog nodes
* ----------------------------------------------------------------------------
* The Icarus object is $ROOT/build/cosim/tile_ctrl.vvp (make netlist builds it
* from rtl/tile_ctrl.sv and spice/tile_ctrl_cosim.sv). signoff replaces $ROOT
* in this file too when a deck includes it, and links the object into the
* run's folder (ngspice lowers the case of a path in sim_args).
*
* Pins: every pin is analog except clk, a digital (event) node: drive it with
* a digital source such as the d_osc below (aclk 0 clk tile_ctrl_clk), never
* with a voltage source. A digital clock adds no analog time point: only the
* outputs' changes do (three instants a slot while the scan runs).
* Inputs cross at vddd/2 (one threshold: a bridge with two thresholds passes
* an unknown between them, and Icarus takes 0-x-1 as two rising edges).
* Outputs: 0 to vddd (.param vddd, the corner's), 200 ps edges. d_cosim holds
* its outputs at 0 until the first time step, so the wrapper sends every
* output XOR its reset value and the bridges marked ~ invert it back: the
* operating point is the safe state (rst 1, col_rst 1, trim 11, the rest 0).
* An unknown output drives its safe level (out_undef), not vddd/2.
* vddd and vss carry no current: the logic's supply current is not modelled.
* One analysis a run: Icarus runs once in an ngspice process (a second tran,
* or op then tran, leaves d_cosim without its ports).
* Trim pins: t<b>_<i> is bit b of channel i, in the channel's order t4..t0.

.model tile_ctrl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/tile_ctrl.vvp"] delay=100p queue_size=4096

* The tile's 6.4 MHz clock, for benches: aclk 0 clk tile_ctrl_clk
.model tile_ctrl_clk d_osc cntl_array=[-1 1] freq_array=[6.4meg 6.4meg] duty_cycle=0.5 init_phase=0 rise_delay=100p fall_delay=100p
.subckt tile_ctrl vddd vss clk rst_n sclk sdi cs_n stim_go sdo sample row1 row0 rx0 rx1 rx2 rx3
+ col_rst rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7 rst8 rst9 rst10 rst11 rst12 rst13 rst14 rst15 en0
+ en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 tx0 tx1 tx2 tx3 tx4 tx5 tx6 tx7
+ tx8 tx9 tx10 tx11 tx12 tx13 tx14 tx15 t4_0 t3_0 t2_0 t1_0 t0_0 t4_1 t3_1 t2_1 t1_1 t0_1 t4_2 t3_2
+ t2_2 t1_2 t0_2 t4_3 t3_3 t2_3 t1_3 t0_3 t4_4 t3_4 t2_4 t1_4 t0_4 t4_5 t3_5 t2_5 t1_5 t0_5 t4_6
+ t3_6 t2_6 t1_6 t0_6 t4_7 t3_7 t2_7 t1_7 t0_7 t4_8 t3_8 t2_8 t1_8 t0_8 t4_9 t3_9 t2_9 t1_9 t0_9
+ t4_10 t3_10 t2_10 t1_10 t0_10 t4_11 t3_11 t2_11 t1_11 t0_11 t4_12 t3_12 t2_12 t1_12 t0_12 t4_13
+ t3_13 t2_13 t1_13 t0_13 t4_14 t3_14 t2_14 t1_14 t0_14 t4_15 t3_15 t2_15 t1_15 t0_15

* Icarus: inputs [clk rst_n sclk sdi cs_n stim_go], outputs in the wrapper's
* port order, each port MSB first (spice/tile_ctrl_cosim.sv)
acosim [clk d_rst_n d_sclk d_sdi d_cs_n d_stim_go]
+ [ d_sdo d_sample d_row1 d_row0 d_rx3 d_rx2 d_rx1 d_rx0 d_col_rst_x d_rst_x15 d_rst_x14 d_rst_x13
+ d_rst_x12 d_rst_x11 d_rst_x10 d_rst_x9 d_rst_x8 d_rst_x7 d_rst_x6 d_rst_x5 d_rst_x4 d_rst_x3
+ d_rst_x2 d_rst_x1 d_rst_x0 d_en15 d_en14 d_en13 d_en12 d_en11 d_en10 d_en9 d_en8 d_en7 d_en6 d_en5
+ d_en4 d_en3 d_en2 d_en1 d_en0 d_tx15 d_tx14 d_tx13 d_tx12 d_tx11 d_tx10 d_tx9 d_tx8 d_tx7 d_tx6
+ d_tx5 d_tx4 d_tx3 d_tx2 d_tx1 d_tx0 d_t4_15 d_t4_14 d_t4_13 d_t4_12 d_t4_11 d_t4_10 d_t4_9 d_t4_8
+ d_t4_7 d_t4_6 d_t4_5 d_t4_4 d_t4_3 d_t4_2 d_t4_1 d_t4_0 d_t3_x_15 d_t3_x_14 d_t3_x_13 d_t3_x_12
+ d_t3_x_11 d_t3_x_10 d_t3_x_9 d_t3_x_8 d_t3_x_7 d_t3_x_6 d_t3_x_5 d_t3_x_4 d_t3_x_3 d_t3_x_2
+ d_t3_x_1 d_t3_x_0 d_t2_15 d_t2_14 d_t2_13 d_t2_12 d_t2_11 d_t2_10 d_t2_9 d_t2_8 d_t2_7 d_t2_6
+ d_t2_5 d_t2_4 d_t2_3 d_t2_2 d_t2_1 d_t2_0 d_t1_x_15 d_t1_x_14 d_t1_x_13 d_t1_x_12 d_t1_x_11
+ d_t1_x_10 d_t1_x_9 d_t1_x_8 d_t1_x_7 d_t1_x_6 d_t1_x_5 d_t1_x_4 d_t1_x_3 d_t1_x_2 d_t1_x_1
+ d_t1_x_0 d_t0_x_15 d_t0_x_14 d_t0_x_13 d_t0_x_12 d_t0_x_11 d_t0_x_10 d_t0_x_9 d_t0_x_8 d_t0_x_7
+ d_t0_x_6 d_t0_x_5 d_t0_x_4 d_t0_x_3 d_t0_x_2 d_t0_x_1 d_t0_x_0] tile_ctrl_vvp

* inputs: one threshold at vddd/2
abin [rst_n sclk sdi cs_n stim_go] [d_rst_n d_sclk d_sdi d_cs_n d_stim_go] tile_ctrl_in
.model tile_ctrl_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=100p fall_delay=100p

* outputs: safe level 0 (unknown -> 0 V)
abscan [d_sdo d_sample d_row1 d_row0 d_rx0 d_rx1 d_rx2 d_rx3] [sdo sample row1 row0 rx0 rx1 rx2 rx3]
+ tile_ctrl_out0
aben [ d_en0 d_en1 d_en2 d_en3 d_en4 d_en5 d_en6 d_en7 d_en8 d_en9 d_en10 d_en11 d_en12 d_en13
+ d_en14 d_en15]
+ [ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15] tile_ctrl_out0
abtx [ d_tx0 d_tx1 d_tx2 d_tx3 d_tx4 d_tx5 d_tx6 d_tx7 d_tx8 d_tx9 d_tx10 d_tx11 d_tx12 d_tx13
+ d_tx14 d_tx15]
+ [ tx0 tx1 tx2 tx3 tx4 tx5 tx6 tx7 tx8 tx9 tx10 tx11 tx12 tx13 tx14 tx15] tile_ctrl_out0
abt4 [ d_t4_0 d_t4_1 d_t4_2 d_t4_3 d_t4_4 d_t4_5 d_t4_6 d_t4_7 d_t4_8 d_t4_9 d_t4_10 d_t4_11 d_t4_12
+ d_t4_13 d_t4_14 d_t4_15]
+ [ t4_0 t4_1 t4_2 t4_3 t4_4 t4_5 t4_6 t4_7 t4_8 t4_9 t4_10 t4_11 t4_12 t4_13 t4_14 t4_15] tile_ctrl_out0
abt2 [ d_t2_0 d_t2_1 d_t2_2 d_t2_3 d_t2_4 d_t2_5 d_t2_6 d_t2_7 d_t2_8 d_t2_9 d_t2_10 d_t2_11 d_t2_12
+ d_t2_13 d_t2_14 d_t2_15]
+ [ t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 t2_6 t2_7 t2_8 t2_9 t2_10 t2_11 t2_12 t2_13 t2_14 t2_15] tile_ctrl_out0

* outputs sent inverted, safe level vddd (unknown -> vddd)
abrst [~d_col_rst_x ~d_rst_x0 ~d_rst_x1 ~d_rst_x2 ~d_rst_x3 ~d_rst_x4 ~d_rst_x5 ~d_rst_x6 ~d_rst_x7
+ ~d_rst_x8 ~d_rst_x9 ~d_rst_x10 ~d_rst_x11 ~d_rst_x12 ~d_rst_x13 ~d_rst_x14 ~d_rst_x15]
+ [col_rst rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7 rst8 rst9 rst10 rst11 rst12 rst13 rst14 rst15] tile_ctrl_out1
abt3 [ ~d_t3_x_0 ~d_t3_x_1 ~d_t3_x_2 ~d_t3_x_3 ~d_t3_x_4 ~d_t3_x_5 ~d_t3_x_6 ~d_t3_x_7 ~d_t3_x_8
+ ~d_t3_x_9 ~d_t3_x_10 ~d_t3_x_11 ~d_t3_x_12 ~d_t3_x_13 ~d_t3_x_14 ~d_t3_x_15]
+ [ t3_0 t3_1 t3_2 t3_3 t3_4 t3_5 t3_6 t3_7 t3_8 t3_9 t3_10 t3_11 t3_12 t3_13 t3_14 t3_15] tile_ctrl_out1
abt1 [ ~d_t1_x_0 ~d_t1_x_1 ~d_t1_x_2 ~d_t1_x_3 ~d_t1_x_4 ~d_t1_x_5 ~d_t1_x_6 ~d_t1_x_7 ~d_t1_x_8
+ ~d_t1_x_9 ~d_t1_x_10 ~d_t1_x_11 ~d_t1_x_12 ~d_t1_x_13 ~d_t1_x_14 ~d_t1_x_15]
+ [ t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 t1_7 t1_8 t1_9 t1_10 t1_11 t1_12 t1_13 t1_14 t1_15] tile_ctrl_out1
abt0 [ ~d_t0_x_0 ~d_t0_x_1 ~d_t0_x_2 ~d_t0_x_3 ~d_t0_x_4 ~d_t0_x_5 ~d_t0_x_6 ~d_t0_x_7 ~d_t0_x_8
+ ~d_t0_x_9 ~d_t0_x_10 ~d_t0_x_11 ~d_t0_x_12 ~d_t0_x_13 ~d_t0_x_14 ~d_t0_x_15]
+ [ t0_0 t0_1 t0_2 t0_3 t0_4 t0_5 t0_6 t0_7 t0_8 t0_9 t0_10 t0_11 t0_12 t0_13 t0_14 t0_15] tile_ctrl_out1

.model tile_ctrl_out0 dac_bridge out_low=0 out_high={vddd} out_undef=0 t_rise=200p t_fall=200p
.model tile_ctrl_out1 dac_bridge out_low=0 out_high={vddd} out_undef={vddd} t_rise=200p t_fall=200p

.ends tile_ctrl
