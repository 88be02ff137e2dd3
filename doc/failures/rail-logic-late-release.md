# Logic rail released late by a slow bias node

The first logic LDO copied the core's start-up path: a comparator on a tap one unit below vddl (release at 1.246 V) with two bias units of tail, and ten 2 × 2 µm bias units pulling start low. In a scratch deck from the one-period ramp at tt the tap crossed vref at 153 ns, but start fell only at 163 to 166 ns, and vddl, rising at 17 mV per ns behind vdd, reached 1.487 V against the 1.40 V limit (R32).

The bias node was the cause. About 96 µm² of mirror gate hung on vbn, which its 2 µA could not charge within the ramp, so at the release vbn was 0.58 V against 0.69 V settled, and the pull-down of start carried 4 µA instead of 22 µA. The comparator's inputs on the high-impedance divider added a lag of about 35 mV.

The mirrors on vbn are now 1 × 1 µm units, about 20 µm² in all, the pull-down of start is about twenty units at L = 0.5 µm, and four more units join the comparator's tail while start is high. Start now falls about 2 ns after the tap crosses vref, and vddl lands between 1.29 and 1.33 V at every corner.

Every figure here is from the schematic (scratch decks of the logic LDO alone on the ramp).
