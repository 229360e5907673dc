* mdac
.subckt mdac vdda vss in out vrefh vrefl t0 t1 ps pse pa vbp vcp vcn

* amplifier, reset to unity gain while sampling
xamp vdda vss vrefl sum out vbp vcp vcn ota_st
xsrst sum pse out vss sg13_lv_nmos w=0.5u l=0.13u  $ summing-node switch near vrefl, opens first

* sampling capacitors, two halves of Cs and Cf
xcsa sum ba cap_cmim w=4.03u l=4.03u  $ 25 fF, half of Cs
xcsb sum bb cap_cmim w=4.03u l=4.03u  $ 25 fF, other half
xcf sum bf cap_cmim w=5.72u l=5.72u  $ 50 fF, Cf = Cs for a gain of 2
xsia ba ps in vss sg13_lv_nmos w=2u l=0.2u  $ 2.6 kOhm at 0.47 V and ss_cold, within 10 kOhm
xsib bb ps in vss sg13_lv_nmos w=2u l=0.2u
xsif bf ps in vss sg13_lv_nmos w=2u l=0.2u
xsfo bf pa out vss sg13_lv_nmos w=2u l=0.2u  $ flips Cf around the amplifier

* reference selection for each half
xsra ba pa ra vss sg13_lv_nmos w=1u l=0.2u  $ series pair stays under the 20 kOhm budget
xsrb bb pa rb vss sg13_lv_nmos w=1u l=0.2u
xsah ra t0 vrefh vss sg13_lv_nmos w=1u l=0.2u
xsal ra t0b vrefl vss sg13_lv_nmos w=1u l=0.2u
xsbh rb t1 vrefh vss sg13_lv_nmos w=1u l=0.2u
xsbl rb t1b vrefl vss sg13_lv_nmos w=1u l=0.2u

* decision complements
xi0n t0b t0 vss vss sg13_lv_nmos w=0.3u l=0.13u  $ drives two switch gates only
xi0p t0b t0 vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xi1n t1b t1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xi1p t1b t1 vdda vdda sg13_lv_pmos w=0.6u l=0.13u

* estimated wiring
xwsum sum vss cparasitic c=3f
xwout out vss cparasitic c=6f
xwba ba vss cparasitic c=4f  $ bottom plate of a 25 fF unit
xwbb bb vss cparasitic c=4f
xwbf bf vss cparasitic c=6f
xwra ra vss cparasitic c=1f
xwrb rb vss cparasitic c=1f
.ends mdac
