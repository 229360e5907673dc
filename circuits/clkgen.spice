* four-phase clock generator
.subckt clkgen vddd vss clk en p1 p1e p2 p2e run p1eb p2eb
* enable synchroniser, cleared at once when en falls
Xtie high vddd vss sg13g2_tiehi
Xlow low vddd vss sg13g2_tielo
Xsync1 sync1 clk high en vddd vss sg13g2_dfrbpq_1
Xsync2 sync2 clk sync1 en vddd vss sg13g2_dfrbpq_1
* eight cycles for the bias cell, which needs about 400 ns at ss_cold
Xcount1 count1 clk sync2 en vddd vss sg13g2_dfrbpq_1
Xcount2 count2 clk count1 en vddd vss sg13g2_dfrbpq_1
Xcount3 count3 clk count2 en vddd vss sg13g2_dfrbpq_1
Xcount4 count4 clk count3 en vddd vss sg13g2_dfrbpq_1
Xcount5 count5 clk count4 en vddd vss sg13g2_dfrbpq_1
Xcount6 count6 clk count5 en vddd vss sg13g2_dfrbpq_1
Xcount7 count7 clk count6 en vddd vss sg13g2_dfrbpq_1
Xcount8 ready clk count7 en vddd vss sg13g2_dfrbpq_1
* phases start at the next falling clock edge
Xclkb clkb clk vddd vss sg13g2_inv_1
Xgo go clkb ready en vddd vss sg13g2_dfrbpq_1
* phase 2 wanted while clk is low and the phases run, otherwise phase 1
Xwant2b want2b clkb go vddd vss sg13g2_nand2_1
Xwant2 want2 want2b vddd vss sg13g2_inv_1
* non-overlap from the driven late phases
Xgate1 early1 want2 late2 vddd vss sg13g2_nor2_1
Xgate2 early2 want2b late1 vddd vss sg13g2_nor2_1
Xsense1a sense1 p1 vddd vss sg13g2_dlygate4sd3_1
Xsense1b late1 sense1 vddd vss sg13g2_dlygate4sd1_1
Xsense2a sense2 p2 vddd vss sg13g2_dlygate4sd3_1
Xsense2b late2 sense2 vddd vss sg13g2_dlygate4sd1_1
* late phases fall about 0.3 ns after the early ones
Xhold1 held1 early1 vddd vss sg13g2_dlygate4sd3_1
Xhold2 held2 early2 vddd vss sg13g2_dlygate4sd3_1
Xlate1 x1 early1 held1 vddd vss sg13g2_or2_1
Xlate2 x2 early2 held2 vddd vss sg13g2_or2_1
Xearly1 x1e early1 low vddd vss sg13g2_or2_1
Xearly2 x2e early2 low vddd vss sg13g2_or2_1
* drivers for 150 fF and 60 fF
Xdrive1 p1 x1 vddd vss sg13g2_buf_16
Xdrive1e p1e x1e vddd vss sg13g2_buf_16
Xdrive2 p2 x2 vddd vss sg13g2_buf_16
Xdrive2e p2e x2e vddd vss sg13g2_buf_16
* comparator clocks from the driven early phases, so each rises after its early phase has fallen
Xlatch1 x1eb p1e low vddd vss sg13g2_nor2_1
Xlatch2 x2eb p2e armedb vddd vss sg13g2_nor2_1
Xdrive1eb p1eb x1eb vddd vss sg13g2_buf_8
Xdrive2eb p2eb x2eb vddd vss sg13g2_buf_8
* p2eb waits for the first p2, so that no latch fires between the start and that phase
Xarm armed armedb p2e ready en vddd vss sg13g2_dfrbp_1
* ties release after the first fall of p1e
Xfell fell p1e vddd vss sg13g2_inv_1
Xrun run fell ready en vddd vss sg13g2_dfrbpq_1
.ends
