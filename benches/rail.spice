* rail: core LDO loop gain at idle and peak load, and power-up from a one-period vdd ramp
.include spice/core_ldo.spice

.param tclk=166.6667n
.param idle=65u peak=150u
.csparam tclk={tclk}
.csparam idle={idle}
.csparam peak={peak}
.csparam supply={vdd}

* supplies
* The DC value feeds the operating points and the loop, the ramp the power-up.
Vsup vdd_src 0 DC {vdd} PWL(0 0 {tclk} {vdd})
Rsup vdd_src vdd 0.5
Vref vref_src 0 {vref}
Rref vref_src vref 10
Xldo vdd vref vdda good 0 core_ldo

* loads
* A current source leaves the output pole lowest, so the loop sees it alone.
* The power-up swaps it for a resistor, which draws nothing until vdda rises.
Iload vdda 0 DC {idle}
Rload vdda 0 1e12

* reset gate input on good
Cgood good 0 5f

.options noinit method=gear

.control
save v(vdda) v(good) v(xldo.tap) v(xldo.fb) v(xldo.gate) i(vsup)

* loop broken at the divider tap
* Vloop sits between the tap and the OTA gate, which draws no current, so a
* series injection there gives the loop gain directly (Middlebrook).
alter @v.xldo.vloop[acmag] = 1
let crossovers = vector(2)
let margins = vector(2)
let poles = vector(2)
let levels = vector(2)
let case = 0
foreach load $&idle $&peak
  alter iload dc = $load
  op
  let levels[case] = v(vdda)
  ac dec 50 100 1g
  let freq = real(frequency)
  let gain = mag(-v(xldo.tap)/v(xldo.fb))
  let phase = 180/pi*cph(-v(xldo.tap)/v(xldo.fb))
  let points = length(freq)
  if case = 0
    wrdata loop_idle.txt gain phase
  else
    wrdata loop_peak.txt gain phase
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
          let kc = k
        end
      end
    end
    let k = k + 1
  end

  * pass-gate pole, where the drive from the tap to the gate lags 45 degrees
  * behind its phase on the plateau above the PI zero
  let lag = 180/pi*cph(v(xldo.gate)/v(xldo.fb))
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
  let crossovers[case] = fc
  let margins[case] = pm
  let poles[case] = fg
  let case = case + 1
end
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

* power-up from the ramp, loaded with the idle current
alter @v.xldo.vloop[acmag] = 0
alter iload dc = 0
let rl = levels[0]/idle
alter rload = $&rl
tran 0.2n 2u 0 0.5n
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
meas tran supply_a avg i(vsup) from=1.8u to=2u
meas tran rail_end avg rail from=1.8u to=2u
let overshoot_v = rail_peak
let good_rise_vdda_v = rail_at_good
let quiescent_ua = -1e6*supply_a - 1e6*rail_end*idle/levels[0]
print startup_ns overshoot_v good_rise_vdda_v quiescent_ua
.endc
.end
