# Plain telescopic OTA reached only 40 to 46 dB

The first ota_sh was a plain telescopic cascode with a low-voltage cascode mirror, and its open-loop gain was 36 to 46 dB across the corners against 62 dB asked at ff_hot. The sg13_lv devices have an intrinsic gain of only 10 to 30 at the 0.1 to 0.3 V of drain-source voltage that the 1.14 V stack leaves each device, and the NMOS side was the weaker one. Both output cascodes are now gain boosted, the NMOS one by a folded PMOS-input booster and the PMOS one by an NMOS pair whose output is shifted down to the cascode gate by a source follower. The gain at an output of 0.3 V is now 63.7 dB at ff_hot for ota_sh and 60.7 dB for ota_st.
