# Bootstrap phase logic kicked past the rails

The first bottom-plate enable was a NOR whose series PMOS midpoint floated and was kicked to 2.15 V, which put 2.17 V across one PMOS at tt in a scratch run of the startup bench with vip at 1.5 V. The long-channel inverter that replaced it for the delay was worse, because its channel capacitance coupled the trk edge into its weakly driven output and took trk_d1 0.6 V past the rail (2.63 V at ff_hot). The delay now comes from a minimum inverter into a 5 µm × 5 µm MIM, and the enable is a NAND with the trk device at the bottom of its stack.

Every figure in this note is from a schematic simulation; nothing here was drawn or extracted.
