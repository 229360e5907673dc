# Long records of the model

This file is written by `make records` (model/records.py) from the linearity runs in build/records/linearity. Each draw is one run of the linearity bench, whose block simulations feed the model. The noisy histogram uses a ramp of 2000 samples an LSB. The sine test holds 4099 samples, 67 cycles of 15.5 LSB around mid-scale. Noise is the sample-and-hold's input-referred figure from sh_noise at 85 C at each corner, with the kT/C of each stage's 100 fF at the corner's temperature. The specification's limit for DNL and INL is 0.5 LSB.

| Corner | Draws | Failed | Worst DNL (LSB) | Worst INL (LSB) | Worst DNL with noise | Worst INL with noise | Lowest SINAD (dB) | Lowest ENOB |
|---|---|---|---|---|---|---|---|---|
| tt | 20 | 0 | 0.633 | 0.651 | 0.612 | 0.650 | 27.36 | 4.25 |
| ss_cold | 20 | 0 | 0.443 | 0.481 | 0.454 | 0.481 | 27.67 | 4.30 |
| ff_hot | 20 | 0 | 0.985 | 1.073 | 0.973 | 1.071 | 26.57 | 4.12 |

Failures:

- tt draw 8: DNL 0.633 LSB, INL 0.651 LSB
- ff_hot draw 10: DNL 0.559 LSB, INL 0.591 LSB
- ff_hot draw 12: DNL 0.708 LSB, INL 0.708 LSB
- ff_hot draw 13: DNL 0.932 LSB, INL 1.073 LSB
- ff_hot draw 14: DNL 0.501 LSB, INL 0.632 LSB
- ff_hot draw 16: DNL 0.531 LSB, INL 0.577 LSB
- ff_hot draw 20: DNL 0.542 LSB, INL 0.530 LSB
- ff_hot draw 8: DNL 0.985 LSB, INL 1.009 LSB
