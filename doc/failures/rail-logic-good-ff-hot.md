# Logic rail-good trip at 1.23 V at ff_hot

With its polarity fixed, the rail-good flag of the logic LDO tripped at 1.294 V at tt and ss_cold but at 1.228 V at ff_hot, below the 1.28 V of the slowest Liberty view (R33). Its second stage was an lvt PMOS of W/L = 4 against a fifth of a bias unit. At 125 °C the lvt threshold is near zero, so this device turned on while the first stage's output was still 0.1 V below vdd, about 63 mV of tap voltage before the first stage balanced.

The second-stage PMOS now has the W/L of the first stage's loads (1 × 2 µm against their 4 × 8 µm) and works against half the tail current, so it turns where the first stage balances. The trip is 1.296 V at every corner. Fixed-seed mismatch runs (30 samples at tt, 20 at ss_cold and at ff_hot) gave a sigma of 1.8 to 2.0 mV, so 3 sigma stays 10 mV inside the window.

Every figure here is from the schematic (`signoff sim signoff/naiad.toml rail` at each corner, and a scratch deck of the forced-rail sweep with mismatch).
