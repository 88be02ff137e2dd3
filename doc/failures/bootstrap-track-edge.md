# Boost capacitor bottom plate kicked below ground at track

When the bottom-plate ground of C3 was released with trk, the top switch dumped C3 charge into the main gate while the bottom plate floated, and the plate went to −0.48 V at ff_hot (scratch run of the startup bench with vip at 1.5 V), which put 2.36 V across the start device. The ground is now released about 0.4 ns after trk and the ground device is 8 µm wide. The plate still dips by about 70 mV, so the ground device sees 2.05 V at ff_hot, and this remains open.

Every figure in this note is from a schematic simulation; nothing here was drawn or extracted.
