import functools
import math

from csar import devices
from csar.model import charge_sharing
from csar.netlist import dac as bank
from csar.sizing.comparator import BOLTZMANN, SizingError

UNIT_STEP_UM = 0.05     # side grid of the square unit
UNIT_MAX_SIDE_UM = 30.0
MIM_MIN_SIDE_UM = 1.14  # MIM.a, and the 0.42 um Vmim with its 0.36 um enclosure (MIM.d)
MIM_MIN_AREA_UM2 = 1.3  # MIM.f
CM_UNITS = 16           # C3 and C4, as the track-and-hold is drawn
MONTE_CARLO_DRAWS = 2000
MONTE_CARLO_SEED = 1


# BANK

def sampling_units(bits):
    """C1 and C2 are 4 C_MSB each, so that C_s V_fs = 2 C_MSB vref holds at V_fs = vref."""
    return 4 * bank.units(bits)[0]


def held_units(bits):
    """Differential sampling capacitance C_s, half of C1."""
    return sampling_units(bits) / 2


def switched_units(bits):
    return sum(bank.units(bits)[:-1])


# BOUNDS

def _sides():
    count = round(UNIT_MAX_SIDE_UM / UNIT_STEP_UM)
    return [round(step * UNIT_STEP_UM, 4) for step in range(1, count + 1)]


def _smallest(sides, fits, what):
    """First side of an ascending list that fits, by bisection; fits must hold from some side on."""
    if not fits(sides[-1]):
        raise SizingError(f"no unit up to {sides[-1]:g} um meets the {what} bound")
    low, high = 0, len(sides) - 1
    while low < high:
        middle = (low + high) // 2
        if fits(sides[middle]):
            high = middle
        else:
            low = middle + 1
    return sides[low]


def rule_bound():
    return _smallest(_sides(), lambda side: side >= MIM_MIN_SIDE_UM and side * side >= MIM_MIN_AREA_UM2, "rule")


def ktc_needs(spec):
    """Unit capacitance (F) at the budget corner that keeps the sampled and the precharged kT/C
    within their budget lines.

    C1 samples 2kT/C1 onto the held differential. Each precharged capacitor keeps kT C_k of
    charge noise, which reaches the input as kT sum(C_k) / C_s^2."""
    corner = spec.corner(spec.noise_budget.corner)
    kt = BOLTZMANN * (corner.temp_c + 273.15)
    lines = spec.noise_budget.as_dict()
    sampling = 2 * kt / (sampling_units(spec.bits) * (lines["sampling_ktc_mv"] * 1e-3) ** 2)
    precharge = kt * switched_units(spec.bits) / (held_units(spec.bits) ** 2 * (lines["precharge_ktc_mv"] * 1e-3) ** 2)
    return {"sampling": sampling, "precharge": precharge}


def ktc_bound(spec):
    corner = spec.noise_budget.corner
    need = max(ktc_needs(spec).values())
    return _smallest(_sides(), lambda side: devices.cmim_capacitance(side, side, corner) >= need, "kT/C")


def carry_dnl(spec, side, draws=MONTE_CARLO_DRAWS, seed=MONTE_CARLO_SEED):
    """Worst DNL at the major carries over a Monte Carlo of the unit mismatch and the calibrated
    comparator offset, as mean plus 3 sigma of the draws."""
    typical = spec.typical.name
    unit = devices.cmim_capacitance(side, side, typical)
    # offset: the calibrated residual is a mean-plus-3-sigma figure at the comparator input
    offset_sigma = spec.comparator.calibrated_offset_mv * 1e-3 / 3 / spec.vref_v
    held_ff = spec.comparator.input_capacitance_ff + spec.comparator.held_switch_capacitance_ff
    worst = charge_sharing.monte_carlo_carry_dnl(
        bank.units(spec.bits), devices.cmim_mismatch_sigma(side, side), held_units(spec.bits),
        offset_sigma, c_p=held_ff * 1e-15 / unit, draws=draws, seed=seed)
    return float(worst.mean() + 3 * worst.std())


def mismatch_bound(spec):
    return _smallest(_sides(), lambda side: carry_dnl(spec, side) <= spec.dac.dnl_lsb, "mismatch")


# SIZE

def size(spec):
    """The unit capacitor, the largest of its three bounds, and the bank, C1 and C3 built from it."""
    corner = spec.noise_budget.corner
    needs = ktc_needs(spec)
    bounds = {"ktc": ktc_bound(spec), "mismatch": mismatch_bound(spec), "rule": rule_bound()}
    binding = max(bounds, key=lambda name: (bounds[name], name == "ktc"))
    side = bounds[binding]
    typical = spec.typical.name

    def unit_ff(length, at=typical):
        return devices.cmim_capacitance(length, length, at) * 1e15

    predictions = {}
    for each in spec.corners:
        unit = devices.cmim_capacitance(side, side, each.name)
        kt = BOLTZMANN * (each.temp_c + 273.15)
        predictions[each.name] = {
            "unit_ff": unit * 1e15,
            "c1_ff": sampling_units(spec.bits) * unit * 1e15,
            "sampling_ktc_mv": math.sqrt(2 * kt / (sampling_units(spec.bits) * unit)) * 1e3,
            "precharge_ktc_mv": math.sqrt(kt * switched_units(spec.bits) / (held_units(spec.bits) ** 2 * unit)) * 1e3,
        }

    return {
        "unit_w_um": side,
        "unit_l_um": side,
        "binding": binding,
        "bounds": {
            "ktc": {"side_um": bounds["ktc"], "unit_ff": unit_ff(bounds["ktc"], corner), "corner": corner,
                    "sampling_need_ff": needs["sampling"] * 1e15, "precharge_need_ff": needs["precharge"] * 1e15},
            "mismatch": {"side_um": bounds["mismatch"], "unit_ff": unit_ff(bounds["mismatch"]),
                         "unit_mismatch_pct": devices.cmim_mismatch_sigma(bounds["mismatch"], bounds["mismatch"]) * 100,
                         "carry_dnl_lsb": carry_dnl(spec, bounds["mismatch"]), "dnl_target_lsb": spec.dac.dnl_lsb},
            "rule": {"side_um": bounds["rule"], "unit_ff": unit_ff(bounds["rule"])},
        },
        "unit_mismatch_pct": devices.cmim_mismatch_sigma(side, side) * 100,
        "carry_dnl_lsb": carry_dnl(spec, side),
        "units": bank.units(spec.bits),
        "weights": bank.weights(spec.bits),
        "sampling_units": sampling_units(spec.bits),
        "cm_units": CM_UNITS,
        "predictions": predictions,
    }


@functools.lru_cache(maxsize=8)
def unit_side(spec):
    """Side of the square unit in um, the largest of its three bounds."""
    return max(ktc_bound(spec), mismatch_bound(spec), rule_bound())


def sampling_ff(spec, corner):
    side = unit_side(spec)
    return sampling_units(spec.bits) * devices.cmim_capacitance(side, side, corner) * 1e15


def unit_of(entry):
    """(width, length) of the unit in um from a sizing entry."""
    return entry["unit_w_um"], entry["unit_l_um"]
