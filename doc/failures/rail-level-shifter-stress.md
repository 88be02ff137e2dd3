# Level shifter nodes past the rails at ff_hot

The first level shifter had NMOS pull-downs with their gates on the input and cascodes on vlogic, into a cross-coupled PMOS pair on vdd. In a scratch ngspice deck at ff_hot with 30 fF on the output, the falling input edge coupled through the pull-down into x and took it to -0.096 V, so the cross-coupled PMOS saw 2.08 V. Moving the input to the pull-down sources (gates on vlogic) and gating the output NMOS from the vlogic side brought the worst case to 2.007 V (x and xb still reach about -0.03 V and 2.03 V through the cross-coupled pair's own coupling). That still misses the 2.0 V limit and is open.

This shifter went up to vdd and is no longer used. The logic rail's shifter, `level_up`, goes from vddl to vdda, and its own failure is in the note "Level shifter nodes pulled under ground by their own pull-downs".

Every figure in this note is from a schematic simulation; nothing here was drawn or extracted.
