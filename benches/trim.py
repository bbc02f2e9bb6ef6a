#!/usr/bin/env python3
# trim: production trim search and held-code error

import os
import re
import subprocess
import sys
from pathlib import Path

TARGET_V = 1.8
TRIM_POINT = {"vin": 3.3, "temp": 27.0, "iload": 200e-6}
HELD_VIN = [2.1, 2.4, 3.3, 3.6]
HELD_TEMP = [-20.0, 27.0, 85.0]
HELD_LOAD = [10e-6, 200e-6, 2e-3]
BITS = 5
NOMINAL_CODE = 16

# Timing of one decision, in seconds: code edge, settling, clock pulse
EDGE_AT = 0.5e-6
EDGE = 5e-9
SETTLE = 5e-6
CLOCK_WIDTH = 0.4e-6
DECISION_AT = EDGE_AT + SETTLE + CLOCK_WIDTH + 0.3e-6

# Held-code transient, in seconds: supply ramp, first settling, one grid point
RAMP = 10e-6
FIRST_SETTLE = 60e-6
SEGMENT = 40e-6
STEP_EDGE = 1e-6
WINDOW = 2e-6
DRIFT_LAG = 10e-6
SETTLED_V = 1e-3

# Settling of the search's transients, in volts and seconds: the drift allowed between two
# windows before the comparator's clock, a fifth of a half step, and the untrimmed run's length,
# which ends before the first clock edge
DECISION_DRIFT_V = 0.25e-3
DRIFT_WINDOW = 0.5e-6
UNTRIMMED_RUN = 5e-6

# Largest transient steps, in seconds. A decision at 20 ns read the same levels as at 5 ns,
# and the held points at 500 ns the same output to 10 uV as at 50 ns, in a sixth of the time.
SEARCH_STEP = 20e-9
HELD_STEP = 500e-9

POINT_LINE = re.compile(r"^point (\S+) (\S+) (\S+) (\S+) (\S+)$")
DECISION_LINE = re.compile(r"^decision (\d) (\S+) (\S+)$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class MeasureError(Exception):
    pass


def number(text):
    if not NUMBER.match(text):
        raise MeasureError(f"not a number: {text!r}")
    return float(text)


def parse_log(text):
    """Read the decisions and held-code points that the deck prints."""
    decisions, points = [], []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("decision"):
            found = DECISION_LINE.match(line)
            if not found:
                raise MeasureError(f"garbled decision line: {line!r}")
            decisions.append((int(found[1]), int(number(found[2])), number(found[3])))
        elif line.startswith("point"):
            found = POINT_LINE.match(line)
            if not found:
                raise MeasureError(f"garbled point line: {line!r}")
            points.append(tuple(number(value) for value in found.groups()))
    return decisions, points


def error_pct(vout):
    return 100.0 * (vout - TARGET_V) / TARGET_V


def check_settled(points):
    """Every held-code point moved less than SETTLED_V over the last DRIFT_LAG."""
    for vin, temp, load, vout, drift in points:
        if abs(drift) > SETTLED_V:
            raise MeasureError(f"VOUT not settled at VIN {vin} V, {temp} C, {load * 1e6:g} uA: "
                               f"{drift * 1e3:.3f} mV over the last {DRIFT_LAG * 1e6:g} us")


def worst_point(points):
    """The held-code point farthest from the target, by absolute error."""
    if not points:
        raise MeasureError("no held-code points")
    return max(points, key=lambda point: abs(error_pct(point[3])))


def check_grid(points):
    """Every point of the held-code grid is present exactly once."""
    wanted = sorted((vin, temp, load) for vin in HELD_VIN for temp in HELD_TEMP for load in HELD_LOAD)
    got = sorted((round(vin, 6), round(temp, 6), round(load, 9)) for vin, temp, load, *_ in points)
    if got != sorted((round(vin, 6), round(temp, 6), round(load, 9)) for vin, temp, load in wanted):
        raise MeasureError(f"held-code grid incomplete: {len(points)} of {len(wanted)} points")


def search_code(decisions):
    """Replay the rounding search: a bit stays set unless its decision read VOUT above VTRIM."""
    if [bit for bit, _, _ in decisions] != list(range(BITS - 1, -1, -1)):
        raise MeasureError(f"decisions out of order or missing: {decisions}")
    code = 0
    for bit, tried, cmp_level in decisions:
        if tried != code | (1 << bit):
            raise MeasureError(f"bit {bit} tried code {tried}, expected {code | (1 << bit)}")
        if cmp_level < 0.5:
            code |= 1 << bit
    return code


def check_final(text, code):
    """The code that the deck held is the code that the decisions give."""
    final = re.findall(r"(?m)^final (\S+)$", text)
    if len(final) != 1:
        raise MeasureError("no final code in the log")
    if int(number(final[0])) != code:
        raise MeasureError(f"the deck held code {final[0]}, the decisions give {code}")


def top_level(root):
    """The ldo subcircuit alone, without the includes of its cells."""
    text = (root / "circuits" / "ldo.spice").read_text()
    found = re.search(r"(?ims)^\.subckt ldo .*?^\.ends ldo\b", text)
    if not found:
        raise MeasureError("no .subckt ldo in circuits/ldo.spice")
    return found[0]


def reference_sources(vdd_dig, level):
    """Reference, logic supply and tester reference, each value written by level()."""
    return f"""vref REFSRC 0 {level(1.2)}
rref REFSRC VREF 1k
* Model the reference's output capacitance
cref VREF 0 1p
vdig VDD_DIG 0 {level(vdd_dig)}
vtrim TRIMSRC 0 {level(TARGET_V)}
rvtrim TRIMSRC VTRIM 1k
ctrim VTRIM 0 10p"""


def code_level(bit, code):
    return (code >> bit) & 1


def code_sources(vdd_dig):
    """Code and TRIM_HALF sources at the nominal code, TRIM_HALF low, before and after the edge."""
    lines = []
    for bit in range(BITS):
        level = vdd_dig * code_level(bit, NOMINAL_CODE)
        lines.append(f"vcode{bit} CODE{bit} 0 pwl(0 {level:g} {EDGE_AT:g} {level:g} {EDGE_AT + EDGE:g} {level:g})")
        lines.append(f"rcode{bit} CODE{bit} TRIM{bit} 1k")
    lines.append(f"vhalf HALFSRC 0 pwl(0 0 {EDGE_AT:g} 0 {EDGE_AT + EDGE:g} 0)")
    lines.append("rhalf HALFSRC TRIM_HALF 1k")
    return "\n".join(lines)


def edge_lines(source, before, after):
    """Control line that gives a code source new levels before and after the edge.

    Altering the PWL in place keeps the circuit loaded, where a reset would parse it again.
    """
    return f"alter @{source}[pwl] = [ 0 $&{before} {EDGE_AT:g} $&{before} {EDGE_AT + EDGE:g} $&{after} ]"


def set_edges(before, after, vdd_dig):
    """Control lines that put each bit of two code variables on its source, before and after the edge."""
    lines = []
    for bit in range(BITS):
        for name, variable in (("level_before", before), ("level_after", after)):
            lines.append(f"let {name} = {vdd_dig} * (floor(${variable} / {2 ** bit}) "
                         f"- 2 * floor(${variable} / {2 ** (bit + 1)}))")
        lines.append(edge_lines(f"vcode{bit}", "level_before", "level_after"))
    return "\n".join(lines)


def drift_lines(name, end):
    """Control lines that print how far VOUT moved between two windows before end."""
    early, late = end - 3 * DRIFT_WINDOW, end - DRIFT_WINDOW
    return f"""meas tran late_{name} avg v(vout) from={late:.9g} to={end:.9g}
meas tran early_{name} avg v(vout) from={early - DRIFT_WINDOW:.9g} to={early:.9g}
let drift = late_{name} - early_{name}
echo settling {name} $&drift"""


def check_search_settled(text):
    """The untrimmed run and every decision settled before it was read."""
    found = dict(re.findall(r"(?m)^settling (\S+) (\S+)$", text))
    wanted = ["nominal"] + [str(bit) for bit in range(BITS - 1, -1, -1)]
    missing = [name for name in wanted if name not in found]
    if missing:
        raise MeasureError(f"no settling line for {', '.join(missing)}")
    for name in wanted:
        drift = number(found[name])
        if abs(drift) > DECISION_DRIFT_V:
            raise MeasureError(f"VOUT not settled before the search read it ({name}): "
                               f"{drift * 1e3:.3f} mV over {2 * DRIFT_WINDOW * 1e6:g} us")


def deck(header, netlist, ldo, vdd_dig, max_step):
    clock_at = EDGE_AT + SETTLE
    decide = []
    for bit in range(BITS - 1, -1, -1):
        decide.append(f"""
* Decide bit {bit}
let tried = $code + {1 << bit}
set tried = "$&tried"
{set_edges("applied", "tried", vdd_dig)}
set applied = $tried
let level_before = $half_state * {vdd_dig}
let level_after = {vdd_dig}
{edge_lines("vhalf", "level_before", "level_after")}
tran 10n {DECISION_AT:.9g} 0 {max_step:.9g}
let cmp_level = v(cmp)[length(v(cmp)) - 1] / {vdd_dig}
echo decision {bit} $tried $&cmp_level
{drift_lines(bit, clock_at)}
set half_state = 1
if cmp_level < 0.5
  set code = $tried
end
""")
    return f"""* trim search
.include {header}
.include {netlist}
{ldo}

* Supplies and reference
vin VIN 0 {TRIM_POINT['vin']}
{reference_sources(vdd_dig, str)}

* Code and comparator clock
{code_sources(vdd_dig)}
vclock CLKSRC 0 pulse(0 {vdd_dig} {clock_at} 5n 5n {CLOCK_WIDTH} 1)
rclock CLKSRC CLK 1k

* Regulator at the trim point
xdut VIN 0 VOUT VREF VDD_DIG TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM_HALF CLK VTRIM CMP ldo
iload VOUT 0 {TRIM_POINT['iload']}
ccmp CMP 0 10f

.control
set num_threads=1
option temp={TRIM_POINT['temp']}

* Tighten the truncation error, since two decisions with the extracted core stopped with
* "timestep too small" while the comparator regenerated at the default trtol
option trtol=1

* Untrimmed output at the nominal code, settled in a transient
tran 10n {UNTRIMMED_RUN:.9g} 0 {max_step:.9g}
{drift_lines("nominal", UNTRIMMED_RUN)}
echo untrimmed $&late_nominal

* Rounding search from the nominal code, TRIM_HALF low
set applied = {NOMINAL_CODE}
set code = 0
set half_state = 0
{''.join(decide)}

* Report the held code
echo final $code
quit
.endc
.end
"""


def held_schedule():
    """Grid points in the order the held-code transient visits them, with each end time.

    Loads run up and down in turn, so that only VIN changes between two supplies.
    """
    order = []
    for index, vin in enumerate(HELD_VIN):
        loads = HELD_LOAD if index % 2 == 0 else list(reversed(HELD_LOAD))
        order += [(vin, load) for load in loads]
    return [(vin, load, RAMP + FIRST_SETTLE + index * SEGMENT) for index, (vin, load) in enumerate(order)]


def stepped_pwl(schedule, column, start):
    """PWL text that ramps from 0 to the first value, then steps at each segment's start."""
    values = [row[column] for row in schedule]
    corners = [(0.0, 0.0), (start, values[0])]
    for (_, _, end), value, following in zip(schedule, values, values[1:]):
        corners += [(end, value), (end + STEP_EDGE, following)]
    return "pwl(" + " ".join(f"{time:.9g} {value:.9g}" for time, value in corners) + ")"


def held_deck(header, netlist, ldo, vdd_dig, code, temp, max_step):
    """Transient from 0 V at one temperature, code held, through every VIN and load."""
    schedule = held_schedule()
    sources = []
    for bit in range(BITS):
        level = vdd_dig * code_level(bit, code)
        sources.append(f"vcode{bit} CODE{bit} 0 pwl(0 0 {RAMP} {level})")
        sources.append(f"rcode{bit} CODE{bit} TRIM{bit} 1k")
    measures = []
    for index, (vin, load, end) in enumerate(schedule):
        measures.append(f"meas tran held{index} avg v(vout) from={end - WINDOW:.9g} to={end:.9g}")
        measures.append(f"meas tran early{index} avg v(vout) from={end - DRIFT_LAG - WINDOW:.9g} "
                        f"to={end - DRIFT_LAG:.9g}")
        measures.append(f"let drift = held{index} - early{index}")
        measures.append(f"echo point {vin} {temp} {load} $&held{index} $&drift")
    return f"""* held-code sweep at {temp} C, code {code}
.include {header}
.include {netlist}
{ldo}

* Supplies and reference, ramped from 0 V
vin VIN 0 {stepped_pwl(schedule, 0, RAMP)}
{reference_sources(vdd_dig, lambda value: f"pwl(0 0 {RAMP} {value})")}

* Held code, TRIM_HALF and clock low
{chr(10).join(sources)}
vlow LOW 0 0
rhalf LOW TRIM_HALF 1k
rclock LOW CLK 1k

* Regulator through the supply and load grid
xdut VIN 0 VOUT VREF VDD_DIG TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM_HALF CLK VTRIM CMP ldo
iload VOUT 0 {stepped_pwl(schedule, 1, RAMP)}
ccmp CMP 0 10f

.control
set num_threads=1
option temp={temp}
save v(vout)
tran 100n {schedule[-1][2]:.9g} 0 {max_step:.9g}
{chr(10).join(measures)}
quit
.endc
.end
"""


def check_run(returncode, text, name, allow_fallback=False):
    """Fail on a non-zero exit, an error line, an analysis that stopped early or, unless
    allowed, an operating point that only the transient fallback reached."""
    failures = r"(?im)^\s*error|simulation\(s\) aborted|timestep too small"
    if not allow_fallback:
        failures += "|transient op started"
    stopped = re.search(failures, text)
    if returncode != 0 or stopped:
        reason = f": {stopped[0].strip()}" if stopped else ""
        raise MeasureError(f"ngspice failed (exit {returncode}){reason}, see {name}")


def run_ngspice(path):
    """Run one deck, returning its exit code, output and log text."""
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=path.parent, capture_output=True, text=True)
    return done.returncode, done.stdout, done.stdout + done.stderr


def run_deck(text, path, runner=run_ngspice, allow_fallback=False):
    """Write and run one deck once, keeping its log beside it."""
    path.write_text(text)
    returncode, output, log_text = runner(path)
    log = path.with_suffix(".log")
    log.write_text(log_text)
    check_run(returncode, log_text, log.name, allow_fallback)
    return output


def main():
    root = Path.cwd()
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd_dig = float(os.environ.get("SIGNOFF_VDD_DIG", "1.2"))
    except KeyError as missing:
        print(f"trim: {missing} is not set; run through signoff", file=sys.stderr)
        return 2

    ldo = top_level(root)
    print("trim: running the search", flush=True)
    path = folder / "trim_search.spice"
    # The search's transients start from operating points that may come from ngspice's
    # transient fallback, so each is read only after it settled instead.
    text = run_deck(deck(header, netlist, ldo, vdd_dig, SEARCH_STEP), path, allow_fallback=True)
    check_search_settled(text)
    decisions, _ = parse_log(text)
    untrimmed = re.findall(r"(?m)^untrimmed (\S+)$", text)
    if len(untrimmed) != 1:
        raise MeasureError("no untrimmed output in the log")
    code = search_code(decisions)
    check_final(text, code)

    # Settle each held point in a transient, since operating points at light load and -20 C
    # often converge only through ngspice's transient fallback, whose last state is not settled.
    points = []
    for temp in HELD_TEMP:
        print(f"trim: holding code {code} at {temp} C", flush=True)
        path = folder / f"trim_held_{temp:g}.spice"
        _, found = parse_log(run_deck(held_deck(header, netlist, ldo, vdd_dig, code, temp, HELD_STEP), path))
        points += found
    check_grid(points)
    check_settled(points)
    worst = worst_point(points)

    print(f"trim: code {code}, worst at VIN {worst[0]} V, {worst[1]} C, {worst[2] * 1e6:g} uA", flush=True)
    print(f"trim_code = {code}")
    print(f"untrimmed_pct = {error_pct(number(untrimmed[0])):.4f}")
    print(f"error_pct = {abs(error_pct(worst[3])):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as problem:
        print(f"trim: {problem}", file=sys.stderr)
        sys.exit(1)
