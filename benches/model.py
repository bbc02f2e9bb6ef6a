#!/usr/bin/env python3
# model: real-number model against the transistors

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from ngspice_run import FROM_START, SUPPLY_RAMP, MeasureError, number, read_wrdata, run_deck, top_level

LOADS = [("10u", 10e-6), ("200u", 200e-6), ("2m", 2e-3)]
PSR_FREQUENCIES = [("10k", 10e3), ("100k", 100e3), ("1meg", 1e6)]
DROPOUT_DROP = 0.018
DROPOUT_FROM = 3.3
DROPOUT_START = 3.4
DROPOUT_END = 1.7
DROPOUT_STAGE = "stage dropout"
NOMINAL_CODE = 16
CODES = [(0, 0), (NOMINAL_CODE, 0), (NOMINAL_CODE, 1), (31, 0)]

# Design sizes of the core, the model's fixed constants
MILLER_CAP = 5e-12
ZERO_RESISTOR = 15e3

# Compared load step, as in the loadstep bench: 10 uA to 2 mA with a 1 us edge at 60 us
STEP_AT = 60e-6
STEP_EDGE = 1e-6
STEP_END = 100e-6
BEFORE_WINDOW = (55e-6, 60e-6)
LOW_WINDOW = (60e-6, 100e-6)
MODEL_SAMPLE_NS = 20

# Block simulations for the modes: the project's powerdown bench at 10 uA and its short bench
MODE_BENCHES = {"powerdown": ["pd_current_ua", "wake_us"], "short": ["short_current_ma"]}
MODE_LOAD = "10u"
BENCH_INCLUDE = ".include circuits/ldo.spice"
PRINTED = re.compile(r"(?m)^(\w+) = (\S+)$")

# Detector ramps: VOUT forced from 2.15 V down in steps of 100 mV at each rate, in V/s, with a
# hold after each, so that every ramp starts from a settled detector
FORCED_LEVEL = 2.15
RAMP_DEPTH = 0.1
RAMP_RATES = [0.05e6, 0.15e6, 0.5e6]
FIRST_RAMP = 50e-6
RAMP_HOLD = 9e-6
BASELINE = 2e-6
FIT_TAIL = 3e-6
DETECTOR_SETTLED = 5e-9



# Reading ngspice and Icarus output

def read_columns(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    header, rows = read_wrdata(path)
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise MeasureError(f"{Path(path).name} has no column {', '.join(missing)}")
    columns = {name: [row[header.index(name.lower())] for row in rows] for name in names}
    return [row[0] for row in rows], columns


def tagged_lines(text, tag, fields):
    """Lines 'tag key v1 v2 ...' of a log, the values as tuples of numbers, by key."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != fields + 2:
            raise MeasureError(f"garbled {tag} line: {line.strip()!r}")
        found[words[1]] = tuple(number(word) for word in words[2:])
    return found


# Figures

def interpolate(x, xs, ys, logarithmic=False):
    """Linear interpolation of ys at x, in log(x) if asked; x must lie inside xs."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise MeasureError("interpolation needs two or more points")
    for (x0, y0), (x1, y1) in zip(zip(xs, ys), zip(xs[1:], ys[1:])):
        if min(x0, x1) <= x <= max(x0, x1):
            if x1 == x0:
                return y0
            if logarithmic:
                fraction = math.log(x / x0) / math.log(x1 / x0)
            else:
                fraction = (x - x0) / (x1 - x0)
            return y0 + fraction * (y1 - y0)
    raise MeasureError(f"{x:g} lies outside {xs[0]:g} to {xs[-1]:g}")


def unwrap_degrees(phases):
    unwrapped = [phases[0]]
    for phase in phases[1:]:
        step = phase - unwrapped[-1]
        step -= 360.0 * round(step / 360.0)
        unwrapped.append(unwrapped[-1] + step)
    return unwrapped


def unity_gain(frequencies, magnitudes, phases):
    """Unity-gain frequency (first fall through 1, in log frequency and log magnitude) and
    phase margin 180 + phase there, with the phase unwrapped from the lowest frequency."""
    phase = unwrap_degrees(phases)
    for index in range(len(frequencies) - 1):
        high, low = magnitudes[index], magnitudes[index + 1]
        if high >= 1.0 > low and high > 0 and low > 0:
            fraction = math.log(high) / (math.log(high) - math.log(low))
            f0, f1 = frequencies[index], frequencies[index + 1]
            crossing = f0 * (f1 / f0) ** fraction
            margin = 180.0 + phase[index] + fraction * (phase[index + 1] - phase[index])
            return crossing, margin
    raise MeasureError("the loop gain never falls through 1")


def model_loop(frequency, gm, gm_pass, beta, cout):
    """The model's loop gain: beta Gm / (s Cm) (1 + s Cm (R_Z - 1/gm_p)) / (1 + s Cout / gm_p)."""
    s = 2j * math.pi * frequency
    zero = 1 + s * MILLER_CAP * (ZERO_RESISTOR - 1 / gm_pass)
    return beta * gm / (s * MILLER_CAP) * zero / (1 + s * cout / gm_pass)


def fit_loop(unity, margin, beta, cout):
    """Gm and gm_p of the model's loop that give the simulated f_u and phase margin.

    The model's margin rises with gm_p, so bisect gm_p in log, then set Gm for |T(f_u)| = 1.
    """
    omega = 2 * math.pi * unity

    def model_margin(gm_pass):
        return 90.0 + math.degrees(math.atan(omega * MILLER_CAP * (ZERO_RESISTOR - 1 / gm_pass))
                                   - math.atan(omega * cout / gm_pass))

    low, high = 1e-7, 10.0
    if not model_margin(low) < margin < model_margin(high):
        raise MeasureError(f"no output pole gives a phase margin of {margin:.1f} deg at {unity:.4g} Hz")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if model_margin(middle) < margin:
            low = middle
        else:
            high = middle
    gm_pass = math.sqrt(low * high)
    gm = 1.0 / abs(model_loop(unity, 1.0, gm_pass, beta, cout))
    return gm, gm_pass


def psr_db(frequencies, magnitudes, frequency):
    """Rejection -20 log|VOUT/VIN| at one frequency, interpolated in log frequency."""
    gain = interpolate(frequency, frequencies, [math.log(value) for value in magnitudes], True)
    return -20.0 * gain / math.log(10.0)


def dropout(vin, vout):
    """VIN - VOUT where VOUT first falls DROPOUT_DROP below its value at VIN = DROPOUT_FROM.

    The sweep starts above DROPOUT_FROM, so that the reference is a point of the sweep's own
    continuation and never the operating point that ngspice may have reached by its fallback.
    """
    if len(vin) < 3 or vin[0] <= vin[-1]:
        raise MeasureError("the dropout sweep must run downward in VIN")
    if not vin[0] > DROPOUT_FROM > vin[-1]:
        raise MeasureError(f"the dropout sweep does not pass {DROPOUT_FROM} V")
    reference = interpolate(DROPOUT_FROM, vin, vout)
    limit = reference - DROPOUT_DROP
    for index in range(len(vout) - 1):
        if vin[index] > DROPOUT_FROM:
            continue
        if vout[index] >= limit > vout[index + 1]:
            at = interpolate(limit, [vout[index], vout[index + 1]], [vin[index], vin[index + 1]])
            return reference, at - limit
    raise MeasureError(f"VOUT never fell {DROPOUT_DROP * 1e3:g} mV below {reference:.4f} V")


def tap_ratios(taps):
    """Tap ratio VFB/VOUT at codes 0 and 31, and the half step at the nominal code."""
    wanted = {f"{code}_{half}" for code, half in CODES}
    missing = wanted - set(taps)
    if missing:
        raise MeasureError(f"no divider reading for {', '.join(sorted(missing))}")
    ratio = {key: vfb / vout for key, (vfb, vout, _) in taps.items()}
    code0, code31 = ratio["0_0"], ratio["31_0"]
    step = (code31 - code0) / 31
    half = ratio[f"{NOMINAL_CODE}_1"] - ratio[f"{NOMINAL_CODE}_0"]
    if not (step < 0 < half):
        raise MeasureError(f"tap order unexpected: step {step:.3g}, half step {half:.3g}")
    return code0, code31, step, half


def ramp_schedule():
    """Start, end and rate of each falling ramp of the forced VOUT."""
    schedule, start = [], FIRST_RAMP
    for rate in RAMP_RATES:
        end = start + RAMP_DEPTH / rate
        schedule.append((start, end, rate))
        start = end + RAMP_HOLD
    return schedule


def forced_corners(schedule, ramp):
    """Corners of the forced VOUT: up with the supplies, then down the staircase of ramps."""
    corners, level = [(0.0, 0.0), (ramp, FORCED_LEVEL)], FORCED_LEVEL
    for start, end, _ in schedule:
        corners += [(start, level), (end, level - RAMP_DEPTH)]
        level -= RAMP_DEPTH
    return corners


def forced_pwl(schedule, ramp):
    return "pwl(" + " ".join(f"{time:.9g} {value:.9g}" for time, value in forced_corners(schedule, ramp)) + ")"


def window_mean(times, values, start, end):
    picked = [value for time, value in zip(times, values) if start <= time <= end]
    if not picked:
        raise MeasureError(f"no samples between {start * 1e6:g} and {end * 1e6:g} us")
    return sum(picked) / len(picked)


def check_detector_settled(times, current, schedule):
    """The tail mirror's current moved less than DETECTOR_SETTLED over the second before each ramp."""
    for start, _, rate in schedule:
        drift = (window_mean(times, current, start - BASELINE / 2, start)
                 - window_mean(times, current, start - BASELINE, start - BASELINE / 2))
        if abs(drift) > DETECTOR_SETTLED:
            raise MeasureError(f"the detector was still moving before the {rate * 1e-6:g} V/us ramp: "
                               f"{drift * 1e9:.2f} nA over {BASELINE / 2 * 1e6:g} us")


def lag_response(times, slews, tau):
    """First-order lag of the fall rate, unit gain: dy/dt = (slew - y) / tau."""
    response, level = [0.0], 0.0
    for index in range(1, len(times)):
        step = times[index] - times[index - 1]
        level += (slews[index] - level) * (1.0 - math.exp(-step / tau))
        response.append(level)
    return response


def fit_pulldown(times, vout, current, schedule):
    """Gain (A per V/s) and lag of the detector's extra tail current against the fall rate of VOUT.

    Each ramp's current is taken from its own baseline just before it. The gain is the least-squares
    one for each lag on a log grid, and the lag with the smallest residual wins.
    """
    slews = [0.0]
    for index in range(1, len(times)):
        step = times[index] - times[index - 1]
        slews.append(max(0.0, -(vout[index] - vout[index - 1]) / step) if step > 0 else slews[-1])
    pieces = []
    for start, end, _ in schedule:
        base = window_mean(times, current, start - BASELINE, start)
        picked = [index for index, time in enumerate(times) if start - BASELINE <= time <= end + FIT_TAIL]
        if len(picked) < 10:
            raise MeasureError(f"too few samples around the ramp at {start * 1e6:g} us")
        pieces.append(([times[i] for i in picked], [slews[i] for i in picked],
                       [current[i] - base for i in picked]))
    best = None
    for index in range(61):
        tau = 10e-9 * 10 ** (index / 20)
        numerator = denominator = 0.0
        responses = []
        for piece_times, piece_slews, extra in pieces:
            response = lag_response(piece_times, piece_slews, tau)
            responses.append(response)
            numerator += sum(r * m for r, m in zip(response, extra))
            denominator += sum(r * r for r in response)
        if denominator <= 0:
            raise MeasureError("VOUT never fell in the detector run")
        gain = numerator / denominator
        residual = sum((m - gain * r) ** 2 for (_, _, extra), response in zip(pieces, responses)
                       for r, m in zip(response, extra))
        if best is None or residual < best[2]:
            best = (gain, tau, residual)
    gain, tau, residual = best
    if gain <= 0:
        raise MeasureError(f"the detector's tail current fell as VOUT fell (gain {gain:.3g} F)")
    total = sum(m * m for _, _, extra in pieces for m in extra)
    return gain, tau, math.sqrt(residual / total) if total > 0 else float("inf")


def undershoot(times, vout):
    """Mean VOUT before the step less the lowest VOUT after it, in volts."""
    if not times or times[-1] < LOW_WINDOW[1] * 0.999:
        raise MeasureError("the load-step run ended before the end of its window")
    before = window_mean(times, vout, *BEFORE_WINDOW)
    low = min(value for time, value in zip(times, vout) if LOW_WINDOW[0] <= time <= LOW_WINDOW[1])
    return before - low


def undershoot_error_pct(model, transistors):
    """|model - transistors| in percent of the transistors' undershoot."""
    if transistors <= 0:
        raise MeasureError(f"the transistors' undershoot is not positive: {transistors:g}")
    return 100.0 * abs(model - transistors) / transistors


def model_samples(text):
    """Time (s) and VOUT of the model testbench's 'sample' lines."""
    times, values = [], []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "sample":
            continue
        if len(words) != 3:
            raise MeasureError(f"garbled sample line: {line.strip()!r}")
        times.append(number(words[1]) * 1e-9)
        values.append(number(words[2]))
    if not times:
        raise MeasureError("the model printed no samples")
    return times, values


# Decks

def tail_mirror(netlist_text):
    """Instance path of the detector's mirror into the amplifier's tail (xnb), schematic or drawn."""
    core = re.search(r"(?ims)^\.subckt ldo_core\b.*?^\.ends", netlist_text)
    if not core:
        raise MeasureError("no .subckt ldo_core in the netlist")
    if re.search(r"(?im)^x\S*\s.*\bldo_ea\s*$", core[0]):
        return "xdut.xcore.xea.xnb"
    drawn = re.findall(r"(?im)^(x\S+)\s+(?:xea_tail\s+xea_pdrn\s+vss|vss\s+xea_pdrn\s+xea_tail)\s+vss\s+sg13_hv_nmos\b",
                       core[0])
    if len(drawn) != 1:
        raise MeasureError(f"expected one tail mirror device in the drawn core, found {len(drawn)}")
    return f"xdut.xcore.{drawn[0].lower()}"


def bench_sources(vdd, vdd_dig):
    return f"""vin VIN 0 {vdd}
vref REFSRC 0 1.2
rref REFSRC VREF 1k
vdig VDD_DIG 0 {vdd_dig}
vcode4 TRIM4 0 {vdd_dig}
vcode0 LOW 0 0
vtrim TRIMSRC 0 1.8
rvtrim TRIMSRC VTRIM 1k"""


def preamble(title, header, netlist, extra=""):
    return f"""* {title}
.include {header}
.include {netlist}
{extra}
"""


def control(body):
    return f""".control
set num_threads=1
set wr_singlescale
set wr_vecnames
{body}
quit
.endc
.end
"""


def regulator_deck(header, netlist, vdd, vdd_dig):
    """Loop gain at each load and PSR at 2 mA, on one netlist.

    The probe's source is a short at DC, so with its AC excitation off the loop is closed, and
    the PSR run rests on the operating point of the last loop-gain run at 2 mA.
    """
    steps = [f"""
* Take each operating point from a supply ramp
* Newton can land on the comparator latch's metastable point, which loads VOUT with about 20 uA.
{SUPPLY_RAMP}"""]
    for name, _ in LOADS:
        steps.append(f"""
* Loop gain at {name}
alter iload = {name}
op
let vout_op = v(vout)
let gate_op = v(xcore.gate)
echo operating {name} $&vout_op $&gate_op
ac dec 20 1k 30meg
set voltage_plot = $curplot
let voltage_loop = -v(vfb) / v(vfb_ea)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1k 30meg
let forward = -i(vprobe)
let tv = {{$voltage_plot}}.voltage_loop
let loop = (tv - forward * (1 + tv)) / (1 + forward * (1 + tv))
let loop_mag = mag(loop)
let loop_phase = 180 / pi * cph(loop)
wrdata loop_{name}.txt loop_mag loop_phase
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
destroy all""")
    steps.append("""
* Supply rejection at 2 mA, loop closed
alter @vprobe[acmag] = 0
alter @vin[acmag] = 1
ac dec 20 1k 10meg
let vout_mag = mag(v(vout))
wrdata psr.txt vout_mag
destroy all""")
    return preamble("model regulator: loop gain and supply rejection", header, netlist) + f"""
{bench_sources(vdd, vdd_dig)}

* Regulator blocks with the loop opened at VFB
xbias VIN 0 NBIAS NCASC PCASC LOW VDD_DIG VREF HOLD ldo_bias
xcore VIN 0 VREF VFB_EA VOUT NBIAS NCASC PCASC HOLD ldo_core
xdivider VOUT 0 VFB VDD_DIG LOW LOW LOW LOW TRIM4 LOW ldo_divider
xcomparator VOUT 0 VDD_DIG LOW VTRIM CMP ldo_comparator
xcout VOUT 0 ldo_cout
cvfb VFB 0 15f
cnbias NBIAS 0 30f
cncasc NCASC 0 30f
cpcasc PCASC 0 30f
cvout VOUT 0 300f

* Probe: series source between the divider and the amplifier's gate, and a shunt source at VFB
* The loop gain combines both injections (Tian), as in the loop-gain bench. A series source alone
* reads the 2 mA phase margin about 9 degrees high.
vprobe VFB_EA VFB dc 0 ac 1
iprobe 0 VFB dc 0 ac 0
iload VOUT 0 10u
""" + control("".join(steps))


def dropout_deck(header, netlist, ldo, vdd_dig):
    # Without the ramp the first sweep's fallback stopped with "timestep too small" at tt, and
    # the sweeps took 8.5 minutes against 71 s with it.
    sweeps = [f"""
* Take the first operating point from a supply ramp
{SUPPLY_RAMP}"""]
    for name, _ in LOADS:
        sweeps.append(f"""
* Dropout at {name}
echo {DROPOUT_STAGE}
alter iload = {name}
dc vin {DROPOUT_START} {DROPOUT_END} -20m
let vout_sweep = v(vout)
wrdata dropout_{name}.txt vout_sweep
destroy all""")
    return preamble("model dropout, VIN swept down", header, netlist, ldo) + f"""
{bench_sources(DROPOUT_START, vdd_dig)}
xdut VIN 0 VOUT VREF VDD_DIG LOW LOW LOW LOW TRIM4 LOW LOW VTRIM CMP LOW ldo
iload VOUT 0 10u

* Shunt every node with 100 GOhm and keep the sparse solver, as the dropout bench does
.option rshunt=1e11
.option sparse
""" + control("".join(sweeps))


def divider_deck(header, netlist, vdd_dig):
    readings = []
    for code, half in CODES:
        lines = [f"alter vt{bit} = {vdd_dig * ((code >> bit) & 1)}" for bit in range(5)]
        lines.append(f"alter vhalf = {vdd_dig * half}")
        readings.append("\n".join(lines) + f"""
op
let vfb_op = v(vfb)
let vout_op = v(vout)
let bleed_op = -i(vforce)
echo tap {code}_{half} $&vfb_op $&vout_op $&bleed_op
destroy all""")
    return preamble("model divider taps and output capacitor", header, netlist) + f"""
* Divider on a forced 1.8 V output
vforce FORCESRC 0 1.8
rforce FORCESRC VOUT 1
vdig VDD_DIG 0 {vdd_dig}
vt0 T0 0 0
vt1 T1 0 0
vt2 T2 0 0
vt3 T3 0 0
vt4 T4 0 0
vhalf HALF 0 0
xdivider VOUT 0 VFB VDD_DIG T0 T1 T2 T3 T4 HALF ldo_divider
cvfb VFB 0 15f

* Output capacitor and its wire load alone
vcap CAPSRC 0 dc 1.8 ac 1
rcap CAPSRC CAP 1
xcout CAP 0 ldo_cout
cvout CAP 0 300f
""" + control("\n".join(readings) + """
ac lin 1 100k 100k
let capacitance = abs(imag(i(vcap))) / (2 * pi * 100k)
echo capacitor output $&capacitance""")


def ramped_sources(vdd, vdd_dig):
    return f"""vsupply VSUPPLY 0 pwl(0 0 10u {vdd})
rsupply VSUPPLY VIN 0.5
vref REFSRC 0 pwl(0 0 10u 1.2)
rref REFSRC VREF 1k
vdig VDD_DIG 0 pwl(0 0 10u {vdd_dig})
vcode4 CODE4 0 pwl(0 0 10u {vdd_dig})
rtrim4 CODE4 TRIM4 1k
vcode0 LOW 0 0
vtrim TRIMSRC 0 pwl(0 0 10u 1.8)
rvtrim TRIMSRC VTRIM 1k"""


def detector_deck(header, netlist, ldo, vdd, vdd_dig, device):
    schedule = ramp_schedule()
    end = schedule[-1][1] + FIT_TAIL
    current = f"@n.{device}.nsg13_hv_nmos[ids]"
    return preamble("model pull-down detector on a forced VOUT", header, netlist, ldo) + f"""
{ramped_sources(vdd, vdd_dig)}
xdut VIN 0 VOUT VREF VDD_DIG LOW LOW LOW LOW TRIM4 LOW LOW VTRIM CMP LOW ldo
iload VOUT 0 10u

* Forced output, above regulation throughout so that the pass device stays off
vforce FORCESRC 0 {forced_pwl(schedule, 10e-6)}
rforce FORCESRC VOUT 1
""" + control(f"""save v(vout) {current}
tran 10n {end:.9g} 0 20n
let tail_extra = {current}
let vout_forced = v(vout)
wrdata detector.txt vout_forced tail_extra""")


def loadstep_deck(header, netlist, ldo, vdd, vdd_dig):
    return preamble("model comparison: transistor load step", header, netlist, ldo) + f"""
{ramped_sources(vdd, vdd_dig)}
xdut VIN 0 VOUT VREF VDD_DIG LOW LOW LOW LOW TRIM4 LOW LOW VTRIM CMP LOW ldo
iload VOUT 0 pwl(0 10u {STEP_AT:.9g} 10u {STEP_AT + STEP_EDGE:.9g} 2m)
""" + control(f"""save v(vout)
option trtol=1
tran 20n {STEP_END:.9g} 0 200n
let vout_step = v(vout)
wrdata loadstep.txt vout_step""")


def mode_deck(root, bench, header, netlist, ldo):
    """A bench deck of the project run on the corner's models and cells, its own parameters dropped."""
    text = (root / "benches" / f"{bench}.spice").read_text()
    if text.count(BENCH_INCLUDE) != 1:
        raise MeasureError(f"benches/{bench}.spice does not include circuits/ldo.spice exactly once")
    lines = [line for line in text.splitlines() if not line.startswith(".param ")]
    text = "\n".join(lines) + "\n"
    return text.replace(BENCH_INCLUDE, f".include {header}\n.include {netlist}\n{ldo}\n.param iload={MODE_LOAD}")


def printed_figures(text, names, bench):
    """The named figures that a bench deck printed, each exactly once."""
    found = {}
    for name, value in PRINTED.findall(text):
        if name in found:
            raise MeasureError(f"{bench} printed {name} twice")
        found[name] = number(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{bench} printed no {', '.join(missing)}")
    return {name: found[name] for name in names}


def model_testbench(parameters, vdd):
    overrides = ",\n        ".join(f".{name}({value:.8g})" for name, value in parameters.items())
    start_ns, edge_ns, end_ns = STEP_AT * 1e9, STEP_EDGE * 1e9, STEP_END * 1e9
    return f"""// model load step
`timescale 1ns / 1ps
module model_loadstep;
    real vin = {vdd}, vref = 1.2, vtrim = 1.8, iload = 10.0e-6, vout;
    logic [4:0] trim = 5'd{NOMINAL_CODE};
    logic trim_half = 1'b0, cmp_clk = 1'b0, cmp;

    ldo_model #(
        {overrides}
    ) dut (.vin(vin), .vref(vref), .vtrim(vtrim), .iload(iload), .trim(trim),
           .trim_half(trim_half), .cmp_clk(cmp_clk), .vout(vout), .cmp(cmp));

    // Load edge from 10 uA to 2 mA
    initial begin
        #({start_ns});
        while ($realtime < {start_ns + edge_ns}) begin
            #1 iload = 10.0e-6 + (2.0e-3 - 10.0e-6) * ($realtime - {start_ns}) / {edge_ns};
        end
        iload = 2.0e-3;
        #({end_ns - start_ns - edge_ns + 1}) $finish;
    end

    // Print VOUT, and the gate at rest before and after the step
    always #({MODEL_SAMPLE_NS}) if ($realtime >= {BEFORE_WINDOW[0] * 1e9}) $display("sample %0.1f %.7f", $realtime, vout);
    initial begin
        #({start_ns - 10}) $display("state before %.7f %.7g", vout + dut.cm_voltage, dut.supply_coupling);
        #({end_ns - start_ns}) $display("state after %.7f %.7g", vout + dut.cm_voltage, dut.supply_coupling);
    end
endmodule
"""


# Running

def run_model(root, folder, parameters, vdd, name="model_loadstep"):
    """Compile and run the model's load step; return its samples and its rest states."""
    bench = folder / f"{name}.sv"
    bench.write_text(model_testbench(parameters, vdd))
    binary = folder / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(root / "model" / "ldo_model.sv"),
                               str(bench)], capture_output=True, text=True)
    (folder / f"{name}_compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or compiled.stderr.strip():
        raise MeasureError(f"iverilog failed, see {name}_compile.log: {compiled.stderr.strip()[:200]}")
    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    (folder / f"{name}_run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasureError(f"vvp failed, see {name}_run.log")
    states = tagged_lines(done.stdout, "state", 2)
    if set(states) != {"before", "after"}:
        raise MeasureError(f"the model printed no rest states, see {name}_run.log")
    return model_samples(done.stdout), states


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main():
    started = time.monotonic()
    root = Path.cwd()
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        vdd_dig = float(os.environ.get("SIGNOFF_VDD_DIG", "1.2"))
    except KeyError as missing:
        print(f"model: {missing} is not set; run through signoff", file=sys.stderr)
        return 2
    ldo = top_level(root)
    device = tail_mirror(Path(netlist).read_text())

    # Divider taps and output capacitance
    print("model: divider taps and output capacitor", flush=True)
    text = run_deck(divider_deck(header, netlist, vdd_dig), folder / "model_divider.spice")
    taps = tagged_lines(text, "tap", 3)
    beta_code0, beta_code31, step, half = tap_ratios(taps)
    bleed = taps[f"{NOMINAL_CODE}_0"][2]
    capacitors = tagged_lines(text, "capacitor", 1)
    if "output" not in capacitors:
        raise MeasureError("no output capacitance in the divider log")
    cout = capacitors["output"][0]
    beta = beta_code0 + step * NOMINAL_CODE

    # Loop gain at the three loads and supply rejection at 2 mA
    print("model: loop gain and supply rejection", flush=True)
    # Every operating point of this deck comes from ngspice's transient operating point, on purpose.
    text = run_deck(regulator_deck(header, netlist, vdd, vdd_dig), folder / "model_regulator.spice",
                    fallback_after=FROM_START)
    operating = tagged_lines(text, "operating", 2)
    loop = {}
    for name, _ in LOADS:
        if name not in operating:
            raise MeasureError(f"no operating point printed at {name}")
        frequencies, columns = read_columns(folder / f"loop_{name}.txt", ["loop_mag", "loop_phase"])
        unity, margin = unity_gain(frequencies, columns["loop_mag"], columns["loop_phase"])
        gm, gm_pass = fit_loop(unity, margin, beta, cout)
        loop[name] = (unity, margin, gm, gm_pass)
    frequencies, columns = read_columns(folder / "psr.txt", ["vout_mag"])
    psr = {name: psr_db(frequencies, columns["vout_mag"], frequency) for name, frequency in PSR_FREQUENCIES}

    # Dropout at the three loads
    # The sweeps read their reference at 3.3 V after starting from 3.4 V, so they may start from
    # ngspice's transient fallback.
    print("model: dropout at 10 uA, 200 uA and 2 mA", flush=True)
    run_deck(dropout_deck(header, netlist, ldo, vdd_dig), folder / "model_dropout.spice",
             fallback_after=DROPOUT_STAGE)
    drop = {}
    for name, _ in LOADS:
        vin, columns = read_columns(folder / f"dropout_{name}.txt", ["vout_sweep"])
        drop[name] = dropout(vin, columns["vout_sweep"])

    # Pull-down detector against the fall rate of a forced VOUT
    print(f"model: detector ramps on a forced VOUT, tail mirror {device}", flush=True)
    run_deck(detector_deck(header, netlist, ldo, vdd, vdd_dig, device), folder / "model_detector.spice")
    times, columns = read_columns(folder / "detector.txt", ["vout_forced", "tail_extra"])
    schedule = ramp_schedule()
    check_detector_settled(times, columns["tail_extra"], schedule)
    first = schedule[0][0]
    rest = window_mean(times, columns["tail_extra"], first - BASELINE, first)
    gain, lag, residual = fit_pulldown(times, columns["vout_forced"], columns["tail_extra"], schedule)

    # Transistors on the compared load step
    print("model: transistor load step", flush=True)
    run_deck(loadstep_deck(header, netlist, ldo, vdd, vdd_dig), folder / "model_loadstep.spice")
    times, columns = read_columns(folder / "loadstep.txt", ["vout_step"])
    transistor = undershoot(times, columns["vout_step"])

    # Power-down current, wake-up time and short-circuit current of the transistors
    modes = {}
    for bench, names in MODE_BENCHES.items():
        print(f"model: {bench} bench at {MODE_LOAD}", flush=True)
        text = run_deck(mode_deck(root, bench, header, netlist, ldo), folder / f"model_{bench}.spice")
        modes.update(printed_figures(text, names, bench))

    # Model on the same step
    print("model: model load step in Icarus", flush=True)
    parameters = {
        "BETA_CODE0": beta_code0, "BETA_CODE31": beta_code31, "BLEED": bleed,
        "DROPOUT_10U": drop["10u"][1], "DROPOUT_200U": drop["200u"][1], "DROPOUT_2M": drop["2m"][1],
        "FU_10U": beta * loop["10u"][2] / (2 * math.pi * MILLER_CAP),
        "FU_200U": beta * loop["200u"][2] / (2 * math.pi * MILLER_CAP),
        "FU_2M": beta * loop["2m"][2] / (2 * math.pi * MILLER_CAP),
        "P2_10U": loop["10u"][3] / (2 * math.pi * cout),
        "P2_200U": loop["200u"][3] / (2 * math.pi * cout),
        "P2_2M": loop["2m"][3] / (2 * math.pi * cout),
        "PSR_10K_DB": psr["10k"], "PSR_100K_DB": psr["100k"], "PSR_1MEG_DB": psr["1meg"],
        "GATE_10U": operating["10u"][1], "GATE_VIN": vdd,
        "PULLDOWN_GAIN": gain, "PULLDOWN_TAU": lag,
        "COUT": cout, "CM": MILLER_CAP, "RZ": ZERO_RESISTOR,
        "WAKE_TIME": modes["wake_us"] * 1e-6, "PD_CURRENT": modes["pd_current_ua"] * 1e-6,
        "CURRENT_LIMIT": modes["short_current_ma"] * 1e-3,
    }
    (times, values), states = run_model(root, folder, parameters, vdd)
    modelled = undershoot(times, values)

    # Model without the pull-down term, for reference only
    print("model: model load step without the pull-down term", flush=True)
    (times, values), _ = run_model(root, folder, dict(parameters, PULLDOWN_GAIN=0.0), vdd,
                                   "model_loadstep_no_pulldown")
    class_a = undershoot(times, values)

    # Report
    figure("undershoot_error_pct", undershoot_error_pct(modelled, transistor))
    figure("model_undershoot_mv", modelled * 1e3)
    figure("transistor_undershoot_mv", transistor * 1e3)
    figure("model_undershoot_no_pulldown_mv", class_a * 1e3)
    figure("model_gate_travel_v", states["before"][0] - states["after"][0])
    figure("transistor_gate_travel_v", operating["10u"][1] - operating["2m"][1])
    figure("model_supply_coupling", states["after"][1])
    for name, _ in LOADS:
        unity, margin, gm, gm_pass = loop[name]
        figure(f"vout_op_{name}_v", operating[name][0])
        figure(f"gate_op_{name}_v", operating[name][1])
        figure(f"fu_{name}_hz", unity)
        figure(f"pm_{name}_deg", margin)
        figure(f"model_fu_{name}_hz", parameters[f"FU_{name.upper()}"])
        figure(f"model_p2_{name}_hz", parameters[f"P2_{name.upper()}"])
        figure(f"vout_dropout_ref_{name}_v", drop[name][0])
        figure(f"dropout_{name}_mv", drop[name][1] * 1e3)
    for name, _ in PSR_FREQUENCIES:
        figure(f"psr_{name}_db", psr[name])
    figure("beta_code0", beta_code0)
    figure("beta_code31", beta_code31)
    figure("trim_step_pct", -100 * step / beta)
    figure("half_step_pct", 100 * half / beta)
    figure("bleed_ua", bleed * 1e6)
    figure("cout_pf", cout * 1e12)
    figure("detector_rest_na", rest * 1e9)
    figure("pulldown_gain_pf", gain * 1e12)
    figure("pulldown_tau_ns", lag * 1e9)
    figure("pulldown_fit_residual", residual)
    figure("wake_us", modes["wake_us"])
    figure("pd_current_ua", modes["pd_current_ua"])
    figure("short_current_ma", modes["short_current_ma"])
    print(f"model: finished in {time.monotonic() - started:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as problem:
        print(f"model: {problem}", file=sys.stderr)
        sys.exit(1)
