# Bootstrap clock doubler with an unloaded node

The first doubler had 3 µm × 3 µm pump capacitors driven straight from dbl, and C3 reached only 1.52 V of 1.62 V at ss_cold (`signoff sim signoff/naiad.toml startup --corner ss_cold`). The precharge node had too little boost, while the other node carried almost nothing but a gate and was lifted to 1.95·vdd, which put 1.85 V across the cross-coupled pair at tt. The doubler now drives both pump capacitors (5 µm × 5 µm) from internal buffers, load each node with a 2 µm × 2 µm MIM so that Cr is a MIM ratio near 0.82, and uses an lvt precharge device.

Every figure in this note is from a schematic simulation; nothing here was drawn or extracted.
