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
