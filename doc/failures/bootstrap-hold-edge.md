# Top switch and shield overstressed at the hold edge

With the bottom-plate ground delayed at both edges, the main gate was discharged to ground while the bottom plate of C3 still floated near 0.6 V, so the top plate stayed at vdd plus a PMOS threshold and the top switch saw 2.19 V at ff_hot and 2.41 V at ss_cold (scratch runs of the startup bench with vip at 1.5 V). The enable is now NAND(trk, trk_late), which rises with trk through a 4 µm pull-up, so C3 comes down together with the gate. The same ss_cold run showed 2.10 V across the shield on the discharge edge with the shield and the discharge device of equal width, and the shield is now twice as wide.

Every figure in this note is from a schematic simulation; nothing here was drawn or extracted.
