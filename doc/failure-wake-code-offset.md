# Codes sit two above the ideal

The wake run at tt of the sign-off run in this session reached codes that follow its 1 mV a sample ramp but stay exactly 2 above the ideal code from 435 ns to the end of the record at 1510 ns, so the wake row reports no settling. The 0.5 mV staircase at tt of the same run tells an offset from a slipped code apart. Its codes lie 2 above the ideal up to code 20 and 1 or 2 above beyond it, so the channel has an offset of about 1.5 to 2 LSB at its input and no slip. Code 0 never appears, which leaves 31 codes. Counted from 400 ns, after the bias cell has settled, the same record shows no reversal and a code error of 2. The S/H alone has 0.18 mV of offset at tt, so the offset lies in the stages, the flash or the ladder taps. Its cause is not found yet, and the rows all_codes, code_error and wake stay on the pending list.
