"""ngspice decks of the extracted core and the resistors, their runs and their readings."""
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

LEVELS = (1.0, 1.5, 1.8, 2.0, 2.5)
BITS = 6

# settling before each reading, and the averaging window at its end
POWER_UP = 40e-6
LEVEL_SETTLE = 12e-6
CODE_SETTLE = 6e-6
WINDOW = 2e-6

OSDI_FILES = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class SimulationError(RuntimeError):
    pass


def trim_gains(code):
    """Gain of each trimb driver: a set bit leaves its segment in series, so its trimb is low."""
    if not 0 <= code < 2**BITS or int(code) != code:
        raise ValueError(f"code {code} is outside 0 to {2**BITS - 1}")
    return [0 if (int(code) >> bit) & 1 else 1 for bit in range(BITS)]


def kit_osdi(header):
    """The kit's compiled device models, found beside the corner libraries that the header loads."""
    for line in Path(header).read_text().splitlines():
        match = re.match(r"\.lib\s+(\S+)/models/\S+", line.strip())
        if match:
            folder = Path(match.group(1)) / "osdi"
            paths = [folder / name for name in OSDI_FILES]
            missing = [str(p) for p in paths if not p.is_file()]
            if missing:
                raise SimulationError(f"kit models not found: {', '.join(missing)}")
            return paths
    raise SimulationError(f"{header}: no kit .lib line to find the device models by")


def spiceinit(folder, osdi):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=12"]
    lines += [f"osdi {path}" for path in osdi]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


class CoreDeck:
    """One power-up of the core at one temperature, then readings that continue the same transient."""

    def __init__(self, name, temperature, vdd, header, netlist, first):
        self.name = name
        self.temperature = temperature
        self.vdd = vdd
        self.header = header
        self.netlist = netlist
        self.state = {"sel": first["sel"], "code": first["code"], "vdd": vdd}
        self.first = dict(self.state)
        self.now = POWER_UP
        self.steps = []
        self.points = []
        self.searches = []

    def _drive(self, sel=None, code=None, vdd=None):
        lines = []
        settle = 0.0
        if vdd is not None and vdd != self.state["vdd"]:
            lines.append(f"alter vsupply dc = {vdd:.6g}")
            self.state["vdd"] = vdd
            settle = max(settle, LEVEL_SETTLE)
        if sel is not None and sel != self.state["sel"]:
            for k in range(len(LEVELS)):
                lines.append(f"alter elvl{k} gain = {1 if k == sel else 0}")
            self.state["sel"] = sel
            settle = max(settle, LEVEL_SETTLE)
        if code is not None and code != self.state["code"]:
            old = trim_gains(self.state["code"]) if isinstance(self.state["code"], int) else [None] * BITS
            for bit, gain in enumerate(trim_gains(code)):
                if gain != old[bit]:
                    lines.append(f"alter etrim{bit} gain = {gain}")
            self.state["code"] = code
            settle = max(settle, CODE_SETTLE)
        return lines, settle

    def _advance(self, settle):
        self.now += settle
        return [
            "delete all",
            f"stop when time > {self.now:.9g}",
            "resume",
            "let tend = time[length(time) - 1]",
        ]

    def _read(self, tag):
        start = self.now - WINDOW
        return [
            f"meas tran vref_{tag} avg v(vref) from={start:.9g} to={self.now:.9g}",
            f"meas tran idd_{tag} avg i(vsupply) from={start:.9g} to={self.now:.9g}",
            f"let end_{tag} = tend",
            f"print vref_{tag}",
            f"print idd_{tag}",
            f"print end_{tag}",
        ]

    def point(self, sel, code, vdd=None):
        """Reads VREF and the supply current at a level, a code (or the level's searched code) and a supply."""
        vdd = self.vdd if vdd is None else vdd
        if not self.steps and not self.points and (sel, code, vdd) == (self.first["sel"], self.first["code"], self.vdd):
            lines, settle = [], 0.0
        elif code == "cal":
            lines, settle = self._drive(sel=sel, vdd=vdd)
            lines += self._code_lines(f"code_{sel}")
            self.state["code"] = "cal"
            settle = max(settle, CODE_SETTLE)
        else:
            lines, settle = self._drive(sel=sel, code=code, vdd=vdd)
        tag = f"p{len(self.points)}"
        if settle:
            lines += self._advance(settle)
        else:
            lines += ["let tend = time[length(time) - 1]"]
        lines += self._read(tag)
        self.steps += lines
        self.points.append({"tag": tag, "sel": sel, "code": code, "vdd": vdd, "temp": self.temperature,
                            "end": self.now})

    @staticmethod
    def _code_lines(variable):
        lines = []
        for bit in range(BITS):
            lines.append(f"let bit = floor({variable}/{2**bit}) - 2*floor({variable}/{2**(bit + 1)})")
            lines.append("let gain = 1 - bit")
            lines.append(f"alter etrim{bit} gain = $&gain")
        return lines

    def search(self, sel):
        """The calibration's search at one level and the corner's supply: the largest code whose VREF is at or
        above the level."""
        lines, settle = self._drive(sel=sel, vdd=self.vdd)
        if settle:
            lines += self._advance(settle)
        lines.append(f"let code_{sel} = 0")
        for bit in range(BITS - 1, -1, -1):
            tag = f"s{sel}_{bit}"
            lines.append(f"let trial = code_{sel} + {2**bit}")
            lines += self._code_lines("trial")
            lines += self._advance(CODE_SETTLE)
            lines += self._read(tag)
            lines += [f"if vref_{tag} ge {LEVELS[sel]:.6g}", f"let code_{sel} = trial", "end"]
            self.points.append({"tag": tag, "sel": sel, "code": "trial", "vdd": self.state["vdd"],
                                "temp": self.temperature, "end": self.now})
        lines.append(f"print code_{sel}")
        self.state["code"] = "trial"
        self.steps += lines
        self.searches.append(sel)

    def text(self):
        first = self.first
        gains = trim_gains(first["code"])
        lines = [
            f"Namret model fit, extracted core at {self.temperature:g} C",
            f".include {self.header}",
            f".include {self.netlist}",
            "",
            "* supply ramped in 10 us, then held by a DC source that the steps alter",
            f"Vsupply vdd vramp dc {self.vdd:.6g}",
            f"Vramp vramp 0 pwl(0 {-self.vdd:.6g} 10u 0)",
            "",
            "* logic inputs at VDD level through 10 kOhm, gain 1 for a high input",
            "Een en_drive 0 vdd 0 0",
            "Eenb enb_drive 0 vdd 0 1",
            "Ren en_drive en 10k",
            "Renb enb_drive enb 10k",
        ]
        for bit in range(BITS):
            lines.append(f"Etrim{bit} trim_drive{bit} 0 vdd 0 {gains[bit]}")
            lines.append(f"Rtrim{bit} trim_drive{bit} trimb{bit} 10k")
        for k in range(len(LEVELS)):
            lines.append(f"Elvl{k} lvl_drive{k} 0 vdd 0 {1 if k == first['sel'] else 0}")
            lines.append(f"Rlvl{k} lvl_drive{k} lvl{k} 10k")
        lines += [
            "",
            "* master-stage OTA input",
            "Xload 0 vref 0 0 sg13_hv_nmos w=20u l=2u ng=1",
            "",
            "Xdut vdd 0 en enb " + " ".join(f"trimb{b}" for b in range(BITS)) + " "
            + " ".join(f"lvl{k}" for k in range(len(LEVELS))) + " pb ready vref namret_core",
            "",
            ".control",
            "set num_threads=1",
            f"option temp={self.temperature:g}",
            "save v(vref) i(vsupply)",
            "",
            "* power-up, EN rising at 10 us",
            "stop when time > 10u",
            "tran 50n 100m 0 200n",
            "alter een gain = 1",
            "alter eenb gain = 0",
            "delete all",
            f"stop when time > {POWER_UP:.9g}",
            "resume",
        ]
        lines += self.steps
        lines += [".endc", ".end", ""]
        return "\n".join(lines)


def read_log(text, deck):
    """Values of a finished deck's log, checked against what the deck asked for."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(vref|idd|end|code)_(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                values[f"{match.group(1)}_{match.group(2)}"] = float(match.group(3))
            except ValueError:
                raise SimulationError(f"{deck.name}: cannot read '{line.strip()}'") from None

    points = []
    for point in deck.points:
        tag = point["tag"]
        for key in (f"vref_{tag}", f"idd_{tag}", f"end_{tag}"):
            if key not in values:
                raise SimulationError(f"{deck.name}: no reading of {key}")
        if values[f"end_{tag}"] < point["end"] * (1 - 1e-6):
            raise SimulationError(f"{deck.name}: the transient stopped at {values[f'end_{tag}']:.4g} s, "
                                  f"before the reading {tag} at {point['end']:.4g} s")
        vref = values[f"vref_{tag}"]
        idd = -values[f"idd_{tag}"]
        if not (0.05 < vref < 4.0 and 1e-8 < idd < 1e-4):
            raise SimulationError(f"{deck.name}: reading {tag} is no running core (VREF {vref:.4g} V, "
                                  f"IDD {idd:.4g} A)")
        points.append(dict(point, vref=vref, idd=idd))

    codes = {}
    for sel in deck.searches:
        key = f"code_{sel}"
        if key not in values:
            raise SimulationError(f"{deck.name}: the search at SEL {sel} printed no code")
        code = values[key]
        if code != int(code) or not 0 <= code < 2**BITS:
            raise SimulationError(f"{deck.name}: the search at SEL {sel} ended at {code:g}")
        codes[sel] = int(code)
    for point in points:
        if point["code"] == "cal":
            point["code"] = codes.get(point["sel"])
            if point["code"] is None:
                raise SimulationError(f"{deck.name}: SEL {point['sel']} read at a code that was not searched")
    return points, codes


def run_deck(folder, name, text):
    deck_path = Path(folder) / f"{name}.sp"
    log_path = Path(folder) / f"{name}.log"
    deck_path.write_text(text)
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    output = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {result.returncode} (log {log_path})")
    for marker in ("Timestep too small", "simulation(s) aborted"):
        if marker.lower() in output.lower():
            raise SimulationError(f"{name}: '{marker}' (log {log_path})")
    return output


def run_core_decks(folder, decks, workers=2):
    """Runs the decks two at a time and returns every reading and every searched code."""
    def one(deck):
        return read_log(run_deck(folder, deck.name, deck.text()), deck)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(one, decks))
    points = [p for result in results for p in result[0]]
    codes = {}
    for result in results:
        codes.update(result[1])
    return points, codes


RESISTOR_DECK = """Namret model fit, trim resistors and a trim switch against temperature
.include {header}

* the fixed rppd part, one rhigh unit and R16 of the 1.5 V branch, as drawn
Vfixed fixed 0 0.1
XR0_0 fixed f1 0 rppd w=1u l=100u b=0
XR0_1 f1 f2 0 rppd w=1u l=100u b=0
XR0_2 f2 f3 0 rppd w=1u l=100u b=0
XR0_3 f3 0 0 rppd w=1u l=100u b=0
Vunit unit 0 0.1
XRU unit 0 0 rhigh w=1u l=2.6u b=0
Vr16 r16 0 0.1
XR16A r16 g1 0 rhigh w=1u l=85.7u b=0
XR16B g1 g2 0 rhigh w=1u l=85.7u b=0
XR16C g2 g3 0 rhigh w=1u l=85.7u b=0
XR16D g3 g4 0 rhigh w=1u l=85.7u b=0
XR16E g4 g5 0 rhigh w=1u l=85.7u b=0
XR16F g5 0 0 rhigh w=1u l=85.7u b=0

* a closed trim switch, gate at VDD, source where the array sits above VSS
Vgate gate 0 {vdd}
Vsource source 0 0.1
Vdrain drain 0 0.11
XS drain gate source 0 sg13_hv_nmos w=6u l=0.5u ng=1

.control
set num_threads=1
set width=300
dc temp 0 70 10
let r_fixed = -0.1/i(vfixed)
let r_unit = -0.1/i(vunit)
let r_r16 = -0.1/i(vr16)
let r_switch = -0.01/i(vdrain)
print r_fixed r_unit r_r16 r_switch
.endc
.end
"""


def run_resistors(folder, header, vdd):
    """Temperatures and each resistance of the trim (fixed, unit, switch, 16) at them."""
    output = run_deck(folder, "resistors", RESISTOR_DECK.format(header=header, vdd=f"{vdd:.6g}"))
    rows = []
    for line in output.splitlines():
        fields = line.split()
        if len(fields) == 6 and fields[0].isdigit():
            try:
                rows.append([float(f) for f in fields[1:]])
            except ValueError:
                raise SimulationError(f"resistors: cannot read '{line.strip()}'") from None
    if len(rows) != 8:
        raise SimulationError(f"resistors: expected 8 temperatures, read {len(rows)}")
    temps, fixed, unit, r16, switch = (list(column) for column in zip(*rows))
    return temps, {"fixed": fixed, "unit": unit, "16": r16, "switch": switch}


def environment():
    """The corner that signoff runs the bench at."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER")
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    numbers = {}
    for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP"):
        try:
            numbers[name] = float(os.environ[name])
        except ValueError:
            raise SimulationError(f"{name} is no number: {os.environ[name]}") from None
    return {
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "vdd": numbers["SIGNOFF_VDD"],
        "temp": numbers["SIGNOFF_TEMP"],
        "corner": os.environ["SIGNOFF_CORNER"],
    }
