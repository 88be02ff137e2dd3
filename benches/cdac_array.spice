naiad-sampler CDAC array bench
* One side's array alone. Each bottom plate in turn steps from 0 to vref
* with the top plate floating, and an AC current into the top plate gives its
* whole capacitance, so each group's capacitance follows from its step.

* array, top plate floating on a bleed that only sets its level
Xarray top p_a1 p_a2 p_a3 p_a4 p_a5 p_a6 p_a7 p_a8 p_b1 p_b2 p_b3 p_b4 p_b5 p_b6 p_b7 p_b8 p_u9 0 cdac_array
Rbleed top 0 1e15
Imeter 0 top dc 0 ac 1

* bottom plates, one step each, 20 ns apart
Va1 p_a1 0 pwl(0 0 20n 0 21n {vref})
Va2 p_a2 0 pwl(0 0 40n 0 41n {vref})
Va3 p_a3 0 pwl(0 0 60n 0 61n {vref})
Va4 p_a4 0 pwl(0 0 80n 0 81n {vref})
Va5 p_a5 0 pwl(0 0 100n 0 101n {vref})
Va6 p_a6 0 pwl(0 0 120n 0 121n {vref})
Va7 p_a7 0 pwl(0 0 140n 0 141n {vref})
Va8 p_a8 0 pwl(0 0 160n 0 161n {vref})
Vb1 p_b1 0 pwl(0 0 180n 0 181n {vref})
Vb2 p_b2 0 pwl(0 0 200n 0 201n {vref})
Vb3 p_b3 0 pwl(0 0 220n 0 221n {vref})
Vb4 p_b4 0 pwl(0 0 240n 0 241n {vref})
Vb5 p_b5 0 pwl(0 0 260n 0 261n {vref})
Vb6 p_b6 0 pwl(0 0 280n 0 281n {vref})
Vb7 p_b7 0 pwl(0 0 300n 0 301n {vref})
Vb8 p_b8 0 pwl(0 0 320n 0 321n {vref})
Vu9 p_u9 0 pwl(0 0 340n 0 341n {vref})

.control
save v(top) v(p_a1)
tran 0.1n 360n 0 1n
meas tran step_v find v(p_a1) at=359n
meas tran before_a1 find v(top) at=19n
meas tran after_a1 find v(top) at=35n
meas tran before_a2 find v(top) at=39n
meas tran after_a2 find v(top) at=55n
meas tran before_a3 find v(top) at=59n
meas tran after_a3 find v(top) at=75n
meas tran before_a4 find v(top) at=79n
meas tran after_a4 find v(top) at=95n
meas tran before_a5 find v(top) at=99n
meas tran after_a5 find v(top) at=115n
meas tran before_a6 find v(top) at=119n
meas tran after_a6 find v(top) at=135n
meas tran before_a7 find v(top) at=139n
meas tran after_a7 find v(top) at=155n
meas tran before_a8 find v(top) at=159n
meas tran after_a8 find v(top) at=175n
meas tran before_b1 find v(top) at=179n
meas tran after_b1 find v(top) at=195n
meas tran before_b2 find v(top) at=199n
meas tran after_b2 find v(top) at=215n
meas tran before_b3 find v(top) at=219n
meas tran after_b3 find v(top) at=235n
meas tran before_b4 find v(top) at=239n
meas tran after_b4 find v(top) at=255n
meas tran before_b5 find v(top) at=259n
meas tran after_b5 find v(top) at=275n
meas tran before_b6 find v(top) at=279n
meas tran after_b6 find v(top) at=295n
meas tran before_b7 find v(top) at=299n
meas tran after_b7 find v(top) at=315n
meas tran before_b8 find v(top) at=319n
meas tran after_b8 find v(top) at=335n
meas tran before_u9 find v(top) at=339n
meas tran after_u9 find v(top) at=355n
* whole top-plate capacitance from its impedance at 1 MHz
ac lin 1 1meg 1meg
let top_f = 1/(2*pi*1e6*mag(v(top)))
print top_f
.endc
.end
