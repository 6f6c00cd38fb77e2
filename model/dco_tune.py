"""DCO tuning points at one corner from the transistor DCO, and the quadratic fit at the channel's coarse code."""

import os
import re
import select
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .ngspice import F_TARGET, STDCELLS, RunError

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "dco_tune.sp"
FINE_MAX = 511
COARSE_MAX = 63

# the tank is left to settle for this long after the kick
SETTLE_S = 1.8e-9
MIN_CYCLES = 4

FIT_WORDS = (64.0, 256.0, 448.0)
FINE_MIDDLE = 256.0
COARSE_TOP = 62


def read_waveform(path):
    """Time and differential tank voltage from an ngspice wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no waveform at {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path} is not a two-column waveform: {error}") from None
    if data.shape[0] < 3 or data.shape[1] < 2:
        raise ValueError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, not a waveform")
    return data[:, 0], data[:, 1]


def measure_frequency(time, voltage, settle=SETTLE_S, min_cycles=MIN_CYCLES):
    """Frequency in Hz from the rising zero crossings after settle, over whole cycles."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape or time.size < 3:
        raise ValueError("time and voltage must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise ValueError("waveform holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")

    keep = time >= settle
    time, voltage = time[keep], voltage[keep]

    # Crossings of the mean, so an offset in the differential signal does not bend the duty cycle.
    level = voltage - 0.5 * (voltage.max() + voltage.min()) if voltage.size else voltage
    rising = np.nonzero((level[:-1] < 0) & (level[1:] >= 0))[0]
    if rising.size < min_cycles + 1:
        raise ValueError(f"only {rising.size} rising crossings after {settle:g} s, need {min_cycles + 1}")
    crossings = time[rising] - level[rising] * (time[rising + 1] - time[rising]) / (level[rising + 1] - level[rising])

    # Every period must match the mean, to refuse a waveform that skips or adds edges.
    periods = np.diff(crossings)
    mean_period = (crossings[-1] - crossings[0]) / periods.size
    if np.max(np.abs(periods / mean_period - 1)) > 0.2:
        raise ValueError("periods differ by more than 20 %, the waveform is not a steady oscillation")
    return 1.0 / mean_period


def _defines(text, name):
    return re.search(rf"(?im)^\s*\.subckt\s+{re.escape(name)}\s", text) is not None


def stdcell_library():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STDCELLS


def subckt_body(text, name):
    """Lines of one subcircuit, continuations joined, or None where the text does not define it."""
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?ims)^[ \t]*\.subckt\s+{re.escape(name)}\s.*?^[ \t]*\.ends", text)
    return match.group(0).strip().splitlines() if match else None


def identical_units(paths, cell, kind, count):
    """True where the lines kind0, kind1, ... of cell and everything on them alone are drawn alike.

    The first file that defines cell is read. Device names and nodes that carry the line's name (xdrv_t3,
    t3_bank) count as alike. A netlist from the schematic passes, and an extracted one, which names its
    devices freely, will not.
    """
    body = next((body for body in (subckt_body(Path(path).read_text(errors="replace"), cell) for path in paths)
                 if body), None)
    if body is None:
        return False
    unit_name = re.compile(rf"(?<![A-Za-z0-9]){kind}(\d+)(?![A-Za-z0-9])", re.I)
    shapes = {unit: [] for unit in range(count)}
    for line in body[1:-1]:
        line = re.sub(r"\s[$;].*$", "", line).strip()
        if line.startswith("*"):
            continue
        units = {int(found) for found in unit_name.findall(line)}
        if len(units) == 1 and min(units) in shapes:
            shapes[min(units)].append(unit_name.sub("@", line))
    first = sorted(shapes[0])
    return bool(first) and all(sorted(shape) == first for shape in shapes.values())


def parallel_cell(cell, count):
    """A kit cell as count copies in parallel, named CELL_xCOUNT, with every transistor given m = count.

    ngspice-45 does not always carry an m on a subcircuit line down to the kit's transistors (a buf_2 given
    m=16 drove like one buffer), so the multiplier goes on each device instead.
    """
    library = stdcell_library()
    body = subckt_body(library.read_text(errors="replace"), f"sky130_fd_sc_hd__{cell}")
    if body is None:
        raise RunError(f"no sky130_fd_sc_hd__{cell} in {library}")
    lines = [body[0].replace(f"sky130_fd_sc_hd__{cell}", f"sky130_fd_sc_hd__{cell}_x{count}", 1)]
    for line in body[1:-1]:
        if re.search(r"(?i)\bm\s*=", line):
            raise RunError(f"sky130_fd_sc_hd__{cell} already sets m on a device")
        lines.append(f"{line} m={count}" if line[:1].lower() == "x" else line)
    return "\n".join(lines + [body[-1], ""])


def stdcells(texts):
    """The kit's standard cells that texts use and do not define, copied out of the kit's library.

    The whole library is 88,000 lines, which ngspice reads for about half a second a run.
    """
    joined = "\n".join(texts)
    used = {name.lower() for name in re.findall(r"(?i)\bsky130_fd_sc_hd__\w+", joined)}
    library = stdcell_library()
    text = library.read_text(errors="replace")
    bodies = []
    for name in sorted(name for name in used if not _defines(joined, name)):
        body = subckt_body(text, name)
        if body is None:
            raise RunError(f"no {name} in {library}")
        bodies.append("\n".join(body))
    return "\n".join(bodies)


def line_level(name, word, coarse, dither=0):
    """Logic level of one code line: c0..c5, t0..t30 (floor(word/16) units on), b0..b3 and d0..d2."""
    kind, index = name[0], int(name[1:])
    if kind == "c":
        return coarse >> index & 1
    if kind == "t":
        return int(index < word // 16)
    if kind == "b":
        return word >> index & 1
    return int(index < dither)


CODE_LINES = ([f"c{bit}" for bit in range(6)] + [f"t{unit}" for unit in range(31)] + [f"b{bit}" for bit in range(4)]
              + [f"d{unit}" for unit in range(3)])


def code_groups(words, merge=("t", "d")):
    """Code lines grouped by the node that drives them, keyed by node name.

    Lines of a kind in merge whose levels agree for every word share one node, because identical units see
    identical waveforms. The coarse lines always keep their own.
    """
    groups = {}
    for name in CODE_LINES:
        key = (name[0], tuple(line_level(name, word, 0) for word in words)) if name[0] in merge else (name,)
        groups.setdefault(key, []).append(name)
    return {(members[0] if len(members) == 1 else f"{members[0][0]}_{members[0][1:]}_to_{members[-1][1:]}"): members
            for members in groups.values()}


def code_drivers(groups):
    """Deck lines that drive each group's node through kit inverters, and the dco's code ports in order.

    A group of n lines gets one inverter of n copies. The level sources start at 0 and are set by alter
    before every run.
    """
    counts = sorted({len(members) for members in groups.values() if len(members) > 1})
    lines = [parallel_cell("inv_2", count) for count in counts]
    for node, members in groups.items():
        cell = "inv_2" if len(members) == 1 else f"inv_2_x{len(members)}"
        lines.append(f"vlevel_{node} level_{node} 0 0\n"
                     f"xdrive_{node} level_{node} vssl vssl vddl vddl {node} sky130_fd_sc_hd__{cell}\n")
    nodes = {name: node for node, members in groups.items() for name in members}
    return "".join(lines), " ".join(nodes[name] for name in CODE_LINES)


def run_commands(groups, coarse, word, wave):
    """ngspice commands for one run: every level source set for the code and word, then the transient.

    The inverters turn each source's level over, so a line that is on gets 0 V. vdd_level holds the supply.
    """
    commands = [f"alter vlevel_{node} dc = {0 if line_level(members[0], word, coarse) else '$&vdd_level'}"
                for node, members in groups.items()]
    return commands + ["tran 6p 4.6n 0 6p", "let vdiff = v(tank_p) - v(tank_n)", f"wrdata {wave} vdiff",
                       "destroy all"]


def tune_deck(header, netlist, words):
    """The tuning deck with drivers grouped for words, and the node groups it was built with.

    The deck's @CONTROL@ line is left for the caller.
    """
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise FileNotFoundError(f"no file at {path}")
    cells = netlist.read_text(errors="replace")
    missing = [name for name in ("bias", "dco_core", "cap_bank_coarse", "cap_bank_fine") if not _defines(cells, name)]
    if missing:
        raise ValueError(f"{netlist} does not define {', '.join(missing)}")

    # Include a support cell only where the netlist lacks it, because ngspice mishandles a redefined subcircuit.
    extra = []
    if not _defines(cells, "decap_mos"):
        extra.append(f'.include "{ROOT}/spice/decap_mos.spice"')
    sources = [netlist, ROOT / "spice" / "plumb_edge.spice"]
    merge = [kind for kind, count in (("t", 31), ("d", 3))
             if identical_units(sources, "dco", kind, count)
             and identical_units(sources + [ROOT / "spice" / "cap_bank_fine.spice"], "cap_bank_fine", kind, count)]
    groups = code_groups(words, merge)
    drivers, ports = code_drivers(groups)

    deck = DECK.read_text()
    for key, value in {"HEADER": header, "NETLIST": netlist, "ROOT": ROOT, "CODE_DRIVERS": drivers,
                       "CODE_PORTS": ports}.items():
        deck = deck.replace(f"@{key}@", str(value))
    used = [deck, cells, (ROOT / "spice" / "plumb_edge.spice").read_text()]
    used += [(ROOT / "spice" / "decap_mos.spice").read_text()] if extra else []
    extra.append(stdcells(used))
    return deck.replace("@EXTRA_INCLUDES@", "\n".join(extra)), groups


def checked_words(coarse, fine_words):
    if not 0 <= int(coarse) <= COARSE_MAX:
        raise ValueError(f"coarse code {coarse} is outside 0 to {COARSE_MAX}")
    words = [int(word) for word in fine_words]
    if not words or any(not 0 <= word <= FINE_MAX for word in words):
        raise ValueError(f"fine words must be given, each from 0 to {FINE_MAX}")
    return words


def spice_environment(work):
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        (work / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    return environment


def simulate(header, netlist, work, coarse, fine_words, timeout_s=1800):
    """Frequencies in Hz of the dco at one coarse code and each fine word, from one ngspice run."""
    words = checked_words(coarse, fine_words)
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    for old in work.glob("wave_*"):
        old.unlink()
    deck, groups = tune_deck(header, netlist, words)
    control = [".control", "set num_threads=1", "let vdd_level = @vsup_l[dc]"]
    for index, word in enumerate(words):
        control += run_commands(groups, int(coarse), word, work / f"wave_{index}")
    deck = deck.replace("@CONTROL@", "\n".join(control + ["echo tune_points_written", ".endc"]))
    (work / "dco_tune.sp").write_text(deck)

    done = subprocess.run(["ngspice", "-b", "dco_tune.sp"], cwd=work, env=spice_environment(work),
                          capture_output=True, text=True, timeout=timeout_s)
    (work / "dco_tune.log").write_text(done.stdout + done.stderr)
    errors = [line for line in (done.stdout + done.stderr).splitlines() if re.match(r"\s*(Error|Fatal)\b", line)]
    if done.returncode != 0 or errors or "tune_points_written" not in done.stdout:
        raise RuntimeError(f"ngspice failed in {work}: {errors[:2] or ['exit code %d' % done.returncode]}")

    return [measure_frequency(*read_waveform(work / f"wave_{index}")) for index in range(len(words))]


class TuneSession:
    """The tuning deck held open in one ngspice process in pipe mode, for a search over several codes.

    Loading the kit's models costs about a second a process, and a reset about 0.4 s a run, so the code and
    word are set by alter on the one circuit instead. Only words given at the start can be run.
    """

    def __init__(self, header, netlist, work, words=FIT_WORDS, timeout_s=1800):
        self.words = checked_words(0, words)
        self.work = Path(work).resolve()
        self.work.mkdir(parents=True, exist_ok=True)
        for old in self.work.glob("wave_*"):
            old.unlink()
        deck, self.groups = tune_deck(header, netlist, self.words)
        (self.work / "dco_tune.sp").write_text(deck.replace("@CONTROL@", ""))
        self.timeout_s, self.sent, self.log = timeout_s, 0, []
        self.process = subprocess.Popen(["ngspice", "-p", "dco_tune.sp"], cwd=self.work,
                                        env=spice_environment(self.work), stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.command(["set num_threads=1", "let vdd_level = @vsup_l[dc]"])

    def command(self, commands):
        """Send commands and wait for ngspice to echo a marker after them; fails on any error line."""
        self.sent += 1
        marker = f"tune_done_{self.sent}"
        self.process.stdin.write(("\n".join(commands + [f"echo {marker}"]) + "\n").encode())
        self.process.stdin.flush()
        deadline, pending, lines = time.monotonic() + self.timeout_s, b"", []
        while marker not in lines:
            ready, _, _ = select.select([self.process.stdout], [], [], max(deadline - time.monotonic(), 0))
            chunk = os.read(self.process.stdout.fileno(), 65536) if ready else b""
            if not chunk:
                self.close()
                raise RuntimeError(f"ngspice stopped or timed out in {self.work}")
            pending += chunk
            *complete, pending = pending.split(b"\n")
            lines += [line.decode(errors="replace").strip() for line in complete]
        self.log += lines
        errors = [line for line in lines if re.match(r"(ngspice \d+ -> )?(Error|Fatal)\b", line)]
        if errors:
            self.close()
            raise RuntimeError(f"ngspice failed in {self.work}: {errors[:2]}")

    def frequencies(self, corner, coarse, fine_words):
        words = checked_words(int(coarse), [int(round(float(word))) for word in fine_words])
        if not set(words) <= set(self.words):
            raise ValueError(f"words {words} were not all given to the session ({self.words})")
        waves = []
        for word in words:
            waves.append(self.work / f"wave_{int(coarse)}_{word}")
            self.command(run_commands(self.groups, int(coarse), word, waves[-1]))
        return [measure_frequency(*read_waveform(wave)) for wave in waves]

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.communicate(b"quit\n", timeout=60)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        (self.work / "dco_tune.log").write_text("\n".join(self.log) + "\n")

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


def frequencies(corner, coarse, fine_words):
    """As simulate, for a caller's corner that carries header, netlist and folder."""
    words = [int(round(float(word))) for word in fine_words]
    return simulate(corner.header, corner.netlist, Path(corner.folder) / f"dco_tune_coarse_{int(coarse)}", coarse, words)


@dataclass
class DcoFit:
    coarse: int
    f_center: float
    fine_center: float
    k1: float
    k2: float
    k_coarse: float
    source: str

    def frequency(self, word):
        offset = word - self.fine_center
        return self.f_center + self.k1 * offset + self.k2 * offset * offset

    def word_for(self, frequency):
        """Fine bank word (in LSB) that gives frequency, on the fitted curve."""
        words = np.linspace(0, 514, 51401)
        error = np.abs(self.frequency(words) - frequency)
        best = int(np.argmin(error))
        if best in (0, len(words) - 1):
            raise RunError(f"{frequency / 1e9:.6f} GHz is outside the fine range of coarse code {self.coarse}")
        return words[best]


def fit_dco_from_transistors(corner, tune, start=32, attempts=4, nominal_step=None):
    """Quadratic over the fine range at the coarse code whose middle lies nearest the channel.

    Each code on the way is run at the mid word alone, and the code the search ends on gets its two other
    words for the quadratic. The first jump takes the coarse step from code start + 1 at mid word, or
    nominal_step when given, and later ones from the codes already measured. Code start + 1 is still run when
    the nominal step leaves the search on its first code.
    """
    middles, visited = {}, set()
    coarse = start
    for _ in range(attempts):
        if coarse not in middles:
            middles[coarse] = tune.frequencies(corner, coarse, [FINE_MIDDLE])[0]
        middle = middles[coarse]
        visited.add(coarse)
        if len(visited) == 1 and (nominal_step is None or round((F_TARGET - middle) / nominal_step) == 0):
            middles[coarse + 1] = tune.frequencies(corner, coarse + 1, [FINE_MIDDLE])[0]
        others = [code for code in middles if code != coarse]
        if others:
            nearest = min(others, key=lambda code: abs(code - coarse))
            step = (middles[nearest] - middle) / (nearest - coarse)
        else:
            step = nominal_step
        if step >= 0:
            raise RunError(f"coarse step near code {coarse} is not negative ({step / 1e6:.2f} MHz)")
        move = int(round((F_TARGET - middle) / step))
        if move == 0:
            low, high = tune.frequencies(corner, coarse, [FIT_WORDS[0], FIT_WORDS[-1]])
            k2, k1, f_center = np.polyfit(np.array(FIT_WORDS) - FINE_MIDDLE, [low, middle, high], 2)
            return DcoFit(coarse=coarse, f_center=f_center, fine_center=FINE_MIDDLE, k1=k1, k2=k2, k_coarse=step,
                          source="transistors")
        coarse = min(max(coarse + move, 0), COARSE_TOP)
        if coarse in visited:
            raise RunError(f"coarse search returned to code {coarse} without reaching the channel")
    raise RunError(f"no coarse code within half a step of {F_TARGET / 1e9:.4f} GHz after {attempts} fits")
