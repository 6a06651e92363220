import cmath
import math
import os
import re
import resource
import subprocess
from pathlib import Path

from loop_margin import crossover
from records import RecordError, read_record, value_at

ROOT = Path(__file__).resolve().parents[1]

SOURCE_OHMS = 100.0
BIAS_CURRENT = "10u"
LOAD = "sky130_fd_pr__cap_mim_m3_1 w=38.73 l=38.73"
PROBE_HZ = 1e6
TABLE_EDGE = 0.2  # V from each rail
TABLE_STEP = 0.025  # V
RC_OFFSET = 5e-3  # V either side of mid-supply at the resistors
# ngspice 45 spreads a decade sweep to end exactly on its stop frequency, so the sweep spans whole
# decades to keep 1 MHz a point. A spot reading takes three points, since lin 2 gives one and a
# record needs two.
LOOP_SWEEP = "ac dec 40 100k 10g"
SPOT_SWEEP = "ac lin 3 0.5meg 1.5meg"
SLOPE_SPAN = 1e-9  # s
ZOUT_SWEEP = "ac dec 40 1meg 100meg"
TONE_HZ, TONE_AMPLITUDE = 1e6, 0.6  # the THD row's tone, centred at vdd/2
TONE_STOP, TONE_START, TONE_PERIODS = 3.01e-6, 1e-6, 2
SLOPE_FLOOR = 0.3  # of the tone's peak slope, below which a sample carries no slope term
SAMPLES = 4096  # a period, on the tone's uniform grid
ZOUT_BAND = (30e6, 50e6)  # Hz
BANK_NODES = ("bank1", "bank2")  # kowhai_rc's C1n plate at S1 and C2n's lower plate
RISE_WINDOW = (20e-9, 220e-9)
FALL_WINDOW = (220e-9, 420e-9)

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
LOG_PROBLEMS = re.compile(
    r"\berror\b|aborted|timestep too small|transient op finished|not available or has zero length"
    r"|failed!|traceback", re.I)


class BlockError(Exception):
    pass


def millivolts(supply):
    return f"{round(supply * 1000)}mv"


def table_points(supply):
    """Op-amp input voltages of the tables, TABLE_EDGE from each rail in TABLE_STEP steps."""
    span = supply - 2 * TABLE_EDGE
    count = round(span / TABLE_STEP) + 1
    if count < 2 or abs(span - (count - 1) * TABLE_STEP) > 1e-9:
        raise BlockError(f"a {supply:g} V supply does not put the table ends on the {TABLE_STEP:g} V grid")
    return [TABLE_EDGE + index * TABLE_STEP for index in range(count)]


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BlockError(f"cannot read {path}: {error.strerror}")


def read(path, scale, names=()):
    try:
        record = read_record(path, scale)
    except RecordError as error:
        raise BlockError(str(error))
    for name in names:
        if name not in record:
            raise BlockError(f"{path}: no vector {name} in the record")
    return record


def log_problem(lines):
    """First line of an ngspice log that shows a failure, with its number, or None."""
    for number, line in enumerate(lines, start=1):
        if LOG_PROBLEMS.search(line):
            return number, line.strip()
    return None


def spot(record, frequency=PROBE_HZ):
    """Row index of one frequency in an ac record."""
    points = record["frequency"]
    index = min(range(len(points)), key=lambda row: abs(points[row] - frequency))
    if abs(points[index] / frequency - 1) > 1e-6:
        raise BlockError(f"the ac record has no point at {frequency:g} Hz")
    return index


def phasor(record, stem, index):
    return complex(record[f"{stem}_re"][index], record[f"{stem}_im"][index])


def complex_columns(*pairs):
    """Control lines that split complex vectors into the _re and _im columns that wrdata can write."""
    lines, names = [], []
    for stem, expression in pairs:
        lines.append(f"let {stem}_re = real({expression})")
        lines.append(f"let {stem}_im = imag({expression})")
        names += [f"{stem}_re", f"{stem}_im"]
    return lines, " ".join(names)


# MODEL FORMULAS

def solve(matrix, vector):
    """Gaussian elimination with partial pivoting, real or complex."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if rows[pivot][column] == 0:
            raise BlockError("singular system")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            rows[row] = [a - factor * b for a, b in zip(rows[row], rows[column])]
    result = [0] * size
    for row in reversed(range(size)):
        known = sum(rows[row][column] * result[column] for column in range(row + 1, size))
        result[row] = (rows[row][size] - known) / rows[row][row]
    return result


def network_admittances(elements, omega):
    """Driving-point admittance of each port of the model's network, the others at AC ground.

    elements holds r1, r2, c1, c2, cmid and cout, and in the narrow mode c1n with rs1 and c2n with
    rs2, each bank a series branch.
    """
    s = 1j * omega
    branches = [("in", "mid", 1 / elements["r1"]), ("mid", "inp", 1 / elements["r2"]),
                ("mid", "out", s * elements["c1"]), ("inp", None, s * elements["c2"]),
                ("mid", None, s * elements["cmid"]), ("out", None, s * elements["cout"])]
    if "c1n" in elements:
        branches += [("mid", "out", 1 / (elements["rs1"] + 1 / (s * elements["c1n"]))),
                     ("inp", None, 1 / (elements["rs2"] + 1 / (s * elements["c2n"])))]
    ports = ("in", "inp", "out")
    result = {}
    for driven in ports:
        # mid is the one unknown node voltage
        to_mid = sum(y for a, b, y in branches if "mid" in (a, b))
        from_driven = sum(y for a, b, y in branches if {a, b} == {"mid", driven})
        mid = from_driven / to_mid
        current = 0
        for a, b, y in branches:
            if driven not in (a, b):
                continue
            other = b if a == driven else a
            current += y * (1 - (mid if other == "mid" else 0))
        result[driven] = current
    return result


def branch_split(total, ratio, omega):
    """Capacitor and bank of a node pair from the total admittance over s and the bank's voltage ratio.

    total = c + cn m with m = -j beta / (1 + ratio), where ratio = (v_capacitor_side - v_bank) / v_bank
    = (g + s c_shunt) / (s cn) = alpha - j beta. Returns c, cn and the switch resistance.
    """
    beta = -ratio.imag
    if not beta > 0:
        raise BlockError(f"the bank's voltage ratio {ratio:.6g} shows no switch conductance")
    factor = -1j * beta / (1 + ratio)
    if factor.imag == 0:
        raise BlockError("the bank's branch carries no loss, so it cannot be told from its capacitor")
    bank = total.imag / factor.imag
    capacitor = total.real - bank * factor.real
    if not bank > 0 or not capacitor > 0:
        raise BlockError(f"the bank reads {bank:.4g} F beside {capacitor:.4g} F")
    return capacitor, bank, 1 / (beta * omega * bank)


def two_pole_fit(gain, margin_deg, frequency=PROBE_HZ):
    """wu and wp2 of T(s) = wu wp2 / (s (s + wp2)) with |T| = gain at frequency and the phase margin given.

    At crossover wc = wp2 tan(theta), theta = 90 deg - margin, so wu = wp2 sin(theta) / cos(theta)^2; the
    gain at w1 then leaves a quadratic in wp2^2.
    """
    if not gain > 0 or not math.isfinite(gain):
        raise BlockError(f"no two-pole loop has a gain of {gain:g} at {frequency:g} Hz")
    if not 0 < margin_deg < 90:
        raise BlockError(f"no two-pole loop has a phase margin of {margin_deg:.3f} deg")
    theta = math.radians(90 - margin_deg)
    ratio = math.sin(theta) / math.cos(theta) ** 2
    omega = 2 * math.pi * frequency
    square = gain * omega ** 2 * (gain + math.sqrt(gain ** 2 + 4 * ratio ** 2)) / (2 * ratio ** 2)
    wp2 = math.sqrt(square)
    return ratio * wp2, wp2


def steepest_slope(time, values, start, stop, span=SLOPE_SPAN):
    """Largest rise over `span` within start..stop, in units per second, on the linear interpolation.

    The secant is piecewise linear in its start time, so its largest value is where one of its ends
    sits on a sample.
    """
    if not 0 < span <= stop - start:
        raise BlockError(f"a {span:g} s span does not fit in {start:g} to {stop:g} s")
    if start < time[0] or stop > time[-1]:
        raise BlockError(f"{start:g} to {stop:g} s is outside the record ({time[0]:g} to {time[-1]:g} s)")
    starts = {start, stop - span}
    starts.update(t for t in time if start <= t <= stop - span)
    starts.update(t - span for t in time if start + span <= t <= stop)
    return max((value_at(time, values, t + span) - value_at(time, values, t)) / span for t in starts)


def step_slopes(path, name="v(out)"):
    """Steepest rise of the first edge and steepest fall of the second, both positive, in V/s."""
    record = read(path, "time", [name])
    time, values = record["time"], record[name]
    rise = steepest_slope(time, values, *RISE_WINDOW)
    fall = steepest_slope(time, [-value for value in values], *FALL_WINDOW)
    if not rise > 0 or not fall > 0:
        raise BlockError(f"{path}: the step does not rise then fall")
    return rise, fall


def fit_output_impedance(frequencies, impedances, band=ZOUT_BAND):
    """(num1 s + num0) / (s^2 + den1 s + den0) through the lowest point's resistance and, by least
    squares on the complex values, the points of the band."""
    if len(frequencies) != len(impedances) or not frequencies:
        raise BlockError("no impedance record")
    low = min(range(len(frequencies)), key=lambda index: frequencies[index])
    if frequencies[low] > PROBE_HZ * (1 + 1e-6):
        raise BlockError(f"the record starts at {frequencies[low]:g} Hz, above {PROBE_HZ:g} Hz")
    resistance = impedances[low].real
    chosen = [index for index, f in enumerate(frequencies)
              if band[0] * (1 - 1e-6) <= f <= band[1] * (1 + 1e-6)]
    if len(chosen) < 3:
        raise BlockError(f"{len(chosen)} points between {band[0]:g} and {band[1]:g} Hz, 3 needed")

    # Z (u^2 + a1 u + a0) = b1 u + R a0 in u = s / scale, linear in a1, a0 and b1
    scale = 2 * math.pi * math.sqrt(band[0] * band[1])
    rows, right = [], []
    for index in chosen:
        u = 2j * math.pi * frequencies[index] / scale
        z = impedances[index]
        terms = (z * u, z - resistance, -u)
        for part in (lambda value: value.real, lambda value: value.imag):
            rows.append([part(term) for term in terms])
            right.append(part(-z * u * u))
    normal = [[sum(row[i] * row[j] for row in rows) for j in range(3)] for i in range(3)]
    projected = [sum(row[i] * value for row, value in zip(rows, right)) for i in range(3)]
    a1, a0, b1 = solve(normal, projected)
    coefficients = {"zout_num1": b1 * scale, "zout_num0": resistance * a0 * scale ** 2,
                    "zout_den1": a1 * scale, "zout_den0": a0 * scale ** 2}
    if not all(value > 0 for value in coefficients.values()):
        raise BlockError("the fitted output impedance is not a stable, positive-real second order: "
                         + ", ".join(f"{name} {value:.4g}" for name, value in coefficients.items()))

    magnitude_error = phase_error = 0.0
    for index in chosen:
        fitted = impedance_of(coefficients, frequencies[index])
        measured = impedances[index]
        magnitude_error = max(magnitude_error, abs(abs(fitted) / abs(measured) - 1) * 100)
        turn = math.degrees(cmath.phase(fitted / measured))
        phase_error = max(phase_error, abs(turn))
    return {**coefficients, "zout_fit_magnitude_pct": magnitude_error, "zout_fit_phase_deg": phase_error}


def impedance_of(coefficients, frequency):
    s = 2j * math.pi * frequency
    return ((coefficients["zout_num1"] * s + coefficients["zout_num0"])
            / (s * s + coefficients["zout_den1"] * s + coefficients["zout_den0"]))


def slope_offsets(time, inp, out, tables, frequency=TONE_HZ, start=TONE_START, periods=TONE_PERIODS):
    """Follower error per unit input slope beyond what the model's own loop gives, for a rising and a
    falling input, on the table points (s); zero where the tone does not pass with enough slope.

    The model's loop, x' = wu (v + vos - vout) and vout' = wp2 (x - vout), leaves an error of
    vos - v'/wu - v'' (1/(wu wp2) - 1/wu^2) on a slow tone; what the follower has beyond that, over v',
    is the table entry.
    """
    points = tables["points"]
    step = points[1] - points[0]
    count = SAMPLES * periods
    period = 1 / frequency
    grid = [start + index * period * periods / count for index in range(count)]
    if grid[0] < time[0] or start + periods * period > time[-1]:
        raise BlockError(f"the tone record does not cover {start:g} to {start + periods * period:g} s")
    v = [value_at(time, inp, moment) for moment in grid]
    error = [value_at(time, out, moment) - level for moment, level in zip(grid, v)]
    spacing = grid[1] - grid[0]
    sums = {"rise": [0.0] * len(points), "fall": [0.0] * len(points)}
    counts = {"rise": [0] * len(points), "fall": [0] * len(points)}
    peak = max(abs(v[(index + 1) % count] - v[index - 1]) / (2 * spacing) for index in range(count))
    if not peak > 0:
        raise BlockError("the follower's input does not move")
    for index in range(count):
        slope = (v[(index + 1) % count] - v[index - 1]) / (2 * spacing)
        if abs(slope) < SLOPE_FLOOR * peak:
            continue
        curve = (v[(index + 1) % count] - 2 * v[index] + v[index - 1]) / spacing ** 2
        nearest = round((v[index] - points[0]) / step)
        if not 0 <= nearest < len(points):
            continue
        wu, wp2, vos = (tables[name][nearest] for name in ("wu", "wp2", "vos"))
        excess = error[index] - vos + slope / wu + curve * (1 / (wu * wp2) - 1 / wu ** 2)
        direction = "rise" if slope > 0 else "fall"
        sums[direction][nearest] += excess / slope
        counts[direction][nearest] += 1
    if not any(counts["rise"]) or not any(counts["fall"]):
        raise BlockError("the tone crosses no table point in one of its directions")
    return {f"lag_{direction}": [total / number if number else 0.0
                                 for total, number in zip(sums[direction], counts[direction])]
            for direction in ("rise", "fall")}


# BLOCK RUNS

class BlockRuns:
    """ngspice decks of the channel's blocks, written and run in one folder."""

    def __init__(self, folder, header, netlist, root=ROOT):
        self.folder = Path(folder).resolve()
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.root = Path(root).resolve()
        self.cpu_seconds = {}
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BlockError(f"no file {path}")

    @classmethod
    def from_environment(cls):
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BlockError(f"{', '.join(missing)} not set")
        return cls(*(os.environ[name] for name in names))

    # A deck's own .param vdd comes after the header's and overrides it, which gives the 1.7 V set
    # at every corner.
    def deck(self, title, body, spice=()):
        lines = [f"* {title}", f".include {self.header}", f".include {self.netlist}"]
        lines += [f".include {self.root / 'spice' / name}" for name in spice]
        return "\n".join(lines + body + [".end", ""])

    def run(self, folder, name, text, records=(), figures=()):
        """Run one deck in its folder; the figures it prints, by name."""
        # The kit's decks need hsa compatibility, which ngspice takes only from its init file.
        init = os.environ.get("SPICE_USERINIT_DIR")
        if not init or "ngbehavior=hsa" not in read_text(Path(init) / ".spiceinit"):
            raise BlockError("SPICE_USERINIT_DIR must name a folder whose .spiceinit sets ngbehavior=hsa")

        where = self.folder / folder
        where.mkdir(parents=True, exist_ok=True)
        deck, log = where / f"{name}.spice", where / f"{name}.log"
        for record in records:
            (where / record).unlink(missing_ok=True)
        deck.write_text(text)

        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            with open(log, "w") as handle:
                command = ["stdbuf", "-oL", "ngspice", "-b", deck.name]
                status = subprocess.run(command, cwd=where, stdout=handle, stderr=subprocess.STDOUT,
                                        env=dict(os.environ)).returncode
        except OSError as error:
            raise BlockError(f"cannot run ngspice: {error.strerror}")
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu_seconds[f"{folder}/{name}"] = (after.ru_utime + after.ru_stime
                                                - before.ru_utime - before.ru_stime)

        lines = log.read_text(errors="replace").splitlines()
        problem = log_problem(lines)
        if problem:
            raise BlockError(f"{log}:{problem[0]}: {problem[1]}")
        if status != 0:
            last = lines[-1].strip() if lines else "(empty log)"
            raise BlockError(f"{log}: ngspice exited with {status}: {last}")
        for record in records:
            if not (where / record).is_file():
                raise BlockError(f"{log}: no record {record}")

        found = {}
        for line in lines:
            match = FIGURE.match(line)
            if match and match.group(1) in figures:
                try:
                    found[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise BlockError(f"{log}: {line.strip()}")
        for figure in figures:
            if figure not in found or not math.isfinite(found[figure]):
                raise BlockError(f"{log}: no figure {figure}")
        return found

    # NETWORK

    def network_elements(self, supply, narrow=False):
        """Elements of the network in one mode: r1, r2 (ohm), c1, c2, cmid, cout (F), and in the narrow
        mode c1n, c2n (F) with rs1, rs2 (ohm); the block's port admittances at 1 MHz (S) and the
        model's worst error against them, in %."""
        mode = "narrow" if narrow else "normal"
        folder = f"rc_{mode}_{millivolts(supply)}"
        middle = supply / 2
        omega = 2 * math.pi * PROBE_HZ
        s = 1j * omega
        inner = ["mid"] + (list(BANK_NODES) if narrow else [])
        saved = " ".join(f"v(xrc.{node})" for node in inner)
        body = [
            f".param vdd={supply:.9g}",
            f"vin in 0 dc {{vdd/2+{RC_OFFSET:g}}} ac 0",
            f"vinp inp 0 dc {{vdd/2-{RC_OFFSET:g}}} ac 0",
            "vout out 0 dc {vdd/2} ac 0",
            "vdd vdd 0 {vdd}",
            f"vnarrow narrow 0 {'{vdd}' if narrow else '0'}",
            "xrc in inp out vdd 0 narrow kowhai_rc",
            f".save v(in) v(inp) v(out) {saved} i(vin) i(vinp) i(vout)",
            ".control",
            "set num_threads=1",
            "set numdgt=12",
            "set wr_singlescale",
            "set wr_vecnames",
            "",
            "* RESISTORS",
            "op",
            "let in_v = v(in)",
            "let inp_v = v(inp)",
            "let mid_v = v(xrc.mid)",
            "let in_i = -i(vin)",
            "let inp_i = -i(vinp)",
            "print in_v inp_v mid_v in_i inp_i",
            "destroy $curplot",
        ]
        sources = {"in": "vin", "inp": "vinp", "out": "vout"}
        pairs = [(f"{port}_v", f"v({port})") for port in sources]
        pairs += [(f"{port}_i", f"-i({source})") for port, source in sources.items()]
        pairs += [(f"{node}_v", f"v(xrc.{node})") for node in inner]
        lines, names = complex_columns(*pairs)
        for port, source in sources.items():
            body += ["", f"* {port.upper()} DRIVEN", f"alter {source} acmag = 1", SPOT_SWEEP, *lines,
                     f"wrdata rc_{port}.txt {names}", "destroy $curplot", f"alter {source} acmag = 0"]
        body += [".endc"]

        text = self.deck(f"kowhai_rc elements and port admittances at {middle:g} V, {mode} mode", body)
        records = [f"rc_{port}.txt" for port in sources]
        dc = self.run(folder, "rc", text, records, ["in_v", "inp_v", "mid_v", "in_i", "inp_i"])

        r1 = (dc["in_v"] - dc["mid_v"]) / dc["in_i"]
        r2 = (dc["mid_v"] - dc["inp_v"]) / -dc["inp_i"]

        driven = {}
        for port in sources:
            stems = [stem for stem, _ in pairs]
            record = read(self.folder / folder / f"rc_{port}.txt", "frequency",
                          [f"{stem}_{part}" for stem in stems for part in ("re", "im")])
            row = spot(record)
            driven[port] = {stem: phasor(record, stem, row) for stem in stems}
        elements = {"r1": r1, "r2": r2}

        # in driven: C1 and bank 1 from mid to the grounded out, the shunt on mid by KCL
        run = driven["in"]
        total = -run["out_i"] / run["mid_v"] / s
        if narrow:
            ratio = (run["mid_v"] - run["bank1_v"]) / run["bank1_v"]
            elements["c1"], elements["c1n"], elements["rs1"] = branch_split(total, ratio, omega)
        else:
            elements["c1"] = total.real
        shunt = (run["in_v"] - run["mid_v"]) / r1 + run["inp_i"] + run["out_i"]
        elements["cmid"] = (shunt / run["mid_v"] / s).real

        # inp driven: r2's current is what mid passes on to the grounded ports and its shunt
        run = driven["inp"]
        through_r2 = -run["in_i"] - run["out_i"] + s * elements["cmid"] * run["mid_v"]
        total = (run["inp_i"] - through_r2) / run["inp_v"] / s
        if narrow:
            ratio = (run["inp_v"] - run["bank2_v"]) / run["bank2_v"]
            elements["c2"], elements["c2n"], elements["rs2"] = branch_split(total, ratio, omega)
        else:
            elements["c2"] = total.real

        # out driven: what C1 and bank 1 do not carry goes to the shunt on out
        run = driven["out"]
        across = s * elements["c1"]
        if narrow:
            across += 1 / (elements["rs1"] + 1 / (s * elements["c1n"]))
        shunt = run["out_i"] - across * (run["out_v"] - run["mid_v"])
        elements["cout"] = (shunt / run["out_v"] / s).real

        block = {port: driven[port][f"{port}_i"] / driven[port][f"{port}_v"] for port in sources}
        model = network_admittances(elements, omega)
        error = max(abs(model[port] - block[port]) / abs(block[port]) for port in sources) * 100
        return {**elements, "admittances": block, "admittance_error_pct": error}

    # OUTPUT IMPEDANCE

    def follower_record(self, folder, name, title, body, scale, columns):
        """Runs a follower deck that writes name.txt, and returns its path and record."""
        self.run(folder, name, self.deck(title, body, ["opamp.spice"]), [f"{name}.txt"])
        path = self.folder / folder / f"{name}.txt"
        return path, read(path, scale, columns)

    def output_impedance(self, supply):
        """Closed-loop output impedance of the follower into 3 pF at vdd/2, as
        (num1 s + num0) / (s^2 + den1 s + den0): num0/den0 is the 1 MHz resistance, the rest is
        fitted over 30 to 50 MHz. Returns the coefficients and the fit's worst magnitude (%) and
        phase (deg) error in that band."""
        folder = f"zout_{millivolts(supply)}"
        lines, names = complex_columns(("zout", "v(out)"))
        body = self.follower_lines(supply, "dc {vdd/2}") + [
            "iprobe 0 out dc 0 ac 1",
            ".save v(out)",
            ".control",
            "set num_threads=1",
            "set numdgt=12",
            "set wr_singlescale",
            "set wr_vecnames",
            ZOUT_SWEEP,
            *lines,
            f"wrdata zout.txt {names}",
            ".endc",
        ]
        path, record = self.follower_record(
            folder, "zout", f"kowhai_opamp follower output impedance into 3 pF at {supply / 2:g} V", body,
            "frequency", ["zout_re", "zout_im"])
        try:
            return fit_output_impedance(record["frequency"],
                                        [complex(a, b) for a, b in zip(record["zout_re"], record["zout_im"])])
        except BlockError as error:
            raise BlockError(f"{path}: {error}")

    # OP-AMP

    def follower_lines(self, supply, source, inverting="out"):
        return [
            f".param vdd={supply:.9g}",
            "vdd vdd 0 {vdd}",
            f"ib vdd ibias {BIAS_CURRENT}",
            f"vin in 0 {source}",
            f"rs in inp {SOURCE_OHMS:g}",
            f"xamp vdd 0 ibias inp {inverting} out kowhai_opamp",
            f"xcl out 0 {LOAD}",
        ]

    def opamp_tables(self, supply):
        """wu, wp2 (rad/s) and cin (F) at each table point, with the loop gain at 1 MHz, the crossover
        (Hz) and the phase margin (deg) they come from."""
        folder = f"loop_{millivolts(supply)}"
        points = table_points(supply)
        loop_lines, loop_names = complex_columns(("loop", "-v(out)/v(inn)"))
        input_lines, input_names = complex_columns(("input", f"(v(in)-v(inp))/{SOURCE_OHMS:g}/v(inp)"))
        body = self.follower_lines(supply, "dc 0 ac 0", inverting="inn") + [
            "",
            "* LOOP BREAK",
            "* Series source in front of inn, as in the op-amp loop bench.",
            "vprobe inn out dc 0 ac 1",
            ".save v(in) v(inp) v(inn) v(out)",
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
        ]
        # Each ac plot is destroyed once its record is written, so a failed analysis leaves no
        # numbers of the point before.
        for index, level in enumerate(points):
            body += [
                "",
                f"* POINT {index}, {level:.3f} V",
                f"alter vin dc = {level:.6f}",
                LOOP_SWEEP,
                *loop_lines,
                f"wrdata loop_{index:02d}.txt {loop_names}",
                "destroy $curplot",
                "alter vprobe acmag = 0",
                "alter vin acmag = 1",
                SPOT_SWEEP,
                *input_lines,
                f"wrdata input_{index:02d}.txt {input_names}",
                "destroy $curplot",
                "alter vin acmag = 0",
                "alter vprobe acmag = 1",
            ]
        body += [".endc"]
        records = [f"{kind}_{index:02d}.txt" for index in range(len(points)) for kind in ("loop", "input")]
        text = self.deck(f"kowhai_opamp loop and input admittance at {len(points)} input levels", body,
                         ["opamp.spice"])
        self.run(folder, "loop", text, records)

        omega = 2 * math.pi * PROBE_HZ
        tables = {name: [] for name in ("wu", "wp2", "cin", "gain", "crossover_hz", "margin_deg")}
        for index in range(len(points)):
            path = self.folder / folder / f"loop_{index:02d}.txt"
            record = read(path, "frequency", ["loop_re", "loop_im"])
            try:
                unity, margin = crossover(record["frequency"], record["loop_re"], record["loop_im"])
            except RecordError as error:
                raise BlockError(f"{path}: {error}")
            gain = abs(phasor(record, "loop", spot(record)))
            try:
                wu, wp2 = two_pole_fit(gain, margin)
            except BlockError as error:
                raise BlockError(f"{path}: {error}")

            path = self.folder / folder / f"input_{index:02d}.txt"
            record = read(path, "frequency", ["input_re", "input_im"])
            admittance = phasor(record, "input", spot(record))
            for name, value in zip(tables, (wu, wp2, admittance.imag / omega, gain, unity, margin)):
                tables[name].append(value)
        return {"points": points, **tables}

    def follower_dc(self, supply):
        """vos (V) at the table points, and vout_min and vout_max (V) at 0 V and supply."""
        folder = f"dc_{millivolts(supply)}"
        points = table_points(supply)
        steps = round(supply / TABLE_STEP)
        body = self.follower_lines(supply, "dc 0") + [
            ".save v(inp) v(out)",
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            f"dc vin 0 {supply:.9g} {TABLE_STEP:g}",
            "wrdata follower_dc.txt v(inp) v(out)",
            ".endc",
        ]
        text = self.deck(f"kowhai_opamp follower swept from 0 V to {supply:g} V", body, ["opamp.spice"])
        self.run(folder, "dc", text, ["follower_dc.txt"])

        path = self.folder / folder / "follower_dc.txt"
        record = read(path, "v-sweep", ["v(inp)", "v(out)"])
        sweep = record["v-sweep"]
        expected = [index * TABLE_STEP for index in range(steps + 1)]
        if len(sweep) != len(expected) or any(abs(a - b) > 1e-9 for a, b in zip(sweep, expected)):
            raise BlockError(f"{path}: the sweep is not 0 to {supply:g} V in {TABLE_STEP:g} V steps")
        offset = round(TABLE_EDGE / TABLE_STEP)
        rows = [offset + index for index in range(len(points))]
        if any(abs(sweep[row] - level) > 1e-9 for row, level in zip(rows, points)):
            raise BlockError(f"{path}: the sweep misses the table points")
        vos = [record["v(out)"][row] - record["v(inp)"][row] for row in rows]
        output = record["v(out)"]
        return {"points": points, "vos": vos, "vout_min": output[0], "vout_max": output[-1]}

    def follower_tone(self, supply, tables):
        """lag_rise and lag_fall (s) at the table points, from the follower on the THD row's tone."""
        folder = f"tone_{millivolts(supply)}"
        source = f"dc {{vdd/2}} sin({{vdd/2}} {TONE_AMPLITUDE:g} {TONE_HZ:g} 0 0 0)"
        body = self.follower_lines(supply, source) + [
            "* As filter_thd, tight tolerances keep the integration error far below the pairs' edges.",
            ".options reltol=1e-5 vntol=1e-7 abstol=1e-13 method=gear",
            ".save v(inp) v(out)",
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            f"tran 0.5n {TONE_STOP:g} 0 0.5n",
            "wrdata tone.txt v(inp) v(out)",
            ".endc",
        ]
        path, record = self.follower_record(
            folder, "tone", f"kowhai_opamp follower on a {TONE_HZ:g} Hz {2 * TONE_AMPLITUDE:g} Vpp tone", body,
            "time", ["v(inp)", "v(out)"])
        try:
            return slope_offsets(record["time"], record["v(inp)"], record["v(out)"], tables)
        except BlockError as error:
            raise BlockError(f"{path}: {error}")

    def follower_slew(self, supply):
        """Steepest slope of each edge of the op-amp step bench, slew_rise and slew_fall in V/s."""
        folder = f"step_{millivolts(supply)}"
        source = "pwl(0 0.35 20n 0.35 21n 1.35 220n 1.35 221n 0.35 420n 0.35)"
        body = self.follower_lines(supply, source) + [
            ".options reltol=1e-4",
            ".save v(out)",
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            "tran 0.02n 420n 0 0.05n",
            "wrdata step.txt v(out)",
            ".endc",
        ]
        text = self.deck("kowhai_opamp follower step of 1 V into 3 pF", body, ["opamp.spice"])
        self.run(folder, "step", text, ["step.txt"])
        rise, fall = step_slopes(self.folder / folder / "step.txt")
        return {"slew_rise": rise, "slew_fall": fall}

    # CHANNEL

    def bench(self, name, supply, folder, records, figures, changes=None):
        """One of the project's channel benches, at the header's corner and the supply given; changes
        maps a line of the bench to the line that replaces it."""
        path = self.root / "benches" / f"{name}.spice"
        lines = read_text(path).splitlines()
        if not lines:
            raise BlockError(f"{path} is empty")
        rest = [line.replace("$ROOT", str(self.root)) for line in lines[1:]]
        channel = f".include {self.root / 'spice' / 'channel.spice'}"
        if channel not in rest or not any(re.search(r"\bkowhai_channel\s*$", line) for line in rest):
            raise BlockError(f"{path} does not instantiate kowhai_channel from spice/channel.spice")
        for old, new in (changes or {}).items():
            if rest.count(old) != 1:
                raise BlockError(f"{path} has no single line {old!r} to change")
            rest[rest.index(old)] = new

        text = [lines[0], f".include {self.header}"]
        if supply is not None:
            text.append(f".param vdd={supply:.9g}")
        text += [f".include {self.netlist}"] + rest + [""]
        return self.run(folder, name, "\n".join(text), records, figures)

    def channel_ac(self, narrow=False):
        """The transistor channel's response from the filter_ac bench: f3db_mhz, and the gain in dB
        against its 1 kHz gain at each frequency of the bench's record."""
        folder = "channel_ac_narrow" if narrow else "channel_ac"
        changes = {".param narrow=0": ".param narrow=1"} if narrow else None
        figures = self.bench("filter_ac", None, folder, ["ac_record.txt"], ["f3db_mhz", "gain_low_db"],
                             changes)
        record = read(self.folder / folder / "ac_record.txt", "frequency", ["gain_db"])
        return {"f3db_mhz": figures["f3db_mhz"], "frequency": record["frequency"],
                "gain_db": [gain - figures["gain_low_db"] for gain in record["gain_db"]]}

    def channel_f3db(self, supply=None):
        """-3 dB frequency of the transistor channel in MHz, from the filter_ac bench."""
        folder = "channel_ac" if supply is None else f"channel_ac_{millivolts(supply)}"
        return self.bench("filter_ac", supply, folder, [], ["f3db_mhz"])["f3db_mhz"]

    def channel_thd(self, supply=1.7):
        """THD of the transistor channel in dBc, from the filter_thd bench's record and script."""
        folder = f"channel_thd_{millivolts(supply)}"
        return self.bench("filter_thd", supply, folder, ["thd_record.txt"], ["thd_dbc"])["thd_dbc"]

    def channel_thd_record(self, supply=1.7):
        """THD in dBc and the record of the filter_thd bench."""
        thd = self.channel_thd(supply)
        return thd, read(self.folder / f"channel_thd_{millivolts(supply)}" / "thd_record.txt", "time",
                         ["v(vout)"])
