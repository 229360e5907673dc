# In-range samples near either end were restored

The restore after a sample beyond full scale erases the S/H's memory of the previous sample, as the design note "Samples beyond full scale read wrong codes and corrupt the next one" describes. On a slow input a restored sample therefore reads lower than an unrestored one, by about the memory of a full-scale step near full scale and by almost nothing near zero. No in-range sample may be restored, and every sample beyond the guard band must be.

## Cause

The first restore flagged with two small dynamic latches that compared the S/H output with vrefh and vrefl themselves, so their threshold was the end of the range within their offset. Their 4/0.2 um inputs and 1/0.13 um regenerative pairs allowed offsets of tens of millivolts at the output. In the clean-clone run at commit f80eff8 they flagged levels of 1.2 to 4.9 mV and of 29.6 to 31.3 mV in 23 of the 30 block runs. On a slow ramp every sample past a latch's trip was read after a restore, which widened the code that held the trip and moved each transition beyond it. The model flagged only beyond the range, so its DNL and INL left that shift out, and no bench read a slow input across a trip.

## Bench

The trip circuit of the linearity bench runs each flag on a servo loop beside the comparators, with the product's bias cell and ladder. The model takes the two trips as the flags' thresholds and restores the sample after every level beyond them. measure.linearity prints each trip referred to the input on a slow ramp, with the draw's own S/H gain and offset, and the rows flag_high_trip and flag_low_trip hold the mean and 3 sigma of the 10 draws at each corner within the guard band, 32 to 36 LSB and -4 to 0 LSB. On the latches, a `signoff sim` run of linearity over two draws at tt on the circuits of commit e3de5e6 put the upper trip at 30.3 and 30.5 LSB and the lower one at -4.3 and -4.0 LSB, and the model's DNL of those draws rose to 0.167 and 0.185 LSB.

## Fix

Each flag is now a first stage of two PMOS pairs into one pair of resistor loads, a second resistor-loaded stage and a small dynamic latch. The first pair compares the S/H output with vrefh or vrefl. The second pair sits on that reference and on the ladder tap l6 or l2, 32 mV inside the range, at the first pair's current density and about a quarter of its current, so it moves the threshold about 8 mV beyond the range at the output, the middle of the guard band. Only the first pair's gate loads the S/H output.

The first pair's area sets the offset, and its gate costs S/H gain at ss_cold, where sh_gain had 0.009 of margin. With 40 fF more on the S/H output, sh_gain at ss_cold fell from 3.929 to 3.915. A servo bench of the two flags alone, run outside the project over 24 draws at each corner, gave the offsets below, with the first stage driving the channel's comparator directly, as the first cut did.

| First pair (um) | Load on the S/H output at tt (fF) | Offset rms at tt, upper and lower flag (mV) |
|---|---|---|
| 4/0.5 | 9.7 | 1.9 and 2.4 |
| 8/0.5 | 17.6 | 1.4 and 1.7 |

With the comparator's own 1/1 um cascodes, the pair's drains sat at 0.57 V, so the lower flag's pair, with its gate at vrefl, ran in triode at ff_hot and its offset was 3.2 mV rms. Cascodes of 8/0.5 um bring the drains to about 0.4 V. Loads of 52 um in place of 78 um put the comparator's inputs near 0.15 V, where its own input pair leaves saturation, and doubled the offsets.

In the block runs of that design at commit 1c6fab9, over 10 draws at each corner, the trips referred to the input had a spread of 0.47 to 0.52 LSB rms and means of 33.65 to 33.98 LSB and -1.97 to -2.34 LSB, since the S/H output sits about 0.8 mV high in every draw. The upper flag's second pair was given a tail of 0.245 of the first pair's and the lower flag's 0.205, in place of 0.225 for both. The servo of one ss_cold draw ran out of reach from its start at vrefh, and the servo now starts at the flag's nominal threshold.

With that centring, three ss_cold draws still failed the servo's check, whose last five decisions were alike. The first stage's 120 kOhm loads into the comparator's input of about 150 fF gave it a bandwidth of 8 MHz, so its output lagged the servo's ramp by about 0.4 mV, and in the channel its decision at the end of p2 still followed the S/H output of p1. Loads of 33 kOhm with four times the current brought it to 30 MHz at a gain of 3.5 and held the offsets, but the pair's gate charge at 8 uA a side took sh_gain at ss_cold to 3.921. A second stage of 4/0.5 um at 16 uA then drove the comparator, and the first stage kept its 4 uA and its 120 kOhm loads.

With the second stage, at commit cd9c967, sh_gain at ss_cold was 3.925 and the block runs gave trips of 33.17 to 35.19 LSB and -3.83 to -0.90 LSB over mean and 3 sigma at the three corners, with a spread of 0.28 to 0.30 LSB rms for the upper flag and 0.40 to 0.42 LSB for the lower one, where the first stage's lag had added to both. Tails of 0.23 and 0.18 of the first pair's centred both trips at ff_hot, the corner nearest a limit.

In the clean-clone run at commit 4e62730 that design missed overrange_recovery at ss_cold, where the sample of 30 mV after one of -300 mV read 0. Traced in the channel, the S/H output fell from 0.71 V to the bottom rail late in p2, and the lower flag's second stage reached -345 mV, the right sign, about 10 ns before the latch clock. The comparator behind it, whose own two stages still held the previous decision, decided inside, so the S/H was not restored. The second stage now drives a small dynamic latch, the first restore's, at 4 uA into 120 kOhm loads, which decides at the clock edge from what the stages hold, and the two stages divide its offset by about 25.

## Result

In the clean-clone run at commit 8cd67a9 the upper flag trips at 32.33 to 35.88 LSB and the lower one at -3.65 to -0.85 LSB over mean and 3 sigma at the three corners, no block run flagged an in-range level, and the sample after -300 mV reads within 1 LSB at every corner. The flags' gates on the S/H output took sh_gain at ss_cold from 3.929 to 3.923, 0.003 above its limit, and the S/H's memory of a full-scale previous sample from 0.227, 0.529 and 0.142 LSB to 0.281, 0.572 and 0.173 LSB at tt, ss_cold and ff_hot in the mean of 10 draws. The model restores no in-range sample in any draw, and its DNL and INL are those of the datasheet. In the same run the noise deck's p2 state at ss_cold found no operating point with the flags' latches held latched, and the deck now holds them in reset, as they sit in most of p2, where `signoff sim` of sh_noise on the circuits of commit 189becc gave 236.7 uV at ss_cold and the clean-clone run's 254.5 and 275.7 uV at tt and ff_hot.
