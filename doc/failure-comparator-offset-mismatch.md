# Comparator offsets under mismatch far above the plan's budget

The plan gave the stage comparators 12 mV and the flash comparators 5 mV of offset, systematic plus three sigma, from a preamplifier pair of 0.8 mV sigma. The linearity bench measures each comparator's trip point on a servo loop in every draw. Over the first 20 draws of `make records` the model's DNL reached 0.77 LSB and its INL 0.82 LSB at ff_hot. That servo could move the input no more than about 12 mV from the tap, and in several draws it stopped there without a trip, which the bench did not then notice. It now reaches about 30 mV and fails a draw whose comparator never changes its mind at the end. Trial runs of the comparators alone found trips beyond 20 mV at ff_hot.

Trial runs of the nine servo comparators alone, 16 to 20 draws each, gave an offset sigma of 4.2 mV at tt and 7.2 mV at ff_hot. Runs with mismatch left on in one group of devices at a time, eight draws at ff_hot, split the 7.2 mV as follows.

| Devices with mismatch | Offset sigma at ff_hot (mV) |
|---|---|
| regenerative PMOS pair XM10, XM11 | 5.5 |
| regenerative NMOS pair XM12, XM13 | 3.1 |
| latch inputs XM8, XM9 | 2.7 |
| kick cancellation XM26, XM27 | 1.4 |
| latch resets XM14 to XM17 | 0.8 |
| preamplifier pair XM1, XM2 | 0.8 |
| cascodes, loads, tail and clock | 0.6 together |

The run of the set-reset latch's group gave no record. The latch's own mismatch reaches the input nearly undivided. The resistor loads cap the preamplifier's gain at 4 to 5, since it is the output level over n kT/q in weak inversion, and the latch kick lifts both outputs by about 300 mV and cuts the cascodes off just when the latch decides.

Three resizings of the latch were tried at ff_hot, and none is kept.

| Trial | Offset sigma at ff_hot (mV) |
|---|---|
| as drawn | 7.0 to 7.2 |
| every latch device 2 to 4 times the area, XM7 and the clock inverter twice as wide | 6.9 |
| regenerative pairs at l = 0.3 um in place of 0.13 um | 9.8 |
| latch inputs and kick cancellation three times as wide, XM7 likewise | 8.1 |

In the first trial the regenerative PMOS share fell only from 5.5 to 4.6 mV and the NMOS share rose from 3.1 to 3.8 mV, so a larger latch also loads and kicks the preamplifier more. The comparator needs a preamplifier that keeps its gain through the latch kick, a second gain stage or a buffer between the preamplifier and the latch. Until then the dnl and inl rows stay on the pending list.

## The fix

The comparator now has a second resistor-loaded stage between the preamplifier and the latch. Its PMOS pair takes the preamplifier's outputs, and its outputs drive the latch inputs and the kick cancellation devices, so the latch kick lands on the second stage and the preamplifier's outputs stay put. Runs of the nine servo comparators alone (benches/trips.sp with the product's bias cell, fixed seeds, 12 draws) gave the following rms trip offsets, with the stage comparators' six and the flash's three apart.

| Trial | tt (mV) | ss_cold (mV) | ff_hot, stage and flash (mV) |
|---|---|---|---|
| second pair 8/1 um, 100 kOhm loads | | | 2.09 and 1.96 |
| second pair 16/0.5 um in weak inversion | | | 1.66 and 1.60 |
| the same with the first pair at 32/0.5 um, not kept | | | 2.82 and 2.75 |
| second pair 16/0.5 um, 150 kOhm loads, kept | 0.86 and 0.89 | 0.82 and 0.88 | 1.27 and 1.33 |

With the kept circuit, runs at ff_hot with mismatch left on in one group of the comparator's devices at a time (8 draws, the other groups with mm_ok=0, the resistors and the bias cell keeping theirs) gave the following.

| Devices with mismatch | Offset rms at ff_hot, stage and flash (mV) |
|---|---|
| first pair XM1, XM2 | 1.01 and 0.84 |
| second pair XM32, XM33 | 0.61 and 0.74 |
| tails and cascodes | 0.57 and 0.74 |
| regenerative NMOS pair XM12, XM13 | 0.55 and 0.62 |
| latch inputs XM8, XM9 | 0.53 and 0.54 |
| regenerative PMOS pair XM10, XM11 | 0.52 and 0.67 |
| resets XM14 to XM17 | 0.40 and 0.44 |
| clock, latch tail and set-reset latch | 0.40 and 0.45 |
| kick cancellation XM26, XM27 | 0.40 and 0.39 |

The last three groups sit at the floor of about 0.40 mV that the resistors and the bias cell leave. Taken above that floor in quadrature, the latch's groups now give about 0.7 mV together at ff_hot where they gave about 7 mV, and the first pair is the largest share. The kit's mismatch model varies each device's length by a fixed 2 nm whatever its area, which may be why the shorter first pair of the third trial was worse.
