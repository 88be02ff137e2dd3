* rail: core and logic LDO loops at idle and peak load, light load, vdd ripple, logic rail-good trip, and power-up from a one-period vdd ramp with vref before and after vdd
.include spice/core_ldo.spice
.include spice/logic_ldo.spice

.param tclk=166.6667n
.param idle=65u peak=150u
.param logic_idle=2u logic_peak=20u
.param tlate={tclk+1u}
.csparam tclk={tclk}
.csparam idle={idle}
.csparam peak={peak}
.csparam logic_idle={logic_idle}
.csparam logic_peak={logic_peak}
.csparam supply={vdd}
.csparam reference={vref}
.csparam tlate={tlate}

* supplies
* The DC value feeds the operating points and the loops, the ramp the power-up,
* and the AC value the ripple run. Each LDO draws through its own 0 V meter.
* Each LDO also has its own 0.5 ohm and 10 ohm from the sources. On shared
* ones the planted start-up fault of the core LDO drove the power-up into
* 25 ps steps, and the run went on for over 15 minutes.
Vsup vdd_src 0 DC {vdd} AC 0 PWL(0 0 {tclk} {vdd})
Rsup vdd_src vdd 0.5
Rsup_logic vdd_src vdd_l 0.5
Vcore vdd vdd_core 0
Vlogic vdd_l vdd_logic 0
Vref vref_src 0 {vref}
Rref vref_src vref 10
Rref_logic vref_src vref_l 10
Xldo vdd_core vref vdda good 0 core_ldo
Xlogic vdd_logic vref_l vddl good_logic 0 logic_ldo

* loads
* A current source leaves the output pole lowest, so the loop sees it alone.
* The power-up swaps it for a resistor, which draws nothing until the rail rises.
Iload vdda 0 DC {idle}
Rload vdda 0 1e12
Ilogic vddl 0 DC {logic_idle}
Rlogic vddl 0 1e12

* reset gate inputs on both flags
Cgood good 0 5f
Cgood_logic good_logic 0 5f

* trip of the logic rail-good flag
* A second logic LDO has its output forced by a source, so its detector sees a
* rail that its own loop cannot hold. Its supply and reference stay at zero
* outside the trip search, because with its loop open it stalled the operating
* points of the other runs. On the shared vref the power-up failed with a
* timestep too small.
Vtrip_supply vdd_trip 0 0
Vtrip_reference vref_trip 0 0
Vforce forced 0 0
Xtrip vdd_trip vref_trip forced good_trip 0 logic_ldo
Cgood_trip good_trip 0 5f

* vref after vdd
* A second pair of LDOs sees the same vdd ramp and a vref that rises in 20 ns,
* 1 us after the ramp. Both sources are at zero in the operating points, so the
* loops, the ripple and the trip search see nothing of this pair.
Vsup_late vdd_late_src 0 DC 0 PWL(0 0 {tclk} {vdd})
Rsup_late vdd_late_src vdd_late 0.5
Rsup_late_logic vdd_late_src vdd_late_l 0.5
Vref_late vref_late_src 0 DC 0 PWL(0 0 {tlate} 0 {tlate+20n} {vref})
Rref_late vref_late_src vref_late 10
Rref_late_logic vref_late_src vref_late_l 10
Xldo_late vdd_late vref_late vdda_late good_late 0 core_ldo
Xlogic_late vdd_late_l vref_late_l vddl_late good_logic_late 0 logic_ldo
Rload_late vdda_late 0 1e12
Rlogic_late vddl_late 0 1e12
Cgood_late good_late 0 5f
Cgood_logic_late good_logic_late 0 5f

* starting guess for the operating points
.nodeset v(vdda)=1.6 v(vddl)=1.35

.options noinit method=gear

.control
save v(vdd) v(vdd_l) v(vdda) v(vddl) v(good) v(good_logic) v(good_trip) v(forced)
save v(xldo.tap) v(xldo.fb) v(xldo.gate) v(xlogic.tap) v(xlogic.fb) v(xlogic.gate) v(xlogic.start)
save i(vsup) i(vcore) i(vlogic)
save v(vref_late) v(vdda_late) v(vddl_late) v(good_late) v(good_logic_late)

* loops broken at the divider taps
* Each Vloop sits between its tap and the OTA gate, which draws no current, so a
* series injection there gives the loop gain directly (Middlebrook). One loop
* is driven at a time.
let crossovers = vector(4)
let margins = vector(4)
let poles = vector(4)
let levels = vector(4)
let ripple = vector(4)
let which = 0
let case = 0
let low = 0
let high = 0
let middle = 0
let step = 0
while case < 2
  if case = 0
    alter iload dc = $&idle
    alter ilogic dc = $&logic_idle
  else
    alter iload dc = $&peak
    alter ilogic dc = $&logic_peak
  end
  op
  let levels[case] = v(vdda)
  let levels[case + 2] = v(vddl)

  * rejection of vdd ripple at 1 MHz
  alter @vsup[acmag] = 1
  ac lin 1 1meg 1meg
  let ripple[case] = mag(v(vdda)/v(vdd))
  let ripple[case + 2] = mag(v(vddl)/v(vdd_l))
  alter @vsup[acmag] = 0

  let which = 0
  foreach ldo xldo xlogic
    alter @v.{$ldo}.vloop[acmag] = 1
    ac dec 50 100 1g
    alter @v.{$ldo}.vloop[acmag] = 0
    let freq = real(frequency)
    let gain = mag(-v({$ldo}.tap)/v({$ldo}.fb))
    let phase = 180/pi*cph(-v({$ldo}.tap)/v({$ldo}.fb))
    let points = length(freq)
    if which = 0
      if case = 0
        wrdata loop_idle.txt gain phase
      else
        wrdata loop_peak.txt gain phase
      end
    else
      if case = 0
        wrdata logic_loop_idle.txt gain phase
      else
        wrdata logic_loop_peak.txt gain phase
      end
    end

    * unity crossing, interpolated on log scales
    * In dropout the loop gain stays below one, there is no crossing, and the
    * load counts as 180 degrees.
    let fc = 0
    let pm = 180
    let k = 0
    while k < points - 1
      if fc = 0
        if gain[k] >= 1
          if gain[k+1] < 1
            let x = ln(gain[k])/(ln(gain[k]) - ln(gain[k+1]))
            let fc = freq[k]*exp(x*ln(freq[k+1]/freq[k]))
            let pm = 180 + phase[k] + x*(phase[k+1] - phase[k])
          end
        end
      end
      let k = k + 1
    end

    * pass-gate pole, where the drive from the tap to the gate lags 45 degrees
    * behind its phase on the plateau above the PI zero
    let lag = 180/pi*cph(v({$ldo}.gate)/v({$ldo}.fb))
    let top = -1000
    let k = 0
    while k < points
      if freq[k] > 100e3
        if lag[k] > top
          let top = lag[k]
          let kt = k
        end
      end
      let k = k + 1
    end
    let fg = 0
    let k = kt
    while k < points - 1
      if fg = 0
        if lag[k+1] < top - 45
          let fg = freq[k+1]
        end
      end
      let k = k + 1
    end
    let slot = case + 2*which
    let crossovers[slot] = fc
    let margins[slot] = pm
    let poles[slot] = fg
    let which = which + 1
  end
  let case = case + 1
end

* core loop
let phase_margin_deg = margins[0]
if margins[1] < phase_margin_deg
  let phase_margin_deg = margins[1]
end
let phase_margin_idle_deg = margins[0]
let phase_margin_peak_deg = margins[1]
let crossover_idle_hz = crossovers[0]
let crossover_peak_hz = crossovers[1]
let gate_pole_idle_hz = poles[0]
let gate_pole_peak_hz = poles[1]
* a load with no crossover leaves its ratio out
let gate_pole_ratio = 1e6
if crossover_idle_hz > 0
  let gate_pole_ratio = gate_pole_idle_hz/crossover_idle_hz
end
if crossover_peak_hz > 0
  if gate_pole_peak_hz/crossover_peak_hz < gate_pole_ratio
    let gate_pole_ratio = gate_pole_peak_hz/crossover_peak_hz
  end
end
let vdda_idle_v = levels[0]
let vdda_v = levels[1]
let dropout_v = supply - vdda_v
let highest = crossover_idle_hz
if crossover_peak_hz > highest
  let highest = crossover_peak_hz
end
let clock_over_crossover = 1e6
if highest > 0
  let clock_over_crossover = 1/(tclk*highest)
end
print phase_margin_deg phase_margin_idle_deg phase_margin_peak_deg
print crossover_idle_hz crossover_peak_hz clock_over_crossover
print gate_pole_idle_hz gate_pole_peak_hz gate_pole_ratio
print vdda_idle_v vdda_v dropout_v

* logic loop
let logic_phase_margin_deg = margins[2]
if margins[3] < logic_phase_margin_deg
  let logic_phase_margin_deg = margins[3]
end
let logic_phase_margin_idle_deg = margins[2]
let logic_phase_margin_peak_deg = margins[3]
let logic_crossover_idle_hz = crossovers[2]
let logic_crossover_peak_hz = crossovers[3]
let logic_gate_pole_idle_hz = poles[2]
let logic_gate_pole_peak_hz = poles[3]
let logic_gate_pole_ratio = 1e6
if logic_crossover_idle_hz > 0
  let logic_gate_pole_ratio = logic_gate_pole_idle_hz/logic_crossover_idle_hz
end
if logic_crossover_peak_hz > 0
  if logic_gate_pole_peak_hz/logic_crossover_peak_hz < logic_gate_pole_ratio
    let logic_gate_pole_ratio = logic_gate_pole_peak_hz/logic_crossover_peak_hz
  end
end
let highest = logic_crossover_idle_hz
if logic_crossover_peak_hz > highest
  let highest = logic_crossover_peak_hz
end
let logic_clock_over_crossover = 1e6
if highest > 0
  let logic_clock_over_crossover = 1/(tclk*highest)
end
print logic_phase_margin_deg logic_phase_margin_idle_deg logic_phase_margin_peak_deg
print logic_crossover_idle_hz logic_crossover_peak_hz logic_clock_over_crossover
print logic_gate_pole_idle_hz logic_gate_pole_peak_hz logic_gate_pole_ratio

* logic rail level against 9/8 of vref
let vddl_idle_v = levels[2]
let vddl_peak_v = levels[3]
let nominal = 9/8*reference
let vddl_error_pct = 100*abs(vddl_idle_v - nominal)/nominal
if 100*abs(vddl_peak_v - nominal)/nominal > vddl_error_pct
  let vddl_error_pct = 100*abs(vddl_peak_v - nominal)/nominal
end
print vddl_idle_v vddl_peak_v vddl_error_pct

* ripple, worse of the two loads
let vdda_psrr_db = -20*log10(ripple[0])
if -20*log10(ripple[1]) < vdda_psrr_db
  let vdda_psrr_db = -20*log10(ripple[1])
end
let vddl_psrr_db = -20*log10(ripple[2])
if -20*log10(ripple[3]) < vddl_psrr_db
  let vddl_psrr_db = -20*log10(ripple[3])
end
print vdda_psrr_db vddl_psrr_db

* no load on either rail
* Each level is held against the one at idle load.
alter iload dc = 0
alter ilogic dc = 0
op
let vdda_noload_v = v(vdda)
let vddl_noload_v = v(vddl)
let vdda_noload_pct = 100*abs(vdda_noload_v - levels[0])/levels[0]
let vddl_noload_pct = 100*abs(vddl_noload_v - levels[2])/levels[2]
print vdda_noload_v vdda_noload_pct vddl_noload_v vddl_noload_pct

* logic rail-good trip, on a forced rail
* A bisection of operating points finds the trip to 0.03 mV. A DC sweep took
* up to 2000 iterations a point at ss_cold, over two minutes in all.
alter vtrip_supply dc = $&supply
alter vtrip_reference dc = $&reference
let low = 1.25
let high = 1.35
let step = 0
while step < 12
  let middle = (low + high)/2
  alter vforce dc = $&middle
  op
  if v(good_trip) > middle/2
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let logic_good_trip_v = (low + high)/2
print logic_good_trip_v
alter vtrip_supply dc = 0
alter vtrip_reference dc = 0
alter vforce dc = 0

* power-up from the ramp, loaded with the idle currents
* vddl peaks only 2 to 3 us after its release, once its integrator has caught
* up, and the late pair's vref rises 1 us after the ramp, so the run is 5 us
* long. The currents are read at 1.8 to 2 us. With steps of up to 0.5 ns the
* last step failed at ss_cold (timestep too small).
let rl = levels[0]/idle
alter rload = $&rl
alter rload_late = $&rl
let rl = levels[2]/logic_idle
alter rlogic = $&rl
alter rlogic_late = $&rl
tran 0.2n 5u 0 0.4n

* core rail
let rail = v(vdda)
meas tran rail_peak max rail
let threshold = 0.95*levels[0]
meas tran t95 when rail=$&threshold rise=1
let startup_ns = 1e9*(t95 - tclk)
if startup_ns < 0
  let startup_ns = 0
end
let half = levels[0]/2
meas tran good_at when v(good)=$&half rise=1
meas tran rail_at_good find rail at=good_at
meas tran supply_a avg i(vcore) from=1.8u to=2u
meas tran rail_end avg rail from=1.8u to=2u
let overshoot_v = rail_peak
let good_rise_vdda_v = rail_at_good
let quiescent_ua = 1e6*supply_a - 1e6*rail_end*idle/levels[0]
print startup_ns overshoot_v good_rise_vdda_v quiescent_ua

* logic rail
* Its release is the last fall of the start-up signal through vdd/2, after
* which the loop holds vddl below vdda.
let logic = v(vddl)
meas tran logic_peak_v max logic
let threshold = 0.95*levels[2]
meas tran logic_t95 when logic=$&threshold rise=1
let logic_startup_ns = 1e9*(logic_t95 - tclk)
if logic_startup_ns < 0
  let logic_startup_ns = 0
end
let hold = v(xlogic.start) - v(vdd_l)/2
meas tran logic_release when hold=0 fall=last
meas tran logic_release_v find logic at=logic_release
let gap = v(vdda) - v(vddl)
meas tran rail_gap_v max gap from=0 to=logic_release
let lead = v(vddl) - v(vdda)
meas tran rail_lead_v max lead from=0 to=logic_release
let half = levels[2]/2
meas tran logic_good_at when v(good_logic)=$&half rise=1
meas tran logic_good_rise_v find logic at=logic_good_at
meas tran logic_supply_a avg i(vlogic) from=1.8u to=2u
meas tran logic_end avg logic from=1.8u to=2u
let logic_quiescent_ua = 1e6*logic_supply_a - 1e6*logic_end*logic_idle/levels[2]
print logic_startup_ns logic_peak_v rail_gap_v rail_lead_v logic_good_rise_v logic_quiescent_ua

* vref after vdd
* The rails float on leakage until vref rises. The reset is released when the
* later of the two rail-good flags rises through half its rail for the last
* time, counted from vref at 95 %. The core flag can already read good on the
* floating rail, so a first rise after vref would be missed.
let late_core = v(vdda_late)
let late_logic = v(vddl_late)
meas tran vref_late_vdda_float_v find late_core at=$&tlate
meas tran vref_late_vddl_float_v find late_logic at=$&tlate
meas tran vref_late_vdda_float_peak_v max late_core to=$&tlate
meas tran vref_late_vddl_float_peak_v max late_logic to=$&tlate
meas tran vref_late_good_float_v find v(good_late) at=$&tlate
meas tran vref_late_logic_good_float_v find v(good_logic_late) at=$&tlate
meas tran vref_late_vdda_peak_v max late_core from=$&tlate
meas tran vref_late_vddl_peak_v max late_logic from=$&tlate
let threshold = 0.95*reference
meas tran vref_late_t95 when v(vref_late)=$&threshold rise=1
let half = levels[0]/2
meas tran late_good_at when v(good_late)=$&half rise=last
let half = levels[2]/2
meas tran late_logic_good_at when v(good_logic_late)=$&half rise=last
let vref_late_good_ns = 1e9*(late_good_at - vref_late_t95)
let vref_late_logic_good_ns = 1e9*(late_logic_good_at - vref_late_t95)
let vref_late_release_ns = vref_late_good_ns
if vref_late_logic_good_ns > vref_late_release_ns
  let vref_late_release_ns = vref_late_logic_good_ns
end
print vref_late_vdda_float_v vref_late_vddl_float_v vref_late_vdda_float_peak_v vref_late_vddl_float_peak_v
print vref_late_good_float_v vref_late_logic_good_float_v
print vref_late_vdda_peak_v vref_late_vddl_peak_v
print vref_late_good_ns vref_late_logic_good_ns vref_late_release_ns
.endc
.end
