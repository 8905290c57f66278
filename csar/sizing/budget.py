import math
import numbers
from collections.abc import Mapping


def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def _positive(name, value):
    value = _finite(name, value)
    if value <= 0:
        raise ValueError(f"{name} must be > 0, got {value:g}")
    return value


def _not_negative(name, value):
    value = _finite(name, value)
    if value < 0:
        raise ValueError(f"{name} must be >= 0, got {value:g}")
    return value


def _bits(value):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 1:
        raise ValueError(f"bits must be a positive integer, got {value!r}")
    return int(value)


# ENOB ALLOWANCE

def quantisation_noise_mv(vref, bits):
    """rms quantisation error with full scale +-vref differential."""
    vref = _positive("vref", vref)
    lsb = 2 * vref / 2 ** _bits(bits)
    return 1e3 * lsb / math.sqrt(12)


def total_error_mv(enob, vref, backoff_db):
    """rms error of every kind allowed by an ENOB target for a sine backoff_db below full scale."""
    enob = _positive("enob", enob)
    vref = _positive("vref", vref)
    backoff_db = _not_negative("backoff_db", backoff_db)

    # ENOB is read from the SNDR of the tone as measured, without referring it
    # to full scale, so SNDR = 6.02 ENOB + 1.76 dB against the backed-off signal.
    # This gives 3.62 mV at 7.5 bits, 1.2 V and 0.5 dB. Referring SNDR to full
    # scale would allow 3.83 mV instead.
    signal_rms = vref * 10 ** (-backoff_db / 20) / math.sqrt(2)
    sndr_db = 6.02 * enob + 1.76
    return 1e3 * signal_rms / 10 ** (sndr_db / 20)


def enob_allowance_mv(enob, vref, backoff_db, bits):
    """rms error allowed beside quantisation."""
    bits = _bits(bits)
    enob = _positive("enob", enob)
    if enob > bits:
        raise ValueError(f"enob must be at most bits ({bits}), got {enob:g}")
    total = total_error_mv(enob, vref, backoff_db)
    quantisation = quantisation_noise_mv(vref, bits)
    if total <= quantisation:
        raise ValueError(
            f"enob {enob:g} at {backoff_db:g} dB backoff leaves no error beside "
            f"quantisation ({total:.3f} mV total against {quantisation:.3f} mV)")
    return math.sqrt(total ** 2 - quantisation ** 2)


# CAPACITIVE ATTENUATION

def comparator_attenuation(c_s, c_dac_sum, c_p=0.0):
    """Gain from comparator input back to converter input at the last decision."""
    c_s = _positive("c_s", c_s)
    c_dac_sum = _positive("c_dac_sum", c_dac_sum)
    c_p = _not_negative("c_p", c_p)
    return (c_s + c_dac_sum + c_p) / c_s


def code_dependent_offset(v_os, c_s, c_dac_sum):
    """Change in the width of the codes either side of the MSB carry."""
    v_os = _not_negative("v_os", v_os)
    c_s = _positive("c_s", c_s)
    c_dac_sum = _positive("c_dac_sum", c_dac_sum)

    # A transition set at decision k sits at V_os (C_s + C_p + C_on(k)) / C_s.
    # Code 127 has its lower edge set at the last decision (all of c_dac_sum on)
    # and its upper edge at the first (none on), so its width moves by
    # V_os c_dac_sum / C_s and C_p cancels.
    return v_os * c_dac_sum / c_s


# NOISE BUDGET

def _source_items(sources):
    items = list(sources.items()) if isinstance(sources, Mapping) else list(sources)
    if not items:
        raise ValueError("sources must hold at least one entry")
    return items


def noise_budget_total_mv(sources):
    """Root-sum-square of a budget, given as name to mV or as (name, mV) pairs."""
    total = 0.0
    for name, value in _source_items(sources):
        total += _positive(f"sources[{name}]", value) ** 2
    return math.sqrt(total)


def noise_budget_fits(sources, allowance_mv):
    allowance_mv = _positive("allowance_mv", allowance_mv)
    return noise_budget_total_mv(sources) <= allowance_mv


# FROM A SPECIFICATION

def spec_attenuation(spec, c_p_units=0.0):
    from csar.sizing import capacitors
    return comparator_attenuation(capacitors.held_units(spec.bits), capacitors.switched_units(spec.bits), c_p_units)


def spec_code_dependent_offset_mv(spec):
    from csar.sizing import capacitors
    return code_dependent_offset(spec.comparator.calibrated_offset_mv,
                                 capacitors.held_units(spec.bits), capacitors.switched_units(spec.bits))


def corner_allowance_mv(spec, corner_name):
    corner = spec.corner(corner_name)
    return enob_allowance_mv(spec.enob.target_bits, spec.vref_at(corner),
                             spec.enob.backoff_db, spec.bits)


def noise_budget_summary(spec):
    sources = spec.noise_budget.as_dict()
    total = noise_budget_total_mv(sources)
    allowance = corner_allowance_mv(spec, spec.noise_budget.corner)
    return {
        "corner": spec.noise_budget.corner,
        "total_mv": total,
        "allowance_mv": allowance,
        "margin_mv": allowance - total,
        "fits": total <= allowance,
    }
