# Kit cells inside the logic simulated without junctions

The configuration lists every kit cell of the logic with its extraction by Magic, because the kit's own SPICE of the standard cells has no junction areas. The README and the tool notes took it that every bench simulates them so. A look into the stress run's netlist showed otherwise: `sar_logic` was itself a listed cell, and signoff wrote its schematic together with the kit's own SPICE of every cell that it instantiates (`w=420000u`, no `ad` or `as`). Only the kit cells that a bench named outside the logic (`and3_1`, `buf_2`, `buf_4`) came extracted. The lightly loaded flip-flop of the `cell_stress` bench took the same path, since its configuration listed `sar_logic` too.

A listed parent hides its children's layouts, so `sar_logic` is now a parent like `naiad_adc`. The command benches add `spice/sar_logic.spice` to the parents that they write into their decks, the startup deck includes it, and every kit cell that it uses is listed in the `cell` lists and in `[library]`. The runner's check that each kit cell of a deck comes from the configuration's netlist now covers the logic's cells too.

At tt the whole-ADC stress run read 1.863 V as its worst logic device before (drain-source of a device inside the cell `x46`) and has no logic device among its twelve worst after, all of them under 1.805 V. The extracted flip-flop of `cell_stress` reads 1.589 V. The extraction adds about a third to the CPU time of a whole-ADC run: the stress bench went from 7.06 to 9.26 CPU-minutes at tt, and the eight conversion levels with their block runs took 27.71 CPU-minutes.

The figures are from `signoff sim signoff/naiad.toml stress --corner tt`, `cell_stress --corner tt` and `conversion --corner tt`, before and after the change, with the project's blocks from their schematics and the bootstrap pair extracted.
