#!/usr/bin/env python3
# trim: production trim search and held-code error

import bisect
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from ngspice_run import FROM_START, SUPPLY_RAMP, MeasureError, number, read_wrdata, run_deck, run_ngspice, top_level

TARGET_V = 1.8
TRIM_POINT = {"vin": 3.3, "temp": 27.0, "iload": 200e-6}
HELD_VIN = [2.1, 2.4, 3.3, 3.6]
HELD_TEMP = [-20.0, 27.0, 85.0]
HELD_LOAD = [10e-6, 200e-6, 2e-3]
BITS = 5
NOMINAL_CODE = 16
PINS = ["TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "TRIM_HALF", "CLK", "DONE"]

# Logic timing, in seconds: trim clock, reset release, start, and trim_sar's cycles a bit
CLOCK_PERIOD = 1e-6
CLOCK_DELAY = 0.5e-6
CLOCK_EDGE = 5e-9
RESET_END = 1e-6
START_AT = 5.2e-6
SETTLE_CYCLES = 5
BIT_CYCLES = SETTLE_CYCLES + 1

# Bridges, in seconds: input buffer, the logic's clock to output, the output edges
INPUT_DELAY = 100e-12
LOGIC_DELAY = 500e-12
OUTPUT_EDGE = 2e-9

# Reads of the search run, in seconds: how long before an edge the pins are read, and how far
# a logic edge may sit from its clock edge
READ_LEAD = 50e-9
EDGE_TOLERANCE = 50e-9

# Held-code transient, in seconds: supply ramp, first settling, one grid point
# The steps between grid points take 10 us, since the points are static and a 1 us edge only
# made the solver follow the loop's transient. The outputs read the same to 10 uV.
RAMP = 10e-6
FIRST_SETTLE = 60e-6
SEGMENT = 40e-6
STEP_EDGE = 10e-6
WINDOW = 2e-6
DRIFT_LAG = 10e-6
SETTLED_V = 1e-3

# Settling before each read of the search, in volts and seconds: the drift allowed between two
# windows, a fifth of a half step, and the untrimmed read's end, before the search starts
DECISION_DRIFT_V = 0.25e-3
DRIFT_WINDOW = 0.5e-6
UNTRIMMED_RUN = 5e-6

# Largest transient steps, in seconds. The comparator's regeneration and each code step set
# their own steps, so the largest step only bounds the quiet cycles between them. With the
# release shunt built one search in twenty stopped with "timestep too small" at 20 ns, before
# the operating point ran without alternations. At 100 ns all 30 samples of a CI run read the same
# decisions and levels to 10 uV as at 10 ns. The held points at 1 us read the same outputs to
# 10 uV as at 500 ns, and at 2 us the 2 us windows of the measures hold too few points.
SEARCH_STEP = 100e-9
HELD_STEP = 1e-6

# Logic levels as fractions of VDD_DIG: below LOW_LEVEL reads 0, above HIGH_LEVEL reads 1
LOW_LEVEL = 0.25
HIGH_LEVEL = 0.75

POINT_LINE = re.compile(r"^point (\S+) (\S+) (\S+) (\S+) (\S+)$")
PINS_LINE = re.compile(r"^pins (\S+)" + r" (\S+)" * len(PINS) + r"$")


def error_pct(vout):
    return 100.0 * (vout - TARGET_V) / TARGET_V


# Search run: schedule and waveform reads

def first_edge():
    """The first rising clock edge after start rises, where the search sets bit 4."""
    cycles = math.floor((START_AT - CLOCK_DELAY) / CLOCK_PERIOD + 1e-9) + 1
    return CLOCK_DELAY + cycles * CLOCK_PERIOD


def search_schedule():
    """Each bit with the times of its code edge, its comparator clock and the read that ends it."""
    schedule = []
    for index, bit in enumerate(range(BITS - 1, -1, -1)):
        code_at = first_edge() + index * BIT_CYCLES * CLOCK_PERIOD
        strobe_at = code_at + SETTLE_CYCLES * CLOCK_PERIOD
        schedule.append((bit, code_at, strobe_at, strobe_at + CLOCK_PERIOD))
    return schedule


def search_end():
    """The edge at which trim_sar reads the last decision, lowers TRIM_HALF and raises done."""
    return search_schedule()[-1][3]


def search_run():
    return search_end() + CLOCK_PERIOD


def read_waveform(path, names):
    """Columns of a wrdata file written with one time scale and vector names, in that order."""
    header, rows = read_wrdata(path)
    wanted = ["time"] + [f"v({name})" for name in names]
    if header != [column.lower() for column in wanted]:
        raise MeasureError(f"waveform {path.name} has columns {header}, expected {wanted}")
    columns = list(zip(*rows))
    times = list(columns[0])
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError(f"time runs backwards in {path.name}")
    wave = {"time": times}
    for name, column in zip(names, columns[1:]):
        wave[name] = list(column)
    return wave


def level_at(wave, name, at):
    """A vector's value at one time, interpolated between the points around it."""
    times, values = wave["time"], wave[name]
    if not times[0] <= at <= times[-1]:
        raise MeasureError(f"{name} read at {at:.4g} s, outside the run ({times[0]:.4g} to {times[-1]:.4g} s)")
    index = bisect.bisect_left(times, at)
    if times[index] == at:
        return values[index]
    start, end = times[index - 1], times[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (at - start) / (end - start)


def average(wave, name, start, end):
    """Time average of a vector over a window, trapezoidal between the points."""
    if not end > start:
        raise MeasureError(f"empty window {start:.4g} to {end:.4g} s")
    times = wave["time"]
    inside = [t for t in times if start < t < end]
    corners = [start] + inside + [end]
    levels = [level_at(wave, name, t) for t in corners]
    area = sum((t1 - t0) * (v0 + v1) / 2 for t0, t1, v0, v1 in zip(corners, corners[1:], levels, levels[1:]))
    return area / (end - start)


def drift(wave, end):
    """How far VOUT moved between two windows just before end: the later one, and one 1.5 us earlier."""
    late = average(wave, "VOUT", end - DRIFT_WINDOW, end)
    early = end - 3 * DRIFT_WINDOW
    return late, late - average(wave, "VOUT", early - DRIFT_WINDOW, early)


def logic_level(value, vdd_dig, what):
    """0 or 1 for a pin's voltage, failing between the two logic levels."""
    if value < LOW_LEVEL * vdd_dig:
        return 0
    if value > HIGH_LEVEL * vdd_dig:
        return 1
    raise MeasureError(f"{what} at {value:.3f} V, neither low nor high with VDD_DIG at {vdd_dig} V")


def code_at(wave, at, vdd_dig):
    """The code on TRIM[4:0] at one time."""
    code = 0
    for bit in range(BITS):
        code |= logic_level(level_at(wave, f"TRIM{bit}", at), vdd_dig, f"TRIM{bit} at {at * 1e6:.3f} us") << bit
    return code


def crossings(wave, name, threshold):
    """Times at which a vector crosses a threshold, each with True for a rising crossing."""
    times, values = wave["time"], wave[name]
    found = []
    for t0, t1, v0, v1 in zip(times, times[1:], values, values[1:]):
        if (v0 < threshold) != (v1 < threshold):
            found.append((t0 + (threshold - v0) * (t1 - t0) / (v1 - v0), v1 > v0))
    return found


def check_edges(wave, name, vdd_dig, wanted):
    """A pin crosses mid-rail only at the wanted (time, rising) edges, each within EDGE_TOLERANCE."""
    found = crossings(wave, name, vdd_dig / 2)
    if len(found) != len(wanted) or any(
            rising != wanted_rising or abs(at - wanted_at) > EDGE_TOLERANCE
            for (at, rising), (wanted_at, wanted_rising) in zip(found, wanted)):
        shown = ", ".join(f"{'rise' if rising else 'fall'} {at * 1e6:.3f} us" for at, rising in found)
        expected = ", ".join(f"{'rise' if rising else 'fall'} {at * 1e6:.3f} us" for at, rising in wanted)
        raise MeasureError(f"{name} edges at [{shown}], expected [{expected}]")


def read_search(wave, vdd_dig):
    """The untrimmed output, each decision and the code trim_sar holds after done.

    A decision is (bit, tried code, CMP, VOUT settled before the comparator clock, drift).
    """
    schedule = search_schedule()
    end = search_end()
    check_edges(wave, "CLK", vdd_dig, [edge for _, _, strobe_at, read_at in schedule
                                       for edge in ((strobe_at, True), (read_at, False))])
    check_edges(wave, "TRIM_HALF", vdd_dig, [(first_edge(), True), (end, False)])
    check_edges(wave, "DONE", vdd_dig, [(end, True)])

    untrimmed_at = UNTRIMMED_RUN - READ_LEAD
    if code_at(wave, untrimmed_at, vdd_dig) != NOMINAL_CODE:
        raise MeasureError(f"code {code_at(wave, untrimmed_at, vdd_dig)} before the search, "
                           f"expected the reset code {NOMINAL_CODE}")
    untrimmed = drift(wave, UNTRIMMED_RUN)

    decisions = []
    for bit, _, strobe_at, read_at in schedule:
        tried = code_at(wave, strobe_at - READ_LEAD, vdd_dig)
        cmp = logic_level(level_at(wave, "CMP", read_at - READ_LEAD), vdd_dig, f"CMP at the read of bit {bit}")
        decisions.append((bit, tried, cmp) + drift(wave, strobe_at))

    final_at = end + CLOCK_PERIOD / 2
    final = code_at(wave, final_at, vdd_dig)
    return untrimmed, decisions, final


def check_search_settled(untrimmed, decisions):
    """The untrimmed read and every decision settled before they were read."""
    reads = [("the untrimmed read", untrimmed[1])] + [(f"bit {decision[0]}", decision[4]) for decision in decisions]
    for name, moved in reads:
        if abs(moved) > DECISION_DRIFT_V:
            raise MeasureError(f"VOUT not settled before {name}: {moved * 1e3:.3f} mV "
                               f"over {3 * DRIFT_WINDOW * 1e6:g} us")


def search_code(decisions):
    """Replay the rounding search: a bit stays set unless its decision read VOUT above VTRIM."""
    if [decision[0] for decision in decisions] != list(range(BITS - 1, -1, -1)):
        raise MeasureError(f"decisions out of order or missing: {decisions}")
    code = 0
    for bit, tried, cmp, *_ in decisions:
        if tried != code | (1 << bit):
            raise MeasureError(f"bit {bit} tried code {tried}, expected {code | (1 << bit)}")
        if cmp not in (0, 1):
            raise MeasureError(f"bit {bit} read CMP {cmp!r}")
        if not cmp:
            code |= 1 << bit
    return code


def check_final(final, code):
    """The code that trim_sar holds after done is the code that the decisions give."""
    if final != code:
        raise MeasureError(f"trim_sar holds code {final} after done, the decisions give {code}")


def trim_step(decisions):
    """Output step of one code, the slope of a line through the five settled decision levels.

    Each decision looks at the tap half a step below the code tried, with TRIM_HALF high.
    """
    points = [(tried - 0.5, level) for _, tried, _, level, _ in decisions]
    codes = [code for code, _ in points]
    if len(set(codes)) < 2:
        raise MeasureError("the search settled at fewer than two codes, so it gives no trim step")
    mean_code = sum(codes) / len(points)
    mean_level = sum(level for _, level in points) / len(points)
    step = (sum((code - mean_code) * (level - mean_level) for code, level in points)
            / sum((code - mean_code) ** 2 for code in codes))
    if step <= 0:
        raise MeasureError(f"trim step of {step * 1e3:.4f} mV, where a higher code must raise VOUT")
    return step


def predicted_code(untrimmed_v, step, vtrim):
    """The code nearest VTRIM, from the output at the nominal code and the trim step."""
    code = math.floor(NOMINAL_CODE + (vtrim - untrimmed_v) / step + 0.5)
    return min(max(code, 0), 2 ** BITS - 1)


# Held-code sweep: log reads

def parse_points(text):
    """The held-code points that a held deck prints."""
    points = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("point"):
            found = POINT_LINE.match(line)
            if not found:
                raise MeasureError(f"garbled point line: {line!r}")
            points.append(tuple(number(value) for value in found.groups()))
    return points


def check_held_pins(text, code, vdd_dig):
    """trim_sar drove the held code on TRIM[4:0], with TRIM_HALF, CLK and done low."""
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith("pins")]
    if len(lines) != 1:
        raise MeasureError(f"{len(lines)} pins lines in a held deck's log, expected 1")
    found = PINS_LINE.match(lines[0])
    if not found:
        raise MeasureError(f"garbled pins line: {lines[0]!r}")
    levels = dict(zip(PINS, (logic_level(number(value), vdd_dig, f"{pin} of the held deck")
                             for pin, value in zip(PINS, found.groups()[1:]))))
    held = sum(levels[f"TRIM{bit}"] << bit for bit in range(BITS))
    if held != code:
        raise MeasureError(f"the held deck drove code {held}, expected {code}")
    high = [pin for pin in ("TRIM_HALF", "CLK", "DONE") if levels[pin]]
    if high:
        raise MeasureError(f"{', '.join(high)} high in the held deck")


def check_settled(points):
    """Every held-code point moved less than SETTLED_V over the last DRIFT_LAG."""
    for vin, temp, load, vout, moved in points:
        if abs(moved) > SETTLED_V:
            raise MeasureError(f"VOUT not settled at VIN {vin} V, {temp} C, {load * 1e6:g} uA: "
                               f"{moved * 1e3:.3f} mV over the last {DRIFT_LAG * 1e6:g} us")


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


# Decks

def reference_sources(vdd_dig, vtrim, level):
    """Reference, logic supply and tester reference, each value written by level()."""
    return f"""vref REFSRC 0 {level(1.2)}
rref REFSRC VREF 1k
* Model the reference's output capacitance
cref VREF 0 1p
vdig VDD_DIG 0 {level(vdd_dig)}
vtrim TRIMSRC 0 {level(vtrim)}
rvtrim TRIMSRC VTRIM 1k
ctrim VTRIM 0 10p"""


def logic_block(program, vdd_dig):
    """trim_sar in d_cosim between input bridges from the deck's sources and the regulator's pins.

    The sources CLKSRC, RSTSRC, STARTSRC, LOADSRC, PDSRC and CODESRC4 to CODESRC0 feed only the
    input bridges. Each output drives its pin through 1 kOhm at VDD_DIG's level.
    """
    threshold = vdd_dig / 2
    inputs = (["CLKSRC", "RSTSRC", "STARTSRC", "CMP", "LOADSRC", "PDSRC"]
              + [f"CODESRC{bit}" for bit in range(BITS - 1, -1, -1)])
    digital_in = [f"d_{node.lower()}" for node in inputs]
    digital_out = [f"d_{pin.lower()}" for pin in PINS]
    cosim_out = ["~" + digital_out[0]] + digital_out[1:]
    lines = [
        f"ainputs [{' '.join(inputs)}] [{' '.join(digital_in)}] logic_in",
        f".model logic_in adc_bridge in_low={threshold:g} in_high={threshold:g} "
        f"rise_delay={INPUT_DELAY:g} fall_delay={INPUT_DELAY:g}",
        "",
        "* trim_sar, with trim[4] inverted twice so that the operating point sees code 10000",
        f"asar [{' '.join(digital_in)}] [{' '.join(cosim_out)}] trim_sar",
        f".model trim_sar d_cosim simulation=\"ivlng\" sim_args=[\"{program}\"] delay={LOGIC_DELAY:g}",
        "",
        "* Output stages at 0 or 1, scaled by VDD_DIG",
        f"aoutputs [{' '.join(digital_out)}] [{' '.join(f'LOGIC_{pin}' for pin in PINS)}] logic_out",
        f".model logic_out dac_bridge out_low=0 out_high=1 out_undef=0.5 "
        f"t_rise={OUTPUT_EDGE:g} t_fall={OUTPUT_EDGE:g}",
    ]
    for pin in PINS:
        lines.append(f"bdrive_{pin.lower()} DRIVE_{pin} 0 v = v(LOGIC_{pin}) * v(VDD_DIG)")
        lines.append(f"rdrive_{pin.lower()} DRIVE_{pin} {pin} 1k")
    lines.append("* Load done as one more logic input would")
    lines.append("cdone DONE 0 10f")
    return "\n".join(lines)


def deck(header, netlist, ldo, program, vdd_dig, vtrim, max_step, wave_path):
    """One transient in which trim_sar searches the code against the transistor regulator."""
    names = " ".join(f"v({name})" for name in ["VOUT", "CMP"] + PINS)
    width = CLOCK_PERIOD / 2 - CLOCK_EDGE
    return f"""* trim search
.include {header}
.include {netlist}
{ldo}

* Supplies and reference
vin VIN 0 {TRIM_POINT['vin']}
{reference_sources(vdd_dig, vtrim, str)}

* Trim clock, reset and start, with load and PD low
vclock CLKSRC 0 pulse(0 {vdd_dig} {CLOCK_DELAY:g} {CLOCK_EDGE:g} {CLOCK_EDGE:g} {width:g} {CLOCK_PERIOD:g})
vreset RSTSRC 0 pwl(0 0 {RESET_END:g} 0 {RESET_END + CLOCK_EDGE:g} {vdd_dig})
vstart STARTSRC 0 pwl(0 0 {START_AT:g} 0 {START_AT + CLOCK_EDGE:g} {vdd_dig})
vload LOADSRC 0 0
vpd PDSRC 0 0
{chr(10).join(f"vcode{bit} CODESRC{bit} 0 0" for bit in range(BITS))}

* Trim logic
{logic_block(program, vdd_dig)}

* Regulator at the trim point
xdut VIN 0 VOUT VREF VDD_DIG TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM_HALF CLK VTRIM CMP PDSRC ldo
iload VOUT 0 {TRIM_POINT['iload']}
ccmp CMP 0 10f

.control
set num_threads=1
option temp={TRIM_POINT['temp']}

* Tighten the truncation error, since two decisions with the extracted core stopped with
* "timestep too small" while the comparator regenerated at the default trtol
option trtol=1

* Take the operating point from a supply ramp
* Newton can land on the comparator latch's metastable point, which then resolves during the
* untrimmed read. The ramp runs once, inside the one analysis.
{SUPPLY_RAMP}

* Solve the operating point once, without analog and event passes in turn
* trim_sar sits in reset there and d_cosim drives its outputs low, so a second pass changes
* nothing. With the power-down shifter built, each pass reran the supply ramp, and every sample
* stopped with "too many analog/event-driven solution alternations" after about 290 s.
option noopalter

* Search from reset, one analysis only
* d_cosim loses its ports in a second analysis of the same deck.
save {names}
tran 10n {search_run():.9g} 0 {max_step:.9g}

* Write the waveform for the bench's reads
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata {wave_path} {names}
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
    return "pwl(" + " ".join(f"{moment:.9g} {value:.9g}" for moment, value in corners) + ")"


def held_deck(header, netlist, ldo, program, vdd_dig, code, temp, max_step):
    """Transient from 0 V at one temperature, trim_sar loading the code, through every VIN and load."""
    schedule = held_schedule()
    code_sources = [f"vcode{bit} CODESRC{bit} 0 {vdd_dig * ((code >> bit) & 1):g}" for bit in range(BITS)]
    end = schedule[-1][2]
    measures = []
    for index, (vin, load, point_end) in enumerate(schedule):
        measures.append(f"meas tran held{index} avg v(vout) from={point_end - WINDOW:.9g} to={point_end:.9g}")
        measures.append(f"meas tran early{index} avg v(vout) from={point_end - DRIFT_LAG - WINDOW:.9g} "
                        f"to={point_end - DRIFT_LAG:.9g}")
        measures.append(f"let drift = held{index} - early{index}")
        measures.append(f"echo point {vin} {temp} {load} $&held{index} $&drift")
    for pin in PINS:
        measures.append(f"meas tran pin_{pin.lower()} find v({pin}) at={end - WINDOW:.9g}")
    measures.append(f"echo pins {temp} " + " ".join(f"$&pin_{pin.lower()}" for pin in PINS))
    return f"""* held-code sweep at {temp} C, code {code}
.include {header}
.include {netlist}
{ldo}

* Supplies and reference, ramped from 0 V
vin VIN 0 {stepped_pwl(schedule, 0, RAMP)}
{reference_sources(vdd_dig, TARGET_V, lambda value: f"pwl(0 0 {RAMP} {value})")}

* Logic inputs: reset once, load high with code_in at the held code, PD low, no clock
* load gives trim_sar's outputs the code without a clock edge, and clock edges would only bound
* the step of the long run.
vclock CLKSRC 0 0
vreset RSTSRC 0 pwl(0 0 {RESET_END:g} 0 {RESET_END + CLOCK_EDGE:g} {vdd_dig})
vstart STARTSRC 0 0
vload LOADSRC 0 {vdd_dig}
vpd PDSRC 0 0
{chr(10).join(code_sources)}

* Trim logic
{logic_block(program, vdd_dig)}

* Regulator through the supply and load grid
xdut VIN 0 VOUT VREF VDD_DIG TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM_HALF CLK VTRIM CMP PDSRC ldo
iload VOUT 0 {stepped_pwl(schedule, 1, RAMP)}
ccmp CMP 0 10f

.control
set num_threads=1
option temp={temp}

* Keep the truncation error at 1, which ngspice sets for any XSPICE device
* With the default of 7 the run stopped with "timestep too small" where the release shunt
* switched on at a load release, in 4 of 20 samples at tt and slow. At 1 it took 27 s against
* 38 s to that stop.

save v(vout) {' '.join(f'v({pin})' for pin in PINS)}
tran 100n {end:.9g} 0 {max_step:.9g}
{chr(10).join(measures)}
quit
.endc
.end
"""


# Runs

def compile_logic(root, folder):
    """Compile trim_sar and its d_cosim wrapper with Icarus into the run's folder."""
    program = folder / "trim_sar_cosim.vvp"
    sources = [root / "rtl" / "trim_sar.sv", root / "benches" / "trim_sar_cosim.sv"]
    command = ["iverilog", "-g2012", "-o", str(program)] + [str(source) for source in sources]
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise MeasureError("iverilog not found")
    if done.returncode != 0 or not program.exists():
        raise MeasureError(f"iverilog failed (exit {done.returncode}): {done.stdout + done.stderr}")
    return program


def run_bench(root, folder, header, netlist, ldo, vdd_dig, vtrim, runner=run_ngspice):
    """Search, then hold the code over the grid. Returns the figures in print order."""
    # Give d_cosim the compiled logic's name alone, since ngspice runs in its folder. With the
    # whole path, a clone in /work/ci-clone.7Kz2 gave trim_sar no ports ("input counts: 10/0").
    program = compile_logic(root, folder).name

    print(f"trim: running trim_sar against the regulator, VTRIM {vtrim:g} V", flush=True)
    wave_path = folder / "trim_search.data"
    # The search's operating point comes from ngspice's transient operating point, on purpose,
    # and every read still checks that VOUT settled.
    run_deck(deck(header, netlist, ldo, program, vdd_dig, vtrim, SEARCH_STEP, wave_path.name),
             folder / "trim_search.spice", runner, fallback_after=FROM_START)
    untrimmed, decisions, final = read_search(read_waveform(wave_path, ["VOUT", "CMP"] + PINS), vdd_dig)
    check_search_settled(untrimmed, decisions)
    for bit, tried, cmp, level, _ in decisions:
        print(f"trim: bit {bit} tried code {tried}, VOUT {level:.5f} V, CMP {cmp}", flush=True)
    code = search_code(decisions)
    check_final(final, code)
    step = trim_step(decisions)
    predicted = predicted_code(untrimmed[0], step, vtrim)
    print(f"trim: trim_sar holds code {code}, step {step * 1e3:.3f} mV, code {predicted} predicted", flush=True)
    figures = {
        "trim_code": str(code),
        "predicted_code": str(predicted),
        "code_miss_steps": str(abs(code - predicted)),
        "untrimmed_pct": f"{error_pct(untrimmed[0]):.4f}",
    }

    # A search against an offset VTRIM trims VOUT away from 1.8 V on purpose, so it has no held error.
    if abs(vtrim - TARGET_V) > 1e-9:
        print(f"trim: VTRIM is {vtrim:g} V, not {TARGET_V} V, so the held grid is skipped", flush=True)
        return figures

    # Settle each held point in a transient, since operating points at light load and -20 C
    # often converge only through ngspice's transient fallback, whose last state is not settled.
    points = []
    for temp in HELD_TEMP:
        print(f"trim: trim_sar loads code {code} at {temp} C", flush=True)
        path = folder / f"trim_held_{temp:g}.spice"
        text = run_deck(held_deck(header, netlist, ldo, program, vdd_dig, code, temp, HELD_STEP), path, runner)
        check_held_pins(text, code, vdd_dig)
        points += parse_points(text)
    check_grid(points)
    check_settled(points)
    worst = worst_point(points)
    print(f"trim: worst at VIN {worst[0]} V, {worst[1]} C, {worst[2] * 1e6:g} uA", flush=True)
    figures["error_pct"] = f"{abs(error_pct(worst[3])):.4f}"
    return figures


def main():
    root = Path.cwd()
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd_dig = number(os.environ.get("SIGNOFF_VDD_DIG", "1.2"))
        vtrim = number(os.environ.get("SIGNOFF_VTRIM", str(TARGET_V)))
    except KeyError as missing:
        print(f"trim: {missing} is not set; run through signoff", file=sys.stderr)
        return 2

    figures = run_bench(root, folder.resolve(), header, netlist, top_level(root), vdd_dig, vtrim)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as problem:
        print(f"trim: {problem}", file=sys.stderr)
        sys.exit(1)
