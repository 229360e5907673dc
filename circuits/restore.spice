* restore
.subckt restore vdda vddd vss sh vrefh vrefl l2 l6 p1 p2 p2eb run hold vbp

* flags on the S/H output, decided with stage 1 at the end of p2, half the guard band beyond each end
xabove vdda vddd vss sh vrefh l6 above p2eb vbp flag_high
xinside vdda vddd vss sh vrefl l2 inside p2eb vbp flag_low
xbeyond beyond above inside vddd vss sg13g2_nand2b_1

* window from the rise of p1, about 7 ns at every corner
xdelay p1 slow vss rppd w=0.5u l=65u b=2  $ about 100 kOhm, with the capacitor sets the window
xhold_cap slow vss cap_cmim w=8.11u l=8.11u  $ 100 fF, passives vary less than a gate chain
xempty slow p2 vss vss sg13_lv_nmos w=1u l=0.13u  $ empties the capacitor in p2, so every window starts alike
xlate early slow vddd vss sg13g2_inv_1

* The S/H runs in its wake state while the window is open after a flagged sample: its ties hold the
* island at vrefl and Ch's plates are shorted, so the next sample starts from no memory of this one.
xclear clearb beyond p1 early vddd vss sg13g2_nand3_1
xrun hold run clearb vddd vss sg13g2_and2_1
.ends restore

* The S/H output sits about 0.8 mV high in every draw, which moves both trips down at the input. Each
* flag's shift width centres its trip in the guard band over the sign-off's draws at every corner.
.subckt flag_high vdda vddd vss in end near q lat vbp
xflag vdda vddd vss in end near q lat vbp flag shift_width=0.46u
.ends flag_high
.subckt flag_low vdda vddd vss in end near q lat vbp
xflag vdda vddd vss in end near q lat vbp flag shift_width=0.36u
.ends flag_low

* q is high while in sits above end by about a quarter of the way from near to end
.subckt flag vdda vddd vss in end near q lat vbp shift_width=0.5u
* first stage, whose second pair moves the threshold
xtail tail vbp vdda vdda sg13_lv_pmos w=2u l=1u  $ twice the bias unit gives 4 uA
xin drainn in tail tail sg13_lv_pmos w=8u l=0.5u  $ 4 um2, while its 17 fF on the S/H output cost gain at ss_cold, and the flags' trips spread by 1.5 to 2.3 mV rms
xend drainp end tail tail sg13_lv_pmos w=8u l=0.5u  $ matches xin
xshift_tail shift vbp vdda vdda sg13_lv_pmos w={shift_width} l=1u  $ a quarter of xtail puts the threshold a quarter of the way from near to end beyond end
xnear drainn near shift shift sg13_lv_pmos w=8u l=2u  $ the pair's current density at a quarter of its width over length, large so that its offset counts little
xfar drainp end shift shift sg13_lv_pmos w=8u l=2u  $ matches xnear
xcascoden firstn vss drainn drainn sg13_lv_pmos w=8u l=0.5u  $ wide, so the pair's drains sit low enough for an input at vrefl
xcascodep firstp vss drainp drainp sg13_lv_pmos w=8u l=0.5u  $ matches xcascoden
xloadn firstn vss vss rppd w=0.5u l=78u b=2  $ about 120 kOhm for a gain near 5, into the small second stage
xloadp firstp vss vss rppd w=0.5u l=78u b=2  $ matches xloadn

* The channel's comparator was too slow here: its two stages behind these still held the previous
* decision when the S/H output crossed the threshold late in p2. A small dynamic latch decides instead.
xtail2 tail2 vbp vdda vdda sg13_lv_pmos w=2u l=1u  $ twice the bias unit gives 4 uA
xsecondn drain2n firstp tail2 tail2 sg13_lv_pmos w=4u l=0.5u  $ its offset counts a fifth
xsecondp drain2p firstn tail2 tail2 sg13_lv_pmos w=4u l=0.5u  $ matches xsecondn
xcascode2n outn vss drain2n drain2n sg13_lv_pmos w=8u l=0.5u  $ as the first stage's
xcascode2p outp vss drain2p drain2p sg13_lv_pmos w=8u l=0.5u  $ matches xcascode2n
xload2n outn vss vss rppd w=0.5u l=78u b=2  $ about 120 kOhm, as the first stage's
xload2p outp vss vss rppd w=0.5u l=78u b=2  $ matches xload2n

* decision, whose offset the two stages divide
xdecide vddd vss outn outp q lat flag_latch
.ends flag

* small dynamic latch; q is high while inp sat below inn at the last rise of lat
.subckt flag_latch vddd vss inp inn q lat
xclock latchb lat vddd vss sg13g2_inv_1
xtail top latchb vddd vddd sg13_lv_pmos w=1u l=0.13u
xinp sidep inp top vddd sg13_lv_pmos w=4u l=0.2u  $ a few fF on the second stage's outputs, which the stages' gain divides
xinn siden inn top vddd sg13_lv_pmos w=4u l=0.2u  $ matches xinp
xupperp setn resetn sidep vddd sg13_lv_pmos w=1u l=0.13u
xuppern resetn setn siden vddd sg13_lv_pmos w=1u l=0.13u
xlowerp setn resetn vss vss sg13_lv_nmos w=0.5u l=0.13u
xlowern resetn setn vss vss sg13_lv_nmos w=0.5u l=0.13u
xclearp setn latchb vss vss sg13_lv_nmos w=0.3u l=0.13u
xclearn resetn latchb vss vss sg13_lv_nmos w=0.3u l=0.13u
xclearsp sidep latchb vss vss sg13_lv_nmos w=0.3u l=0.13u
xclearsn siden latchb vss vss sg13_lv_nmos w=0.3u l=0.13u

* set-reset latch of nor gates holds the decision while the latch resets
xset q resetn qb vddd vss sg13g2_nor2_1
xreset qb setn q vddd vss sg13g2_nor2_1
.ends flag_latch
