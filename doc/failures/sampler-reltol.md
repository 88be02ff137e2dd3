# Sampler SFDR read at ngspice's default tolerance

The sampler bench ran at ngspice's default reltol of 1e-3, and with the pair on the 1.6 V core rail it read 75.6 dB at tt. A scratch rerun of the same deck at reltol 1e-4 read 81.9 dB, and resizing trials at 1e-3 gave figures from 62 dB to 85 dB for small changes of the main switch and C3 that should have moved it by a few dB. A relative tolerance of 1e-3 lets the held voltage err by about 1 mV in 1 V, which is the size of the spurs being measured (70 dB below 1 V is 0.3 mV). The pair bench showed the same, 95.7 dB at 1e-3 where 1e-4 and 1e-5 agree on 74.6 dB at ff_hot.

The sampler and pair benches now set reltol to 1e-4. To pay for it, both read 64 frames with the tone in bin 31 instead of 128 frames with the tone in bin 63, which keeps the tone near Nyquist and the third harmonic in band. The earlier sampler figures of the README (82.47 to 91.8 dB) were taken at 1e-3 and are not to be trusted.

Every figure here is from the schematic of the pair and the other blocks, with the kit cells extracted: 75.6 dB from `signoff sim signoff/naiad.toml sampler --corner tt` of 2026-12-25, 81.9 dB and the resizing trials from scratch reruns of that run's deck, and the pair figures from scratch reruns of the pair bench's deck.
