* four-phase clock generator
.subckt clkgen vddd vss clk en p1 p1e p2 p2e run p1eb p2eb
* enable synchroniser, cleared at once when en falls
Xtie high vddd vss sg13g2_tiehi
Xsync first clk high en vddd vss sg13g2_dfrbpq_1
Xrun run runb clk first en vddd vss sg13g2_dfrbp_1
* run retimed on the falling edge enables p1, so the first p1 is whole
Xrunf runf runfb clkb run en vddd vss sg13g2_dfrbp_1
* clock and its complement
Xclkb clkb clk vddd vss sg13g2_inv_1
Xclkd clkd clkb vddd vss sg13g2_inv_1
* non-overlap from the driven late phases
Xgate1 early1 clkb runfb late2 vddd vss sg13g2_nor3_1
Xgate2 early2 clkd runb late1 vddd vss sg13g2_nor3_1
Xsense1a sense1 p1 vddd vss sg13g2_dlygate4sd3_1
Xsense1b late1 sense1 vddd vss sg13g2_dlygate4sd1_1
Xsense2a sense2 p2 vddd vss sg13g2_dlygate4sd3_1
Xsense2b late2 sense2 vddd vss sg13g2_dlygate4sd1_1
* late phases fall about 0.3 ns after the early ones
Xlow low vddd vss sg13g2_tielo
Xhold1 held1 early1 vddd vss sg13g2_dlygate4sd3_1
Xhold2 held2 early2 vddd vss sg13g2_dlygate4sd3_1
Xlate1 x1 early1 held1 vddd vss sg13g2_or2_1
Xlate2 x2 early2 held2 vddd vss sg13g2_or2_1
Xearly1 x1e early1 low vddd vss sg13g2_or2_1
Xearly2 x2e early2 low vddd vss sg13g2_or2_1
* comparator clocks, low while the phases are disabled
Xlatch1 x1eb early1 runfb vddd vss sg13g2_nor2_1
Xlatch2 x2eb early2 runb vddd vss sg13g2_nor2_1
* drivers for 150 fF and 60 fF
Xdrive1 p1 x1 vddd vss sg13g2_buf_16
Xdrive1e p1e x1e vddd vss sg13g2_buf_16
Xdrive2 p2 x2 vddd vss sg13g2_buf_16
Xdrive2e p2e x2e vddd vss sg13g2_buf_16
Xdrive1eb p1eb x1eb vddd vss sg13g2_buf_8
Xdrive2eb p2eb x2eb vddd vss sg13g2_buf_8
.ends
