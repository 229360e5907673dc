# Comparator bench read its near-threshold delays from a wrong first decision

The first comparator_check that measured the delay at 10 uV and 0.1 mV found no rise of q at tt. Each of those runs began with a decision at the overdrive below the trip point, taken straight from the operating point, where the set-reset latch sat balanced with q and qb at 0.59 V. That first decision went high at 122 uV below the trip point, so q never rose at the measured decision. Each run now begins with a decision 1 mV from the trip point, and an .ic starts the set-reset latch low, so every run starts alike.
