# ==============================================================================
# test_views.py: Touchstone views and datasheet curves from runs
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.benches import BOLTZMANN  # noqa: E402
from model import params as parameter_file  # noqa: E402
from model.predict import small_signal  # noqa: E402
from test_measure import garble, mode_run, powerdown_run, write_wrdata  # noqa: E402
from test_model import synthetic_params  # noqa: E402

FREQUENCY = np.logspace(7, 10, 41)
NOISE_FREQUENCY = np.linspace(300e6, 1e9, 15)
S21 = 10 * np.exp(-1j * np.pi * FREQUENCY / 2e9)


# ==============================================================================
# Touchstone and noise figure views
# ==============================================================================

NOISE_SOURCES = [(50, 1e-15, 1), (25, 1e-15, 1), (100, 1e-15, 1), (50, 8e-9, 1), (50, 1e-15, 5e-12)]
FMIN, YOPT, RN = 10 ** 0.2, 0.012 - 0.004j, 20.0


def two_port_inoise(frequency, r, l, c):
    """Input noise of a two-port with FMIN, YOPT and RN behind a series source."""
    y = 1 / (r + 2j * np.pi * frequency * l + 1 / (2j * np.pi * frequency * c))
    factor = FMIN + RN / y.real * np.abs(y - YOPT) ** 2
    return np.sqrt((factor - 1) * 4 * BOLTZMANN * 290 * r)


def runs(folder):
    """One corner of each run that the views read, in folders named by bench."""
    small = np.full(FREQUENCY.size, 0.1 + 0.05j)
    files = []
    for bench, name, s21 in (("sparam", "sparam.txt", S21), ("lowgain", "sparam_low.txt", S21 / 8)):
        (folder / bench / "tt").mkdir(parents=True)
        files.append(folder / bench / "tt" / name)
        write_wrdata(files[-1], "frequency", FREQUENCY,
                     {"s_1_1": small, "s_2_1": s21, "s_1_2": small / 100, "s_2_2": small})

    # 3 dB and 6 dB over the band
    for bench, nf_db in (("noise", 3.0), ("noise_low", 6.0)):
        (folder / bench / "tt").mkdir(parents=True)
        files.append(folder / bench / "tt" / f"{bench}.txt")
        inoise = np.full(NOISE_FREQUENCY.size, np.sqrt((10 ** (nf_db / 10) - 1) * 4 * BOLTZMANN * 290 * 50))
        write_wrdata(files[-1], "frequency", NOISE_FREQUENCY, {"inoise_spectrum": inoise})

    # noise parameters Fmin 2 dB, Yopt 0.012 - 0.004j S, Rn 20 ohm in both modes
    for bench in ("noise_params", "noise_params_low"):
        run = folder / bench / "tt"
        run.mkdir(parents=True)
        lines = []
        for index, (r, l, c) in enumerate(NOISE_SOURCES, 1):
            lines += [f"source{index}_r = {r}", f"source{index}_l = {l}", f"source{index}_c = {c}"]
            write_wrdata(run / f"{bench}_{index}.txt", "frequency", NOISE_FREQUENCY,
                         {"inoise_spectrum": two_port_inoise(NOISE_FREQUENCY, r, l, c)})
        (run / "sources.txt").write_text("\n".join(lines) + "\n")
        files.append(run / "sources.txt")

    model = folder / "model" / "tt"
    model.mkdir(parents=True)
    for name in ("params.json", "params_low.json"):
        files.append(model / name)
        parameter_file.save(synthetic_params(), files[-1])

    # the low-gain bench's own high-gain reference, read by the step curve
    write_wrdata(folder / "lowgain" / "tt" / "sparam_high.txt", "frequency", FREQUENCY,
                 {"s_1_1": small, "s_2_1": S21, "s_1_2": small / 100, "s_2_2": small})
    return files


def views(folder):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "views/touchstone.py", "tt", "--runs", str(folder / "{bench}"),
                           "--noise-runs", str(folder / "{bench}"),
                           "--out", str(folder / "views")],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)


def test_s21_reads_back(tmp_path):
    runs(tmp_path)
    done = views(tmp_path)
    assert done.returncode == 0, done.stderr

    network = skrf.Network(str(tmp_path / "views" / "pail_tt.s2p"))
    assert network.f == pytest.approx(FREQUENCY, rel=1e-9)
    assert network.s[:, 1, 0] == pytest.approx(S21, rel=1e-9)
    assert network.z0 == pytest.approx(50.0)
    assert "bench/sparam.sp" in network.comments
    assert "extracted layout" in network.comments

    nf = np.loadtxt(tmp_path / "views" / "pail_tt_nf.csv", delimiter=",", skiprows=1)
    assert nf[:, 0] == pytest.approx(NOISE_FREQUENCY)
    assert nf[:, 1] == pytest.approx(3.0, abs=1e-4)


def test_noise_block_reads_back(tmp_path):
    runs(tmp_path)
    assert views(tmp_path).returncode == 0
    network = skrf.Network(str(tmp_path / "views" / "pail_tt.s2p"))
    assert network.noisy
    assert network.f_noise.f == pytest.approx(NOISE_FREQUENCY, rel=1e-6)
    # skrf carries the noise block onto the S-parameter points inside its span
    inside = (network.f >= NOISE_FREQUENCY[0]) & (network.f <= NOISE_FREQUENCY[-1])
    assert inside.sum() == 7
    assert network.nfmin_db[inside] == pytest.approx(2.0, abs=1e-3)
    assert network.rn[inside] == pytest.approx(RN, rel=1e-3)
    assert network.y_opt[inside] == pytest.approx(np.full(7, YOPT), rel=1e-3)
    # the NF at 50 ohm follows from the parameters
    assert network.nf(50.0)[inside] == pytest.approx(10 ** 0.2 + RN / 0.02 * abs(0.02 - YOPT) ** 2, rel=1e-3)
    assert not skrf.Network(str(tmp_path / "views" / "pail_model_tt.s2p")).noisy


def test_noise_block_needs_every_source(tmp_path):
    runs(tmp_path)
    (tmp_path / "noise_params" / "tt" / "noise_params_5.txt").unlink()
    done = views(tmp_path)
    assert done.returncode == 1
    assert "noise_params_5.txt" in done.stderr
    assert not (tmp_path / "views").exists()


def test_low_gain_views(tmp_path):
    runs(tmp_path)
    assert views(tmp_path).returncode == 0
    network = skrf.Network(str(tmp_path / "views" / "pail_tt_low.s2p"))
    assert network.s[:, 1, 0] == pytest.approx(S21 / 8, rel=1e-9)
    assert "low-gain mode" in network.comments
    nf = np.loadtxt(tmp_path / "views" / "pail_tt_low_nf.csv", delimiter=",", skiprows=1)
    assert nf[:, 1] == pytest.approx(6.0, abs=1e-4)


@pytest.mark.parametrize("mode", ["", "_low"])
def test_model_views(tmp_path, mode):
    runs(tmp_path)
    assert views(tmp_path).returncode == 0
    rows = small_signal(synthetic_params())
    network = skrf.Network(str(tmp_path / "views" / f"pail_model_tt{mode}.s2p"))
    assert network.f == pytest.approx([row["frequency"] for row in rows], rel=1e-9)
    assert network.s[:, 1, 0] == pytest.approx([row["s"][1, 0] for row in rows], rel=1e-6)
    assert "model prediction" in network.comments
    nf = np.loadtxt(tmp_path / "views" / f"pail_model_tt{mode}_nf.csv", delimiter=",", skiprows=1)
    assert nf[:, 1] == pytest.approx([row["nf_db"] for row in rows], abs=1e-4)


@pytest.mark.parametrize("run", range(8))
def test_missing_file_fails(tmp_path, run):
    runs(tmp_path)[run].unlink()
    done = views(tmp_path)
    assert done.returncode != 0
    assert "missing" in done.stderr
    assert not (tmp_path / "views").exists()


@pytest.mark.parametrize("how", ["text line", "nan", "short row", "no rows", "renamed column"])
def test_garbled_sparam_fails(tmp_path, how):
    garble(runs(tmp_path)[1], how)
    done = views(tmp_path)
    assert done.returncode != 0
    assert "sparam_low.txt" in done.stderr


# ==============================================================================
# Datasheet curves
# ==============================================================================

def signoff_run(folder):
    """One corner of every plotted bench, in the folders of `signoff run`."""
    spec = folder / "build" / "signoff" / "pail" / "spec"
    runs(spec)
    for bench in ("psrr", "startup", "aggressor", "mode", "powerdown"):
        (spec / bench / "tt").mkdir(parents=True)
    mode_run(spec / "mode" / "tt")
    powerdown_run(spec / "powerdown" / "tt")

    frequency = np.logspace(7, np.log10(1.2e9), 60)
    write_wrdata(spec / "psrr" / "tt" / "psrr_signal.txt", "frequency", frequency,
                 {"gain": np.full(frequency.size, 10 + 0j)})
    write_wrdata(spec / "psrr" / "tt" / "psrr_supply.txt", "frequency", frequency,
                 {"gain": np.full(frequency.size, 0.1 + 0j)})

    time = np.linspace(0, 40e-6, 401)
    current = 9e-3 * np.clip(time / 20e-6, 0, 1)
    write_wrdata(spec / "startup" / "tt" / "startup.txt", "time", time,
                 {"i_pail": current, "v_leg_gate": np.full(time.size, 0.01)})
    (spec / "startup" / "tt" / "startup_ref.txt").write_text("i_typical = 0.0091\ni_operating = 0.009\n")

    time = np.linspace(0, 225e-9, 22501)
    write_wrdata(spec / "aggressor" / "tt" / "aggressor_tran.txt", "time", time,
                 {"v(src)": 6.3e-3 * np.sin(2 * np.pi * 400e6 * time),
                  "v(rfout)": 56e-3 * np.sin(2 * np.pi * 400e6 * time)})

    model = spec / "model" / "tt"
    (model / "model" / "high" / "circuit_noise").mkdir(parents=True)
    parameter_file.save(synthetic_params(), model / "params.json")
    write_wrdata(model / "model" / "high" / "circuit_noise" / "circuit_noise.txt", "frequency", NOISE_FREQUENCY,
                 {"inoise_spectrum": np.full(NOISE_FREQUENCY.size, 1e-9)})
    return spec


def plots(folder):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, str(ROOT / "doc" / "plots.py")],
                          cwd=folder, env=environment, capture_output=True, text=True, timeout=300)


def test_plots_drawn(tmp_path):
    signoff_run(tmp_path)
    done = plots(tmp_path)
    assert done.returncode == 0, done.stderr
    for name in ("sparam", "noise", "gain_step", "mode", "psrr", "startup", "wake", "aggressor", "model"):
        size = (tmp_path / "doc" / "img" / f"{name}.png").stat().st_size
        assert 0 < size < 60_000


@pytest.mark.parametrize("name", ["psrr/tt/psrr_supply.txt", "startup/tt/startup_ref.txt",
                                  "lowgain/tt/sparam_low.txt", "mode/tt/mode.txt",
                                  "powerdown/tt/powerdown_wake.txt",
                                  "aggressor/tt/aggressor_tran.txt", "model/tt/params.json"])
def test_plots_missing_file_fails(tmp_path, name):
    (signoff_run(tmp_path) / name).unlink()
    done = plots(tmp_path)
    assert done.returncode != 0
    assert "missing" in done.stderr
