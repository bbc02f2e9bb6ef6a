# bench measure tests

import cmath
import math
import re
import subprocess
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
FIGURE = re.compile(r"(?m)^(\w+)\s+=\s+(\S+)")
ERROR = re.compile(r"(?m)^Error.*$")


def control_block(bench):
    """The .control block of a bench deck, as the bench runs it."""
    text = (BENCHES / f"{bench}.spice").read_text()
    found = re.search(r"(?ms)^\.control\n.*?^\.endc\n", text)
    if not found:
        raise AssertionError(f"no .control block in benches/{bench}.spice")
    return found[0]


def simulate(folder, bench, circuit):
    """Run a bench's own measures on a circuit with a known answer."""
    deck = folder / f"{bench}.spice"
    deck.write_text(f"* {bench} measure test\n{circuit}\n{control_block(bench)}.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    figures = {name: float(value) for name, value in FIGURE.findall(done.stdout)}
    errors = ERROR.findall(done.stdout + done.stderr)
    if done.returncode:
        errors.append(f"exit {done.returncode}")
    print(f"{bench}: {figures}, {len(errors)} errors")
    return figures, errors


# Start-up and overshoot
def function_circuit(vout_pwl, tstop="110u", step="10n"):
    return f"""vin VIN 0 pwl(0 0 10u 3.3)
vout VOUT 0 pwl({vout_pwl})
vgate xdut.xcore.gate 0 pwl(0 0 10u 2.0)
.tran {step} {tstop} 0 {step}"""


def test_function_overshoot_and_startup(tmp_path):
    print("checking a start-up that overshoots by 100 mV and settles 8.56 us after the ramp")
    figures, errors = simulate(tmp_path, "function", function_circuit("0 0 5u 1.0 12u 1.9 20u 1.8 110u 1.8"))
    assert not errors
    assert figures["overshoot_mv"] == pytest.approx(100, abs=0.5)
    assert figures["startup_us"] == pytest.approx(8.56, abs=0.05)
    assert figures["pass_vsg_max_v"] == pytest.approx(1.3, abs=1e-3)


def test_function_startup_between_coarse_points(tmp_path):
    print("checking that 1 us steps still read the band entry at 8.56 us, between two points")
    signal = "0 0 5u 1.0 12u 1.9 20u 1.8 110u 1.8"
    figures, errors = simulate(tmp_path, "function", function_circuit(signal, step="1u"))
    assert not errors
    assert figures["startup_us"] == pytest.approx(8.56, abs=0.01)


def test_function_slow_start_without_overshoot(tmp_path):
    print("checking a slow start that enters the 1% band at 49.5 us and never overshoots")
    figures, errors = simulate(tmp_path, "function", function_circuit("0 0 50u 1.8 110u 1.8"))
    assert not errors
    assert figures["overshoot_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["startup_us"] == pytest.approx(39.5, abs=0.05)


def test_function_missing_gate_fails(tmp_path):
    print("checking that a missing gate node prints no figure")
    circuit = function_circuit("0 0 12u 1.8 110u 1.8").replace("vgate xdut.xcore.gate", "vgate other")
    figures, errors = simulate(tmp_path, "function", circuit)
    assert errors
    assert "pass_vsg_max_v" not in figures


# Undershoot and load-release overshoot
LOADSTEP = "0 1.8 60u 1.8 62u 1.68 70u 1.8 100u 1.8 102u 1.95 110u 1.8 140u 1.8"


def test_loadstep_undershoot_and_overshoot(tmp_path):
    print("checking a 120 mV dip on the step and a 150 mV peak on the release")
    figures, errors = simulate(tmp_path, "loadstep", f"vout VOUT 0 pwl({LOADSTEP})\n.tran 20n 140u")
    assert not errors
    assert figures["undershoot_mv"] == pytest.approx(120, abs=0.5)
    assert figures["overshoot_mv"] == pytest.approx(150, abs=0.5)


def test_loadstep_short_run_fails(tmp_path):
    print("checking that a run which ends before the release prints no overshoot")
    figures, errors = simulate(tmp_path, "loadstep", f"vout VOUT 0 pwl({LOADSTEP})\n.tran 20n 90u")
    assert errors
    assert "overshoot_mv" not in figures


# Load release with a set edge and settling
RELEASE = "0 1.8 60u 1.8 62u 1.68 70u 1.8 100u 1.8 101u 1.95 {tail} 140u {end}"


def release_run(folder, tail, tstop="140u", end=1.8):
    signal = RELEASE.format(tail=tail, end=end)
    return simulate(folder, "release", f"vout VOUT 0 pwl({signal})\n.tran 20n {tstop}")


def test_release_overshoot_and_settling(tmp_path):
    print("checking a 150 mV peak that falls back into the 1% band 4.52 us after the release")
    figures, errors = release_run(tmp_path, "105u 1.8")
    assert not errors
    assert figures["undershoot_mv"] == pytest.approx(120, abs=0.5)
    assert figures["overshoot_mv"] == pytest.approx(150, abs=0.5)
    assert figures["settle_us"] == pytest.approx(4.52, abs=0.05)


def test_release_settling_after_a_later_dip(tmp_path):
    print("checking that a dip below the band after the peak sets the settling time, 6.2 us")
    figures, errors = release_run(tmp_path, "103u 1.8 104u 1.76 108u 1.8")
    assert not errors
    assert figures["overshoot_mv"] == pytest.approx(150, abs=0.5)
    assert figures["settle_us"] == pytest.approx(6.2, abs=0.05)


def test_release_inside_the_band(tmp_path):
    print("checking a 10 mV bump that never leaves the band")
    signal = "0 1.8 100u 1.8 101u 1.81 105u 1.8 140u 1.8"
    figures, errors = simulate(tmp_path, "release", f"vout VOUT 0 pwl({signal})\n.tran 20n 140u")
    assert not errors
    assert figures["overshoot_mv"] == pytest.approx(10, abs=0.5)
    assert figures["settle_us"] == pytest.approx(0, abs=1e-9)


def test_release_unsettled_fails(tmp_path):
    print("checking that an output still rising over the last 6 us prints no settling time")
    figures, errors = release_run(tmp_path, "105u 1.8 134u 1.8", end=1.9)
    assert errors
    assert "settle_us" not in figures


def test_release_short_run_fails(tmp_path):
    print("checking that a run which ends before the release prints no overshoot")
    figures, errors = release_run(tmp_path, "105u 1.8", tstop="90u")
    assert errors
    assert "overshoot_mv" not in figures


# Loop gain, phase margin and gain margin
def latch(prefix, held, held_n):
    """Sources on the comparator latch's outputs, which the operating-point benches print."""
    return f"vheld {prefix}xcomparator.held 0 {held}\nvheldn {prefix}xcomparator.held_n 0 {held_n}\n"


def pole_capacitor(pole, resistance=1e3):
    return 1 / (2 * math.pi * resistance * pole)


def loop_circuit(gain, pole1, pole2, pole3=None, loaded=False, held=1.8, held_n=0.0):
    """An inverting loop of two or three poles, opened by the bench's own two probe sources.

    With loaded, the third pole is the return network's 1 MOhm into the amplifier's input
    capacitance, the case that a series voltage source alone gets wrong.
    """
    circuit = latch("", held, held_n) + f"""vout VOUT 0 1.8
vprobe VFB_EA VFB dc 0 ac 1
iprobe 0 VFB dc 0 ac 0
egain N1 0 VFB_EA 0 {-gain}
r1 N1 N2 1k
c1 N2 0 {pole_capacitor(pole1)}
ebuffer N3 0 N2 0 1
r2 N3 N4 1k
c2 N4 0 {pole_capacitor(pole2)}
ereturn N5 0 N4 0 1
"""
    if pole3 is None:
        return circuit + "r3 N5 VFB 1k\n"
    if loaded:
        return circuit + f"rreturn N5 VFB 1meg\ncinput VFB_EA 0 {pole_capacitor(pole3, 1e6)}\n"
    return circuit + f"r3 N5 N6 1k\nc3 N6 0 {pole_capacitor(pole3)}\nebuffer3 N7 0 N6 0 1\nr4 N7 VFB 1k\n"


def loop_answer(gain, poles):
    """Unity-gain frequency, phase margin, phase crossing and gain margin of gain / prod(1 + s/p)."""
    def loop(f):
        value = complex(gain)
        for pole in poles:
            value /= 1 + 1j * f / pole
        return value

    def phase(f):
        return -sum(math.degrees(math.atan(f / pole)) for pole in poles)

    def bisect(above):
        low, high = 100.0, 1e9
        for _ in range(200):
            middle = math.sqrt(low * high)
            low, high = (middle, high) if above(middle) else (low, middle)
        return math.sqrt(low * high)

    unity = bisect(lambda f: abs(loop(f)) > 1)
    margin = 180 + math.degrees(cmath.phase(loop(unity)))
    crossing = bisect(lambda f: phase(f) > -180) if len(poles) > 2 else None
    gain_margin = -20 * math.log10(abs(loop(crossing))) if crossing else None
    return unity, margin, crossing, gain_margin


def low_gain_db(gain, pole1):
    return 20 * math.log10(gain / math.hypot(1, 100 / pole1))


@pytest.mark.parametrize("pole2", [3e6, 300e3])
def test_loopgain_two_pole(tmp_path, pole2):
    unity, margin, _, _ = loop_answer(1000, [1e3, pole2])
    print(f"checking a 60 dB two-pole loop with p2 at {pole2:g} Hz: f_u {unity:.4g} Hz, PM {margin:.2f} deg")
    figures, errors = simulate(tmp_path, "loopgain", loop_circuit(1000, 1e3, pole2))
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["fu_khz"] == pytest.approx(unity / 1e3, rel=0.01)
    assert figures["dc_gain_db"] == pytest.approx(low_gain_db(1000, 1e3), abs=0.05)
    assert figures["vout_op_v"] == pytest.approx(1.8)
    assert figures["latch_split_v"] == pytest.approx(1.8)
    print("checking that its phase, which never reaches -180 deg, gives no gain margin")
    assert errors
    assert "gm_db" not in figures
    assert "f180_mhz" not in figures


def test_loopgain_loaded_input(tmp_path):
    # 1 MOhm from the return network into 1 MOhm at the amplifier's input halves the loop gain.
    # A series source alone reads the gain plus one, 6 dB high, and never falls below 0 dB.
    unity, margin, _, _ = loop_answer(500, [1e3, 3e6])
    print(f"checking a 60 dB loop halved by a loaded input: f_u {unity:.4g} Hz, PM {margin:.2f} deg")
    circuit = loop_circuit(1000, 1e3, 3e6).replace("r3 N5 VFB 1k", "rreturn N5 VFB 1meg\nrinput VFB_EA 0 1meg")
    figures, errors = simulate(tmp_path, "loopgain", circuit)
    assert figures["dc_gain_db"] == pytest.approx(low_gain_db(500, 1e3), abs=0.05)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["fu_khz"] == pytest.approx(unity / 1e3, rel=0.01)


@pytest.mark.parametrize("bench", ["loopgain", "core_loopgain"])
@pytest.mark.parametrize("loaded", [False, True])
def test_loopgain_three_pole_gain_margin(tmp_path, bench, loaded):
    unity, margin, crossing, gain_margin = loop_answer(1000, [1e3, 3e6, 10e6])
    where = "the return network into the input capacitance" if loaded else "a buffered RC"
    print(f"checking {bench} on a three-pole loop with p3 from {where}: PM {margin:.2f} deg, "
          f"GM {gain_margin:.2f} dB at {crossing / 1e6:.3f} MHz")
    circuit = "vin VIN 0 3.3\nrin VIN 0 100k\n" + loop_circuit(1000, 1e3, 3e6, 10e6, loaded)
    figures, errors = simulate(tmp_path, bench, circuit)
    assert not errors
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["fu_khz"] == pytest.approx(unity / 1e3, rel=0.01)
    assert figures["gm_db"] == pytest.approx(gain_margin, abs=0.2)
    assert figures["f180_mhz"] == pytest.approx(crossing / 1e6, rel=0.01)


@pytest.mark.parametrize("held, held_n", [(0.2, 1.7), (1.7, 0.2), (0.92, 0.91)])
def test_loopgain_latch_split(tmp_path, held, held_n):
    print(f"checking latch outputs at {held} and {held_n} V: {abs(held - held_n):.2f} V apart")
    figures, errors = simulate(tmp_path, "loopgain", loop_circuit(1000, 1e3, 3e6, 10e6, held=held, held_n=held_n))
    assert not errors
    assert figures["latch_split_v"] == pytest.approx(abs(held - held_n), abs=1e-6)


def test_loopgain_missing_latch_fails(tmp_path):
    print("checking that a deck without the comparator latch prints no latch state")
    circuit = loop_circuit(1000, 1e3, 3e6, 10e6).replace("vheldn xcomparator.held_n", "vheldn other")
    figures, errors = simulate(tmp_path, "loopgain", circuit)
    assert errors
    assert "latch_split_v" not in figures


def test_loopgain_without_crossing_fails(tmp_path):
    print("checking that a loop below unity gain prints no phase margin")
    figures, errors = simulate(tmp_path, "loopgain", loop_circuit(0.5, 1e3, 3e6))
    assert errors
    assert "pm_deg" not in figures


def test_loopgain_missing_current_probe_fails(tmp_path):
    print("checking that a deck without the current probe prints no loop gain")
    circuit = loop_circuit(1000, 1e3, 3e6, 10e6).replace("iprobe 0 VFB dc 0 ac 0\n", "")
    figures, errors = simulate(tmp_path, "loopgain", circuit)
    assert errors
    assert "pm_deg" not in figures
    assert "gm_db" not in figures


# Output noise
BOLTZMANN = 1.380649e-23
KELVIN = 300.15


def low_pass_circuit(resistance, corner, output="VOUT"):
    """A resistor's thermal noise through a one-pole low-pass, at ngspice's default 27 C."""
    capacitance = 1 / (2 * math.pi * resistance * corner)
    return latch("xdut.", 1.8, 0.0) + f"""vin VIN 0 dc 3.3 ac 1
r1 {output} 0 {resistance}
c1 {output} 0 {capacitance}"""


def low_pass_answer(resistance, corner, frequency):
    return math.sqrt(4 * BOLTZMANN * KELVIN * resistance / (1 + (frequency / corner) ** 2))


def low_pass_total(resistance, corner, start=10.0, stop=100e3):
    span = math.atan(stop / corner) - math.atan(start / corner)
    return math.sqrt(4 * BOLTZMANN * KELVIN * resistance * corner * span)


# The corner at 1 kHz puts each read on a slope, where a neighbouring point differs by 6 to 12%.
@pytest.mark.parametrize("resistance", [100e3, 400e3])
def test_noise_of_known_low_pass(tmp_path, resistance):
    corner = 1e3
    print(f"checking {resistance / 1e3:g} kOhm of thermal noise through a 1 kHz low-pass")
    figures, errors = simulate(tmp_path, "noise", low_pass_circuit(resistance, corner))
    assert not errors
    for name, frequency in (("noise_1k_nv", 1e3), ("noise_10k_nv", 1e4), ("noise_100k_nv", 1e5)):
        assert figures[name] == pytest.approx(1e9 * low_pass_answer(resistance, corner, frequency), rel=0.01)
    assert figures["noise_rms_uv"] == pytest.approx(1e6 * low_pass_total(resistance, corner), rel=0.01)
    assert figures["latch_split_v"] == pytest.approx(1.8)


def test_noise_of_flat_resistor(tmp_path):
    print("checking 100 kOhm with its pole at 100 MHz: 40.5 nV/rtHz and 12.8 uV rms over 100 kHz")
    figures, errors = simulate(tmp_path, "noise", low_pass_circuit(100e3, 100e6))
    assert not errors
    density = 1e9 * math.sqrt(4 * BOLTZMANN * KELVIN * 100e3)
    for name in ("noise_1k_nv", "noise_10k_nv", "noise_100k_nv"):
        assert figures[name] == pytest.approx(density, rel=0.005)
    assert figures["noise_rms_uv"] == pytest.approx(density * 1e-3 * math.sqrt(100e3 - 10), rel=0.005)


def test_noise_missing_output_fails(tmp_path):
    print("checking that a deck without VOUT prints no noise")
    figures, errors = simulate(tmp_path, "noise", low_pass_circuit(100e3, 1e3, output="OTHER"))
    assert errors
    for name in ("noise_1k_nv", "noise_10k_nv", "noise_100k_nv", "noise_rms_uv"):
        assert name not in figures


def test_noise_without_input_source_fails(tmp_path):
    print("checking that a deck whose input source has no AC value prints no noise")
    figures, errors = simulate(tmp_path, "noise", low_pass_circuit(100e3, 1e3).replace(" ac 1", ""))
    assert errors
    assert "noise_rms_uv" not in figures


# Dropout
def dropout_circuit(knee, held=0.0, held_n=1.8):
    return latch("xdut.", held, held_n) + f"""vin VIN 0 3.3
bout VOUT 0 v = min(1.8, v(vin) - {knee})
.dc vin 3.3 1.8 -5m"""


@pytest.mark.parametrize("knee", [0.1, 0.2])
def test_dropout_of_known_knee(tmp_path, knee):
    print(f"checking an output that follows VIN less {knee * 1000:g} mV below its knee")
    figures, errors = simulate(tmp_path, "dropout", dropout_circuit(knee))
    assert not errors
    assert figures["vout_ref"] == pytest.approx(1.8)
    assert figures["dropout_mv"] == pytest.approx(1000 * knee, abs=0.5)
    assert figures["latch_split_v"] == pytest.approx(1.8)


def test_dropout_latch_midway(tmp_path):
    print("checking latch outputs at 0.9 and 0.6 V, 0.3 V apart")
    figures, errors = simulate(tmp_path, "dropout", dropout_circuit(0.1, 0.9, 0.6))
    assert not errors
    assert figures["latch_split_v"] == pytest.approx(0.3, abs=1e-6)


def test_dropout_without_knee_fails(tmp_path):
    print("checking that an output which never falls prints no dropout")
    circuit = latch("xdut.", 0, 1.8) + "vin VIN 0 3.3\nbout VOUT 0 v = 1.8\n.dc vin 3.3 1.8 -5m"
    figures, errors = simulate(tmp_path, "dropout", circuit)
    assert errors
    assert "dropout_mv" not in figures


# Supply rejection
def test_psr_of_first_order_filter(tmp_path):
    print("checking a 1 kHz low-pass from VIN to VOUT: 20, 40 and 60 dB a decade apart")
    # The bench's operating point is the end of a 150 us start-up, shorter than this pole's time
    # constant, so the low-pass carries the AC alone and a source sets VOUT's DC level.
    circuit = latch("xdut.", 1.2, 0.1) + f"""vin VIN 0 dc 3.3
vac AC 0 dc 0 ac 1
r1 AC FILTERED 1k
c1 FILTERED 0 {1 / (2 * math.pi * 1e6)}
vlevel LEVEL 0 3.3
eout VOUT LEVEL FILTERED 0 1
.ac dec 20 1k 10meg"""
    figures, errors = simulate(tmp_path, "psr", circuit)
    assert not errors
    for name, frequency in (("psr_10k_db", 1e4), ("psr_100k_db", 1e5), ("psr_1meg_db", 1e6)):
        assert figures[name] == pytest.approx(10 * math.log10(1 + (frequency / 1e3) ** 2), abs=0.1)
    assert figures["vout_op_v"] == pytest.approx(3.3)
    assert figures["latch_split_v"] == pytest.approx(1.1, abs=1e-6)


def test_psr_missing_output_fails(tmp_path):
    print("checking that a deck without VOUT prints no rejection")
    circuit = latch("xdut.", 1.8, 0) + "vin VIN 0 dc 3.3 ac 1\nr1 VIN OTHER 1k\nr2 OTHER 0 1k\n.ac dec 20 1k 10meg"
    figures, errors = simulate(tmp_path, "psr", circuit)
    assert errors
    assert "psr_10k_db" not in figures


# Quiescent current
def test_iq_of_known_resistor(tmp_path):
    print("checking 33 uA drawn by 100 kOhm from 3.3 V")
    circuit = "vsupply VIN 0 3.3\nr1 VIN 0 100k\nvout VOUT 0 1.8\n.tran 50n 100u"
    figures, errors = simulate(tmp_path, "iq", circuit)
    assert not errors
    assert figures["iq_ua"] == pytest.approx(33, rel=1e-3)


# Line transient
def test_linestep_dip_and_rise(tmp_path):
    print("checking a 300 mV dip on the falling supply and a 75 mV rise on the rising one")
    signal = "0 1.8 60u 1.8 62u 1.5 70u 1.8 100u 1.8 102u 1.875 110u 1.8 140u 1.8"
    figures, errors = simulate(tmp_path, "linestep", f"vout VOUT 0 pwl({signal})\n.tran 20n 140u")
    assert not errors
    assert figures["dip_mv"] == pytest.approx(300, abs=0.5)
    assert figures["rise_mv"] == pytest.approx(75, abs=0.5)
    assert figures["deviation_mv"] == pytest.approx(300, abs=0.5)


@pytest.mark.parametrize("signal, deviation", [
    ("0 1.8 60u 1.8 62u 1.77 64u 1.92 70u 1.8 100u 1.8 102u 1.84 104u 1.71 110u 1.8 140u 1.8", 120),
    ("0 1.8 60u 1.8 62u 1.77 64u 1.86 70u 1.8 100u 1.8 102u 1.84 104u 1.69 110u 1.8 140u 1.8", 110),
])
def test_linestep_deviation_after_the_edges(tmp_path, signal, deviation):
    print(f"checking swings after both edges whose largest is {deviation} mV")
    figures, errors = simulate(tmp_path, "linestep", f"vout VOUT 0 pwl({signal})\n.tran 20n 140u")
    assert not errors
    assert figures["dip_mv"] == pytest.approx(30, abs=0.5)
    assert figures["rise_mv"] == pytest.approx(40, abs=0.5)
    assert figures["deviation_mv"] == pytest.approx(deviation, abs=0.5)


def test_linestep_short_run_fails(tmp_path):
    print("checking that a run which ends before the rising supply prints no rise")
    figures, errors = simulate(tmp_path, "linestep", "vout VOUT 0 1.8\n.tran 20n 90u")
    assert errors
    assert "rise_mv" not in figures


# Current limit
def short_circuit(vout_pwl, current_pwl, tstop="68u", sense="vsense"):
    return f"""vin VIN 0 3.3
vgate xdut.xcore.gate 0 pwl(0 2.5 30u 2.5 30.02u 0.6 31u 2.2 38u 2.2 39u 2.5 68u 2.5)
vout VOUT 0 pwl({vout_pwl})
isrc 0 SENSE pwl({current_pwl})
{sense} SENSE 0 0
.tran 20n {tstop}"""


SHORT_CURRENT = "0 0.2m 30u 0.2m 30.01u 7m 38u 7m 38.01u 0.2m 68u 0.2m"


def test_short_current_recovery_and_overshoot(tmp_path):
    print("checking 7 mA in the short, a 50 mV peak and a return into the band 2.5 us after it ends")
    signal = "0 1.8 30u 1.8 30.01u 0.007 38u 0.007 38.5u 1.85 41u 1.81 45u 1.8 68u 1.8"
    figures, errors = simulate(tmp_path, "short", short_circuit(signal, SHORT_CURRENT))
    assert not errors
    assert figures["vout_op_v"] == pytest.approx(1.8, abs=1e-6)
    assert figures["short_current_ma"] == pytest.approx(7.0, abs=0.01)
    assert figures["short_recovery_us"] == pytest.approx(2.5, abs=0.05)
    assert figures["short_overshoot_mv"] == pytest.approx(50, abs=0.5)
    assert figures["short_vsg_max_v"] == pytest.approx(2.7, abs=1e-3)


def test_short_slow_recovery_from_below(tmp_path):
    print("checking a ramp back from below that enters the band 9.9 us after the short and never overshoots")
    signal = "0 1.8 30u 1.8 30.01u 0.007 38u 0.007 48u 1.8 68u 1.8"
    figures, errors = simulate(tmp_path, "short", short_circuit(signal, SHORT_CURRENT))
    assert not errors
    assert figures["short_recovery_us"] == pytest.approx(9.90, abs=0.05)
    assert figures["short_overshoot_mv"] == pytest.approx(0, abs=1e-6)


def test_short_current_still_moving_fails(tmp_path):
    print("checking that a current still rising through the end of the short prints no figure")
    signal = "0 1.8 30u 1.8 30.01u 0.007 38u 0.007 38.5u 1.8 68u 1.8"
    current = "0 0.2m 30u 0.2m 30.01u 4m 38u 8m 38.01u 0.2m 68u 0.2m"
    figures, errors = simulate(tmp_path, "short", short_circuit(signal, current))
    assert errors
    assert "short_current_ma" not in figures


def test_short_unrecovered_fails(tmp_path):
    print("checking that an output still 30 mV low at the end of the run prints no recovery time")
    signal = "0 1.8 30u 1.8 30.01u 0.007 38u 0.007 40u 1.77 68u 1.77"
    figures, errors = simulate(tmp_path, "short", short_circuit(signal, SHORT_CURRENT))
    assert errors
    assert "short_recovery_us" not in figures


def test_short_short_run_fails(tmp_path):
    print("checking that a run which ends during the recovery prints no figure")
    signal = "0 1.8 30u 1.8 30.01u 0.007 38u 0.007 38.5u 1.8 68u 1.8"
    figures, errors = simulate(tmp_path, "short", short_circuit(signal, SHORT_CURRENT, tstop="50u"))
    assert errors
    assert "short_current_ma" not in figures


def test_short_missing_sense_fails(tmp_path):
    print("checking that a deck without the current sense source prints no figure")
    signal = "0 1.8 30u 1.8 30.01u 0.007 38u 0.007 38.5u 1.8 68u 1.8"
    figures, errors = simulate(tmp_path, "short", short_circuit(signal, SHORT_CURRENT, sense="vother"))
    assert errors
    assert "short_current_ma" not in figures


# Power-down and wake-up
POWERDOWN_NODES = ("holdb", "latch", "latchb", "latchu", "latchbu", "pgate", "kick", "kickmid", "nrsource",
                   "sleep", "run")


def powerdown_circuit(vout_pwl, current_pwl, tstop="140u", kick="1.0", hold_node="xdut.hold"):
    """Sources on every node that the powerdown bench reads, with the supply current drawn by a load."""
    lines = [
        "vsupply VIN 0 3.3",
        f"idraw VIN 0 pwl({current_pwl})",
        f"vout VOUT 0 pwl({vout_pwl})",
        "vref VREF 0 1.2",
        "vgate xdut.xcore.gate 0 pwl(0 2.7 30u 2.7 31u 3.3 110u 3.3 111u 2.7 140u 2.7)",
        f"vhold {hold_node} 0 pwl(0 3.3 30u 3.3 30.1u 1.2 110u 1.2 110.1u 3.3 140u 3.3)",
        "vnbias xdut.nbias 0 0.7",
    ]
    for node in POWERDOWN_NODES:
        level = kick if node == "kick" else "1.0"
        lines.append(f"v{node} xdut.xbias.{node} 0 {level}")
    return "\n".join(lines) + f"\n.tran 20n {tstop}"


# 1.8 V, discharged to 2 mV in power-down, then back with a 50 mV peak that re-enters the band
# at 118.2 us: 1.818 V on the fall from 1.85 V at 115 us to 1.8 V at 120 us.
WAKE = "0 1.8 30u 1.8 40u 0.002 110u 0.002 115u 1.85 120u 1.8 140u 1.8"
DRAW = "0 50u 30u 50u 30.1u 0.5u 110u 0.5u 110.1u 50u 140u 50u"


def test_powerdown_figures(tmp_path):
    print("checking 0.5 uA in power-down, a wake-up of 8.2 us with a 50 mV peak, and 3.298 V on the pass array")
    figures, errors = simulate(tmp_path, "powerdown", powerdown_circuit(WAKE, DRAW))
    assert not errors
    assert figures["vout_op_v"] == pytest.approx(1.8, abs=1e-6)
    assert figures["pd_current_ua"] == pytest.approx(0.5, abs=1e-3)
    assert figures["pd_vout_v"] == pytest.approx(0.002, abs=1e-6)
    assert figures["pd_gate_v"] == pytest.approx(3.3, abs=1e-6)
    assert figures["wake_us"] == pytest.approx(8.2, abs=0.05)
    assert figures["wake_overshoot_mv"] == pytest.approx(50, abs=0.5)
    assert figures["pass_oxide_v"] == pytest.approx(3.298, abs=1e-3)
    assert figures["oxide_max_v"] == pytest.approx(3.298, abs=1e-3)


def test_powerdown_oxide_takes_the_worst_device(tmp_path):
    print("checking that 3.5 V on the restart device's gate outranks 3.298 V on the pass array")
    figures, errors = simulate(tmp_path, "powerdown", powerdown_circuit(WAKE, DRAW, kick="3.5"))
    assert not errors
    assert figures["pass_oxide_v"] == pytest.approx(3.298, abs=1e-3)
    assert figures["oxide_max_v"] == pytest.approx(3.5, abs=1e-3)


def test_powerdown_wake_without_overshoot(tmp_path):
    print("checking a wake-up that enters the band from below at 119.9 us and never overshoots")
    signal = "0 1.8 30u 1.8 40u 0.002 110u 0.002 120u 1.8 140u 1.8"
    figures, errors = simulate(tmp_path, "powerdown", powerdown_circuit(signal, DRAW))
    assert not errors
    assert figures["wake_overshoot_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["wake_us"] == pytest.approx(9.9, abs=0.05)


def test_powerdown_output_that_never_leaves_the_band(tmp_path):
    print("checking a wake-up time of zero when the output stays within 18 mV after PD falls")
    signal = "0 1.8 30u 1.8 40u 0.002 109u 0.002 109.9u 1.79 140u 1.8"
    figures, errors = simulate(tmp_path, "powerdown", powerdown_circuit(signal, DRAW))
    assert not errors
    assert figures["wake_us"] == pytest.approx(0, abs=1e-9)


def test_powerdown_unsettled_output_fails(tmp_path):
    print("checking that an output still outside the band at the end prints no wake-up time")
    signal = "0 1.8 30u 1.8 40u 0.002 110u 0.002 115u 1.9 140u 1.9"
    figures, errors = simulate(tmp_path, "powerdown", powerdown_circuit(signal, DRAW))
    assert errors
    assert "wake_us" not in figures


def test_powerdown_drifting_current_fails(tmp_path):
    print("checking that a power-down current still falling from 0.5 to 0.1 uA prints no figure")
    draw = "0 50u 30u 50u 30.1u 0.5u 100u 0.5u 110u 0.1u 110.1u 50u 140u 50u"
    figures, errors = simulate(tmp_path, "powerdown", powerdown_circuit(WAKE, draw))
    assert errors
    assert "pd_current_ua" not in figures


def test_powerdown_short_run_fails(tmp_path):
    print("checking that a run which ends before the wake-up window prints no wake-up time")
    figures, errors = simulate(tmp_path, "powerdown", powerdown_circuit(WAKE, DRAW, tstop="100u"))
    assert errors
    assert "wake_us" not in figures


def test_powerdown_missing_hold_fails(tmp_path):
    print("checking that a deck without the hold node prints no oxide figure")
    figures, errors = simulate(tmp_path, "powerdown", powerdown_circuit(WAKE, DRAW, hold_node="other"))
    assert errors
    assert "oxide_max_v" not in figures
