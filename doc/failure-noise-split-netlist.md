# The noise estimate found no capacitors after the split

After the sample-and-hold was split into ota_sh and sh_network, measure.sh_noise still took its switches and capacitors from the lines of sh_core, which now hold only the two instances and the joint's wiring. It found no feedback capacitor and stopped with a division by zero at tt, so the sh_noise row gave no value. The estimate now freezes the lines of sh_network, takes the amplifier, the instance and the joint's wiring from sh_core, and finds xm and xp as the nets on the amplifier's inputs. A netlist without one of the three subcircuits, or with a line it can't freeze, makes the bench exit with an error.
