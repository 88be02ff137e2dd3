# Core rail bleeder of fixed bias units

The first bleeder on vdda was two bias units, about 6 µA at ff_hot. An operating point of the core LDO alone with no load at ff_hot still gave 1.691 V, 5.5 % over its level at idle load. The error amplifier's degeneration keeps some current in the vref side of the pair, so the output device of its mirror leaves saturation and the pass gate stops about 0.12 V below vdd, where the lvt pass device passes 8.4 µA at 125 °C (1.3 µA even with its gate at vdd). A fixed bleeder large enough for that would also draw over 10 µA at tt, twice the budget of both bleeders together.

The bleeder now copies the leakage of an off lvt device of a seventh of the pass width through a mirror of gain 40. It draws about 17 µA at ff_hot and 20 nA at tt, and with no load vdda stays at 1.634 V, 1.9 % over its level at idle load. A gain of 30 gave 1.647 V (2.7 %), too close to the 3 % limit.

Every figure here is from the schematic (scratch operating points of the core LDO alone, then `signoff sim signoff/naiad.toml rail --corner ff_hot`).
