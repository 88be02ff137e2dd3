"""Unit-capacitor and SNDR budget of the CDAC at each corner."""

import math
from dataclasses import dataclass

from scipy.constants import Boltzmann, zero_Celsius

BITS = 10
UNITS = 512
VREF = 1.2
LSB = VREF / UNITS
CLOCK_PERIOD = 1 / 6e6
SOURCE_RESISTANCE = 1e3

# kit cap_mim_m3_1 model: sw_mm_cmim, sigma(dC/C) times sqrt(area in um2)
MISMATCH_COEFFICIENT = 4.7e-3

# MIM unit drawn, um
UNIT_W = 2.0
UNIT_L = 2.0

# design assumptions
SWITCH_RESISTANCE = 300.0
CP_FRACTION_LIMIT = 0.05
DNL_LIMIT = 0.5
DNL_SIGMAS = 3
KTC_TEMPERATURE_C = 125.0
KTC_POWER_FRACTION = 0.1
TONE_DBFS = -1.0


@dataclass(frozen=True)
class Corner:
    name: str
    temp_c: float
    ca: float
    dw: float


# kit cap_mim_m3_1 model: sw_cap_mim_ca (F/um2) and sw_cap_mim_dw (um) at cap nom, high and low
CORNERS = (
    Corner("tt", 27.0, 2.00e-15, 0.150),
    Corner("ss_cold", -40.0, 2.23e-15, 0.245),
    Corner("ff_hot", 125.0, 1.78e-15, 0.055),
)


def _positive(**values):
    for name, value in values.items():
        if not value > 0:
            raise ValueError(f"{name} must be positive, got {value}")


def kelvin(temp_c):
    temp_k = temp_c + zero_Celsius
    _positive(temperature_k=temp_k)
    return temp_k


def unit_capacitance(ca, dw, w=UNIT_W, l=UNIT_L):
    """MIM capacitance as the kit computes it, Ca (w + dw)(l + dw) in um."""
    _positive(ca=ca, w=w, l=l, w_plus_dw=w + dw, l_plus_dw=l + dw)
    return ca * (w + dw) * (l + dw)


def ktc_noise_rms(capacitance, temp_k):
    """sqrt(kT/C) of one sampled capacitor, V rms."""
    _positive(capacitance=capacitance, temperature_k=temp_k)
    return math.sqrt(Boltzmann * temp_k / capacitance)


def differential_ktc_noise_rms(capacitance, temp_k):
    """sqrt(2kT/C) for two sides of capacitance C each."""
    return math.sqrt(2) * ktc_noise_rms(capacitance, temp_k)


def quantisation_noise_rms(lsb=LSB):
    _positive(lsb=lsb)
    return lsb / math.sqrt(12)


def settling_time_constant_limit(clock_period=CLOCK_PERIOD, bits=BITS):
    """Largest tracking time constant that settles to half an LSB within one clock period."""
    _positive(clock_period=clock_period, bits=bits)
    return clock_period / ((bits + 1) * math.log(2))


def msb_dnl_sigma(unit_sigma, units=UNITS):
    """Sigma of the MSB-transition DNL in LSB.

    The MSB weight (half of each side's step 1) is compared against all the other units of
    both sides, so 2 x 256 independent units contribute, each with sigma unit_sigma in LSB.
    """
    _positive(unit_sigma=unit_sigma, units=units)
    return math.sqrt(units) * unit_sigma


def matching_minimum_unit(ca, coefficient=MISMATCH_COEFFICIENT, dnl_limit=DNL_LIMIT,
                          sigmas=DNL_SIGMAS, units=UNITS):
    """Smallest unit whose MSB-transition DNL stays under dnl_limit at the given sigmas."""
    _positive(ca=ca, coefficient=coefficient, dnl_limit=dnl_limit, sigmas=sigmas, units=units)
    unit_sigma = dnl_limit / (sigmas * math.sqrt(units))
    area = (coefficient / unit_sigma) ** 2
    return ca * area


def ktc_minimum_unit(temp_c=KTC_TEMPERATURE_C, power_fraction=KTC_POWER_FRACTION, units=UNITS):
    """Smallest unit whose differential kT/C power is power_fraction of the quantisation power."""
    _positive(power_fraction=power_fraction, units=units)
    allowed = power_fraction * quantisation_noise_rms() ** 2
    return 2 * Boltzmann * kelvin(temp_c) / allowed / units


def settling_maximum_unit(switch_resistance=SWITCH_RESISTANCE, cp_fraction=CP_FRACTION_LIMIT,
                          units=UNITS):
    """Largest unit for which (Rs + Ron)(Ctot + Cp) meets the tracking time-constant limit."""
    _positive(switch_resistance=switch_resistance, units=units)
    if cp_fraction < 0:
        raise ValueError(f"cp_fraction must not be negative, got {cp_fraction}")
    total = settling_time_constant_limit() / (SOURCE_RESISTANCE + switch_resistance)
    return total / (1 + cp_fraction) / units


def chosen_unit(corner):
    """Largest of the two lower limits, raised to the 2 um x 2 um MIM of the design."""
    drawn = unit_capacitance(corner.ca, corner.dw)
    lower = max(matching_minimum_unit(corner.ca), ktc_minimum_unit(), drawn)
    if lower > settling_maximum_unit():
        raise ValueError(f"{corner.name}: no unit meets both matching and settling")
    return lower


def signal_rms(tone_dbfs=TONE_DBFS):
    """Differential rms of a sine tone, full scale being +-VREF."""
    return VREF / math.sqrt(2) * 10 ** (tone_dbfs / 20)


@dataclass(frozen=True)
class NoiseBudget:
    quantisation: float
    ktc: float
    comparator: float
    distortion: float

    @property
    def total(self):
        return math.sqrt(self.quantisation ** 2 + self.ktc ** 2 + self.comparator ** 2
                         + self.distortion ** 2)

    @property
    def sndr_db(self):
        return 20 * math.log10(signal_rms() / self.total)


def sndr_budget(corner, cp, comparator_noise, distortion_db):
    """Input-referred noise terms at a corner, for a top-plate parasitic cp (F) on each side.

    Cp shrinks every DAC step by Ctot/(Ctot + Cp), so the LSB referred to the input grows by
    (1 + Cp/Ctot). Distortion is taken in dB below the tone.
    """
    if cp < 0:
        raise ValueError(f"cp must not be negative, got {cp}")
    _positive(comparator_noise=comparator_noise, distortion_db=distortion_db)
    total = UNITS * chosen_unit(corner)
    return NoiseBudget(
        quantisation=quantisation_noise_rms() * (1 + cp / total),
        ktc=differential_ktc_noise_rms(total, kelvin(corner.temp_c)),
        comparator=comparator_noise,
        distortion=signal_rms() * 10 ** (-distortion_db / 20),
    )


def corner_by_name(name):
    for corner in CORNERS:
        if corner.name == name:
            return corner
    raise ValueError(f"unknown corner {name}")


# Cp ceilings: 5 % of the typical Ctot, and for the 60 dB stretch 2 % of the cap-low Ctot
def baseline_cp():
    return CP_FRACTION_LIMIT * UNITS * chosen_unit(corner_by_name("tt"))


def stretch_cp():
    return 0.02 * UNITS * chosen_unit(corner_by_name("ff_hot"))


BUDGETS = (
    ("baseline", baseline_cp, 250e-6, 70.0),
    ("60 dB stretch", stretch_cp, 120e-6, 76.0),
)


def main():
    femto, micro = 1e15, 1e6
    print(f"tracking time-constant limit {settling_time_constant_limit() * 1e9:.1f} ns, "
          f"Rs {SOURCE_RESISTANCE:.0f} ohm, Ron {SWITCH_RESISTANCE:.0f} ohm, "
          f"Cp {CP_FRACTION_LIMIT:.0%}")
    print(f"kT/C rule: 2kT/Ctot at {KTC_TEMPERATURE_C:.0f} C at most "
          f"{KTC_POWER_FRACTION:.0%} of the quantisation power")
    print()
    header = ("corner", "2x2 fF", "match min fF", "kT/C min fF", "settle max fF", "unit fF", "Ctot pF")
    print("".join(f"{word:>14}" for word in header))
    for corner in CORNERS:
        unit = chosen_unit(corner)
        row = (
            corner.name,
            f"{unit_capacitance(corner.ca, corner.dw) * femto:.3f}",
            f"{matching_minimum_unit(corner.ca) * femto:.3f}",
            f"{ktc_minimum_unit() * femto:.3f}",
            f"{settling_maximum_unit() * femto:.1f}",
            f"{unit * femto:.3f}",
            f"{UNITS * unit * 1e12:.3f}",
        )
        print("".join(f"{word:>14}" for word in row))

    for label, cp_of, comparator, distortion_db in BUDGETS:
        cp = cp_of()
        print()
        print(f"SNDR budget, {label}: Cp {cp * femto:.0f} fF, comparator {comparator * micro:.0f} uV, "
              f"distortion {distortion_db:.0f} dB below a {TONE_DBFS:.0f} dBFS tone (uV rms)")
        header = ("corner", "Cp %", "quant", "kT/C", "comparator", "distortion", "total", "SNDR dB")
        print("".join(f"{word:>12}" for word in header))
        for corner in CORNERS:
            budget = sndr_budget(corner, cp, comparator, distortion_db)
            row = (
                corner.name,
                f"{100 * cp / (UNITS * chosen_unit(corner)):.2f}",
                *(f"{value * micro:.0f}" for value in (budget.quantisation, budget.ktc,
                                                        budget.comparator, budget.distortion,
                                                        budget.total)),
                f"{budget.sndr_db:.2f}",
            )
            print("".join(f"{word:>12}" for word in row))


if __name__ == "__main__":
    main()
