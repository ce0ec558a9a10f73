import math

import numpy as np
import pytest

from model import fit

PASSIVES = {
    "r_f": 4.3, "c_f": 30e-12, "r_d1": 217.0, "c_d1": 0.25e-12, "r_d2": 173.0, "r_ls": 2.07e3,
    "c_ls": 1.5e-12, "r_o": 552.0, "r_sn": 43.4, "c_sn": 0.73e-12, "r_vo": 40.0, "c_vo": 2e-12, "c_g1": 15e-12,
    "c_isn": 0.1e-12, "r_isn": 150.0,
}

# a core unlike the fit's starting point by up to a factor of 3
TRUE = dict(FITTED := {
    "c_in": 0.4e-12, "g_in": 2e-4, "c_gs": 0.6e-12, "c_ga": 0.03e-12, "gm1": 0.05, "gmb1": 0.008, "f2": 7e9, "f3": 15e9,
    "fz": 9e9, "c_s": 0.5e-12, "r_a": 500.0, "c_a": 0.2e-12, "c_gsh": 0.06e-12, "g_gsh": 5e-5, "c_gpr": 0.18e-12,
    "gm_o": 0.016, "c_o": 0.3e-12, "g_o": 3e-4, "gm_f": 0.0075, "f_f": 12e9, "gm_x": 0.0055, "g_x": 7e-4, "c_x": 0.2e-12,
    "g_g1": 2e-3,
}, **PASSIVES)
FREQUENCY = np.logspace(8, 10, 41)


def test_open_loop_fit_recovers_a_known_core():
    runs = fit.open_loop(TRUE, FREQUENCY)
    parameters, rms = fit.fit_open_loop(FREQUENCY, runs, PASSIVES)
    assert rms < 1e-3
    for name in ("gm1", "gm_o", "gm_f", "gm_x", "r_a"):
        assert parameters[name] == pytest.approx(TRUE[name], rel=0.02)
    closed = fit.two_port(parameters, FREQUENCY)
    reference = fit.two_port(TRUE, FREQUENCY)
    scale = np.abs(reference).max(axis=(1, 2))[:, None, None]
    assert np.max(np.abs(closed - reference) / scale) < 0.01


def test_open_loop_signs():
    runs = fit.open_loop(TRUE, np.array([1e8]))
    # GPR up draws current from OUT, raises X and lowers S
    assert runs["gpr"]["i_out"][0].real > 0
    assert runs["gpr"]["v_x"][0].real > 0
    assert runs["gpr"]["v_s"][0].real < 0
    # IN up lowers A
    assert runs["in"]["v_a"][0].real < 0


def test_fit_needs_the_band():
    runs = fit.open_loop(TRUE, FREQUENCY)
    with pytest.raises(ValueError, match="fit band"):
        fit.fit_open_loop(FREQUENCY, runs, PASSIVES, band=(5e9, 6e9))


def test_loop_gain_of_known_responses():
    one = np.ones(3)
    responses = {"gpr": {"v_gsh": 0.5 * one, "i_gpr": 1e-3 * one}, "gsh": {"v_gsh": 100.0 * one}}
    assert fit.loop_gain(responses, np.array([1e9, 1.2e9, 1.4e9])) == pytest.approx(-0.4)


def test_pair_cubic_of_a_known_curve():
    offset = np.linspace(-0.3, 0.3, 121)
    current = 5e-3 + 0.016 * offset + 0.01 * offset**2 - 0.08 * offset**3
    a1, a3 = fit.pair_cubic(offset, current)
    assert a1 == pytest.approx(0.016, rel=1e-6)
    assert a3 == pytest.approx(-0.08, rel=1e-6)
    assert fit.saturation_voltage(a1, a3) == pytest.approx(math.sqrt(0.016 / 0.24), rel=1e-6)


def test_pair_that_does_not_compress_is_linear():
    assert fit.saturation_voltage(0.016, 0.08) == fit.LINEAR_V_SAT


def test_pair_falling_or_short_fails():
    offset = np.linspace(-0.3, 0.3, 121)
    with pytest.raises(ValueError, match="does not rise"):
        fit.saturation_voltage(*fit.pair_cubic(offset, -0.016 * offset))
    with pytest.raises(ValueError):
        fit.pair_cubic(offset[:5], offset[:5])
    with pytest.raises(ValueError, match="within"):
        fit.pair_cubic(np.linspace(0.1, 0.3, 20), np.linspace(0.1, 0.3, 20))


def test_passive_values_from_currents():
    names = list(fit.PASSIVES)
    frequency = np.array([1e6, 2e6])
    # 10 mV across 5 ohm is 2 mA; 1 pF at 1 MHz takes 6.283 uA per volt
    dc = {name: -fit.TEST_VOLTS / 5.0 for name in names}
    ac = {name: -1j * 2 * math.pi * 1e6 * 1e-12 * np.ones(2) for name in names}
    values = fit.passive_values(frequency, ac, dc)
    assert values["r_f"] == pytest.approx(5.0)
    assert values["c_f"] == pytest.approx(1e-12)
    dc["r_d1"] = 0.0
    with pytest.raises(ValueError, match="r_d1"):
        fit.passive_values(frequency, ac, dc)


def test_passive_deck_from_the_schematic_lines():
    lines = []
    for name, instances in fit.PASSIVES.items():
        for instance in instances:
            lines.append(f"{instance} n1 n2 VSS rppd w=1u l=2u ; unit" if name.startswith("r_") else f"{instance} n1 n2 cap_cmim w=10u l=10u")
    deck = fit.passive_deck("\n".join(lines))
    assert "XRF_r_f p_r_f 0 0 rppd w=1u l=2u" in deck
    assert "XCD1_c_d1 p_c_d1 0 cap_cmim w=10u l=10u" in deck
    assert f"v_r_f p_r_f 0 dc {fit.TEST_VOLTS} ac 1" in deck
    with pytest.raises(ValueError, match="XRF"):
        fit.passive_deck("\n".join(lines[1:]))
    with pytest.raises(ValueError, match="neither"):
        fit.passive_deck("\n".join(line.replace("cap_cmim", "nokit_cap") for line in lines))


def test_noise_sources_interpolate_and_refuse_zero():
    frequency = np.array([1e9, 1.4e9])
    assert fit.noise_sources(frequency, [1e-9, 2e-9], [1e-12, 3e-12]) == pytest.approx((1.5e-9, 2e-12))
    with pytest.raises(ValueError):
        fit.noise_sources(frequency, [0.0, 1e-9], [1e-12, 1e-12])


def test_load_open_refuses_real_vectors(tmp_path):
    header = "frequency " + " ".join(f"{name} {name}" for name in fit.QUANTITIES)
    row = "1e9 " + " ".join("1 0" for _ in fit.QUANTITIES)
    for run in fit.RUNS:
        (tmp_path / f"open_{run}.dat").write_text(f"{header}\n{row}\n{row.replace('1e9', '2e9')}\n")
    frequency, runs = fit.load_open(tmp_path)
    assert list(frequency) == [1e9, 2e9]
    (tmp_path / "open_gsh.dat").write_text("frequency " + " ".join(fit.QUANTITIES) + "\n1e9 " + " ".join("1" for _ in fit.QUANTITIES) + "\n")
    with pytest.raises(ValueError):
        fit.load_open(tmp_path)


# second- and third-order terms near those of the extracted core at typical
TERMS = {
    "m1_c2": -0.08, "m1_c2w": 0.44, "m1_c2ww": -0.19, "m1_c3": -13.7, "m1_c3w": 24.0,
    "a_c2": 1.4e-3, "a_c2w": -6.6e-4, "a_c2ww": 2.2e-4, "a_c3": 4.0e-3, "a_c3w": 5.6e-3,
    "gd_c2": 7e-5, "gd_c2w": 3.5e-4, "gd_c2ww": -7e-5, "gd_c3": 1.4e-4, "gd_c3w": 2.2e-3,
    "out_c2": 0.31, "out_c2w": 0.47, "out_c2ww": -0.06, "out_c3": -4.1, "out_c3w": 0.38,
    "vddo_c2": -0.2, "vddo_c2w": 0.3, "vddo_c2ww": 0.05, "vddo_c3": -3.5, "vddo_c3w": -0.5,
    "fold_c2": 0.06, "fold_c2w": -0.025, "fold_c2ww": 0.04, "fold_c3": -4.0, "fold_c3w": -1.05,
    "shunt_c2": 0.3, "shunt_c2w": 0.03, "shunt_c2ww": -0.02, "shunt_c3": -4.75, "shunt_c3w": 0.16,
}
CORE = dict(TRUE, gm_v=-0.01)


def tone_run(coefficients, node, amplitude):
    """A block run's phasors by quantity and product, as load_tone_run returns them."""
    response = fit.mix_response(CORE, coefficients, (node, (-1j * amplitude, -1j * amplitude)))
    return {q: {product: response[product][q] for product in response} for q in response["f1"]}


def test_held_drive_gives_the_textbook_products():
    # A sin at GPR: sum c2 P1 P2, difference c2 conj(P1) P2, lower third-order
    # 3/4 c3 P1^2 conj(P2), each times gm_o at OUT
    amplitude = 0.02
    phasor = -1j * amplitude
    run = tone_run({"out_c2": 0.3, "out_c3": -4.0}, "gpr", amplitude)
    gm = CORE["gm_o"]
    assert run["i_out"]["sum"] == pytest.approx(gm * 0.3 * phasor * phasor, rel=1e-9)
    assert run["i_out"]["difference"] == pytest.approx(gm * 0.3 * np.conj(phasor) * phasor, rel=1e-9)
    assert run["i_out"]["lower3"] == pytest.approx(gm * 0.75 * -4.0 * phasor**2 * np.conj(phasor), rel=1e-9)
    assert run["i_vddo"]["f1"] == pytest.approx(CORE["gm_v"] * phasor, rel=1e-9)

    # the derivative term leads by the products' frequency over f_w, halved
    run = tone_run({"out_c2w": 0.5}, "gpr", amplitude)
    omega = 2 * math.pi * (fit.TONES[0] + fit.TONES[1])
    expected = gm * 0.5 * 1j * omega / (2 * 2 * math.pi * fit.DERIVATIVE_HZ) * phasor * phasor
    assert run["i_out"]["sum"] == pytest.approx(expected, rel=1e-9)


def test_nonlinear_fit_recovers_known_terms():
    input_run = tone_run(TERMS, "in", 0.003)
    pair_run = tone_run(TERMS, "gpr", 0.02)
    input_terms, input_rms = fit.fit_input_stage(CORE, input_run)
    pair_terms, pair_rms = fit.fit_pair_paths(CORE, pair_run, input_terms)
    assert input_rms < 1e-4 and pair_rms < 1e-4
    recovered = dict(input_terms, **pair_terms)
    assert set(recovered) == set(TERMS)
    for name in ("m1_c2", "m1_c3", "a_c2", "a_c3", "gd_c3w", "out_c2", "out_c3", "vddo_c3", "fold_c3", "shunt_c2", "shunt_c3"):
        assert recovered[name] == pytest.approx(TERMS[name], rel=1e-3), name


def test_closed_loop_iip3_follows_the_cubic():
    # twice the output path's cubic is 3 dB more third-order power, 3 dB lower IIP3
    one = fit.closed_loop_iip3(CORE, {"out_c3": -4.0}, -40)
    two = fit.closed_loop_iip3(CORE, {"out_c3": -8.0}, -40)
    assert two == pytest.approx(one - 10 * math.log10(4) / 2, abs=0.01)
    assert fit.closed_loop_iip3(CORE, {"out_c3": -4.0}, -35) == pytest.approx(one, abs=0.01)


def test_nonlinear_fit_refuses_a_run_without_products_or_drive():
    run = tone_run({}, "gpr", 0.02)
    with pytest.raises(ValueError, match="floor"):
        fit.fit_pair_paths(CORE, run, {})
    run = tone_run(TERMS, "gpr", 0.02)
    run["v_gpr"]["f2"] = 0j
    with pytest.raises(ValueError, match="no tone"):
        fit.fit_pair_paths(CORE, run, {})
    run = tone_run(TERMS, "in", 0.003)
    run["v_s"]["sum"] = complex(math.nan, 0)
    with pytest.raises(ValueError, match="not finite"):
        fit.fit_input_stage(CORE, run)


def test_load_tone_run_needs_every_vector(tmp_path):
    time = np.arange(0, 150e-9, 5e-12)
    columns = {name: 1e-3 * np.cos(2 * np.pi * 1.2e9 * time) for name in fit.TONE_QUANTITIES}
    header = "time " + " ".join(columns)
    np.savetxt(tmp_path / "run.dat", np.column_stack([time] + list(columns.values())), header=header, comments="")
    phasors = fit.load_tone_run(tmp_path / "run.dat")
    assert abs(phasors["v_s"]["f1"]) == pytest.approx(1e-3, rel=1e-3)
    del columns["i_vddo"]
    np.savetxt(tmp_path / "short.dat", np.column_stack([time] + list(columns.values())), header="time " + " ".join(columns), comments="")
    with pytest.raises(ValueError, match="i_vddo"):
        fit.load_tone_run(tmp_path / "short.dat")


def test_low_band_fit_recovers_vg1_conductance():
    frequency = np.logspace(7, 10, 61)
    runs = fit.open_loop(TRUE, frequency)
    parameters = fit.fit_low_band(frequency, runs, dict(TRUE, g_g1=0.3))
    assert parameters["g_g1"] == pytest.approx(TRUE["g_g1"], rel=1e-3)
    assert parameters["gm_o"] == TRUE["gm_o"]
    with pytest.raises(ValueError, match="low band"):
        fit.fit_low_band(frequency[30:], runs, TRUE)


def test_vddo_gain_is_the_in_phase_current():
    frequency = np.array([1e9, 1.4e9])
    runs = {"gpr": {"i_vddo": np.array([-0.010 + 0.002j, -0.012 - 0.002j])}}
    assert fit.vddo_gain(runs, frequency) == pytest.approx(-0.011)


def test_nonlinear_terms_only_for_a_pair_that_compresses(tmp_path):
    terms, rms = fit.nonlinear_terms(tmp_path, {"v_sat": fit.LINEAR_V_SAT})
    assert terms == fit.linear_terms() and rms == {}
    with pytest.raises(ValueError, match="input_tone"):
        fit.nonlinear_terms(tmp_path, dict(CORE, v_sat=0.27))
