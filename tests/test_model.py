# model bench and real-number model tests

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ngspice_run  # noqa: E402
import model  # noqa: E402

MODEL = ROOT / "model" / "ldo_model.sv"


# Loop gain

def two_pole_loop(frequencies, integrator, pole):
    values = [integrator / (1j * f) / (1 + 1j * f / pole) for f in frequencies]
    return [abs(v) for v in values], [math.degrees(math.atan2(v.imag, v.real)) for v in values]


def grid(start, stop, per_decade=40):
    count = int(round(per_decade * math.log10(stop / start)))
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


def test_unity_gain_of_known_loop():
    print("checking f_u and phase margin of an integrator with a pole at 2 MHz")
    integrator, pole = 1e6, 2e6
    squared = (-1 + math.sqrt(1 + 4 * integrator ** 2 / pole ** 2)) * pole ** 2 / 2
    expected_unity = math.sqrt(squared)
    expected_margin = 90 - math.degrees(math.atan(expected_unity / pole))
    frequencies = grid(100, 100e6)
    magnitudes, phases = two_pole_loop(frequencies, integrator, pole)
    unity, margin = model.unity_gain(frequencies, magnitudes, phases)
    assert unity == pytest.approx(expected_unity, rel=5e-3)
    assert margin == pytest.approx(expected_margin, abs=0.3)


def test_unity_gain_reads_wrapped_phase():
    print("checking a loop whose phase wraps past -180 degrees above f_u")
    frequencies = grid(100, 100e6)
    values = [1e5 / (1j * f) / (1 + 1j * f / 2e5) / (1 + 1j * f / 1e6) for f in frequencies]
    phases = [math.degrees(math.atan2(v.imag, v.real)) for v in values]
    unity, margin = model.unity_gain(frequencies, [abs(v) for v in values], phases)
    exact = 90 - math.degrees(math.atan(unity / 2e5) + math.atan(unity / 1e6))
    assert margin == pytest.approx(exact, abs=0.3)


def test_unity_gain_fails_without_crossing():
    print("checking that a loop gain that never falls through 1 fails")
    frequencies = grid(100, 1e6)
    with pytest.raises(model.MeasureError):
        model.unity_gain(frequencies, [f / 10 for f in frequencies], [0.0] * len(frequencies))


def test_fit_loop_round_trip():
    print("checking that the loop fit gives back Gm and gm_p")
    beta, cout = 2 / 3, 200e-12
    for gm, gm_pass in ((15e-6, 0.45e-3), (160e-6, 2.8e-3)):
        frequencies = grid(100, 100e6, 80)
        values = [model.model_loop(f, gm, gm_pass, beta, cout) for f in frequencies]
        phases = [math.degrees(math.atan2(v.imag, v.real)) for v in values]
        unity, margin = model.unity_gain(frequencies, [abs(v) for v in values], phases)
        fitted_gm, fitted_pass = model.fit_loop(unity, margin, beta, cout)
        assert fitted_gm == pytest.approx(gm, rel=0.01)
        assert fitted_pass == pytest.approx(gm_pass, rel=0.01)


def test_fit_loop_higher_margin_gives_higher_pole():
    print("checking that a higher phase margin fits a higher output pole")
    _, low = model.fit_loop(300e3, 50.0, 2 / 3, 200e-12)
    _, high = model.fit_loop(300e3, 60.0, 2 / 3, 200e-12)
    assert high > low


def test_fit_loop_fails_out_of_reach():
    print("checking that a margin no output pole can give fails")
    with pytest.raises(model.MeasureError):
        model.fit_loop(300e3, 179.5, 2 / 3, 200e-12)
    with pytest.raises(model.MeasureError):
        model.fit_loop(300e3, -95.0, 2 / 3, 200e-12)


# Supply rejection, dropout and taps

def test_psr_of_known_gain():
    print("checking PSR of |VOUT/VIN| = f / 1 MHz")
    frequencies = grid(1e3, 10e6, 20)
    magnitudes = [f / 1e6 for f in frequencies]
    assert model.psr_db(frequencies, magnitudes, 10e3) == pytest.approx(40.0, abs=0.01)
    assert model.psr_db(frequencies, magnitudes, 100e3) == pytest.approx(20.0, abs=0.01)
    with pytest.raises(model.MeasureError):
        model.psr_db(frequencies, magnitudes, 100.0)


def knee_sweep(knee, first=None):
    vin = [round(3.4 - 0.02 * index, 6) for index in range(86)]
    vout = [min(1.8, value - knee) for value in vin]
    if first is not None:
        vout[0] = first
    return vin, vout


def test_dropout_of_known_knee():
    print("checking a 100 mV knee read 18 mV down")
    reference, drop = model.dropout(*knee_sweep(0.1))
    assert reference == pytest.approx(1.8)
    assert drop == pytest.approx(0.1, abs=1e-6)
    _, wide = model.dropout(*knee_sweep(0.2))
    assert wide == pytest.approx(0.2, abs=1e-6)


def test_dropout_ignores_first_point():
    print("checking that the reference is the 3.3 V point, not the sweep's first")
    reference, drop = model.dropout(*knee_sweep(0.1, first=1.812))
    assert reference == pytest.approx(1.8)
    assert drop == pytest.approx(0.1, abs=1e-6)


def test_dropout_fails_on_bad_sweeps():
    print("checking an upward sweep and a sweep that never drops")
    vin, vout = knee_sweep(0.1)
    with pytest.raises(model.MeasureError):
        model.dropout(list(reversed(vin)), list(reversed(vout)))
    with pytest.raises(model.MeasureError):
        model.dropout(vin, [1.8] * len(vin))


def test_dropout_deck_starts_from_a_supply_ramp():
    print("checking that the dropout deck ramps the supply once, before three downward sweeps")
    text = model.dropout_deck("header.spice", "cells.spice", "* ldo", 1.2)
    lines = text.splitlines()
    ramp = lines.index(ngspice_run.SUPPLY_RAMP)
    sweeps = [index for index, line in enumerate(lines) if line.startswith("dc vin ")]
    assert len(sweeps) == 3 and ramp < sweeps[0]
    assert all(lines[index] == "dc vin 3.4 1.7 -20m" for index in sweeps)


def tap_readings(code0, code31, nominal, half):
    return {"0_0": (code0 * 1.8, 1.8, 20e-6), "31_0": (code31 * 1.8, 1.8, 20e-6),
            "16_0": (nominal * 1.8, 1.8, 20e-6), "16_1": (half * 1.8, 1.8, 20e-6)}


def test_tap_ratios_of_known_divider():
    print("checking the tap ratios and steps of a known divider")
    step = -0.04 / 31
    code0, code31, found_step, half = model.tap_ratios(
        tap_readings(0.6874, 0.6874 - 0.04, 0.6874 + 16 * step, 0.6874 + 15.5 * step))
    assert code0 == pytest.approx(0.6874)
    assert code31 == pytest.approx(0.6474)
    assert found_step == pytest.approx(step)
    assert half == pytest.approx(-step / 2)


def test_tap_ratios_fail_on_swapped_order_or_missing_code():
    print("checking that a divider whose ratio rises with the code fails, and a missing code")
    step = 0.04 / 31
    with pytest.raises(model.MeasureError):
        model.tap_ratios(tap_readings(0.6474, 0.6874, 0.6474 + 16 * step, 0.6474 + 16.5 * step))
    readings = tap_readings(0.6874, 0.6474, 0.6667, 0.6674)
    del readings["16_1"]
    with pytest.raises(model.MeasureError):
        model.tap_ratios(readings)


# Pull-down fit

def forced_vout(times):
    corners = model.forced_corners(model.ramp_schedule(), 10e-6)
    values = []
    for time in times:
        for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
            if t0 <= time <= t1:
                values.append(v0 + (v1 - v0) * (time - t0) / (t1 - t0) if t1 > t0 else v1)
                break
        else:
            values.append(corners[-1][1])
    return values


def detector_run(gain, tau, rest=0.23e-6):
    schedule = model.ramp_schedule()
    end = schedule[-1][1] + model.FIT_TAIL
    times = [index * 10e-9 for index in range(int(end / 10e-9) + 1)]
    vout = forced_vout(times)
    slews = [0.0] + [max(0.0, -(vout[i] - vout[i - 1]) / (times[i] - times[i - 1])) for i in range(1, len(times))]
    response = model.lag_response(times, slews, tau)
    return times, vout, [rest + gain * value for value in response], schedule


def test_fit_pulldown_recovers_known_detector():
    print("checking that the pull-down fit gives back 15 pF and 500 ns")
    times, vout, current, schedule = detector_run(15e-12, 500e-9)
    gain, tau, residual = model.fit_pulldown(times, vout, current, schedule)
    assert gain == pytest.approx(15e-12, rel=0.05)
    assert tau == pytest.approx(500e-9, rel=0.13)
    assert residual < 0.05


def test_forced_vout_falls_in_steps():
    print("checking that the forced VOUT falls by one step at each rate and never rises")
    corners = model.forced_corners(model.ramp_schedule(), 10e-6)
    levels = [value for _, value in corners[1:]]
    assert all(later <= earlier for earlier, later in zip(levels, levels[1:]))
    assert levels[0] - levels[-1] == pytest.approx(model.RAMP_DEPTH * len(model.RAMP_RATES))
    for start, end, rate in model.ramp_schedule():
        assert (end - start) * rate == pytest.approx(model.RAMP_DEPTH)


def test_detector_settled_check():
    print("checking that a detector still moving before a ramp fails")
    times, vout, current, schedule = detector_run(15e-12, 500e-9)
    model.check_detector_settled(times, current, schedule)
    start = schedule[1][0]
    drifting = [value + (30e-9 * (time - start + 2e-6) / 1e-6 if start - 2e-6 <= time <= start else 0.0)
                for time, value in zip(times, current)]
    with pytest.raises(model.MeasureError):
        model.check_detector_settled(times, drifting, schedule)


def test_fit_pulldown_fails_on_inverted_current():
    print("checking that a tail current that falls as VOUT falls fails")
    times, vout, current, schedule = detector_run(-15e-12, 500e-9)
    with pytest.raises(model.MeasureError):
        model.fit_pulldown(times, vout, current, schedule)


# Load step and agreement

def step_waveform(dip, rise=0.0):
    times = [50e-6 + index * 20e-9 for index in range(2501)]
    values = []
    for time in times:
        value = 1.8
        if 60.2e-6 <= time <= 61e-6:
            value -= dip
        if 61e-6 < time <= 62e-6:
            value += rise
        values.append(value)
    return times, values


def test_undershoot_of_known_dip():
    print("checking a 100 mV dip and an overshoot-only step")
    assert model.undershoot(*step_waveform(0.1)) == pytest.approx(0.1, abs=1e-9)
    assert model.undershoot(*step_waveform(0.05, rise=0.2)) == pytest.approx(0.05, abs=1e-9)
    assert model.undershoot(*step_waveform(0.0, rise=0.1)) == pytest.approx(0.0, abs=1e-9)


def test_undershoot_fails_on_short_run():
    print("checking that a run that ends early fails")
    times, values = step_waveform(0.1)
    with pytest.raises(model.MeasureError):
        model.undershoot(times[:1000], values[:1000])


def test_undershoot_error_both_orders():
    print("checking the error of a model above and below the transistors")
    assert model.undershoot_error_pct(0.090, 0.100) == pytest.approx(10.0)
    assert model.undershoot_error_pct(0.110, 0.100) == pytest.approx(10.0)
    assert model.undershoot_error_pct(0.100, 0.090) == pytest.approx(11.111, abs=1e-3)
    assert model.undershoot_error_pct(0.200, 0.100) == pytest.approx(100.0)
    with pytest.raises(model.MeasureError):
        model.undershoot_error_pct(0.1, 0.0)


# Reading logs and data

def test_read_columns(tmp_path):
    print("checking a data file, a missing file, a missing column and a garbled row")
    path = tmp_path / "data.txt"
    path.write_text("frequency loop_mag loop_phase\n1e2 3.0 -90\n1e3 0.5 -95\n")
    scale, columns = model.read_columns(path, ["loop_mag", "loop_phase"])
    assert scale == [100.0, 1000.0]
    assert columns["loop_mag"] == [3.0, 0.5]
    with pytest.raises(model.MeasureError):
        model.read_columns(tmp_path / "absent.txt", ["loop_mag"])
    with pytest.raises(model.MeasureError):
        model.read_columns(path, ["vout"])
    path.write_text("frequency loop_mag\n1e2 3.0\n1e3 nan\n")
    with pytest.raises(model.MeasureError):
        model.read_columns(path, ["loop_mag"])
    path.write_text("frequency loop_mag\n1e2 3.0\n1e3\n")
    with pytest.raises(model.MeasureError):
        model.read_columns(path, ["loop_mag"])


def test_tagged_lines():
    print("checking tagged log lines and a garbled one")
    text = "chatter\noperating 10u 1.8001 2.71\noperating 2m 1.7989 2.23\n"
    found = model.tagged_lines(text, "operating", 2)
    assert found == {"10u": (1.8001, 2.71), "2m": (1.7989, 2.23)}
    with pytest.raises(model.MeasureError):
        model.tagged_lines("operating 10u 1.8001\n", "operating", 2)
    with pytest.raises(model.MeasureError):
        model.tagged_lines("operating 10u 1.8001 x\n", "operating", 2)


def test_check_run():
    print("checking the failures that a log can show")
    ngspice_run.check_run(0, "Note: Dynamic gmin stepping completed\n", "clean.log")
    for text in ("Error: no such vector\n", "doAnalyses: TRAN:  Timestep too small\n",
                 "simulation(s) aborted\n", "Note: Transient op started\n"):
        with pytest.raises(model.MeasureError):
            ngspice_run.check_run(0, text, "failed.log")
    ngspice_run.check_run(0, "loop\nstage dropout\nNote: Transient op started\n", "sweep.log", "stage dropout")
    with pytest.raises(model.MeasureError):
        ngspice_run.check_run(0, "Note: Transient op started\nstage dropout\n", "loop.log", "stage dropout")
    with pytest.raises(model.MeasureError):
        ngspice_run.check_run(0, "Note: Transient op started\n", "nomarker.log", "stage dropout")
    with pytest.raises(model.MeasureError):
        ngspice_run.check_run(1, "", "crashed.log")


def test_tail_mirror_in_schematic_and_drawn_core():
    print("checking the tail mirror's path in a schematic and a drawn core")
    schematic = ".subckt ldo_core VIN VSS\nxea VIN VSS VREF VFB GATE VOUT ISNS NBIAS NCASC PCASC ldo_ea\n.ends\n"
    assert model.tail_mirror(schematic) == "xdut.xcore.xea.xnb"
    drawn = (".subckt ldo_core VIN VSS\nX28 xea_pdrn xea_pdrn VSS VSS sg13_hv_nmos w=4u l=1u\n"
             "X50 xea_tail xea_pdrn VSS VSS sg13_hv_nmos w=4u l=1u\n.ends\n")
    assert model.tail_mirror(drawn) == "xdut.xcore.x50"
    swapped = drawn.replace("X50 xea_tail xea_pdrn VSS", "X51 VSS xea_pdrn xea_tail")
    assert model.tail_mirror(swapped) == "xdut.xcore.x51"
    with pytest.raises(model.MeasureError):
        model.tail_mirror(drawn.replace("X50 xea_tail", "X50 xea_other"))
    with pytest.raises(model.MeasureError):
        model.tail_mirror("* no core here\n")


def test_model_samples():
    print("checking the model's sample lines")
    times, values = model.model_samples("sample 55000.0 1.8000000\nsample 55020.0 1.7990000\n")
    assert times == pytest.approx([55e-6, 55.02e-6])
    assert values == [1.8, 1.799]
    with pytest.raises(model.MeasureError):
        model.model_samples("sample 55000.0\n")
    with pytest.raises(model.MeasureError):
        model.model_samples("nothing\n")


# Model in Icarus

def simulate(tmp_path, body, overrides=""):
    bench = tmp_path / "bench.sv"
    bench.write_text(f"""`timescale 1ns / 1ps
module bench;
    real vin = 3.3, vref = 1.2, vtrim = 1.8, iload = 200.0e-6, vout, iin;
    logic [4:0] trim = 5'd16;
    logic trim_half = 1'b0, cmp_clk = 1'b0, pd = 1'b0, cmp;
    ldo_model #({overrides}) dut (.vin(vin), .vref(vref), .vtrim(vtrim), .iload(iload), .trim(trim),
        .trim_half(trim_half), .cmp_clk(cmp_clk), .pd(pd), .vout(vout), .iin(iin), .cmp(cmp));
    initial begin
{body}
        $finish;
    end
endmodule
""")
    binary = tmp_path / "bench.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(MODEL), str(bench)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0 and not compiled.stderr.strip(), compiled.stderr
    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return {words[0]: [float(word) for word in words[1:]] for words in
            (line.split() for line in done.stdout.splitlines()) if words and words[0].startswith("at_")}


def test_model_output_follows_code_and_half(tmp_path):
    print("checking VOUT = VREF / beta at codes 0, 16 and 31 and with TRIM_HALF")
    found = simulate(tmp_path, """
        #20000 $display("at_16 %.7f", vout);
        trim = 5'd0; #20000 $display("at_0 %.7f", vout);
        trim = 5'd31; #20000 $display("at_31 %.7f", vout);
        trim = 5'd16; trim_half = 1'b1; #20000 $display("at_half %.7f", vout);
        trim = 5'bx; trim_half = 1'b0; #20000 $display("at_unknown %.7f", vout);""",
                     ".BETA_CODE0(0.6874), .BETA_CODE31(0.6474)")
    beta16 = 0.6874 - 0.04 * 16 / 31
    assert found["at_16"][0] == pytest.approx(1.2 / beta16, abs=0.5e-3)
    assert found["at_0"][0] == pytest.approx(1.2 / 0.6874, abs=0.5e-3)
    assert found["at_31"][0] == pytest.approx(1.2 / 0.6474, abs=0.5e-3)
    step = found["at_16"][0] - 1.2 / (beta16 + 0.04 / 31)
    assert found["at_16"][0] - found["at_half"][0] == pytest.approx(step / 2, rel=0.1)
    assert found["at_unknown"][0] == pytest.approx(found["at_16"][0], abs=0.1e-3)


def test_model_comparator_samples_on_rising_edge(tmp_path):
    print("checking that CMP is 0 until the first rising edge and holds between edges")
    found = simulate(tmp_path, """
        vtrim = 1.7;
        #20000 $display("at_before %0d", cmp);
        cmp_clk = 1; #100 $display("at_first %0d", cmp);
        vtrim = 1.9; #1000 $display("at_held %0d", cmp);
        cmp_clk = 0; #1000 $display("at_fall %0d", cmp);
        cmp_clk = 1; #100 $display("at_second %0d", cmp);""")
    assert found["at_before"] == [0]
    assert found["at_first"] == [1]
    assert found["at_held"] == [1]
    assert found["at_fall"] == [1]
    assert found["at_second"] == [0]


def test_model_dropout_limit(tmp_path):
    print("checking that VOUT stays below VIN less the dropout at 2 mA")
    found = simulate(tmp_path, """
        vin = 1.85; iload = 2.0e-3; #20000 $display("at_low %.7f", vout);
        vin = 3.3; #20000 $display("at_back %.7f", vout);""", ".DROPOUT_2M(0.09)")
    assert found["at_low"][0] == pytest.approx(1.85 - 0.09, abs=1e-4)
    assert found["at_back"][0] == pytest.approx(1.2 / (0.6874 + (0.6472 - 0.6874) * 16 / 31), abs=2e-3)


def test_model_supply_rejection(tmp_path):
    print("checking the model's rejection of a 10 mV ripple at 100 kHz and 1 MHz against its parameters")
    found = {}
    for name, period in (("100k", 10000.0), ("1meg", 1000.0)):
        found[name] = simulate(tmp_path, f"""
        real low, high, phase;
        iload = 2.0e-3; #20000;
        low = 10.0; high = 0.0;
        for (int step = 0; step < 6000; step++) begin
            phase = 2.0 * 3.14159265358979 * step / 1000.0;
            vin = 3.3 + 0.01 * $sin(phase);
            #({period / 1000.0});
            if (step >= 3000) begin
                if (vout < low) low = vout;
                if (vout > high) high = vout;
            end
        end
        $display("at_ripple %.9f", high - low);""", ".PSR_100K_DB(27.6), .PSR_10K_DB(47.5), .PSR_1MEG_DB(9.5)")
    psr = {name: 20 * math.log10(0.02 / values["at_ripple"][0]) for name, values in found.items()}
    print(f"model PSR: {psr['100k']:.2f} dB at 100 kHz, {psr['1meg']:.2f} dB at 1 MHz")
    assert psr["100k"] == pytest.approx(27.6, abs=3.0)
    assert psr["1meg"] == pytest.approx(9.5, abs=3.0)


def test_model_pulldown_lowers_undershoot(tmp_path):
    print("checking that the pull-down term lowers the undershoot of the load step")
    body = """
        real low;
        iload = 10.0e-6; #20000;
        low = 10.0;
        for (int step = 0; step < 3000; step++) begin
            #1 if (step < 1000) iload = 10.0e-6 + (2.0e-3 - 10.0e-6) * step / 1000.0;
            else iload = 2.0e-3;
            if (vout < low) low = vout;
        end
        $display("at_low %.7f", low);"""
    with_term = simulate(tmp_path, body)["at_low"][0]
    without = simulate(tmp_path, body, ".PULLDOWN_GAIN(0.0)")["at_low"][0]
    print(f"lowest VOUT {with_term:.4f} V with the term, {without:.4f} V without")
    assert with_term > without + 0.01


def test_model_settles_after_a_code_change(tmp_path):
    print("checking that VOUT settles within 0.25 mV in 5 us after a code change at 200 uA")
    found = simulate(tmp_path, """
        #20000 $display("at_start %.7f", vout);
        trim = 5'd24; #5000 $display("at_five %.7f", vout);
        #20000 $display("at_settled %.7f", vout);""")
    assert found["at_settled"][0] - found["at_start"][0] > 0.02
    assert found["at_five"][0] == pytest.approx(found["at_settled"][0], abs=0.25e-3)


# Power-down, wake-up and current limit

# Divider and minimum load at their defaults, in parallel on the output capacitor
DISCHARGE_TAU = 201.35e-12 / (19.83e-6 / 1.8 + 1 / 115.0e3)


def test_model_power_down_discharges_vout(tmp_path):
    print(f"checking that VOUT decays with {DISCHARGE_TAU * 1e6:.2f} us in power-down, CMP high, VIN current 37.59 nA")
    found = simulate(tmp_path, """
        iload = 0.0; #20000 $display("at_running %.7f %.7g %0d", vout, iin, cmp);
        pd = 1'b1; #10 $display("at_asleep %.7f %.7g %0d", vout, iin, cmp);
        #9990 $display("at_ten %.7f", vout);
        vtrim = 0.0; cmp_clk = 1; #100 cmp_clk = 0; $display("at_clocked %0d", cmp);
        #39900 $display("at_fifty %.7f %.7g", vout, iin);""")
    start = found["at_running"][0]
    assert found["at_running"][1] == pytest.approx(19.83e-6 * start / 1.8, rel=0.01)
    assert found["at_asleep"][1:] == [pytest.approx(37.59e-9), 1]
    assert found["at_ten"][0] == pytest.approx(start * math.exp(-10e-6 / DISCHARGE_TAU), rel=0.01)
    assert found["at_clocked"] == [1]
    assert found["at_fifty"][0] == pytest.approx(start * math.exp(-50e-6 / DISCHARGE_TAU), abs=1e-3)
    assert found["at_fifty"][1] == pytest.approx(37.59e-9)


def test_model_discharge_follows_minimum_load(tmp_path):
    print("checking that halving the minimum load shortens the discharge")
    body = """
        iload = 0.0; #20000 pd = 1'b1; #10000 $display("at_ten %.7f", vout);"""
    default = simulate(tmp_path, body)["at_ten"][0]
    halved = simulate(tmp_path, body, ".MINIMUM_LOAD(57.5e3)")["at_ten"][0]
    tau = 201.35e-12 / (19.83e-6 / 1.8 + 1 / 57.5e3)
    assert halved == pytest.approx(default * math.exp(-10e-6 / tau + 10e-6 / DISCHARGE_TAU), rel=0.01)


def test_model_wakes_over_wake_time(tmp_path):
    print("checking that VOUT rises from 0 to its set point over WAKE_TIME of 10 us after PD falls")
    found = simulate(tmp_path, """
        #20000 $display("at_set %.7f", vout);
        pd = 1'b1; #150000 $display("at_low %.7f", vout);
        pd = 1'b0; #5000 $display("at_half %.7f %.7g %0d", vout, iin, cmp);
        #4500 $display("at_before %.7f", vout);
        #1500 $display("at_after %.7f %.7g", vout, iin);
        vtrim = 1.9; cmp_clk = 1; #100 cmp_clk = 0; $display("at_clocked %0d", cmp);""",
                     ".WAKE_TIME(10.0e-6)")
    target = found["at_set"][0]
    assert found["at_low"][0] < 1e-3
    assert found["at_half"][0] == pytest.approx(target / 2, rel=0.02)
    assert found["at_half"][1] == pytest.approx(201.35e-12 * target / 10e-6 + 200e-6 + 19.83e-6 * target / 3.6,
                                                rel=0.02)
    assert found["at_half"][2] == 1
    assert found["at_before"][0] == pytest.approx(0.95 * target, rel=0.005)
    assert found["at_after"][0] == pytest.approx(target, abs=0.5e-3)
    assert found["at_after"][1] == pytest.approx(200e-6 + 19.83e-6 * target / 1.8, rel=0.02)
    assert found["at_clocked"] == [0]


def test_model_unknown_pd_runs(tmp_path):
    print("checking that an unknown PD, VDD_DIG absent, runs the regulator")
    found = simulate(tmp_path, """
        pd = 1'bz; #20000 $display("at_z %.7f", vout);
        pd = 1'bx; #20000 $display("at_x %.7f %0d", vout, cmp);""")
    assert found["at_z"][0] == pytest.approx(1.8, abs=0.02)
    assert found["at_x"] == [pytest.approx(found["at_z"][0], abs=1e-6), 0]


def test_model_current_limit(tmp_path):
    print("checking that a 20 mA load draws the 6.679 mA limit from VIN, and 5 mA with the limit at 5 mA")
    body = """
        iload = 2.0e-3; #20000 $display("at_load %.7f %.7g", vout, iin);
        iload = 20.0e-3; #20000 $display("at_short %.7f %.7g", vout, iin);
        iload = 200.0e-6; #30000 $display("at_back %.7f %.7g", vout, iin);"""
    found = simulate(tmp_path, body)
    limited = simulate(tmp_path, body, ".CURRENT_LIMIT(5.0e-3)")
    print(f"short: {found['at_short'][1] * 1e3:.3f} mA, then {limited['at_short'][1] * 1e3:.3f} mA")
    assert found["at_load"][1] == pytest.approx(2.0e-3 + 19.83e-6 * found["at_load"][0] / 1.8, rel=0.01)
    assert found["at_short"] == [0.0, pytest.approx(6.679e-3, rel=1e-3)]
    assert limited["at_short"] == [0.0, pytest.approx(5.0e-3, rel=1e-3)]
    for run in (found, limited):
        assert run["at_back"][0] == pytest.approx(1.8, abs=0.02)
        assert run["at_back"][1] == pytest.approx(200e-6 + 19.83e-6 * run["at_back"][0] / 1.8, rel=0.02)
