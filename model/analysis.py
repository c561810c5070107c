"""Record analysis."""

import math

import numpy as np

from .channel import CELLS, corrected, vin_flat, vin_sine

FULL_SPAN_BOTTOM_V = 0.75
FULL_SPAN_TOP_V = 1.05
MIDDLE_V = 0.90


def worst_distance(codes_a, codes_b):
    """Largest absolute difference between two records, cell by cell."""
    codes_a = np.asarray(codes_a, dtype=float)
    codes_b = np.asarray(codes_b, dtype=float)
    if codes_a.shape != codes_b.shape or codes_a.size == 0:
        raise ValueError(f"records of shapes {codes_a.shape} and {codes_b.shape} cannot be compared")
    return float(np.max(np.abs(codes_a - codes_b)))


def sine_fit(times_ns, values, frequency_mhz):
    """Least-squares sine of a known frequency: (amplitude, offset, residuals)."""
    phase = 2 * math.pi * frequency_mhz * 1e-3 * np.asarray(times_ns, dtype=float)
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase)])
    values = np.asarray(values, dtype=float)
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    residuals = values - basis @ coefficients
    return math.hypot(coefficients[0], coefficients[1]), coefficients[2], residuals


def enob_of_fit(amplitude, residuals):
    """Effective bits from a sine fit: (SINAD - 1.76 dB) / 6.02 dB."""
    noise = math.sqrt(float(np.mean(np.square(residuals))))
    if noise == 0:
        raise ValueError("a record without any error gives no ENOB")
    sinad_db = 20 * math.log10(amplitude / math.sqrt(2) / noise)
    return (sinad_db - 1.76) / 6.02


def sine_enob(channel, frequency_mhz, range10=True, records=256, seed=1,
              amplitude_v=(FULL_SPAN_TOP_V - FULL_SPAN_BOTTOM_V) / 2, middle_v=MIDDLE_V):
    """ENOB of a sine recorded many times at random instants, each record corrected by one flat record.

    The fit uses each sample's grid instant, as a user would, so strobe errors count as errors."""
    random = np.random.default_rng(seed)
    flat = channel.record(vin_flat(middle_v), range10, random=random)
    starts_ns = random.uniform(0.0, 1e3 / frequency_mhz, records)
    codes = channel.records(vin_sine(frequency_mhz, amplitude_v, middle_v), starts_ns, range10, random)
    if np.any(codes == 0) or np.any(flat == 0):
        raise ValueError("a sample of the sine or of the flat record was never latched")
    values = corrected(codes, flat)
    grid_ns = starts_ns[:, None] + np.arange(CELLS)[None, :] * channel.grid_ns
    amplitude, _, residuals = sine_fit(grid_ns.ravel(), values.ravel(), frequency_mhz)
    return enob_of_fit(amplitude, residuals), amplitude


def code_density(codes, first, last):
    """DNL and INL (in LSB) of codes from a uniform input, over codes first to last.

    INL is taken at each transition from the line through the first and last transitions."""
    codes = np.asarray(codes, dtype=int)
    if last - first < 2:
        raise ValueError("code density needs at least three codes")
    inside = codes[(codes >= first) & (codes <= last)]
    if inside.size == 0:
        raise ValueError("no code falls in the range")
    counts = np.bincount(inside - first, minlength=last - first + 1).astype(float)
    missing = int(np.sum(counts == 0))
    dnl = counts / counts.mean() - 1
    # Sum the widths into transition levels, which end where they start
    inl = np.concatenate(([0.0], np.cumsum(dnl)))
    return dnl, inl, missing


def linearity(channel, range10, hits_per_code=64, seed=1, bottom_v=FULL_SPAN_BOTTOM_V, top_v=FULL_SPAN_TOP_V):
    """Every code of each cell from a slow full-span ramp, by code density.

    The ramp is slow enough that every sample is a flat record; noise is on. Returns per-cell
    worst |DNL|, worst |INL|, missing codes and the span in codes, and the worst over cells."""
    random = np.random.default_rng(seed)
    ends = channel.flat_codes([bottom_v, top_v], range10)
    span = int(np.max(ends[1] - ends[0]))
    if np.any(ends == 0) or span < 10:
        raise ValueError("the full span does not convert")
    levels = np.linspace(bottom_v, top_v, hits_per_code * (span + 1))
    codes = channel.flat_codes(levels, range10, random)
    results = []
    for cell in range(CELLS):
        cell_codes = codes[:, cell]
        # Leave out the end codes, which hold the span's ends
        first, last = int(cell_codes.min()) + 1, int(cell_codes.max()) - 1
        dnl, inl, missing = code_density(cell_codes, first, last)
        results.append({"cell": cell, "dnl_lsb": float(np.max(np.abs(dnl))), "inl_lsb": float(np.max(np.abs(inl))),
                        "missing_codes": missing, "codes": last - first + 1})
    return results
