# Outer columns of the array unequal between a1 and b1

In the first placement every group took whole columns in mirror pairs about the centre, and both outer columns of the active array went to a1. Each row's metal4 top-plate strap steps down at its ends to reach the side spines, and that step passes over the outer column's bottom plates. It coupled about 1.35 fF more top-plate charge into a1 than into b1, which makes the MSB step 0.13 units heavier than the sum of the other steps on one side only.

Now a1 and b1 each take six full columns and two half columns, the outer columns and their images, so each sees the strap ends over the same length. The two groups then differ by 0.05 fF (113.03 fF against 112.98 fF of coupling from their bottom plates to the top plate), about 0.88 fF a unit as for every other group, and the extracted array's worst DNL is 0.10 LSB at tt.

The coupling figures are from scratch extractions of both placements with Magic, and the DNL from `signoff sim signoff/cdac.toml array --corner tt` on the present layout.
