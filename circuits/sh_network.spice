* sh_network
.subckt sh_network vss vinp vinn vrefl out xm xp p1 p1e p2 p2e run vdda runb

* signal side sampling capacitors, bottom plates on bs
xcs1 xm bs cap_cmim w=8.11u l=8.11u  $ 100 fF unit, Cs/Cf sets the gain of 4
xcs2 xm bs cap_cmim w=8.11u l=8.11u
xcs3 xm bs cap_cmim w=8.11u l=8.11u
xcs4 xm bs cap_cmim w=8.11u l=8.11u
xsinp bs p1 vinp vss sg13_lv_nmos w=2u l=0.13u  $ 1.1 kOhm at ss_cold, below the 2.5 kOhm budget
xsinn bs p2 vinn vss sg13_lv_nmos w=2u l=0.13u  $ same as xsinp so both samples see one injection

* feedback capacitor, stores the amplifier offset in p1
xcf xm bf cap_cmim w=8.11u l=8.11u
xsfr bf p1 vrefl vss sg13_lv_nmos w=1u l=0.13u  $ sits at vrefl, short device conducts
xsfo bf p2 out vss sg13_lv_nmos w=2u l=0.2u  $ out reaches 0.47 V, where 0.2 um has the lower threshold
* After a sample far below zero the output starts p2 near 0.75 V, where xsfo is all but off at ss_cold,
* and the output crept down through the amplifier's small-signal current alone. A PMOS beside it
* closes the loop there, and is off in the residue window.
xsfop bf p2b out vdda sg13_lv_pmos w=4u l=0.13u  $ about 3 kOhm at 0.75 V and ss_cold

* holding capacitor keeps the loop closed in p1, so the output is never reset
xch1 bh out cap_cmim w=8.11u l=8.11u  $ four units give out(p1) = vrefl + 5 old - new
xch2 bh out cap_cmim w=8.11u l=8.11u
xch3 bh out cap_cmim w=8.11u l=8.11u
xch4 bh out cap_cmim w=8.11u l=8.11u
xsxm bh p1e xm vss sg13_lv_nmos w=1u l=0.13u  $ summing-node switch, wide enough to keep its pole with Ch above the p1 crossover
xshr bh p2 vrefl vss sg13_lv_nmos w=1u l=0.13u  $ returns Ch to vrefl in p2

* p1 load on the output
* The holding loop's noise is frozen on the islands when p1e opens, and most of it falls with the load on out.
* The plate floats in p2, so there the load adds only the plate's own wiring.
xcl1 bl out cap_cmim w=8.11u l=8.11u  $ ten units, 1 pF, for 8% below the noise limit at ff_hot
xcl2 bl out cap_cmim w=8.11u l=8.11u
xcl3 bl out cap_cmim w=8.11u l=8.11u
xcl4 bl out cap_cmim w=8.11u l=8.11u
xcl5 bl out cap_cmim w=8.11u l=8.11u
xcl6 bl out cap_cmim w=8.11u l=8.11u
xcl7 bl out cap_cmim w=8.11u l=8.11u
xcl8 bl out cap_cmim w=8.11u l=8.11u
xcl9 bl out cap_cmim w=8.11u l=8.11u
xcl10 bl out cap_cmim w=8.11u l=8.11u
* After a sample 0.3 V below zero the floating plate falls to about -0.34 V in p2, where this switch and its
* junction conduct a little. The restore window that follows empties the load and ties the plate again.
xsload bl p1 vrefl vss sg13_lv_nmos w=2u l=0.13u  $ sits at vrefl, about 1 ns with the load at ss_cold

* dark side mirrors every switch event of the signal side
xcd1 xp bd cap_cmim w=8.11u l=8.11u
xcd2 xp bd cap_cmim w=8.11u l=8.11u
xcd3 xp bd cap_cmim w=8.11u l=8.11u
xcd4 xp bd cap_cmim w=8.11u l=8.11u
xsdp bd p1 vinn vss sg13_lv_nmos w=2u l=0.13u  $ matches xsinp
xsdn bd p2 vinn vss sg13_lv_nmos w=2u l=0.13u  $ matches xsinn
xcfd xp bfd cap_cmim w=8.11u l=8.11u
xsfdr bfd p1 vrefl vss sg13_lv_nmos w=1u l=0.13u  $ matches xsfr
xsfdo bfd p2 vrefl vss sg13_lv_nmos w=2u l=0.2u  $ matches xsfo
xsfdop bfd p2b vrefl vdda sg13_lv_pmos w=4u l=0.13u  $ matches xsfop
xsxp xp p1e vrefl vss sg13_lv_nmos w=1u l=0.13u  $ matches xsxm

* complement of p2 for the feedback switches
xinv2n p2b p2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinv2p p2b p2 vdda vdda sg13_lv_pmos w=1u l=0.13u

* summing nodes held at vrefl and Ch's plates shorted until run, and in the window after a flagged sample
* With xsxm closed, the ties and the short close a resistive loop round ota_sh that brings its output
* near vrefl whatever Ch held, and the p1 loop takes over once run rises again.
xinvn runb run vss vss sg13_lv_nmos w=0.3u l=0.13u  $ gate drive for the ties, the short and the amplifier's booster resets
xinvp runb run vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xtiem xm runb vrefl vss sg13_lv_nmos w=2u l=0.13u  $ about 1 kOhm at ss_cold, so the loop's feedback stays near 0.2
xtiep xp runb vrefl vss sg13_lv_nmos w=2u l=0.13u  $ matches xtiem
xshort bh runb out vss sg13_lv_nmos w=1u l=0.13u  $ empties Ch in well under a nanosecond
xshortl bl runb out vss sg13_lv_nmos w=1u l=0.13u  $ empties the p1 load with Ch, whose held level slowed the loop after the window
.ends sh_network
