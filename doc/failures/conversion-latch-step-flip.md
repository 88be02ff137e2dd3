# A latch flipped by the time step at ss_cold

With the comparator's gate charge in the model, `model_agreement` at ss_cold went from 1 to 2 LSB, on the level +0.151172 V alone. The transistors gave 575 there, 1.58 LSB off their own endpoint line, while the mirror level −0.151172 V gave 446 as the model predicts.

We reran that level with the comparator's nodes saved. The fourth decision was correct on +2.9 mV at the latch input and had held for 92 ns. Then the StrongARM's latch nodes swapped within one 0.43 ns time step, with nothing changing at its inputs, and the logic loaded the flipped bit at the next edge. With a 1 ns step ceiling, or with trtol 1 at the 2 ns ceiling, the latch holds and the level converts to 577, the model's code. So the flip is numerical. Gear integration at a 2 ns ceiling let the step grow over the quiet latch until the held state was lost.

The conversion decks now run with a 1 ns step ceiling at trtol 3. The whole conversion bench at ss_cold then gave `model_agreement` 0 and a level error of 0.42 LSB, and it took 36.7 CPU-minutes against 33.0 at the 2 ns ceiling.

The drawn array showed the same flip on another level. With the array extracted, `signoff sim signoff/naiad.toml conversion --corner ss_cold` at the 2 ns ceiling gave 446 at −0.151172 V against the model's 445, and at the 1 ns ceiling 445, with all eight levels agreeing with the model and a level error of 0.418 LSB (35.5 CPU-minutes). Scratch reruns of those eight level decks at a 0.5 ns ceiling gave the same eight codes (52, 183, 314, 445, 578, 709, 840 and 971), so the 1 ns ceiling is converged on the decisions there. At tt and ff_hot the drawn array's runs at the 2 ns ceiling (`signoff sim signoff/naiad.toml conversion` at each corner) and at 1 ns (the clean-clone `.ci/run` of commit f53791b) gave the same eight codes, 50 to 973 at tt and 46 to 977 at ff_hot.

The figures up to that paragraph are from scratch reruns of the conversion bench at ss_cold with the array from its schematic and the bootstrap pair and kit cells extracted, before the drawn array was taken into the runs.
