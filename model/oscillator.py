import math
import re
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

COIL = Path(__file__).resolve().parents[1] / "blocks" / "coil.spice"


def coil_inductance(path=COIL):
    """Series inductance of the coil's pi model, read from its netlist."""
    text = Path(path).read_text()
    found = re.findall(r"^l\w*\s+\S+\s+\S+\s+([0-9.eE+-]+)([a-zA-Z]*)", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{path}: expected one inductor, found {len(found)}")
    value, unit = found[0]
    scale = {"": 1.0, "n": 1e-9, "p": 1e-12, "u": 1e-6}.get(unit.lower()[:1])
    if scale is None:
        raise ValueError(f"{path}: unknown unit {unit!r} on the inductor")
    return float(value) * scale


def varactor(parameters, vtune):
    offset = np.asarray(vtune, dtype=float) - parameters.vtune_centre_v
    return sum(coefficient * offset ** (order + 1)
               for order, coefficient in enumerate(parameters.c_varactor_f))


def capacitance(parameters, bank, vtune):
    return parameters.c_fixed_f + bank * parameters.c_step_f + varactor(parameters, vtune)


def frequency(parameters, bank, vtune):
    """f = 1 / (2 pi sqrt(L (C0 + bank Cstep + Cvar(vtune))))"""
    return 1.0 / (2 * math.pi * np.sqrt(parameters.inductance_h * capacitance(parameters, bank, vtune)))


def gain(parameters, bank, vtune, step=1e-4):
    """Kvco in Hz/V, by a central difference."""
    return (frequency(parameters, bank, vtune + step) - frequency(parameters, bank, vtune - step)) / (2 * step)


def vtune_for(parameters, bank, target_hz):
    """vtune that puts the bank code on target_hz, solved on the fitted polynomial (ValueError if none)."""
    wanted = 1.0 / ((2 * math.pi * target_hz) ** 2 * parameters.inductance_h)
    residual = lambda vtune: capacitance(parameters, bank, vtune) - wanted  # noqa: E731
    return brentq(residual, 0.0, 1.9, xtol=1e-12)   # vtune never leaves the supply


def fit_bank(codes, vtunes, freq_hz, inductance_h, degree=2):
    """Least-squares fit of C0, Cstep and the varactor polynomial from a grid of free-running frequencies.

    Entries of freq_hz that are None or NaN were not measured and are left out.
    """
    codes = np.asarray(codes, dtype=float)
    vtunes = np.asarray(vtunes, dtype=float)
    grid = np.array([[np.nan if value is None else value for value in row] for row in freq_hz], dtype=float)
    if grid.shape != (codes.size, vtunes.size):
        raise ValueError(f"vco.freq_hz: shape {grid.shape}, expected {(codes.size, vtunes.size)}")
    code_grid, vtune_grid = np.meshgrid(codes, vtunes, indexing="ij")
    known = np.isfinite(grid)
    used_codes = np.unique(code_grid[known])
    used_vtunes = np.unique(vtune_grid[known])
    if used_codes.size < 2:
        raise ValueError("vco.freq_hz: at least two bank codes are needed")
    if used_vtunes.size < 2:
        raise ValueError("vco.freq_hz: at least two vtunes are needed")
    degree = min(degree, used_vtunes.size - 1)

    centre = 0.5 * (used_vtunes.min() + used_vtunes.max())
    offset = vtune_grid[known] - centre
    columns = [np.ones_like(offset), code_grid[known]] + [offset ** (order + 1) for order in range(degree)]
    design = np.column_stack(columns)
    if known.sum() < design.shape[1]:
        raise ValueError(f"vco.freq_hz: {known.sum()} points for {design.shape[1]} unknowns")
    target = 1.0 / ((2 * math.pi * grid[known]) ** 2 * inductance_h)
    solution, *_ = np.linalg.lstsq(design, target, rcond=None)
    fitted = 1.0 / (2 * math.pi * np.sqrt(inductance_h * (design @ solution)))
    worst_hz = float(np.max(np.abs(fitted - grid[known])))
    return {
        "c_fixed_f": float(solution[0]),
        "c_step_f": float(solution[1]),
        "c_varactor_f": [float(value) for value in solution[2:]],
        "vtune_centre_v": float(centre),
        "worst_error_hz": worst_hz,
    }
