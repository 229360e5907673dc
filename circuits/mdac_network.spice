* mdac_network
.subckt mdac_network vss in out vrefh vrefl sum dark t0 t1 ps pse pa vdda

* summing node reset to unity gain while sampling
xsrst sum pse out vss sg13_lv_nmos w=0.5u l=0.13u  $ summing-node switch near vrefl, opens first

* dark node takes the same reset charge, so it cancels as common mode at the amplifier
xsdark dark pse vrefl vss sg13_lv_nmos w=0.5u l=0.13u  $ identical to xsrst
xcd1 dark vrefl cap_cmim w=4.03u l=4.03u  $ four units match the summing node
xcd2 dark vrefl cap_cmim w=4.03u l=4.03u
xcd3 dark vrefl cap_cmim w=4.03u l=4.03u
xcd4 dark vrefl cap_cmim w=4.03u l=4.03u

* sampling capacitors, two halves of Cs and two units of Cf, all alike
xcsa sum ba cap_cmim w=4.03u l=4.03u  $ 25 fF unit, half of Cs
xcsb sum bb cap_cmim w=4.03u l=4.03u
xcfa sum bf cap_cmim w=4.03u l=4.03u  $ Cf = Cs for a gain of 2
xcfb sum bf cap_cmim w=4.03u l=4.03u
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

* estimated wiring of the bottom plates
xwba ba vss cparasitic c=4f  $ bottom plate of a 25 fF unit
xwbb bb vss cparasitic c=4f
xwbf bf vss cparasitic c=8f  $ two units
xwra ra vss cparasitic c=1f
xwrb rb vss cparasitic c=1f
.ends mdac_network
