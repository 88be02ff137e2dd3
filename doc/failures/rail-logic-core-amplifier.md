# Core error amplifier in the logic LDO

The next logic LDO kept the core's degenerated error amplifier, scaled to 2.2 µA a side with about 100 kΩ between the sources and a 16 × 4 µm lvt mirror. It met the phase margin (63 to 77°), but at ff_hot vddl sat at 1.410 V at idle load, 4.4 % high, and after a release at 1.30 V the rail ran on to 1.51 V at ss_cold.

Both came from the amplifier. The degeneration lets the pair steer its tail only with about 0.2 V at its inputs, so at ff_hot, where the lvt pass device needs its gate within 0.1 V of vdd at idle, the output device of the mirror left saturation. After the release the tap sat below vref, and the mirror node (about 1 pF of lvt gate on 3 µA) took some 150 ns to come back, while the pass gate was held 0.2 V below the replica level and the pass device charged the rail.

The amplifier is now an undegenerated pair on 1.4 µA (Gm 16 µS) with an 8 × 2 µm lvt mirror, Rz = 100 kΩ and Cz = 20 pF. With the replica still sized for 22 µA the integrator then took 1.5 µs to slew the gate up, and vddl crept to 1.39 V at tt. The replica now sets about 6 µA, close to the idle load and the divider together. The start-up peak is 1.356 to 1.373 V and the level at idle and peak load is within 0.52 % at every corner.

Every figure here is from the schematic (scratch runs of the rail bench and of the logic LDO alone on the ramp).
