* pulskip analog top: the five blocks, the controller's output buffers and estimated wire loads
.subckt pulskip in inj gain trim5 trim4 trim3 trim2 trim1 trim0 vref ibias clk
+ pre_rst cds_pre cds_track cds_bottom cds_conv dac_bit dac_charge dac_share dac_clear comp_en comp
+ vdd vss

* CONTROLLER OUTPUT BUFFERS
Xbuf_rst rst pre_rst vdd vss sg13g2_buf_1
Xbuf_pre pre cds_pre vdd vss sg13g2_buf_1
Xbuf_track track cds_track vdd vss sg13g2_buf_1
Xbuf_bottom bottom cds_bottom vdd vss sg13g2_buf_1
Xbuf_conv conv cds_conv vdd vss sg13g2_buf_1
Xbuf_bit bit dac_bit vdd vss sg13g2_buf_1
Xbuf_charge charge dac_charge vdd vss sg13g2_buf_1
Xbuf_share share dac_share vdd vss sg13g2_buf_1
Xbuf_clear clear dac_clear vdd vss sg13g2_buf_1
Xbuf_en en comp_en vdd vss sg13g2_buf_1

* BLOCKS
Xterm in ibias nbias vdd vss termination
Xpreamp in inj vp rst gain vrst nbias vdd vss preamp
Xcds vp top vrst vref pre track bottom conv clk vdd vss cds
* The comparator takes its bias from the termination's diode, not from the filtered gate: the held
* node's steps and the firings kicked that gate, and the termination current followed for microseconds
Xcomp top lvl clk en comp done ibias vdd vss comparator
Xdac vref lvl clk bit charge share clear en done trim5 trim4 trim3 trim2 trim1 trim0 vdd vss dac

* ESTIMATED WIRE LOADS
* About 0.1 fF/um on Metal2 to Metal4 over a 60 um channel pitch
Cw_in in vss 15f
Cw_vp vp vss 8f
Cw_top top vss 4f
Cw_lvl lvl vss 4f
Cw_vrst vrst vss 8f
Cw_nbias nbias vss 10f
Cw_ibias ibias vss 10f
Cw_clk clk vss 12f
Cw_done done vss 3f
Cw_rst rst vss 5f
Cw_pre pre vss 5f
Cw_track track vss 5f
Cw_bottom bottom vss 5f
Cw_conv conv vss 5f
Cw_bit bit vss 4f
Cw_charge charge vss 4f
Cw_share share vss 4f
Cw_clear clear vss 4f
Cw_en en vss 4f
.ends pulskip
