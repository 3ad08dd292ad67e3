"""Equations of the Namret reference model, as in model/namret_ref.va, and their fit to simulated points."""
import json
import math

import numpy as np
from scipy.optimize import least_squares

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
CELSIUS = 273.15
TNOM_C = 27.0
TNOM = TNOM_C + CELSIUS
BITS = 6
BISECTIONS = 40

LEVELS = (1.0, 1.5, 1.8, 2.0, 2.5)
LEVEL_NAMES = ("1v0", "1v5", "1v8", "2v0", "2v5")
# gate-source drops in each branch: a triode/saturation pair acts as one device
STACK = (1, 1, 2, 2, 2)
R16_LEVEL = 1

RESISTORS = ("fixed", "unit", "switch", "16")
RESISTOR_PARAMETERS = tuple(f"{kind}_{name}" for name in RESISTORS for kind in ("r", "tc1", "tc2"))
CURRENT_PARAMETERS = ("i_nom", "r_nom", "temp_exp", "temp_bend", "r_exp", "r_bend")
COPY_PARAMETERS = ("copy_16", "clm", "v_sat", "v_sat_tc")
LEVEL_PARAMETERS = ("vth", "dvth", "slope", "ispec", "mu_exp")

# start and bounds of the fitted branch and copy parameters
START = {"copy_16": 0.5, "clm": 0.02, "v_sat": 0.1, "v_sat_tc": 0.0,
         "vth": 0.6, "dvth": -1e-3, "slope": 1.5, "ispec": 1e-7, "mu_exp": 1.5}
BOUNDS = {"copy_16": (0.1, 1.0), "clm": (-0.2, 0.5), "v_sat": (0.005, 0.5), "v_sat_tc": (-0.01, 0.01),
          "vth": (0.0, 1.5), "dvth": (-5e-3, 5e-3), "slope": (0.3, 6.0), "ispec": (1e-11, 1e-3),
          "mu_exp": (-2.0, 6.0)}


# a level fit stops here, and fails if any point is further than this from it (% of level)
MAX_EVALUATIONS = 400
WORST_RESIDUAL = 2.0


class FitError(RuntimeError):
    pass


def parameter_names():
    names = list(RESISTOR_PARAMETERS) + list(CURRENT_PARAMETERS) + list(COPY_PARAMETERS)
    for level in LEVEL_NAMES:
        names += [f"{name}_{level}" for name in LEVEL_PARAMETERS]
    return names


# trim code and resistors
def switches_on(code):
    """Trim switches that conduct at a code, one for each bit at 0."""
    code = np.asarray(code, dtype=int)
    ones = sum((code >> bit) & 1 for bit in range(BITS))
    return BITS - ones


def with_tc(p, name, temp_c):
    dt = np.asarray(temp_c, dtype=float) - TNOM_C
    return p[f"r_{name}"] * (1 + p[f"tc1_{name}"] * dt + p[f"tc2_{name}"] * dt * dt)


def resistance(code, temp_c, p):
    """R of the beta multiplier: rppd fixed part, the rhigh units of the set bits, the closed switches."""
    code = np.asarray(code)
    return with_tc(p, "fixed", temp_c) + code * with_tc(p, "unit", temp_c) \
        + switches_on(code) * with_tc(p, "switch", temp_c)


# bias current
def supply_current(code, temp_c, p):
    """VDD current of the running core, of which each branch gets a fixed share.

    ln I = ln i_nom + (temp_exp + temp_bend lt) lt - (r_exp + r_bend u) u, with lt = ln(T/Tnom) and
    u = ln(R/r_nom). The exponent on R falls from near 2 (strong inversion) towards 1 (weak) as R grows.
    """
    u = np.log(resistance(code, temp_c, p) / p["r_nom"])
    lt = np.log((np.asarray(temp_c, dtype=float) + CELSIUS) / TNOM)
    return p["i_nom"] * np.exp((p["temp_exp"] + p["temp_bend"] * lt) * lt - (p["r_exp"] + p["r_bend"] * u) * u)


# level branches
def inverse_ekv(ratio):
    """Pinch-off less source voltage, in thermal voltages, at a current of ratio times the specific current."""
    root = np.sqrt(np.asarray(ratio, dtype=float))
    return 2 * (root + np.log(-np.expm1(-root)))


def level_table(p, name, sel):
    return np.array([p[f"{name}_{level}"] for level in LEVEL_NAMES])[sel]


def branch_voltage(sel, current, temp_c, p):
    """VREF that the selected branch needs to sink a current (given as the supply current it mirrors)."""
    sel = np.asarray(sel, dtype=int)
    kelvin = np.asarray(temp_c, dtype=float) + CELSIUS
    thermal = BOLTZMANN * kelvin / CHARGE
    ispec = level_table(p, "ispec", sel) * (kelvin / TNOM) ** (2 - level_table(p, "mu_exp", sel))
    gate = level_table(p, "vth", sel) + level_table(p, "dvth", sel) * (kelvin - TNOM) \
        + level_table(p, "slope", sel) * thermal * inverse_ekv(current / ispec)
    r16_drop = np.where(sel == R16_LEVEL, p["copy_16"] * current * with_tc(p, "16", temp_c), 0.0)
    return np.array(STACK)[sel] * gate + r16_drop


def copy_gain(vref, vdd, temp_c, p):
    """Current of the PMOS copy against its nominal: channel-length modulation, then headroom near VDD."""
    drop = vdd - vref
    v_sat = p["v_sat"] * (1 + p["v_sat_tc"] * (np.asarray(temp_c, dtype=float) - TNOM_C))
    return (1 + p["clm"] * drop) * np.tanh(np.maximum(drop, 0) / v_sat)


def vref(sel, code, temp_c, vdd, p):
    """VREF where the branch sinks what the copy gives, by bisection between VSS and VDD."""
    current = supply_current(code, temp_c, p)
    shape = np.broadcast(np.asarray(sel), np.asarray(code), np.asarray(temp_c, dtype=float),
                         np.asarray(vdd, dtype=float)).shape
    low = np.zeros(shape)
    high = np.broadcast_to(np.asarray(vdd, dtype=float), shape).copy()
    for _ in range(BISECTIONS):
        mid = 0.5 * (low + high)
        gain = np.maximum(copy_gain(mid, vdd, temp_c, p), 1e-30)
        above = mid > branch_voltage(sel, current * gain, temp_c, p)
        high = np.where(above, mid, high)
        low = np.where(above, low, mid)
    return 0.5 * (low + high)


# fits
def fit_resistors(temps, values):
    """Value at 27 C and first and second order coefficients of each resistor, from a sweep in temperature."""
    temps = np.asarray(temps, dtype=float)
    if temps.size < 3 or len(np.unique(temps)) < 3:
        raise FitError("the resistor sweep needs three or more temperatures")
    out = {}
    for name in RESISTORS:
        if name not in values:
            raise FitError(f"the resistor sweep has no {name} resistance")
        column = np.asarray(values[name], dtype=float)
        if column.shape != temps.shape or not np.all(np.isfinite(column)) or np.any(column <= 0):
            raise FitError(f"resistor {name}: one positive value at each temperature is needed")
        c2, c1, c0 = np.polyfit(temps - TNOM_C, column, 2)
        out[f"r_{name}"] = float(c0)
        out[f"tc1_{name}"] = float(c1 / c0)
        out[f"tc2_{name}"] = float(c2 / c0)
    return out


def _columns(points, *keys):
    columns = []
    for key in keys:
        try:
            column = np.array([float(point[key]) for point in points])
        except (KeyError, TypeError, ValueError):
            raise FitError(f"a point has no number for {key}") from None
        if not np.all(np.isfinite(column)):
            raise FitError(f"a point has a non-finite {key}")
        columns.append(column)
    return columns


def _check(points, what):
    if not points:
        raise FitError(f"no points for the {what} fit")
    sel, code, _, vdd, measured, idd = _columns(points, "sel", "code", "temp", "vdd", "vref", "idd")
    if np.any((code < 0) | (code >= 2**BITS) | (code != np.round(code))):
        raise FitError(f"{what} fit: a code lies outside 0 to {2**BITS - 1}")
    if np.any((sel < 0) | (sel >= len(LEVELS)) | (sel != np.round(sel))):
        raise FitError(f"{what} fit: a level is no SEL 0 to {len(LEVELS) - 1}")
    if np.any(measured <= 0) or np.any(measured >= vdd) or np.any(idd <= 0):
        raise FitError(f"{what} fit: VREF must lie between VSS and VDD and the supply current be positive")


def fit_current(points, p):
    """Current parameters from the supply current at the fit points, fitted in log (%)."""
    _check(points, "current")
    code, temp, idd = _columns(points, "code", "temp", "idd")
    if len(set(code)) < 3 or len(set(temp)) < 3:
        raise FitError("the current fit needs three codes and three temperatures")
    p = dict(p, r_nom=float(resistance(2**(BITS - 1), TNOM_C, p)))

    def residual(x):
        q = dict(p, i_nom=math.exp(x[0]), temp_exp=x[1], temp_bend=x[2], r_exp=x[3], r_bend=x[4])
        return np.log(supply_current(code, temp, q) / idd) * 100

    result = least_squares(residual, [math.log(np.median(idd)), 1.0, 0.0, 1.5, 0.0])
    if not result.success or not np.all(np.isfinite(result.fun)):
        raise FitError(f"current fit: {result.message}")
    x = result.x
    p.update(i_nom=math.exp(x[0]), temp_exp=x[1], temp_bend=x[2], r_exp=x[3], r_bend=x[4])
    return p, result.fun


def _fitted_names():
    names = list(COPY_PARAMETERS)
    for level in LEVEL_NAMES:
        names += [f"{name}_{level}" for name in LEVEL_PARAMETERS]
    return names


def _base(name):
    return name if name in BOUNDS else name.rsplit("_", 1)[0]


def fit_levels(points, p):
    """Branch and copy parameters from VREF at every level, in % of each level."""
    _check(points, "level")
    sel, code, temp, vdd, measured = _columns(points, "sel", "code", "temp", "vdd", "vref")
    sel = sel.astype(int)
    code = code.astype(int)
    for k in range(len(LEVELS)):
        if np.count_nonzero(sel == k) < len(LEVEL_PARAMETERS) + 1:
            raise FitError(f"SEL {k} has too few points for its {len(LEVEL_PARAMETERS)} parameters")
    if len(set(vdd)) < 2:
        raise FitError("the level fit needs points at two supplies for the copy's output conductance")

    names = _fitted_names()
    logarithmic = np.array([_base(n) == "ispec" for n in names])
    low = np.array([BOUNDS[_base(n)][0] for n in names], dtype=float)
    high = np.array([BOUNDS[_base(n)][1] for n in names], dtype=float)
    low[logarithmic], high[logarithmic] = np.log(low[logarithmic]), np.log(high[logarithmic])
    start = np.array([p.get(n, START[_base(n)]) for n in names], dtype=float)
    start[logarithmic] = np.log(start[logarithmic])
    start = np.clip(start, low + 1e-9 * (high - low), high - 1e-9 * (high - low))

    # each level's parameters reach its own points only, which saves most of the Jacobian's runs
    sparsity = np.zeros((len(points), len(names)), dtype=int)
    for j, name in enumerate(names):
        level = name.rsplit("_", 1)[-1]
        if name == "copy_16":
            sparsity[:, j] = sel == R16_LEVEL
        elif level in LEVEL_NAMES:
            sparsity[:, j] = sel == LEVEL_NAMES.index(level)
        else:
            sparsity[:, j] = 1
    level_of = np.array(LEVELS)[sel]

    def unpack(x):
        values = np.where(logarithmic, np.exp(x), x)
        return dict(p, **dict(zip(names, values)))

    def residual(x):
        return (vref(sel, code, temp, vdd, unpack(x)) - measured) / level_of * 100

    # Exact data converge slowly in the nearly degenerate slope and ispec pairs, so the fit is judged by its
    # residual once the evaluations run out, and not by the solver's status.
    result = least_squares(residual, start, bounds=(low, high), jac_sparsity=sparsity, x_scale="jac",
                           max_nfev=MAX_EVALUATIONS)
    if result.status < 0 or not np.all(np.isfinite(result.fun)):
        raise FitError(f"level fit: {result.message}")
    if np.max(np.abs(result.fun)) > WORST_RESIDUAL:
        raise FitError(f"level fit: a point is {np.max(np.abs(result.fun)):.2f} % of its level off the fit")
    return {n: float(v) for n, v in unpack(result.x).items()}, result.fun


def fit_all(resistor_sweep, current_points, level_points):
    """Every parameter of a corner: resistors, then current, then the branches and the copy."""
    p = fit_resistors(*resistor_sweep)
    p, current_residual = fit_current(current_points, p)
    p, level_residual = fit_levels(level_points, p)
    return p, current_residual, level_residual


# parameter files
def save(path, p, extra=None):
    names = parameter_names()
    missing = [n for n in names if n not in p]
    if missing:
        raise FitError(f"parameters missing: {', '.join(missing)}")
    record = {"parameters": {n: float(p[n]) for n in names}}
    record.update(extra or {})
    with open(path, "w") as out:
        json.dump(record, out, indent=1)


def load(path):
    try:
        with open(path) as source:
            record = json.load(source)
        p = record["parameters"]
    except FileNotFoundError:
        raise FitError(f"{path}: no such file") from None
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise FitError(f"{path}: cannot read ({error})") from None
    if not isinstance(p, dict):
        raise FitError(f"{path}: parameters are no table")
    missing = [n for n in parameter_names() if n not in p]
    if missing:
        raise FitError(f"{path}: parameters missing: {', '.join(missing)}")
    bad = [n for n in parameter_names()
           if isinstance(p[n], bool) or not isinstance(p[n], (int, float)) or not math.isfinite(p[n])]
    if bad:
        raise FitError(f"{path}: not a finite number: {', '.join(bad)}")
    return {n: float(p[n]) for n in parameter_names()}, record


def model_card(name, p):
    """An ngspice .model card of the compiled module with these parameters."""
    fields = [f"{n}={p[n]:.12g}" for n in parameter_names()]
    lines = [f".model {name} namret_ref"]
    for k in range(0, len(fields), 4):
        lines.append("+ " + " ".join(fields[k:k + 4]))
    return "\n".join(lines) + "\n"
