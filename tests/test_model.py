import math
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from scgain import harmonics, model, modelbench, sfdrbench, spice

CASES = Path(__file__).parent / "cases"
NETWORK = (CASES / "model_network.spice").read_text()
C1, C2, C3, C4, CX = 2.5e-12, 0.625e-12, 2.5e-12, 0.625e-12, 0.12e-12


def ota(a0_db=60.0, **changes):
    values = dict(a0_db=a0_db, slew_current=25e-6, margins_deg=(84.0, 78.0), crossovers_hz=(4e6, 8e6),
                  betas=(0.09, 0.16), loads=(1.7e-12, 1.7e-12), input_capacitance=0.0,
                  noise_density=10e-9)
    values.update(changes)
    return model.Ota(**values)


def stage(text=NETWORK, a0_db=60.0, settling=False, **changes):
    network = model.network_from_netlist(text, {})
    return model.Stage(network, ota(a0_db, **changes), code=8, settling=settling)


# finite gain

def test_compensated_error_known_answer():
    # A0 of 100 and both feedback factors 0.2: 1/(beta A) is 1/20, so the product is 1/400
    assert model.uncompensated_error(100, 0.2) == pytest.approx(-1 / 21)
    assert model.compensated_error(100, 0.2, 0.2) == pytest.approx(-1 / 400)
    assert model.compensated_error(100, 0.2, 0.2, 0.01) == pytest.approx(-(1 / 20) * (1 / 20 - 0.01))


def test_compensated_error_takes_both_factors():
    assert model.compensated_error(100, 0.1, 0.2) == pytest.approx(-1 / 200)
    assert model.compensated_error(100, 0.2, 0.1) == pytest.approx(-1 / 200)


def test_ideal_network_matches_the_closed_form():
    beta1 = C4 / (C3 + C4)
    beta2 = C2 / (C1 + C2 + CX)
    for a0_db in (40.0, 60.0):
        expected = 100 * model.compensated_error(10 ** (a0_db / 20), beta1, beta2)
        error = stage(a0_db=a0_db).gain_error_pct()
        print(f"A0 {a0_db} dB: model {error:.5f} %, closed form {expected:.5f} %")
        assert error == pytest.approx(expected, rel=0.1)
        assert abs(error) < 0.1 * abs(100 * model.uncompensated_error(10 ** (a0_db / 20), beta2))


def test_ratio_mismatch_sign():
    # C3 1 % large: the prediction overshoots by more than the finite gain takes off, so the error turns positive
    text = NETWORK.replace("C3p c3xp c3p 2.5p", "C3p c3xp c3p 2.525p").replace(
        "C3n c3xn c3n 2.5p", "C3n c3xn c3n 2.525p")
    beta1 = C4 / (1.01 * C3 + C4)
    beta2 = C2 / (C1 + C2 + CX)
    expected = 100 * model.compensated_error(1000, beta1, beta2, 0.01)
    assert expected > 0
    assert stage(text).gain_error_pct() == pytest.approx(expected, rel=0.1)


def test_capacitor_ratio_sets_the_gain():
    text = NETWORK.replace("C2p xp c2p 0.625p", "C2p xp c2p 0.6275p").replace(
        "C2n xn c2n 0.625p", "C2n xn c2n 0.6275p")
    # C2 0.4 % large lowers the gain by 0.4 %, on top of the finite-gain residual
    shift = stage(text).gain_error_pct() - stage().gain_error_pct()
    assert shift == pytest.approx(100 * (0.625 / 0.6275 - 1), rel=0.02)


def test_gain_from_levels_in_either_order():
    ideal = stage()
    assert ideal.gain(-0.09, 0.05) == pytest.approx(ideal.gain(0.05, -0.09), rel=1e-9)


def test_network_groups_follow_the_phases():
    ideal = stage()
    assert sorted(ideal.phases[1].group_of("xp")) == ["c3xp", "c4xp", "xp"]
    assert ideal.phases[2].group_of("xp") == ["xp"]
    caps = ideal.capacitors()
    assert caps["c1"] == pytest.approx(C1)
    assert caps["c4"] == pytest.approx(C4)
    assert ideal.loops[2]["beta"] == pytest.approx(C2 / (C1 + C2 + CX))


def test_missing_cmim_value_fails():
    text = NETWORK.replace("C1p xp c1p 2.5p", "XC1p xp c1p cap_cmim w=9.1u l=9.1u")
    with pytest.raises(model.ModelError, match="no measured value"):
        model.network_from_netlist(text, {})


def test_garbled_capacitor_fails():
    with pytest.raises(model.ModelError, match="not a number"):
        model.network_from_netlist(NETWORK.replace("0.12p\n", "twelve\n", 1), {})


def test_netlist_without_core_fails():
    with pytest.raises(model.ModelError, match="no core"):
        model.network_from_netlist(NETWORK.replace("core", "other"), {})


# settling

def test_single_pole_settling():
    tau = 1 / (2 * math.pi * 5e6)
    assert model.step_error(3 * tau, 5e6, 90) == pytest.approx(math.exp(-3))
    assert model.step_error(3 * tau, 5e6, 89.99) == pytest.approx(math.exp(-3), rel=1e-3)


@pytest.mark.parametrize("margin", [50.0, 63.0, 76.0, 85.0])
def test_two_pole_settling_against_the_loop(margin):
    crossover = 2 * math.pi * 5e6
    second = crossover * math.tan(math.radians(margin))
    gain = crossover * math.hypot(crossover, second)
    loop = gain / (1j * crossover * (1j * crossover + second))
    assert abs(loop) == pytest.approx(1)
    assert 180 + math.degrees(np.angle(loop)) == pytest.approx(margin)
    times = np.linspace(0, 400e-9, 401)
    _, response = signal.step(signal.lti([gain], [1, second, gain]), T=times)
    for t, y in zip(times[::50], response[::50]):
        assert model.step_error(t, 5e6, margin) == pytest.approx(1 - y, abs=1e-6)


def test_slew_time():
    # 25 uA into 1.8 pF is 13.9 V/us; 0.4 V takes 28.8 ns
    rate = 25e-6 / 1.8e-12
    assert model.slew_time(0.4, rate, 0.0) == pytest.approx(28.8e-9, rel=1e-3)
    assert model.slew_time(-0.4, rate, 0.1) == pytest.approx(0.3 / rate)
    assert model.slew_time(0.05, rate, 0.1) == 0.0


def test_settle_keeps_the_sign():
    rate = 25e-6 / 1.8e-12
    up = model.settle(1.0, 100e-9, rate, 5e6, 80)
    down = model.settle(-1.0, 100e-9, rate, 5e6, 80)
    assert up > 0 and down == pytest.approx(-up)
    # the slewing part comes off the window: 1 V less the 0.44 V linear range at 13.9 V/us, 40 ns
    linear = rate / (2 * math.pi * 5e6)
    slewing = (1.0 - linear) / rate
    assert slewing == pytest.approx(40.2e-9, rel=1e-2)
    assert up == pytest.approx(linear * model.step_error(100e-9 - slewing, 5e6, 80))


def test_settling_error_grows_with_a_slow_loop():
    # 100 dB keeps the finite-gain memory out of the comparison
    fast = stage(a0_db=100, settling=True).settling_error_pct()
    slow = stage(a0_db=100, settling=True, crossovers_hz=(1e6, 2e6)).settling_error_pct()
    print(f"settling error {fast:.5f} % fast, {slow:.5f} % slow")
    assert slow > 10 * fast


def test_bad_margin_fails():
    with pytest.raises(model.ModelError):
        model.step_error(1e-9, 5e6, 0)


# noise

def test_ktc_noise():
    # kT/C of 1 pF at 300 K is 64.4 uV
    assert model.ktc_noise(1e-12, 300) == pytest.approx(64.36e-6, rel=1e-3)
    assert model.ktc_noise(4e-12, 300) == pytest.approx(32.18e-6, rel=1e-3)


def test_sampled_ota_noise():
    assert model.sampled_ota_noise(10e-9, 1e6) == pytest.approx(10e-9 * math.sqrt(math.pi / 2 * 1e6))


def test_negative_capacitance_fails():
    with pytest.raises(model.ModelError):
        model.ktc_noise(-1e-12, 300)


def test_stage_noise_weights_the_frozen_charge():
    terms = stage().noise()
    frozen = math.sqrt(2 * model.BOLTZMANN * 300.15 / (C1 + C2 + C3 + C4 + CX)) * (C1 + C2 + CX) / C1
    assert terms["frozen"] == pytest.approx(frozen, rel=1e-6)
    assert terms["total"] > max(terms["frozen"], terms["ota_phase1"], terms["ota_phase2"])


# OTA transfer

def tanh_transfer(a0=800.0, offset=1e-4):
    inputs = np.linspace(-8e-3, 8e-3, 1601)
    return inputs, -1.0 * np.tanh(a0 * (inputs - offset) / 1.0)


def test_transfer_takes_out_the_offset():
    unit = ota(transfer=tanh_transfer())
    assert unit.output(0.0) == pytest.approx(0.0, abs=1e-4)
    assert (unit.output(1e-5) - unit.output(-1e-5)) / 2e-5 == pytest.approx(-800, rel=0.01)


def test_transfer_compresses_at_the_ends():
    unit = ota(transfer=tanh_transfer())
    assert abs(unit.output(5e-4)) < 800 * 5e-4


def test_garbled_transfer_fails():
    inputs, outputs = tanh_transfer()
    outputs[5] = np.nan
    with pytest.raises(model.ModelError, match="garbled"):
        ota(transfer=(inputs, outputs))


def test_outside_transfer_fails():
    unit = ota(transfer=tanh_transfer())
    with pytest.raises(model.ModelError, match="outside"):
        unit.output(0.5)


# figures from the benches

def test_missing_figure_in_a_log_fails():
    figures = spice.parse("a0_db = 5.82e+01\nslew_current_ua = 2.47e+01\n")
    assert model.figure(figures, "a0_db") == pytest.approx(58.2)
    with pytest.raises(model.ModelError, match="p1_pm_deg"):
        model.figure(figures, "p1_pm_deg")


def test_non_number_fails():
    with pytest.raises(model.ModelError):
        model.number("nan", "A0")
    with pytest.raises(model.ModelError):
        model.figure({"a0_db": "high"}, "a0_db")


def test_spice_number():
    assert model.spice_number("1.2p") == pytest.approx(1.2e-12)
    assert model.spice_number("100meg") == pytest.approx(1e8)
    assert model.spice_number("5.75pF") == pytest.approx(5.75e-12)
    with pytest.raises(model.ModelError):
        model.spice_number("p1")


def test_bench_loads_from_the_ac_deck():
    text = (spice.ROOT / modelbench.OTA_AC).read_text()
    phase1, phase2 = modelbench.bench_loads(text, 0.25e-12)
    assert phase1 == pytest.approx(1.2e-12 + 0.625e-12 - 0.625e-12 ** 2 / (0.625e-12 + 5.75e-12 + 0.25e-12))
    assert phase2 == pytest.approx(1.2e-12 + 0.625e-12 - 0.625e-12 ** 2 / (0.625e-12 + 2.62e-12 + 0.25e-12))
    with pytest.raises(model.ModelError):
        modelbench.bench_loads(text.replace("XBNETP", "XBNET"), 0.25e-12)


def test_deck_parameters():
    assert modelbench.deck_param(modelbench.AMPLIFY, "vida") == pytest.approx(-0.09)
    assert modelbench.deck_param(modelbench.FIXTURE, "cload") == pytest.approx(1e-12)
    with pytest.raises(model.ModelError):
        modelbench.deck_param(modelbench.AMPLIFY, "nosuch")


def test_garbled_transfer_file_fails(tmp_path):
    path = tmp_path / "transfer.txt"
    path.write_text("-4e-3 0.87\n-3.99e-3 zero\n")
    with pytest.raises(model.ModelError):
        modelbench.read_transfer(path)
    with pytest.raises(model.ModelError):
        modelbench.read_transfer(tmp_path / "missing.txt")


# moving input

def test_moving_input_leaves_the_change_uncompensated():
    # phase 2 corrects what the input did after the prediction with the plain error 1/(b2 A)
    ideal = stage()
    beta2 = C2 / (C1 + C2 + CX)
    held = ideal.run([0.05] * 6)[-1]
    for change in (0.01, -0.01):
        moved = ideal.run([0.05] * 6, predicted=[0.05 - change] * 6)[-1]
        print(f"input {change:+.3f} V after the prediction: output {1e6 * (moved - held):+.1f} uV")
        assert moved - held == pytest.approx(-4 * change / (beta2 * 1000), rel=0.05)


def test_moving_input_mismatched_length_fails():
    with pytest.raises(model.ModelError, match="phase-1 inputs"):
        stage().run([0.05] * 4, predicted=[0.05] * 3)


def cubic_ota(a0=1e4, compression=1.25):
    """OTA whose input for a differential output v is -(v/A)(1 + compression v^2)."""
    outputs = np.linspace(-0.7, 0.7, 1401)
    inputs = -(outputs / a0) * (1 + compression * outputs ** 2)
    return ota(a0_db=20 * math.log10(a0), transfer=(inputs, outputs))


def test_moving_sine_third_harmonic_known_answer():
    # Error of the change after the prediction, (k/A) g'(v) dv with k = 1/b2: the cubic part of g' times
    # the cosine of dv leaves (3/4)(k/A) a V^2 (w T) at the third harmonic, T the lead. A0 is 80 dB so
    # that the held residual, which goes as 1/A^2, stays far below.
    network = model.network_from_netlist(NETWORK, {})
    cubic = model.Stage(network, cubic_ota(), code=8, settling=False)
    beta2 = C2 / (C1 + C2 + CX)
    lead = sfdrbench.PREDICTION_LEAD
    omega = 2 * np.pi * 1e6 * 41 / 4096
    expected = 20 * math.log10(0.75 / (beta2 * 1e4) * 1.25 * 0.4 ** 2 * omega * lead)
    moving = harmonics.spectrum(sfdrbench.record(cubic, warmup=8), 41)
    held = harmonics.spectrum(sfdrbench.record(cubic, warmup=8, lead=0.0), 41)
    print(f"HD3 moving {moving['hd3_db']:.2f} dBc, held {held['hd3_db']:.2f} dBc, closed form {expected:.2f} dBc")
    assert moving["amplitude"] == pytest.approx(0.4, rel=0.01)
    assert moving["hd3_db"] == pytest.approx(expected, abs=0.5)
    assert held["hd3_db"] < expected - 20


def test_moving_sine_third_harmonic_grows_with_the_lead():
    network = model.network_from_netlist(NETWORK, {})
    cubic = model.Stage(network, cubic_ota(), code=8, settling=False)
    short = harmonics.spectrum(sfdrbench.record(cubic, warmup=8, lead=0.25e-6), 41)["hd3_db"]
    long = harmonics.spectrum(sfdrbench.record(cubic, warmup=8, lead=0.5e-6), 41)["hd3_db"]
    assert long - short == pytest.approx(20 * math.log10(2), abs=0.3)


# spectrum

def coherent(cycles=41, samples=4096, third=0.0):
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    return 0.4 * np.sin(phase) + third * 0.4 * np.sin(3 * phase)


def test_spectrum_known_harmonic():
    figures = harmonics.spectrum(coherent(third=1e-3), 41)
    assert figures["amplitude"] == pytest.approx(0.4)
    assert figures["hd3_db"] == pytest.approx(-60.0, abs=0.01)
    assert figures["sfdr_db"] == pytest.approx(60.0, abs=0.01)


def test_spectrum_finds_the_largest_spur():
    record = coherent(third=1e-4) + 0.4 * 1e-3 * np.sin(2 * np.pi * 5 * 41 * np.arange(4096) / 4096)
    figures = harmonics.spectrum(record, 41)
    assert figures["sfdr_db"] == pytest.approx(60.0, abs=0.01)
    assert figures["hd3_db"] == pytest.approx(-80.0, abs=0.01)


def test_folded_harmonic_bin():
    assert harmonics.harmonic_bin(3, 41, 4096) == 123
    assert harmonics.harmonic_bin(3, 1000, 4096) == 1096


def test_garbled_record_fails():
    record = coherent()
    record[7] = np.nan
    with pytest.raises(harmonics.SpectrumError):
        harmonics.spectrum(record, 41)
    with pytest.raises(harmonics.SpectrumError):
        harmonics.spectrum(coherent(), 3000)


# step of x at the p1e opening

def opening_record(levels, steps, cycle=1e-6, edge=0.25e-9):
    """p1e falling once a cycle at 0.5 us, the output at each level and x stepping 1 ns after the fall."""
    time = np.arange(0, len(levels) * cycle, 0.1e-9)
    phase = np.mod(time, cycle)
    p1e = np.clip(1.2 * (phase - 10e-9) / edge, 0, 1.2) * np.clip(1.2 * (0.5e-6 - phase) / edge, 0, 1.2) / 1.2
    cycles = np.minimum((time // cycle).astype(int), len(levels) - 1)
    out = np.asarray(levels)[cycles]
    stepped = np.cumsum(steps)
    x = np.where(phase > 0.5e-6 + 1e-9, stepped[cycles], stepped[cycles] - np.asarray(steps)[cycles])
    return time, p1e, x + 1e-3 * out, out


def test_opening_steps_known_answer():
    levels, steps = [-0.3, 0.2, 0.4], [2e-6, -5e-6, 1e-6]
    found_levels, found_steps = modelbench.opening_steps(*opening_record(levels, steps))
    print(f"levels {found_levels}, steps {found_steps}")
    assert found_levels == pytest.approx(levels, abs=1e-9)
    assert found_steps == pytest.approx(steps, abs=1e-9)


def test_opening_steps_ignore_the_rising_edge():
    time, p1e, x, out = opening_record([0.1], [3e-6])
    levels, steps = modelbench.opening_steps(time, p1e, x, out)
    assert levels.size == 1 and steps[0] == pytest.approx(3e-6, abs=1e-9)


def test_opening_steps_without_a_fall_fail():
    time, p1e, x, out = opening_record([0.1], [3e-6])
    with pytest.raises(model.ModelError, match="never falls"):
        modelbench.opening_steps(time, np.full_like(p1e, 1.2), x, out)


def test_opening_steps_cut_short_fail():
    time, p1e, x, out = opening_record([0.1], [3e-6])
    keep = time < 0.5e-6 + 1e-9
    with pytest.raises(model.ModelError, match="reading window"):
        modelbench.opening_steps(time[keep], p1e[keep], x[keep], out[keep])


def test_opening_steps_garbled_fail():
    time, p1e, x, out = opening_record([0.1], [3e-6])
    with pytest.raises(model.ModelError, match="garbled"):
        modelbench.opening_steps(time, p1e, x[:-1], out)
    with pytest.raises(model.ModelError, match="does not rise"):
        modelbench.opening_steps(time[::-1], p1e, x, out)


def test_opening_record_file(tmp_path):
    time, p1e, x, out = opening_record([0.1, -0.1], [3e-6, -3e-6])
    path = tmp_path / "opening_step.txt"
    header = "time v(p1e) v(xp)-v(xn) v(outp)-v(outn)"
    np.savetxt(path, np.column_stack([time, p1e, x, out]), header=header, comments=" ")
    record = modelbench.read_opening_record(path)
    assert modelbench.opening_steps(*record)[1] == pytest.approx([3e-6, -3e-6], abs=1e-9)

    np.savetxt(path, np.column_stack([time, p1e, x]), header="time v(p1e) v(xp)-v(xn)", comments=" ")
    with pytest.raises(model.ModelError, match="not a record"):
        modelbench.read_opening_record(path)
    path.write_text(" " + header + "\n1 2 x 4\n")
    with pytest.raises(model.ModelError):
        modelbench.read_opening_record(path)
    with pytest.raises(model.ModelError):
        modelbench.read_opening_record(tmp_path / "missing.txt")


def test_opening_fit_known_answer():
    levels = np.linspace(-0.44, 0.44, 9)
    steps = -25e-6 * levels + 2e-4 * levels ** 3 - 1e-6
    opening = model.OpeningStep(levels, steps)
    assert opening.coefficients[:4] == pytest.approx([-1e-6, -25e-6, 0, 2e-4], abs=1e-9)
    assert opening(0.3) == pytest.approx(-25e-6 * 0.3 + 2e-4 * 0.027 - 1e-6, abs=1e-12)


def test_opening_fit_refuses_bad_input():
    levels = np.linspace(-0.44, 0.44, 9)
    with pytest.raises(model.ModelError, match="too few"):
        model.OpeningStep(levels[:6], levels[:6])
    with pytest.raises(model.ModelError, match="not finite"):
        model.OpeningStep(levels, np.where(levels > 0.3, np.nan, 0.0))
    with pytest.raises(model.ModelError, match="pair up"):
        model.OpeningStep(levels, levels[:-1])
    with pytest.raises(model.ModelError, match="outside"):
        model.OpeningStep(levels, levels * 1e-5)(0.5)


def opening_stage(steps_of_output):
    levels = np.linspace(-0.45, 0.45, 11)
    network = model.network_from_netlist(NETWORK, {})
    return model.Stage(network, ota(80.0), code=8, settling=False,
                       opening=model.OpeningStep(levels, steps_of_output(levels)))


def test_opening_step_moves_the_gain():
    # x keeps the step through phase 2, so the output moves by -(C at x)/C2 times it
    slope = 1e-3
    base = stage(a0_db=80.0)
    caps = base.capacitors()
    k = caps["x_phase2"] / caps["c2"]
    for sign in (1, -1):
        shifted = opening_stage(lambda levels: sign * slope * levels)
        change = shifted.gain(-0.09, 0.09) / base.gain(-0.09, 0.09) - 1
        print(f"step {sign * slope:+.0e} per V: gain {100 * change:+.4f} %, expected {-100 * k * sign * slope:+.4f} %")
        assert change == pytest.approx(-k * sign * slope, rel=0.02)


def test_opening_step_third_harmonic_known_answer():
    # a cubic step c v^3 of the phase-1 output v = V sin leaves k c V^3 / 4 at the third harmonic
    cubic = 1e-3
    shifted = opening_stage(lambda levels: cubic * levels ** 3)
    caps = shifted.capacitors()
    k = caps["x_phase2"] / caps["c2"]
    expected = 20 * math.log10(k * cubic * 0.4 ** 2 / 4)
    held = harmonics.spectrum(sfdrbench.record(shifted, warmup=8, lead=0.0), 41)
    print(f"HD3 {held['hd3_db']:.2f} dBc, closed form {expected:.2f} dBc")
    assert held["hd3_db"] == pytest.approx(expected, abs=0.3)
