# Codes sit two above the ideal

The wake run at tt of the sign-off run in this session reached codes that follow its 1 mV a sample ramp but stay exactly 2 above the ideal code from 435 ns to the end of the record at 1510 ns, so the wake row reports no settling. The 0.5 mV staircase at tt of the same run tells an offset from a slipped code apart. Its codes lie 2 above the ideal up to code 20 and 1 or 2 above beyond it, so the channel has an offset of about 1.5 to 2 LSB at its input and no slip. In that run code 0 never appeared, which left 31 codes. In the clean-clone CI run, with the staircase starting after the bias has settled, code 0 appears once, at the lowest step of -1.25 mV, so all_codes is met only by that step. The codes show no reversal there and a code error of 2. The S/H alone has 0.18 mV of offset at tt, so the offset lies in the stages, the flash or the ladder taps. Its cause is not found yet, and the rows code_error and wake stay on the pending list.
