* reference ladder
.subckt ladder vrefh vrefl l2 l3 l4 l5 l6 en vss
* string of eight equal segments
XR8 vrefh l7 vss rppd w=1u l=15u b=0 ; 3.9 kOhm keeps the string near 4 uA
XR7 l7 l6 vss rppd w=1u l=15u b=0 ; equal to every segment
XR6 l6 l5 vss rppd w=1u l=15u b=0 ; equal to every segment
XR5 l5 l4 vss rppd w=1u l=15u b=0 ; equal to every segment
XR4 l4 l3 vss rppd w=1u l=15u b=0 ; equal to every segment
XR3 l3 l2 vss rppd w=1u l=15u b=0 ; equal to every segment
XR2 l2 l1 vss rppd w=1u l=15u b=0 ; equal to every segment
XR1 l1 bottom vss rppd w=1u l=15u b=0 ; equal to every segment
* standby switch at the low end
XM1 bottom en vrefl vss sg13_lv_nmos w=40u l=0.13u ng=8 ; 60 ohm at ss_cold keeps tap 2 within 0.3 mV
.ends
