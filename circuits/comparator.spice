* comparator
.subckt comparator vdda vddd vss inp inn q lat vbp
* preamplifier
XMT tail vbp vdda vdda sg13_lv_pmos w=3u l=1u $ three times the bias unit gives 6 uA
XM1 drainp inp tail tail sg13_lv_pmos w=16u l=1u ng=4 $ large area for 0.8 mV pair sigma
XM2 drainn inn tail tail sg13_lv_pmos w=16u l=1u ng=4 $ large area for 0.8 mV pair sigma
XM3 outn vss drainp drainp sg13_lv_pmos w=1u l=1u $ narrow long cascode, which the second stage now shields from the latch kick
XM4 outp vss drainn drainn sg13_lv_pmos w=1u l=1u $ narrow long cascode, which the second stage now shields from the latch kick
XR1 outn vss vss rppd w=0.5u l=40u b=2 $ 62 kOhm gives a gain of about 2.5 at tt at a low output level
XR2 outp vss vss rppd w=0.5u l=40u b=2 $ 62 kOhm gives a gain of about 2.5 at tt at a low output level
* A second resistor-loaded stage takes the latch kick in place of the preamplifier, whose outputs stay
* put, and divides the latch's offset by a gain of 12 at tt and 7 at ff_hot in all.
XMT2 tail2 vbp vdda vdda sg13_lv_pmos w=2u l=1u $ twice the bias unit gives 4 uA
XM32 gaten outp tail2 tail2 sg13_lv_pmos w=16u l=0.5u ng=4 $ wide and short for weak inversion, outp drives gaten so gaten follows outn
XM33 gatep outn tail2 tail2 sg13_lv_pmos w=16u l=0.5u ng=4 $ matches xm32, gatep follows outp
XR3 gaten vss vss rppd w=0.5u l=100u b=2 $ 0.30 V at tt, where 2 uA gives the stage a gain near 4.6
XR4 gatep vss vss rppd w=0.5u l=100u b=2 $ matches xr3
* latch clock
XM5 latchb lat vss vss sg13_lv_nmos w=1u l=0.13u $ drives the latch tail and resets
XM6 latchb lat vddd vddd sg13_lv_pmos w=2u l=0.13u $ drives the latch tail and resets
* dynamic latch
XM7 top latchb vddd vddd sg13_lv_pmos w=2u l=0.13u $ twice the first cut's width takes 0.15 ns off the decision at ss_cold
XM8 sidep gaten top vddd sg13_lv_pmos w=8u l=0.2u ng=2 $ longer channel for latch offset
XM9 siden gatep top vddd sg13_lv_pmos w=8u l=0.2u ng=2 $ longer channel for latch offset
XM10 decp decn sidep vddd sg13_lv_pmos w=2u l=0.13u $ regenerative pair
XM11 decn decp siden vddd sg13_lv_pmos w=2u l=0.13u $ regenerative pair
XM12 decp decn vss vss sg13_lv_nmos w=1u l=0.13u $ regenerative pair
XM13 decn decp vss vss sg13_lv_nmos w=1u l=0.13u $ regenerative pair
XM14 decp latchb vss vss sg13_lv_nmos w=0.5u l=0.13u $ reset
XM15 decn latchb vss vss sg13_lv_nmos w=0.5u l=0.13u $ reset
XM16 sidep latchb vss vss sg13_lv_nmos w=0.5u l=0.13u $ reset
XM17 siden latchb vss vss sg13_lv_nmos w=0.5u l=0.13u $ reset
* The latch inputs lift both outputs of the second stage by about 110 mV at tt when the latch tail
* switches on, which nearly cuts off xm32 and xm33 at ff_hot. Their outputs then hold the amplified
* difference on their capacitance while the latch decides. Half a copy of each latch input device,
* switched by latchb, takes part of that charge back. A whole copy switches too early and kicks the other way.
XM26 latchb gaten latchb vddd sg13_lv_pmos w=4u l=0.2u $ cancels half the latch kick on gaten
XM27 latchb gatep latchb vddd sg13_lv_pmos w=4u l=0.2u $ cancels half the latch kick on gatep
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
