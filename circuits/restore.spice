* restore
.subckt restore vddd vss sh vrefh vrefl p1 p2 p2eb run hold

* flags on the S/H output, decided with stage 1 at the end of p2
xabove vddd vss vrefh sh above p2eb flag_latch
xbelow vddd vss sh vrefl below p2eb flag_latch
xbeyond beyond above below vddd vss sg13g2_or2_1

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

* small dynamic latch; q is high while inp sat below inn at the last rise of lat
.subckt flag_latch vddd vss inp inn q lat
xclock latchb lat vddd vss sg13g2_inv_1
xtail top latchb vddd vddd sg13_lv_pmos w=1u l=0.13u
xinp sidep inp top vddd sg13_lv_pmos w=4u l=0.2u  $ a few fF on the S/H output, about 10 mV of offset is enough here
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
