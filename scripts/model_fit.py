#!/usr/bin/env python3
"""Model bench: fits the Verilog-A reference model to the extracted core at signoff's corner and compares them."""
import re
import resource
import sys
from pathlib import Path

import numpy as np

import core_runs
import ref_model
from cal_measure import fail
from core_runs import CoreDeck, SimulationError

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "namret_ref.osdi"
SAVED = ROOT / "build" / "model" / "fit"

FIT_TEMPS = (0, 27, 70)
FIT_CODES = (0, 32, 63)
CHECK_TEMPS = tuple(range(0, 71, 10))
LINE_SUPPLIES = (3.0, 3.6)
LINE_CODE = 32
LINE_TEMP = 27
SEARCH_TEMP = 27

# the compiled model must give what the fitted equations give
COMPILED_TOLERANCE = 1e-5


def worst_signed(values):
    """The value farthest from zero, with its sign; the first one on a tie."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values to take the worst of")
    return float(values[int(np.argmax(np.abs(values)))])


def cpu_seconds():
    """CPU time of this script and of the ngspice runs it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def error_pct(model, core, sel):
    return (model - core) / ref_model.LEVELS[sel] * 100


# simulation plan
def search_decks(env):
    """27 C: each level's search, its searched code, the fit codes and the two supply points, split in two."""
    decks = []
    for name, levels in (("search_a", (0, 1, 2)), ("search_b", (3, 4))):
        deck = CoreDeck(name, SEARCH_TEMP, env["vdd"], env["header"], env["netlist"],
                        {"sel": levels[0], "code": 32})
        for sel in levels:
            deck.search(sel)
            deck.point(sel, "cal")
            for code in FIT_CODES:
                deck.point(sel, code)
            for supply in LINE_SUPPLIES:
                deck.point(sel, LINE_CODE, vdd=supply)
        decks.append(deck)
    return decks


def temperature_decks(env, codes):
    decks = []
    for temp in CHECK_TEMPS + tuple(t for t in FIT_TEMPS if t not in CHECK_TEMPS):
        if temp == SEARCH_TEMP:
            continue
        deck = CoreDeck(f"temp_{temp}", temp, env["vdd"], env["header"], env["netlist"],
                        {"sel": 0, "code": codes[0]})
        for sel in range(len(ref_model.LEVELS)):
            deck.point(sel, codes[sel])
            if temp in FIT_TEMPS:
                for code in FIT_CODES:
                    deck.point(sel, code)
        decks.append(deck)
    return decks


def select(points, temps=None, codes=None, vdd=None, sel=None):
    chosen = []
    for point in points:
        if point["code"] == "trial":
            continue
        if temps is not None and point["temp"] not in temps:
            continue
        if codes is not None and point["code"] not in codes:
            continue
        if vdd is not None and abs(point["vdd"] - vdd) > 1e-9:
            continue
        if sel is not None and point["sel"] != sel:
            continue
        chosen.append(point)
    return chosen


def unique(points):
    """One point for each level, code, temperature and supply (the first read)."""
    seen = {}
    for point in points:
        key = (point["sel"], point["code"], point["temp"], round(point["vdd"], 6))
        seen.setdefault(key, point)
    return list(seen.values())


# compiled model
def model_deck(p, points):
    lines = [
        "Namret reference model, compiled Verilog-A",
        "Vsupply vdd 0 dc 3.3",
    ]
    for bit in range(core_runs.BITS):
        lines.append(f"Etrim{bit} trimb{bit} 0 vdd 0 1")
    for k in range(len(ref_model.LEVELS)):
        lines.append(f"Elvl{k} lvl{k} 0 vdd 0 0")
    lines.append("Nref vdd 0 " + " ".join(f"lvl{k}" for k in range(len(ref_model.LEVELS))) + " "
                 + " ".join(f"trimb{b}" for b in range(core_runs.BITS)) + " vref namret_fit")
    lines.append(ref_model.model_card("namret_fit", p).rstrip())
    lines += [".control", f"pre_osdi {OSDI}", "set num_threads=1"]
    for n, point in enumerate(points):
        lines.append(f"alter vsupply dc = {point['vdd']:.6g}")
        for k in range(len(ref_model.LEVELS)):
            lines.append(f"alter elvl{k} gain = {1 if k == point['sel'] else 0}")
        for bit, gain in enumerate(core_runs.trim_gains(point["code"])):
            lines.append(f"alter etrim{bit} gain = {gain}")
        lines += [f"option temp={point['temp']:g}", "op", f"let model_m{n} = v(vref)", f"print model_m{n}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_model(folder, p, points):
    """VREF of the compiled model at each point, from ngspice."""
    if not OSDI.is_file():
        raise SimulationError(f"{OSDI} is missing (make model)")
    output = core_runs.run_deck(folder, "model", model_deck(p, points))
    values = {}
    for line in output.splitlines():
        match = re.match(r"^\s*model_m(\d+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                values[int(match.group(1))] = float(match.group(2))
            except ValueError:
                raise SimulationError(f"model: cannot read '{line.strip()}'") from None
    missing = [n for n in range(len(points)) if n not in values]
    if missing:
        raise SimulationError(f"model: no VREF for {len(missing)} of {len(points)} points (log {folder}/model.log)")
    return np.array([values[n] for n in range(len(points))])


def table(title, rows):
    print(title)
    print("  SEL  level  code  temp   VDD     core V    model V   error %")
    for point, model, err in rows:
        print(f"  {point['sel']:3d}  {ref_model.LEVELS[point['sel']]:5.2f}  {point['code']:4d}  {point['temp']:4g}  "
              f"{point['vdd']:4.2f}  {point['vref']:9.5f}  {model:9.5f}  {err:+8.3f}")


def main():
    started = cpu_seconds()
    try:
        env = core_runs.environment()
        folder = env["folder"]
        folder.mkdir(parents=True, exist_ok=True)
        core_runs.spiceinit(folder, core_runs.kit_osdi(env["header"]))

        resistors = core_runs.run_resistors(folder, env["header"], env["vdd"])
        points, codes = core_runs.run_core_decks(folder, search_decks(env))
        if sorted(codes) != list(range(len(ref_model.LEVELS))):
            raise SimulationError(f"searched codes missing: {codes}")
        more, _ = core_runs.run_core_decks(folder, temperature_decks(env, codes))
        points = unique(points + more)
    except SimulationError as error:
        fail(str(error))
    except OSError as error:
        fail(f"cannot run ngspice: {error}")

    fit_points = select(points, temps=FIT_TEMPS, codes=FIT_CODES, vdd=env["vdd"])
    line_points = unique([p for p in select(points, temps=(LINE_TEMP,), codes=(LINE_CODE,))
                          if any(abs(p["vdd"] - s) < 1e-9 for s in LINE_SUPPLIES)])
    # the current is read at the 1.0 V level, whose copy never runs out of headroom
    current_points = select(fit_points, sel=0)
    try:
        p, current_residual, _ = ref_model.fit_all(resistors, current_points, unique(fit_points + line_points))
    except ref_model.FitError as error:
        fail(f"fit: {error}")

    check_points = []
    for sel in range(len(ref_model.LEVELS)):
        for temp in CHECK_TEMPS:
            found = select(points, temps=(temp,), codes=(codes[sel],), vdd=env["vdd"], sel=sel)
            if not found:
                fail(f"no core reading at SEL {sel}, code {codes[sel]}, {temp} C")
            check_points.append(found[0])

    compared = check_points + line_points + fit_points
    try:
        compiled = run_model(folder, p, compared)
    except SimulationError as error:
        fail(str(error))
    equations = np.array([ref_model.vref(q["sel"], q["code"], q["temp"], q["vdd"], p) for q in compared])
    mismatch = np.max(np.abs(compiled - equations))
    if not mismatch < COMPILED_TOLERANCE:
        fail(f"the compiled model differs from its fitted equations by {mismatch:.3g} V")

    errors = [error_pct(m, q["vref"], q["sel"]) for q, m in zip(compared, compiled)]
    n_check, n_line = len(check_points), len(line_points)
    check_errors = errors[:n_check]
    line_errors = errors[n_check:n_check + n_line]
    fit_errors = errors[n_check + n_line:]

    record = {"corner": env["corner"], "vdd": env["vdd"], "temp": env["temp"],
              "codes": {str(k): v for k, v in codes.items()}, "core_points": points}
    try:
        ref_model.save(folder / "model_params.json", p, record)
        SAVED.mkdir(parents=True, exist_ok=True)
        ref_model.save(SAVED / f"{env['corner']}.json", p, record)
        (folder / "namret_ref.mod").write_text(ref_model.model_card(f"namret_ref_{env['corner']}", p))
    except (OSError, ref_model.FitError) as error:
        fail(f"cannot save the parameters: {error}")

    table(f"Model against the extracted core at the searched codes, corner {env['corner']}",
          zip(check_points, compiled[:n_check], check_errors))
    table("Supply points (code 32, 27 C)", zip(line_points, compiled[n_check:n_check + n_line], line_errors))
    print(f"searched codes at 27 C: {', '.join(f'SEL {k} {v}' for k, v in sorted(codes.items()))}")
    print(f"current fit rms {np.sqrt(np.mean(np.square(current_residual))):.3f} %, "
          f"compiled against equations {mismatch:.2g} V, CPU {cpu_seconds() - started:.0f} s")

    print(f"err_pct = {worst_signed(check_errors):.4f}")
    print(f"line_err_pct = {worst_signed(line_errors):.4f}")
    print(f"fit_err_pct = {worst_signed(fit_errors):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
