# ==============================================================================
# test_model.py: known-answer tests of the model's equations
# ==============================================================================

import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import equations as eq  # noqa: E402
from model import params as parameter_file  # noqa: E402
from model.__main__ import agreement, mode_name  # noqa: E402
from model.network import ModelError, Network, inverter_parts, pail_network, source_analysis  # noqa: E402
from model.predict import intercept, model_network, port_admittance, small_signal  # noqa: E402
from model.simulate import (DECKS, STAGE_CELLS, TONES, block_deck, control_sources, read_block,  # noqa: E402
                            read_two_tone, run_deck, top_level, two_tone_deck)
from measure.signals import resample, tone  # noqa: E402
from test_measure import write_wrdata  # noqa: E402

GM = 0.030
RO = 2000.0
RF = 1200.0
GAMMA = 1.2
RS = eq.R_SOURCE
KT4 = 4 * eq.BOLTZMANN * eq.T0


# ==============================================================================
# Helpers
# ==============================================================================

def inverter(network, x, y, gm=GM, ro=RO, rf=RF, noisy=True, name="inverter"):
    """Lumped inverter of section 2.2.1 with its feedback resistor, at 290 K."""
    network.transconductance(y, x, gm)
    network.admittance(y, None, 1 / ro)
    network.admittance(x, y, 1 / rf)
    if noisy:
        network.noise(f"{name}.transistors", y, None, KT4 * GAMMA * gm)
        network.noise(f"{name}.rf", x, y, KT4 / rf)


def source(nodes):
    network = Network(nodes)
    network.admittance(nodes[0], None, 1 / RS)
    return network


# ==============================================================================
# Closed forms against the nodal network
# ==============================================================================

def test_lone_inverter_matches_equations_2_1_to_2_8():
    network = source(["x", "y"])
    inverter(network, "x", "y")
    result = source_analysis(network, "x", {"y": 1.0})

    rin = eq.inverter_input_resistance(GM, RO, RF)
    assert result["z_in"] == pytest.approx(rin, rel=1e-9)
    assert result["gain"] == pytest.approx(eq.inverter_gain(GM, RO, RF) * rin / (rin + RS), rel=1e-9)
    assert result["noise_factor"] == pytest.approx(eq.inverter_noise_factor(GM, RF, GAMMA), rel=1e-9)


def test_pair_with_unity_summer_matches_equations_2_15_and_2_16():
    network = source(["x", "y1", "y2"])
    inverter(network, "x", "y1", name="one")
    inverter(network, "x", "y2", name="two")
    result = source_analysis(network, "x", {"y1": 1.0, "y2": 1.0})

    pair = eq.pair_noise_factor(GM, RF, GAMMA)
    assert result["noise_factor"] == pytest.approx(pair, rel=1e-9)
    assert result["z_in"] == pytest.approx(eq.inverter_input_resistance(GM, RO, RF) / 2, rel=1e-9)

    # the pair beats one inverter at twice its current, as section 2.2.2 finds
    assert pair < eq.inverter_noise_factor(GM, RF, GAMMA)


def test_noiseless_block_adds_no_noise():
    # A noiseless combiner block sums y1 and y2 into z: the noise figure at z is
    # the pair's, and its contribution list holds nothing of its own.
    network = source(["x", "y1", "y2", "z"])
    inverter(network, "x", "y1", name="one")
    inverter(network, "x", "y2", name="two")
    network.block(["y1", "y2", "z"], np.array([[0, 0, 0], [0, 0, 0], [0.02, 0.02, 1 / 300]]))
    result = source_analysis(network, "x", {"z": 1.0})
    assert result["noise_factor"] == pytest.approx(eq.pair_noise_factor(GM, RF, GAMMA), rel=1e-9)

    silent = source(["x", "y"])
    silent.transconductance("y", "x", GM)
    silent.admittance("y", None, 1 / RO)
    assert source_analysis(silent, "x", {"y": 1.0})["noise_factor"] == 1.0


def test_perfectly_canceled_pair_leaves_no_core_transistor_noise():
    # Inverter 2 is noiseless and unloaded, so its gain is equation 2.1 and its
    # input resistance equation 2.2. Weighting it to equation 2.17 cancels
    # inverter 1's transistors at the summer.
    aux_gm, aux_rf = 0.045, 1500.0
    zs = 1 / (1 / RS + 1 / eq.inverter_input_resistance(aux_gm, RO, aux_rf))
    weight = eq.canceling_gain(RF, zs) / eq.inverter_gain(aux_gm, RO, aux_rf)

    def core_noise(aux_weight):
        network = source(["x", "y1", "y2"])
        inverter(network, "x", "y1", name="core")
        inverter(network, "x", "y2", gm=aux_gm, rf=aux_rf, noisy=False)
        result = source_analysis(network, "x", {"y1": 1.0, "y2": aux_weight})
        return result["referred"]["core.transistors"], result["referred"]["core.rf"]

    canceled, feedback = core_noise(weight)
    uncanceled, _ = core_noise(weight / 2)
    assert canceled < 1e-12 * uncanceled
    assert feedback > 0
    assert eq.canceling_gain(RF, zs) < -1


def test_correlated_sources_cancel_in_antiphase():
    # One current into x and out of y, given as two correlated port currents,
    # must equal the same current given as a two-terminal source.
    def build():
        network = source(["x", "y"])
        inverter(network, "x", "y", noisy=False)
        return network

    single = build()
    single.noise("r", "x", "y", 1e-22)
    pair = build()
    pair.correlated_noise("r", ["x", "y"], np.array([[1e-22, -1e-22], [-1e-22, 1e-22]]))
    expected = single.contributions({"y": 1.0})["r"]
    assert pair.contributions({"y": 1.0})["r"] == pytest.approx(expected, rel=1e-12)

    # taken as independent, the same two currents give another answer
    independent = build()
    independent.correlated_noise("r", ["x", "y"], np.diag([1e-22, 1e-22]))
    apart = build()
    apart.noise("x", "x", None, 1e-22)
    apart.noise("y", "y", None, 1e-22)
    separate = sum(apart.contributions({"y": 1.0}).values())
    assert independent.contributions({"y": 1.0})["r"] == pytest.approx(separate, rel=1e-12)
    assert abs(separate - expected) > 0.3 * expected


def test_negative_noise_is_refused():
    with pytest.raises(ModelError):
        Network(["x"]).noise("bad", "x", None, -1e-24)
    with pytest.raises(ModelError):
        Network(["x"]).admittance("nowhere", None, 1.0)


# ==============================================================================
# Third-order intercept
# ==============================================================================

def cubic_run(a1, a3, amplitude=0.01, phases=(0.4, -1.1), floor=0.0, stop=300e-9):
    """Time, drive and response of y = a1 x + a3 x^3 to two tones at 895 and 905 MHz."""
    time = np.arange(0, stop + 1e-13, 2e-12)
    drive = sum(amplitude * np.cos(2 * np.pi * frequency * time + phase)
                for frequency, phase in zip(TONES, phases))
    noise = floor * np.cos(2 * np.pi * 900e6 * time + 0.3)
    return time, drive, a1 * drive + a3 * drive ** 3 + noise


def test_im3_ratio_of_a_cubic():
    # fundamental a1 A (1 + 9 a3 A^2 / 4 a1) and IM3 3 a3 A^3 / 4 at A = 10 mV
    time, drive, output = cubic_run(2.0, -0.5)
    grid, x = resample(time, drive, 100e-9, 300e-9, endpoint=False)
    _, y = resample(time, output, 100e-9, 300e-9, endpoint=False)
    first, second = tone(grid, x, TONES[0]), tone(grid, x, TONES[1])
    ratio = eq.im3_ratio(tone(grid, y, TONES[0]), tone(grid, y, 885e6), first, second)
    assert ratio == pytest.approx(0.75 * -0.5 / 2.0, rel=1e-3)
    assert eq.cascade_intercept_amplitude([ratio], [1.0]) == pytest.approx(np.sqrt(16 / 3), rel=1e-3)


def test_cascade_intercept():
    ratio = -0.1875
    alone = 1 / np.sqrt(-ratio)
    # a stage behind a gain of 10 limits as much as one at the input with 100 times its ratio
    assert eq.cascade_intercept_amplitude([ratio, ratio / 100], [1.0, 10.0]) == pytest.approx(alone / np.sqrt(2))
    assert eq.cascade_intercept_amplitude([ratio, ratio / 100], [1.0, -10.0]) == pytest.approx(alone / np.sqrt(2))
    # stages add with their phases, and a bound adds in magnitude
    assert eq.cascade_intercept_amplitude([ratio, -0.5 * ratio], [1.0, 1.0]) == pytest.approx(alone * np.sqrt(2))
    assert eq.cascade_intercept_amplitude([ratio, 0.5j * ratio], [1.0, 1.0]) == \
        pytest.approx(alone / np.sqrt(abs(1 + 0.5j)))
    assert eq.cascade_intercept_amplitude([ratio, -0.5 * ratio], [1.0, 1.0], [False, True]) == \
        pytest.approx(alone / np.sqrt(1.5))
    with pytest.raises(ValueError):
        eq.cascade_intercept_amplitude([ratio, -ratio], [1.0, 1.0])
    with pytest.raises(ValueError):
        eq.cascade_intercept_amplitude([1.0, 2.0], [1.0])


def test_available_power():
    # 1 V EMF amplitude behind 50 ohm: 2.5 mW, 3.98 dBm
    assert eq.available_power_dbm(1.0) == pytest.approx(10 * np.log10(2.5), abs=1e-9)
    assert eq.available_power_dbm(2.0) - eq.available_power_dbm(1.0) == pytest.approx(6.0206, abs=1e-4)


# ==============================================================================
# Figures of the bench
# ==============================================================================

def test_agreement_takes_the_larger_error():
    assert agreement({400: 2.0, 900: 2.5}, {400: 2.1, 900: 2.2}) == pytest.approx(0.3)
    assert agreement({400: 2.5, 900: 2.0}, {400: 2.2, 900: 2.1}) == pytest.approx(0.3)
    assert agreement({400: 2.0, 900: 2.0}, {400: 2.4, 900: 2.1}) == pytest.approx(0.4)
    with pytest.raises(ModelError):
        agreement({400: 2.0}, {900: 2.0})


def test_noise_factor_is_referred_to_290_k():
    assert eq.noise_factor(KT4 * RS) == pytest.approx(2.0, rel=1e-12)
    assert eq.to_db(eq.noise_factor(0.0)) == 0.0


# ==============================================================================
# Readers of the block runs
# ==============================================================================

FREQUENCY = np.linspace(300e6, 1e9, 15)


def test_read_block_gives_admittances_and_noise(tmp_path):
    # Two ports joined by 1 kohm, port b also 2 pF to ground. A source's current
    # is counted into its + node, so the block draws the negative.
    omega = 2 * np.pi * FREQUENCY
    y = np.array([[1e-3 + 0 * omega, -1e-3 + 0 * omega], [-1e-3 + 0 * omega, 1e-3 + 1j * omega * 2e-12]])
    for j, driven in enumerate("ab"):
        write_wrdata(tmp_path / f"y_{driven}.txt", "frequency", FREQUENCY,
                     {f"i(vp_{port})": -(y[i, j] + 0j) for i, port in enumerate("ab")})
    for port, volts in (("a", 4e-15), ("b", 8e-15)):
        write_wrdata(tmp_path / f"noise_{port}.txt", "frequency", FREQUENCY,
                     {"onoise_spectrum": np.full(FREQUENCY.size, volts)})

    frequency, matrix, noise = read_block(tmp_path, ["a", "b"])
    assert matrix[3, 0, 1] == pytest.approx(-1e-3)
    assert matrix[3, 1, 1] == pytest.approx(1e-3 + 1j * omega[3] * 2e-12)
    assert noise[0] == pytest.approx([1.6e-23, 6.4e-23])

    (tmp_path / "noise_b.txt").write_text(" frequency onoise_spectrum\n 3e8 garbage\n")
    with pytest.raises(ModelError):
        read_block(tmp_path, ["a", "b"])
    (tmp_path / "noise_b.txt").unlink()
    with pytest.raises(ModelError):
        read_block(tmp_path, ["a", "b"])


def two_tone_file(folder, a1, a3, floor=1e-9):
    time, drive, output = cubic_run(a1, a3, floor=floor)
    write_wrdata(folder / "two_tone.txt", "time", time, {"v(p_z)": drive, "v(out)": output})


def test_read_two_tone_gives_the_ratio_of_each_side(tmp_path):
    two_tone_file(tmp_path, 0.5, -0.25)
    ratios = read_two_tone(tmp_path, "v(p_z)", "v(out)")
    for side in ("low", "high"):
        assert ratios[f"ratio_{side}"] == pytest.approx(0.75 * -0.25 / 0.5, rel=1e-3)
        assert ratios[f"bound_{side}"] is False


def test_read_two_tone_keeps_a_product_in_the_floor_as_a_bound(tmp_path):
    # IM3 of 1.9e-8 V against a floor of 1e-7 V at the empty bins
    two_tone_file(tmp_path, 0.5, -1e-4, floor=1e-7)
    ratios = read_two_tone(tmp_path, "v(p_z)", "v(out)")
    assert ratios["bound_low"] is True and ratios["bound_high"] is True
    assert abs(ratios["ratio_low"]) == pytest.approx(10 * 1e-7 / (0.5 * 0.01 * 0.01 * 0.01), rel=1e-2)


def test_read_two_tone_failures(tmp_path):
    two_tone_file(tmp_path, 0.5, -0.25)
    with pytest.raises(ModelError):
        read_two_tone(tmp_path, "v(p_z)", "v(rfout)")
    (tmp_path / "two_tone.txt").write_text(" time v(p_z) v(out)\n 0 1 2\n 1e-9 x 3\n")
    with pytest.raises(ModelError):
        read_two_tone(tmp_path, "v(p_z)", "v(out)")
    (tmp_path / "two_tone.txt").unlink()
    with pytest.raises(ModelError):
        read_two_tone(tmp_path, "v(p_z)", "v(out)")
    time, drive, output = cubic_run(0.5, -0.25, stop=150e-9)
    write_wrdata(tmp_path / "two_tone.txt", "time", time, {"v(p_z)": drive, "v(out)": output})
    with pytest.raises(ModelError):
        read_two_tone(tmp_path, "v(p_z)", "v(out)")


def test_failed_simulation_fails(tmp_path):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    deck = "broken deck\n.include header.spice\nR1 a 0 nomodel_here\n.end\n"
    with pytest.raises(ModelError):
        run_deck(tmp_path, "broken", deck)


# ==============================================================================
# Parameter file
# ==============================================================================

def synthetic_params():
    """PAIL-shaped parameters from lumped blocks: the pair, a noiseless summer,
    a follower, an empty bias block, and wire loads."""
    count = len(FREQUENCY)
    omega = 2 * np.pi * FREQUENCY

    def repeat(matrix):
        return np.repeat(np.asarray(matrix, dtype=complex)[None], count, axis=0)

    g, f = 1 / RO, 1 / RF
    pair = repeat([[2 * f, -f, -f], [GM - f, g + f, 0], [GM - f, 0, g + f]])
    summer = repeat([[0, 0, 0], [0, 0, 0], [-0.02, -0.02, 1 / 300]])
    follower = repeat([[0, 0], [-0.04, 0.04]])
    bias = repeat([[1.0]])

    # lossless DC blocks, so the passives make no noise
    passives = np.zeros((count, 4, 4), dtype=complex)
    for a, b in ((0, 1), (2, 3)):
        passives[:, a, a] += 1000j
        passives[:, b, b] += 1000j
        passives[:, a, b] = passives[:, b, a] = -1000j
    passives[:, 3, 3] += 1j * omega * 1e-15

    transistors = KT4 * GAMMA * GM
    blocks = {
        "input": {"ports": ["x", "y1", "y2"], "y": pair,
                  "noise": np.tile([2 * KT4 * f, KT4 * f + transistors, KT4 * f + transistors], (count, 1))},
        "combiner": {"ports": ["y1", "y2", "z"], "y": summer, "noise": np.zeros((count, 3))},
        "driver": {"ports": ["z", "out"], "y": follower, "noise": np.zeros((count, 2))},
        "bias": {"ports": ["vbp"], "y": bias, "noise": np.zeros((count, 1))},
        "bypass": {"ports": ["vddi"], "y": bias, "noise": np.zeros((count, 1))},
        "passives": {"ports": ["rfin", "x", "out", "rfout"], "y": passives, "noise": np.zeros((count, 4))},
    }
    # IM3 ratios 3 a3 / 4 a1 of memoryless cubics
    stages = {name: {"ratio_low": complex(ratio), "ratio_high": complex(ratio), "bound_low": False,
                     "bound_high": False}
              for name, ratio in (("input", -7.5), ("combiner", -5.0), ("driver", -0.375))}
    return {"corner": "tt", "temperature_k": eq.T0, "frequency_hz": FREQUENCY,
            "blocks": blocks, "stages": stages}


def test_input_stage_splits_into_inverters():
    params = synthetic_params()
    y, noise = params["blocks"]["input"]["y"][0], params["blocks"]["input"]["noise"][0]
    for k in (1, 2):
        parts = inverter_parts(y, noise, k, eq.T0)
        assert parts["gm"] == pytest.approx(GM, rel=1e-12)
        assert parts["go"] == pytest.approx(1 / RO, rel=1e-12)
        assert parts["feedback"] == pytest.approx(1 / RF, rel=1e-12)
        assert parts["transistor_noise"] == pytest.approx(KT4 * GAMMA * GM, rel=1e-9)

    # less noise at y1 than its feedback resistor alone makes is refused
    noise = noise.copy()
    noise[1] = 0.5 * KT4 / RF
    with pytest.raises(ModelError):
        inverter_parts(y, noise, 1, eq.T0)


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "params.json"
    parameter_file.save(synthetic_params(), path)
    params = parameter_file.load(path)

    # The summer, follower and DC blocks are noiseless and the pair is at 290 K,
    # so the noise figure is the pair's own.
    rows = small_signal(params)
    pair_db = eq.to_db(eq.pair_noise_factor(GM, RF, GAMMA))
    assert rows[0]["nf_db"] == pytest.approx(pair_db, abs=1e-6)
    assert intercept(params)["iip3_dbm"] < min(intercept(params)["stage_iip3_dbm"].values())


def test_noiseless_parameters_give_0_db(tmp_path):
    # the pair without its feedback resistors, and every block silent
    raw = synthetic_params()
    pair = raw["blocks"]["input"]
    pair["y"][:, 0, :] = 0
    pair["y"][:, 0, 0] = 2j * np.pi * FREQUENCY * 1e-12
    pair["y"][:, 1:, 1:] = np.diag([1 / RO, 1 / RO])
    pair["y"][:, 1, 0] = pair["y"][:, 2, 0] = GM
    pair["noise"][:] = 0
    path = tmp_path / "params.json"
    parameter_file.save(raw, path)
    assert small_signal(parameter_file.load(path))[0]["nf_db"] == 0.0


def test_missing_or_garbled_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError):
        parameter_file.load(tmp_path / "absent.json")

    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"corner": "tt", "temperature_k": 300, ')
    with pytest.raises(ModelError):
        parameter_file.load(garbled)

    good = json.loads(json.dumps(parameter_file.plain(synthetic_params())))
    for damage in (
        lambda raw: raw.pop("stages"),
        lambda raw: raw["blocks"].pop("driver"),
        lambda raw: raw["blocks"]["input"]["noise"][0].pop(),
        lambda raw: raw["blocks"]["input"].__setitem__("ports", ["y1", "x", "y2"]),
        lambda raw: raw["blocks"]["combiner"]["noise"][0].__setitem__(0, -1e-22),
        lambda raw: raw["blocks"]["driver"]["y"]["real"][0][0].__setitem__(0, "nan"),
        lambda raw: raw["stages"]["driver"].__setitem__("ratio_low", {"real": 0.0, "imag": 0.0}),
        lambda raw: raw["stages"]["combiner"].pop("ratio_high"),
        lambda raw: raw["stages"]["input"].__setitem__("bound_low", "no"),
        lambda raw: raw.__setitem__("temperature_k", -3.0),
        lambda raw: raw.__setitem__("frequency_hz", list(reversed(raw["frequency_hz"]))),
    ):
        raw = json.loads(json.dumps(good))
        damage(raw)
        path = tmp_path / "damaged.json"
        path.write_text(json.dumps(raw))
        with pytest.raises(ModelError):
            parameter_file.load(path)


def test_command_fails_without_its_inputs(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    for arguments in ([], ["--params", str(tmp_path / "absent.json")]):
        result = subprocess.run([sys.executable, "-m", "model", *arguments], cwd=ROOT,
                                env=environment, capture_output=True, text=True)
        assert result.returncode != 0
        assert result.stdout == ""
        assert "model:" in result.stderr


# ==============================================================================
# Modes
# ==============================================================================

def test_mode_names():
    assert mode_name("iip3_dbm", "high") == "iip3_dbm"
    assert mode_name("iip3_dbm", "low") == "iip3_low_dbm"
    assert mode_name("nf_error_db", "low") == "nf_error_low_db"
    assert mode_name("nf_model_400_db", "low") == "nf_model_400_low_db"


def test_control_levels():
    assert control_sources("high") == ["Vgain_low gain_low_level 0 dc {0*vdd}",
                                       "Rgain_low gain_low_level gain_low 1k",
                                       "Vpower_down power_down_level 0 dc {0*vdd}",
                                       "Rpower_down power_down_level power_down 1k"]
    assert control_sources("low") == ["Vgain_low gain_low_level 0 dc {1*vdd}",
                                      "Rgain_low gain_low_level gain_low 1k",
                                      "Vpower_down power_down_level 0 dc {0*vdd}",
                                      "Rpower_down power_down_level power_down 1k"]
    with pytest.raises(ModelError):
        control_sources("medium")


@pytest.mark.parametrize("mode, level", [("high", "{0*vdd}"), ("low", "{1*vdd}")])
def test_block_deck_holds_gain_low_at_a_rail(mode, level):
    _, _, blocks = top_level(ROOT / "netlist" / "pail.sp")
    deck = block_deck("pail_combiner", blocks, mode)
    dut = next(line for line in deck.splitlines() if line.startswith("Xdut"))
    assert dut.split()[1:] == ["p_y1", "p_y2", "p_z", "p_vbc", "p_vzr", "gain_low", "p_vddi", "0",
                               "pail_combiner"]
    assert f"Vgain_low gain_low_level 0 dc {level}" in deck
    assert "Lp_gain_low" not in deck and "Lp_vzr" in deck

    driver = block_deck("pail_driver", blocks, mode)
    assert "Vpower_down power_down_level 0 dc {0*vdd}" in driver
    assert "Lp_power_down" not in driver


def test_two_tone_decks_alone_use_klu():
    _, _, blocks = top_level(ROOT / "netlist" / "pail.sp")
    for stage, cell in STAGE_CELLS.items():
        drives = {net: 1e-3 + 0j for net in blocks[cell][:1]}
        assert ".option klu" in two_tone_deck(stage, blocks, "high", drives).splitlines()
    for cell in ("pail_input", "pail_driver", "pail_passives"):
        assert "klu" not in block_deck(cell, blocks, "high").lower()
    assert "klu" not in (DECKS / "circuit_noise.sp").read_text().lower()


# ==============================================================================
# Network data
# ==============================================================================

def test_series_resistor_between_ports():
    network = Network(["rfin", "rfout"])
    network.admittance("rfin", None, 1 / RS)
    network.admittance("rfout", None, 1 / 50.0)
    network.admittance("rfin", "rfout", 1 / 100.0)
    y = port_admittance(network)
    assert y == pytest.approx(np.array([[0.01, -0.01], [-0.01, 0.01]]), abs=1e-12)
    s = skrf.network.y2s(y[None], z0=50.0)[0]
    assert s[1, 0] == pytest.approx(0.5, abs=1e-12)
    assert s[0, 0] == pytest.approx(0.5, abs=1e-12)


def test_network_agrees_with_the_source_analysis():
    params = synthetic_params()
    network, nf = model_network(params)
    assert isinstance(network, skrf.Network)
    assert network.f == pytest.approx(FREQUENCY)
    for k, row in enumerate(small_signal(params)):
        analysis = source_analysis(pail_network(params, k), "rfin", {"rfout": 1.0})
        gamma = (analysis["z_in"] - RS) / (analysis["z_in"] + RS)
        assert network.s[k, 1, 0] == pytest.approx(2 * analysis["gain"], rel=1e-9)
        assert network.s[k, 0, 0] == pytest.approx(gamma, rel=1e-9)
        assert nf[k] == pytest.approx(row["nf_db"])


def test_nodal_matrix_with_nan_is_refused():
    network = Network(["a"])
    network.admittance("a", None, float("nan"))
    with pytest.raises(ModelError, match="NaN"):
        network.impedance()

