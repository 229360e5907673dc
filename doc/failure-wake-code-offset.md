# Codes sit two above the ideal

The wake run at tt of the sign-off run recorded with commit 8d49159 reached codes that follow its 1 mV a sample ramp but stay exactly 2 above the ideal code from 435 ns to the end of the record at 1510 ns, so the wake row reports no settling. The 0.5 mV staircase at tt of the same run tells an offset from a slipped code apart. Its codes lie 2 above the ideal up to code 20 and 1 or 2 above beyond it, so the channel has an offset of about 1.5 to 2 LSB at its input and no slip. In that run code 0 never appeared, which left 31 codes. In the clean-clone CI run, with the staircase starting after the bias has settled, code 0 appears once, at the lowest step of -1.25 mV, so all_codes is met only by that step. The codes show no reversal there and a code error of 2. The S/H alone has 0.18 mV of offset at tt, so the offset lies in the stages, the flash or the ladder taps. Its cause is not found yet, and the rows code_error and wake stay on the pending list.

The cause was the MDAC reset switch. It opened on a single-ended summing node and left its channel charge on Cf, which raised every residue of stage 1 by about 8.5 mV at tt, about 1.9 LSB at the input over the three stages. Each stage now has a dark node on the amplifier's other input, reset by an identical switch on the same phase, so the two charges cancel as common mode. In `signoff sim signoff/emmpipe.toml stage_residue --corner tt` the residue offsets are now 0.18, 0.11 and -0.12 mV for the three stages, and 0.21, 0.24 and -0.08 mV at ss_cold.
