* comparator
.subckt comparator vdda vddd vss inp inn q lat vbp
* preamplifier
XMT tail vbp vdda vdda sg13_lv_pmos w=3u l=1u $ three times the bias unit gives 6 uA
XM1 drainp inp tail tail sg13_lv_pmos w=16u l=1u ng=4 $ large area for 0.8 mV pair sigma
XM2 drainn inn tail tail sg13_lv_pmos w=16u l=1u ng=4 $ large area for 0.8 mV pair sigma
XM3 outn vss drainp drainp sg13_lv_pmos w=1u l=1u $ narrow long cascode keeps headroom against the latch kick
XM4 outp vss drainn drainn sg13_lv_pmos w=1u l=1u $ narrow long cascode keeps headroom against the latch kick
XR1 outn vss vss rppd w=0.5u l=40u b=2 $ 62 kOhm gives a gain near 4 at a low output level
XR2 outp vss vss rppd w=0.5u l=40u b=2 $ 62 kOhm gives a gain near 4 at a low output level
* latch clock
XM5 latchb lat vss vss sg13_lv_nmos w=1u l=0.13u $ drives the latch tail and resets
XM6 latchb lat vddd vddd sg13_lv_pmos w=2u l=0.13u $ drives the latch tail and resets
* dynamic latch
XM7 top latchb vddd vddd sg13_lv_pmos w=2u l=0.13u $ twice the first cut's width takes 0.15 ns off the decision at ss_cold
XM8 sidep outn top vddd sg13_lv_pmos w=8u l=0.2u ng=2 $ longer channel for latch offset
XM9 siden outp top vddd sg13_lv_pmos w=8u l=0.2u ng=2 $ longer channel for latch offset
XM10 decp decn sidep vddd sg13_lv_pmos w=2u l=0.13u $ regenerative pair
XM11 decn decp siden vddd sg13_lv_pmos w=2u l=0.13u $ regenerative pair
XM12 decp decn vss vss sg13_lv_nmos w=1u l=0.13u $ regenerative pair
XM13 decn decp vss vss sg13_lv_nmos w=1u l=0.13u $ regenerative pair
XM14 decp latchb vss vss sg13_lv_nmos w=0.5u l=0.13u $ reset
XM15 decn latchb vss vss sg13_lv_nmos w=0.5u l=0.13u $ reset
XM16 sidep latchb vss vss sg13_lv_nmos w=0.5u l=0.13u $ reset
XM17 siden latchb vss vss sg13_lv_nmos w=0.5u l=0.13u $ reset
* The latch inputs lift both preamplifier outputs by about 300 mV when the latch tail switches on,
* which cuts off the cascodes and kicks the comparator inputs through the input pair. Half a copy of
* each latch input device, switched by latchb, takes part of that charge back. A whole copy
* switches too early and kicks the other way.
XM26 latchb outn latchb vddd sg13_lv_pmos w=4u l=0.2u $ cancels half the latch kick on outn
XM27 latchb outp latchb vddd sg13_lv_pmos w=4u l=0.2u $ cancels half the latch kick on outp
* set-reset latch behind equal buffers, so that its state does not load the latch unevenly
XM18 setb decp vddd vddd sg13_lv_pmos w=1u l=0.13u $ strong pull-up sets a high threshold
XM19 setb decp vss vss sg13_lv_nmos w=0.45u l=0.3u $ weak pull-down ignores the losing node's bump of 0.57 V
XM20 resetb decn vddd vddd sg13_lv_pmos w=1u l=0.13u $ strong pull-up sets a high threshold
XM21 resetb decn vss vss sg13_lv_nmos w=0.45u l=0.3u $ weak pull-down ignores the losing node's bump of 0.57 V
XM22 q setb vddd vddd sg13_lv_pmos w=1u l=0.13u $ nand pull-up
XM23 q qb vddd vddd sg13_lv_pmos w=1u l=0.13u $ nand pull-up
XM24 q setb lowerq vss sg13_lv_nmos w=1u l=0.13u $ nand series pull-down
XM25 lowerq qb vss vss sg13_lv_nmos w=1u l=0.13u $ nand series pull-down
XM28 qb resetb vddd vddd sg13_lv_pmos w=1u l=0.13u $ nand pull-up
XM29 qb q vddd vddd sg13_lv_pmos w=1u l=0.13u $ nand pull-up
XM30 qb resetb lowerqb vss sg13_lv_nmos w=1u l=0.13u $ nand series pull-down
XM31 lowerqb q vss vss sg13_lv_nmos w=1u l=0.13u $ nand series pull-down
.ends
