* bias
.subckt bias vdda vss en vbp vcp vcn
* enable inverter
XMI1 enable_bar en vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum logic device
XMI2 enable_bar en vdda vdda sg13_lv_pmos w=0.6u l=0.13u $ twice the nmos for a mid threshold
* beta multiplier
XMP1 core vbp vdda vdda sg13_lv_pmos w=1u l=1u $ unit of the vbp convention, 2 uA at tt
XMP2 vbp vbp vdda vdda sg13_lv_pmos w=1u l=1u $ diode that defines vbp
XMN1 core core vss vss sg13_lv_nmos w=20u l=1u ng=5 $ weak inversion keeps gm constant over temperature
XMN2 vbp core degeneration vss sg13_lv_nmos w=160u l=1u ng=40 $ eight times xmn1
XR1 degeneration foot vss rppd w=0.5u l=70.5u b=0 $ sets 2 uA at tt
XMN11 foot en vss vss sg13_lv_nmos w=2u l=0.13u $ cuts the leakage of xmn2 in standby, 1 mV drop when on
* nmos cascode bias
XMP3 vcn vbp vdda vdda sg13_lv_pmos w=1u l=1u $ 2 uA
XMN3 vcn vcn replica vss sg13_lv_nmos w=1.07u l=0.3u $ current density of the ota nmos cascodes
XR2 replica vss vss rppd w=0.5u l=125u b=0 $ 0.13 V at tt for the mirror drains, tracks the tail current
* pmos cascode bias
XMP4 vcp vbp vdda vdda sg13_lv_pmos w=2u l=1u ng=2 $ 4 uA
XR3 vcp vcp_return vss rppd w=0.5u l=73u b=0 $ 0.12 V cold to 0.20 V hot, the pair gets the headroom when cold and the output cascode when hot
XMN5 vcp_return en vss vss sg13_lv_nmos w=1u l=0.13u $ opens the resistor in standby, small for low leakage
* decoupling
XC2 vcp vss cap_cmim w=25.7u l=25.7u $ 1 pF keeps the cascode gates quiet above the pole it makes with xr3
XC3 vcn vss cap_cmim w=18.2u l=18.2u $ 0.5 pF, small enough to charge from 2 uA within 150 ns
* standby levels
XMP5 vbp en vdda vdda sg13_lv_pmos w=0.5u l=0.13u $ tails off
XMP6 vcp en vdda vdda sg13_lv_pmos w=0.5u l=0.13u $ pmos cascodes off
XMN6 vcn enable_bar vss vss sg13_lv_nmos w=0.5u l=0.13u $ nmos cascodes off
XMN7 core enable_bar vss vss sg13_lv_nmos w=0.5u l=0.13u $ holds the core off
* start-up
XMP7 kick en vdda vdda sg13_lv_pmos w=0.3u l=0.13u $ precharges the kick node in standby
XC1 vdda kick cap_cmim w=5u l=5u $ couples a supply ramp onto the kick node
XMN8 kick vcn vss vss sg13_lv_nmos w=0.5u l=1u $ long device clears the kick node early in the vcn rise
XMN9 vbp kick start vss sg13_lv_nmos w=0.15u l=4u $ weak pull limits the start current
XMN10 start en vss vss sg13_lv_nmos w=0.3u l=0.13u $ no start current in standby
.ends
