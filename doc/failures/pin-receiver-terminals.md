# Pin receiver pass device with its terminals out of order

The first pin receiver listed the pass device as `XM1 pin inner vdda vss`, which in the kit's drain, gate, source, bulk order puts the gate on the inner node and the source on vdda. In a scratch run of the startup deck at tt the inner node sat at vdda whatever the pin did, so the logic never left its first state and the bench found no track phase at all.

The device is now `XM1 inner vdda pin vss`, with its gate on vdda, and in the same scratch run the clock, reset and start pins came through to the core with rail-to-rail edges.

Every figure here is from the schematic, with the kit cells extracted, in a scratch run of the deck that `signoff sim build/scratch.toml startup --corner tt` wrote on 2026-12-25 (a behavioural stand-in for the LDO, not kept).
