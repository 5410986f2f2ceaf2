# ==============================================================================
# test_measure.py: known-answer tests of the bench measurements
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "measure"
sys.path.insert(0, str(ROOT))

from measure.benches import BENCHES, BOLTZMANN, bias_noise_share, noise_parameters  # noqa: E402
from measure.files import MeasureError, read_wrdata  # noqa: E402

MHZ = 1e6
NS = 1e-9
US = 1e-6


# ==============================================================================
# Helpers
# ==============================================================================

def write_wrdata(path, scale_name, scale, vectors):
    """Write a table in the layout of ngspice wrdata with wr_singlescale and wr_vecnames."""
    names, columns = [scale_name], [scale]
    for name, values in vectors.items():
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values)
    lines = ["".join(f" {name:<17}" for name in names)]
    lines += ["".join(f"{value: .10e} " for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def figures(bench, folder):
    return dict(BENCHES[bench](folder).figures)


def run(bench, folder):
    return subprocess.run([sys.executable, "-m", "measure", bench, "--dir", str(folder)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def printed(bench, folder):
    """Figures and comment lines that the command line prints for a passing run."""
    done = run(bench, folder)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    comments = [line for line in lines if line.startswith("#")]
    return dict(line.split(" = ") for line in lines if not line.startswith("#")), comments


def assert_fails(bench, folder, reason=""):
    done = run(bench, folder)
    assert done.returncode != 0
    assert " = " not in done.stdout
    assert reason in done.stderr


def db(value):
    return 10 ** (value / 20)


def grid(stop, step, seed=1, extra=()):
    """Non-uniform time steps from step/2 to 3 step/2."""
    steps = np.random.default_rng(seed).uniform(0.5 * step, 1.5 * step, int(stop / step) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.unique(np.concatenate((time[time < stop], [stop], extra)))


# ==============================================================================
# wrdata reader
# ==============================================================================

def test_reader_real_ngspice_ac_file():
    table = read_wrdata(CASES / "rc_ac.txt", "frequency")
    expected = 1 / (1 + 2j * np.pi * table.scale * 1e3 * 1e-9)
    assert np.allclose(table.complex("V(B)"), expected, rtol=1e-9)
    assert np.allclose(table.complex("v(a)"), 1)


def test_reader_real_ngspice_tran_file():
    table = read_wrdata(CASES / "rc_tran.txt", "time")
    assert np.allclose(table.real("v(a)"), np.sin(2 * np.pi * 1e6 * table.scale), atol=1e-9)


def test_writer_matches_ngspice_layout(tmp_path):
    table = read_wrdata(CASES / "rc_ac.txt", "frequency")
    write_wrdata(tmp_path / "ac.txt", "frequency", table.scale,
                 {"v(a)": table.complex("v(a)"), "v(b)": table.complex("v(b)")})
    assert (tmp_path / "ac.txt").read_text() == (CASES / "rc_ac.txt").read_text()


def test_reader_rejects_nan(tmp_path):
    write_wrdata(tmp_path / "t.txt", "time", np.arange(3.0), {"v(out)": np.array([0, np.nan, 1])})
    with pytest.raises(MeasureError, match="NaN"):
        read_wrdata(tmp_path / "t.txt", "time")


def test_reader_rejects_repeated_name(tmp_path):
    (tmp_path / "t.txt").write_text(" time v(out) v(src) v(out)\n 0 1 2 3\n")
    with pytest.raises(MeasureError, match="more than once"):
        read_wrdata(tmp_path / "t.txt", "time")


def test_reader_rejects_complex_where_real_expected():
    with pytest.raises(MeasureError, match="complex"):
        read_wrdata(CASES / "rc_ac.txt", "frequency").real("v(b)")


# ==============================================================================
# sparam
# ==============================================================================

FREQUENCY = np.unique(np.concatenate((np.geomspace(10 * MHZ, 10e9, 61), [300 * MHZ, 1e9])))


def two_port(folder, s11=0.1, s21=10.0, s12=0.01, s22=0.1, frequency=FREQUENCY, name="sparam.txt"):
    ones = np.ones(frequency.size, complex)
    write_wrdata(folder / name, "frequency", frequency,
                 {name: ones * value for name, value in
                  (("s_1_1", s11), ("s_2_1", s21), ("s_1_2", s12), ("s_2_2", s22))})


def at(frequency, value, base, where=FREQUENCY):
    """Array of base with value at one frequency."""
    array = np.full(where.size, base, complex)
    array[np.argmin(abs(where - frequency))] = value
    return array


@pytest.mark.parametrize("first, last", [(12.0, 14.0), (14.0, 12.0)])
def test_sparam_s21_min_in_band(tmp_path, first, last):
    s21 = at(300 * MHZ, db(first) * 1j, db(20))
    s21[FREQUENCY == 1e9] = -db(last)
    s21[FREQUENCY < 250 * MHZ] = db(3)
    s21[FREQUENCY > 1.1e9] = db(3)
    two_port(tmp_path, s21=s21)
    assert figures("sparam", tmp_path)["s21_min_db"] == pytest.approx(12.0, abs=1e-6)


@pytest.mark.parametrize("first, last", [(21.0, 16.0), (16.0, 21.0)])
def test_sparam_flatness_in_band(tmp_path, first, last):
    # a peak mid-band and a deeper dip outside the band must not count
    s21 = np.full(FREQUENCY.size, db(18.0), complex)
    s21[FREQUENCY == 300 * MHZ] = db(first)
    s21[FREQUENCY == 1e9] = -db(last) * 1j
    s21[np.argmin(abs(FREQUENCY - 600 * MHZ))] = db(19.5)
    s21[FREQUENCY < 250 * MHZ] = db(30)
    s21[FREQUENCY > 1.1e9] = db(3)
    two_port(tmp_path, s21=s21)
    result = figures("sparam", tmp_path)
    assert result["s21_flatness_db"] == pytest.approx(5.0, abs=1e-6)
    assert result["s21_min_db"] == pytest.approx(16.0, abs=1e-6)


def test_sparam_flat_gain_has_no_spread(tmp_path):
    two_port(tmp_path, s21=10.0)
    assert figures("sparam", tmp_path)["s21_flatness_db"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("first, last", [(-8.0, -11.0), (-11.0, -8.0)])
def test_sparam_s11_max_in_band(tmp_path, first, last):
    s11 = at(300 * MHZ, db(first), db(-20))
    s11[FREQUENCY == 1e9] = db(last) * 1j
    s11[FREQUENCY > 2e9] = db(-1)
    two_port(tmp_path, s11=s11)
    assert figures("sparam", tmp_path)["s11_max_db"] == pytest.approx(-8.0, abs=1e-6)


def test_sparam_mu_unilateral_is_one_over_s22(tmp_path):
    # the phase of S11 catches a missing conjugate
    two_port(tmp_path, s11=0.5j, s12=0.0, s22=at(2e9, 0.8, 0.5))
    result = figures("sparam", tmp_path)
    assert result["mu_min"] == pytest.approx(1 / 0.8, rel=1e-9)
    assert result["mu_min_freq_mhz"] == pytest.approx(FREQUENCY[np.argmin(abs(FREQUENCY - 2e9))] / MHZ)


def test_sparam_mu_bilateral(tmp_path):
    two_port(tmp_path, s11=0.0, s21=3.0, s12=0.1, s22=0.4)
    assert figures("sparam", tmp_path)["mu_min"] == pytest.approx(1 / 0.7, rel=1e-9)


@pytest.mark.parametrize("low, high", [(0.7, 0.8), (0.8, 0.7)])
def test_sparam_mu_worst_at_either_end(tmp_path, low, high):
    s22 = np.full(FREQUENCY.size, 0.5, complex)
    s22[0], s22[-1] = low, high
    two_port(tmp_path, s12=0.0, s22=s22)
    result = figures("sparam", tmp_path)
    assert result["mu_min"] == pytest.approx(1 / 0.8)
    assert result["mu_min_freq_mhz"] == pytest.approx(10.0 if low == 0.8 else 10e3)


@pytest.mark.parametrize("first, last", [(-30.0, -35.0), (-35.0, -30.0)])
def test_sparam_s12_below_100_mhz(tmp_path, first, last):
    s12 = np.full(FREQUENCY.size, db(-40), complex)
    s12[0], s12[FREQUENCY == 100 * MHZ] = db(first), db(last)
    s12[FREQUENCY > 150 * MHZ] = db(-10)
    two_port(tmp_path, s12=s12)
    assert figures("sparam", tmp_path)["s12_max_low_db"] == pytest.approx(-30.0, abs=1e-6)


def test_sparam_command_line(tmp_path):
    two_port(tmp_path)
    done = run("sparam", tmp_path)
    assert done.returncode == 0, done.stderr
    lines = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert set(lines) == {"s21_min_db", "s21_flatness_db", "s11_max_db", "mu_min", "mu_min_freq_mhz",
                          "s12_max_low_db"}
    assert float(lines["s21_min_db"]) == pytest.approx(20.0)


def test_sparam_zero_s21_gives_no_figure(tmp_path):
    two_port(tmp_path, s21=at(500 * MHZ, 0.0, 10.0))
    assert_fails("sparam", tmp_path, "no figure")


def test_sparam_band_not_covered(tmp_path):
    two_port(tmp_path, frequency=FREQUENCY[FREQUENCY < 900 * MHZ])
    assert_fails("sparam", tmp_path, "needed")


def test_sparam_end_within_tolerance(tmp_path):
    frequency = FREQUENCY.copy()
    frequency[0], frequency[-1] = 10 * MHZ * (1 + 5e-7), 10e9 * (1 - 5e-7)
    two_port(tmp_path, frequency=frequency)
    assert figures("sparam", tmp_path)["s21_min_db"] == pytest.approx(20.0)


def test_sparam_real_column_rejected(tmp_path):
    ones = np.ones(FREQUENCY.size)
    write_wrdata(tmp_path / "sparam.txt", "frequency", FREQUENCY,
                 {"s_1_1": ones, "s_2_1": ones + 0j, "s_1_2": ones + 0j, "s_2_2": ones + 0j})
    assert_fails("sparam", tmp_path, "s_1_1")


# ==============================================================================
# Garbled input, every table bench
# ==============================================================================

def garble(path, how):
    lines = path.read_text().splitlines()
    if how == "text line":
        lines.insert(3, " Note: simulation interrupted")
    elif how == "nan":
        fields = lines[3].split()
        lines[3] = " " + "  ".join(fields[:1] + ["nan"] + fields[2:])
    elif how == "short row":
        lines[3] = " ".join(lines[3].split()[:-1])
    elif how == "no rows":
        lines = lines[:1]
    elif how == "renamed column":
        lines[0] = lines[0].replace("s_2_1", "s_9_9")
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("how", ["text line", "nan", "short row", "no rows", "renamed column"])
def test_sparam_garbled(tmp_path, how):
    two_port(tmp_path)
    garble(tmp_path / "sparam.txt", how)
    assert_fails("sparam", tmp_path)


@pytest.mark.parametrize("bench", sorted(BENCHES))
def test_missing_file(tmp_path, bench):
    assert_fails(bench, tmp_path, "missing")


def test_missing_folder(tmp_path):
    assert_fails("power", tmp_path / "absent", "does not exist")


# ==============================================================================
# noise
# ==============================================================================

def noise_run(folder, nf_db, frequency=FREQUENCY, parts=None, name="noise.txt"):
    inoise = np.sqrt((10 ** (nf_db / 10) - 1) * 4 * BOLTZMANN * 290 * 50)
    write_wrdata(folder / name, "frequency", frequency, {"inoise_spectrum": inoise})
    (folder / "noise_parts.txt").write_text(parts or PARTS)


PARTS = """inoise_total = 4.0e-05
inoise_total_n.xdut.xin.xrb1.nr1 = 2.0e-05
onoise_total = 1.0e-05
onoise_total_n.xdut.xin.xrb1.nr1 = 9.9e-05
onoise_total_n.xdut.xin.xrb1.nr1_body thermal noise = 3.0e-06
onoise_total_n.xdut.xin.xrb1.nr1_body 1/f noise = 0.0e+00
onoise_total_xdut.xin.xrb2.r1 = 4.0e-06
onoise_total_xdut.xin.xrb2.r1_1overf = 0.0e+00
onoise_total_xdut.xin.xrb2.r1_thermal = 4.0e-06
onoise_total_n.xdut.xin.xmn1.nsg13_lv_nmos = 9.9e-05
onoise_total_n.xdut.xin.xmn1.nsg13_lv_nmos_flicker = 5.0e-06
onoise_total_n.xdut.xin.xmn1.nsg13_lv_nmos_flicker = 0.0e+00
onoise_total_n.xdut.xin.xmn1.nsg13_lv_nmos_idid = 7.0e-06
onoise_total_rl = 1.0e-06
onoise_total_rl_1overf = 0.0e+00
onoise_total_rl_thermal = 1.0e-06
"""


def test_noise_figure_linear_in_band(tmp_path):
    nf = 2.0 + (FREQUENCY - 300 * MHZ) / (700 * MHZ)
    nf[FREQUENCY > 1.2e9] = 8.0
    noise_run(tmp_path, nf)
    result = figures("noise", tmp_path)
    assert result["nf_max_db"] == pytest.approx(3.0, abs=1e-6)
    assert result["nf_400_db"] == pytest.approx(2.0 + 1 / 7, abs=1e-6)
    assert result["nf_900_db"] == pytest.approx(2.0 + 6 / 7, abs=1e-6)


def test_noise_figure_worst_first(tmp_path):
    noise_run(tmp_path, np.maximum(3.0 - (FREQUENCY - 300 * MHZ) / (700 * MHZ), 1.0))
    assert figures("noise", tmp_path)["nf_max_db"] == pytest.approx(3.0, abs=1e-6)


def test_noise_figure_absolute(tmp_path):
    # 0.9 nV/rtHz against 0.8948 nV/rtHz of 50 ohm at 290 K
    write_wrdata(tmp_path / "noise.txt", "frequency", FREQUENCY,
                 {"inoise_spectrum": np.full(FREQUENCY.size, 0.9e-9)})
    (tmp_path / "noise_parts.txt").write_text(PARTS)
    assert figures("noise", tmp_path)["nf_max_db"] == pytest.approx(3.035, abs=0.001)


def test_noise_bias_share(tmp_path):
    # device totals of OSDI instances are wrong in ngspice, their sources count
    noise_run(tmp_path, np.full(FREQUENCY.size, 3.0))
    assert figures("noise_parts", tmp_path)["bias_noise_share_pct"] == pytest.approx(25.0)


def test_noise_bias_share_real_ngspice_file(tmp_path):
    bias = [3.6810332568e-07, 1.9611696279e-05, 3.6085142513e-06, 3.6085107822e-06]
    expected = 100 * sum(value ** 2 for value in bias) / 3.7470461468e-05 ** 2
    assert bias_noise_share(CASES / "noise_parts_osdi.txt") == pytest.approx(expected, rel=1e-9)


def test_noise_without_bias_resistor(tmp_path):
    noise_run(tmp_path, np.full(FREQUENCY.size, 3.0), parts=PARTS.replace("xrb", "xrf"))
    assert_fails("noise_parts", tmp_path, "no bias resistor")


def test_noise_parts_do_not_add_up(tmp_path):
    parts = "\n".join(line for line in PARTS.splitlines() if "idid" not in line)
    noise_run(tmp_path, np.full(FREQUENCY.size, 3.0), parts=parts)
    assert_fails("noise_parts", tmp_path, "2%")


def test_noise_parts_garbled(tmp_path):
    noise_run(tmp_path, np.full(FREQUENCY.size, 3.0), parts=PARTS + "Note: no convergence\n")
    assert_fails("noise_parts", tmp_path, "name = value")


def test_noise_band_not_covered(tmp_path):
    frequency = FREQUENCY[FREQUENCY > 400 * MHZ]
    noise_run(tmp_path, np.full(frequency.size, 3.0), frequency=frequency)
    assert_fails("noise", tmp_path, "needed")


# ==============================================================================
# Low-gain mode
# ==============================================================================

def step_run(folder, low_s21, high_s21=db(20), low_s11=0.3, frequency=FREQUENCY):
    two_port(folder, s21=high_s21, frequency=frequency, name="sparam_high.txt")
    two_port(folder, s11=low_s11, s21=low_s21, frequency=frequency, name="sparam_low.txt")


@pytest.mark.parametrize("first, last", [(-6.0, 0.0), (0.0, -6.0)])
def test_lowgain_step_least_in_band(tmp_path, first, last):
    low = at(300 * MHZ, db(first), db(-3))
    low[FREQUENCY == 1e9] = db(last) * 1j
    low[FREQUENCY > 1.1e9] = db(19)
    step_run(tmp_path, low)
    result = figures("lowgain", tmp_path)
    assert result["step_min_db"] == pytest.approx(20.0, abs=1e-6)
    assert result["step_flatness_db"] == pytest.approx(6.0, abs=1e-6)


def test_lowgain_step_sign(tmp_path):
    # low-gain S21 above the high-gain one gives a negative step
    step_run(tmp_path, np.full(FREQUENCY.size, db(26), complex))
    assert figures("lowgain", tmp_path)["step_min_db"] == pytest.approx(-6.0, abs=1e-6)


def test_lowgain_match_and_gain_from_the_low_file(tmp_path):
    step_run(tmp_path, np.full(FREQUENCY.size, db(4), complex), low_s11=db(-11))
    result = figures("lowgain", tmp_path)
    assert result["s11_max_db"] == pytest.approx(-11.0, abs=1e-6)
    assert result["s21_min_db"] == pytest.approx(4.0, abs=1e-6)
    assert result["step_min_db"] == pytest.approx(16.0, abs=1e-6)


def test_lowgain_frequencies_differ(tmp_path):
    moved = FREQUENCY.copy()
    moved[30] *= 1.001
    two_port(tmp_path, name="sparam_high.txt")
    two_port(tmp_path, frequency=moved, name="sparam_low.txt")
    assert_fails("lowgain", tmp_path, "frequencies differ")


def test_lowgain_high_file_missing(tmp_path):
    two_port(tmp_path, name="sparam_low.txt")
    assert_fails("lowgain", tmp_path, "sparam_high.txt: file missing")


@pytest.mark.parametrize("how", ["text line", "nan", "short row", "no rows", "renamed column"])
def test_lowgain_garbled(tmp_path, how):
    step_run(tmp_path, np.full(FREQUENCY.size, db(4), complex))
    garble(tmp_path / "sparam_low.txt", how)
    assert_fails("lowgain", tmp_path)


def test_noise_low_reads_its_own_file(tmp_path):
    noise_run(tmp_path, np.full(FREQUENCY.size, 2.0))
    noise_run(tmp_path, np.full(FREQUENCY.size, 6.5), name="noise_low.txt")
    assert figures("noise_low", tmp_path)["nf_max_db"] == pytest.approx(6.5, abs=1e-6)


# ==============================================================================
# mode
# ==============================================================================

MODE_EMF = 6.325e-3
RISE, FALL, MODE_STOP = 300 * NS, 650 * NS, 1000 * NS


def mode_run(folder, tau_rise=25 * NS, tau_fall=12 * NS, high_db=24.0, low_db=4.0,
             edges=((RISE, 1), (FALL, 0)), stop=MODE_STOP):
    """Tone whose gain moves exponentially from one mode's to the other's after each edge."""
    time = grid(stop, 10e-12, extra=[edge for edge, _ in edges])
    high, low = db(high_db) * MODE_EMF / 2, db(low_db) * MODE_EMF / 2
    amplitude = np.full(time.size, high)
    level = np.zeros(time.size)
    for edge, value in edges:
        after = time >= edge
        level[after] = 1.2 * value
        start = amplitude[np.argmax(after)] if after.any() else high
        target = low if value else high
        tau = tau_rise if value else tau_fall
        amplitude[after] = target + (start - target) * np.exp(-(time[after] - edge) / tau)
    source = MODE_EMF * np.sin(2 * np.pi * 400 * MHZ * time)
    output = 0.5 + amplitude * np.sin(2 * np.pi * 400 * MHZ * time - 0.7)
    write_wrdata(folder / "mode.txt", "time", time,
                 {"v(src)": source, "v(rfout)": output, "v(gain_low)": level})


def expected_settle(tau, start_db, target_db, window=10 * NS):
    """End of the first 10 ns window, on a 2.5 ns grid, after which the mean
    envelope over every window stays within 0.5 dB of the target."""
    start, target = db(start_db), db(target_db)
    ends = np.arange(window, 400 * NS, 2.5 * NS)
    mean = target + (start - target) * tau / window * (np.exp(-(ends - window) / tau) - np.exp(-ends / tau))
    outside = np.flatnonzero(np.abs(20 * np.log10(mean / target)) > 0.5)
    return ends[outside[-1] + 1]


def test_mode_settling_both_edges(tmp_path):
    mode_run(tmp_path)
    result = figures("mode", tmp_path)
    rise = expected_settle(25 * NS, 24.0, 4.0)
    fall = expected_settle(12 * NS, 4.0, 24.0)
    assert result["settle_rise_ns"] == pytest.approx(rise / NS, abs=2.6)
    assert result["settle_fall_ns"] == pytest.approx(fall / NS, abs=2.6)
    assert result["gain_low_db"] == pytest.approx(4.0, abs=0.01)
    assert result["gain_high_db"] == pytest.approx(24.0, abs=0.01)
    assert result["step_db"] == pytest.approx(20.0, abs=0.02)


@pytest.mark.parametrize("tau_rise, tau_fall", [(25 * NS, 5 * NS), (5 * NS, 25 * NS)])
def test_mode_worst_edge(tmp_path, tau_rise, tau_fall):
    mode_run(tmp_path, tau_rise=tau_rise, tau_fall=tau_fall)
    result = figures("mode", tmp_path)
    slower = max(expected_settle(tau_rise, 24.0, 4.0), expected_settle(tau_fall, 4.0, 24.0))
    assert result["settle_ns"] == pytest.approx(slower / NS, abs=2.6)
    assert result["settle_ns"] == max(result["settle_rise_ns"], result["settle_fall_ns"])


def test_mode_instant_step_counts_one_window(tmp_path):
    mode_run(tmp_path, tau_rise=1e-15, tau_fall=1e-15)
    result = figures("mode", tmp_path)
    assert result["settle_rise_ns"] == pytest.approx(10.0, abs=2.6)
    assert result["settle_fall_ns"] == pytest.approx(10.0, abs=2.6)


def test_mode_command_line(tmp_path):
    mode_run(tmp_path)
    values, _ = printed("mode", tmp_path)
    assert set(values) == {"settle_rise_ns", "settle_fall_ns", "settle_ns", "gain_low_db",
                           "gain_high_db", "step_db"}


@pytest.mark.parametrize("options, reason", [
    (dict(edges=((RISE, 1),)), "rise once and then fall once"),
    (dict(edges=((FALL, 0), (RISE, 1))), "rise once and then fall once"),
    (dict(edges=((200 * NS, 1), (400 * NS, 0), (600 * NS, 1))), "rise once and then fall once"),
    (dict(tau_rise=400 * NS), "has not settled"),
    (dict(edges=((RISE, 1), (FALL, 0)), stop=700 * NS), "fewer than 100 ns"),
], ids=["one edge", "fall first", "three edges", "slow", "short tail"])
def test_mode_failures(tmp_path, options, reason):
    mode_run(tmp_path, **options)
    assert_fails("mode", tmp_path, reason)


def test_mode_gain_low_does_not_toggle(tmp_path):
    mode_run(tmp_path, edges=((RISE, 0.1), (FALL, 0)))
    assert_fails("mode", tmp_path, "does not toggle")


@pytest.mark.parametrize("how", ["text line", "nan", "short row", "no rows"])
def test_mode_garbled(tmp_path, how):
    mode_run(tmp_path)
    garble(tmp_path / "mode.txt", how)
    assert_fails("mode", tmp_path)


# ==============================================================================
# psrr
# ==============================================================================

def psrr_run(folder, signal_db, supply_db, frequency=FREQUENCY):
    phase = np.exp(1j * frequency / 1e9)
    write_wrdata(folder / "psrr_signal.txt", "frequency", frequency, {"gain": db(signal_db) * phase})
    write_wrdata(folder / "psrr_supply.txt", "frequency", frequency, {"gain": -db(supply_db) * phase})


@pytest.mark.parametrize("first, last", [(-10.0, -12.0), (-12.0, -10.0)])
def test_psrr_worst_supply_gain(tmp_path, first, last):
    supply = np.full(FREQUENCY.size, -30.0)
    supply[FREQUENCY > 500 * MHZ] = 0.0
    low, high = np.flatnonzero(FREQUENCY >= 20 * MHZ)[0], np.flatnonzero(FREQUENCY <= 200 * MHZ)[-1]
    supply[low], supply[high] = first, last
    signal = np.where((FREQUENCY > 250 * MHZ) & (FREQUENCY < 1.1e9), 15.0, 5.0)
    signal[FREQUENCY == 1e9] = 12.0
    psrr_run(tmp_path, signal, supply)
    result = figures("psrr", tmp_path)
    assert result["s21_inband_min_db"] == pytest.approx(12.0, abs=1e-6)
    assert result["supply_gain_max_db"] == pytest.approx(-10.0, abs=1e-6)
    assert result["psrr_min_db"] == pytest.approx(22.0, abs=1e-6)
    assert result["psrr_worst_freq_mhz"] == pytest.approx(FREQUENCY[low if first > last else high] / MHZ)


@pytest.mark.parametrize("first, last", [(-15.0, -18.0), (-18.0, -15.0)])
def test_psrr_inband_worst_supply_gain(tmp_path, first, last):
    supply = np.full(FREQUENCY.size, -40.0)
    supply[(FREQUENCY >= 20 * MHZ) & (FREQUENCY <= 200 * MHZ)] = -25.0
    inside = np.flatnonzero((FREQUENCY > 300 * MHZ) & (FREQUENCY < 1e9))
    low, high = inside[0], inside[-1]
    supply[low], supply[high] = first, last
    supply[FREQUENCY > 1.1e9] = 0.0
    signal = np.full(FREQUENCY.size, 20.0)
    signal[inside[1]] = 18.0
    psrr_run(tmp_path, signal, supply)
    result = figures("psrr", tmp_path)
    assert result["psrr_min_db"] == pytest.approx(43.0, abs=1e-6)
    assert result["psrr_inband_min_db"] == pytest.approx(33.0, abs=1e-6)
    assert result["psrr_inband_worst_freq_mhz"] == pytest.approx(FREQUENCY[low if first > last else high] / MHZ)


def test_psrr_short_sweep(tmp_path):
    frequency = FREQUENCY[FREQUENCY < 800 * MHZ]
    psrr_run(tmp_path, np.full(frequency.size, 15.0), np.full(frequency.size, -30.0), frequency)
    assert_fails("psrr", tmp_path, "needed")


# ==============================================================================
# aggressor
# ==============================================================================

def aggressor_run(folder, gain_db, ac_gain_db, stop=355 * NS, interferer=0.02, spurs=None, spur_gain_db=20.0):
    time = grid(stop, 10e-12)
    source = 0.01 * np.sin(2 * np.pi * 400 * MHZ * time)
    output = (0.6 + 0.5 * db(gain_db) * 0.01 * np.sin(2 * np.pi * 400 * MHZ * time + 1.0)
              + interferer * np.square(np.sin(2 * np.pi * 24 * MHZ * time)))
    for frequency, amplitude in (spurs or {}).items():
        output += amplitude * np.cos(2 * np.pi * frequency * time + 0.3)
    write_wrdata(folder / "aggressor_tran.txt", "time", time, {"v(src)": source, "v(rfout)": output})
    frequency = np.array([100 * MHZ, 400 * MHZ * (1 + 4e-7), 401 * MHZ, 1e9])
    write_wrdata(folder / "aggressor_ac.txt", "frequency", frequency,
                 {"gain": np.array([1, db(ac_gain_db) * np.exp(2j), db(spur_gain_db), db(spur_gain_db)], complex)})


def test_aggressor_gain_with_48_mhz_interferer(tmp_path):
    aggressor_run(tmp_path, 15.0, 15.5)
    result = figures("aggressor", tmp_path)
    assert result["gain_db"] == pytest.approx(15.0, abs=0.005)
    assert result["ac_gain_db"] == pytest.approx(15.5, abs=1e-6)
    assert result["gain_error_db"] == pytest.approx(0.5, abs=0.005)


def test_aggressor_gain_above_ac(tmp_path):
    aggressor_run(tmp_path, 17.0, 15.5, interferer=0.0)
    assert figures("aggressor", tmp_path)["gain_error_db"] == pytest.approx(1.5, abs=0.005)


def test_aggressor_command_line(tmp_path):
    aggressor_run(tmp_path, 14.0, 15.5, spurs={912 * MHZ: 1e-3})
    result, _ = printed("aggressor", tmp_path)
    assert float(result["gain_error_db"]) == pytest.approx(1.5, abs=0.005)
    assert float(result["spur_915_dbm"]) == pytest.approx(-70.0, abs=0.1)


def test_aggressor_window_not_covered(tmp_path):
    aggressor_run(tmp_path, 15.0, 15.0, stop=200 * NS)
    assert_fails("aggressor", tmp_path, "DFT window")


def test_aggressor_no_400_mhz_point(tmp_path):
    aggressor_run(tmp_path, 15.0, 15.0)
    write_wrdata(tmp_path / "aggressor_ac.txt", "frequency", np.array([401 * MHZ]), {"gain": np.array([5 + 0j])})
    assert_fails("aggressor", tmp_path, "400 MHz")


# 1 mV peak into 50 ohm is -50 dBm, so -70 dBm at the input with 20 dB of gain.
SPURS = {404 * MHZ: 0.1e-3, 864 * MHZ: 0.3e-3, 912 * MHZ: 1e-3}


def test_aggressor_spurs_known_amplitude(tmp_path):
    aggressor_run(tmp_path, 15.0, 15.5, spurs=SPURS)
    result = figures("aggressor", tmp_path)
    assert result["spur_mics_dbm"] == pytest.approx(-90.0, abs=0.1)
    assert result["spur_868_dbm"] == pytest.approx(-70.0 + 20 * np.log10(0.3), abs=0.1)
    assert result["spur_915_dbm"] == pytest.approx(-70.0, abs=0.1)


def test_aggressor_spur_twice_the_amplitude(tmp_path):
    aggressor_run(tmp_path, 15.0, 15.5, spurs=SPURS)
    single = figures("aggressor", tmp_path)
    aggressor_run(tmp_path, 15.0, 15.5, spurs={**SPURS, 912 * MHZ: 2e-3})
    double = figures("aggressor", tmp_path)
    assert double["spur_915_dbm"] - single["spur_915_dbm"] == pytest.approx(6.02, abs=0.02)
    assert double["spur_868_dbm"] == pytest.approx(single["spur_868_dbm"], abs=0.01)


def test_aggressor_spur_referred_by_gain(tmp_path):
    aggressor_run(tmp_path, 15.0, 15.5, spurs=SPURS, spur_gain_db=10.0)
    assert figures("aggressor", tmp_path)["spur_915_dbm"] == pytest.approx(-60.0, abs=0.1)


@pytest.mark.parametrize("low, high", [(1e-3, 0.5e-3), (0.5e-3, 1e-3)], ids=["low larger", "high larger"])
def test_aggressor_spur_largest_in_band(tmp_path, low, high):
    aggressor_run(tmp_path, 15.0, 15.5, spurs={904 * MHZ: low, 928 * MHZ: high})
    assert figures("aggressor", tmp_path)["spur_915_dbm"] == pytest.approx(-70.0, abs=0.1)


def test_aggressor_spur_outside_band_ignored(tmp_path):
    aggressor_run(tmp_path, 15.0, 15.5, spurs={900 * MHZ: 5e-3, 912 * MHZ: 1e-3, 932 * MHZ: 5e-3})
    assert figures("aggressor", tmp_path)["spur_915_dbm"] == pytest.approx(-70.0, abs=0.1)


def test_aggressor_tone_and_clock_do_not_leak(tmp_path):
    aggressor_run(tmp_path, 15.0, 15.5)
    result = figures("aggressor", tmp_path)
    for name in ("spur_mics_dbm", "spur_868_dbm", "spur_915_dbm"):
        assert result[name] < -130


def test_aggressor_spur_window_not_covered(tmp_path):
    aggressor_run(tmp_path, 15.0, 15.0, stop=300 * NS)
    assert_fails("aggressor", tmp_path, "spur window")


def test_aggressor_spur_band_without_s21(tmp_path):
    aggressor_run(tmp_path, 15.0, 15.0, spurs=SPURS)
    frequency = np.array([400 * MHZ, 900 * MHZ])
    write_wrdata(tmp_path / "aggressor_ac.txt", "frequency", frequency, {"gain": np.array([5 + 0j, 5 + 0j])})
    assert_fails("aggressor", tmp_path, "aggressor_ac.txt S21 for the spurs")


@pytest.mark.parametrize("how", ["text line", "nan", "short row", "no rows"])
def test_aggressor_garbled(tmp_path, how):
    aggressor_run(tmp_path, 15.0, 15.0, spurs=SPURS)
    garble(tmp_path / "aggressor_tran.txt", how)
    assert_fails("aggressor", tmp_path)


def test_aggressor_transient_missing(tmp_path):
    aggressor_run(tmp_path, 15.0, 15.0, spurs=SPURS)
    (tmp_path / "aggressor_tran.txt").unlink()
    assert_fails("aggressor", tmp_path, "aggressor_tran.txt: file missing")


# ==============================================================================
# settling
# ==============================================================================

START = 10.05 * NS


def settling_run(folder, tau, stop=START + 40.5 * NS, source_height=0.01):
    time = grid(stop, 2e-12, extra=[10 * NS, 10.1 * NS, 11.1 * NS, 11.2 * NS])
    source = source_height * np.interp(time, [0, 10 * NS, 10.1 * NS, 11.1 * NS, 11.2 * NS], [0, 0, 1, 1, 0])
    since = np.clip(time - START, 0, None)
    output = 0.5 + 0.05 * np.exp(-since / tau) * np.sin(2 * np.pi * 1e9 * since)
    write_wrdata(folder / "settling.txt", "time", time, {"v(src)": source, "v(rfout)": output})


def test_settling_exponential_ring(tmp_path):
    tau = 5 * NS
    settling_run(tmp_path, tau)
    expected = 20 * np.log10(np.exp(-20 * NS / tau))
    assert figures("settling", tmp_path)["ring_db"] == pytest.approx(expected, abs=0.01)


def test_settling_slow_ring(tmp_path):
    settling_run(tmp_path, 50 * NS)
    assert figures("settling", tmp_path)["ring_db"] == pytest.approx(-3.474, abs=0.01)


def test_settling_data_end_early(tmp_path):
    settling_run(tmp_path, 5 * NS, stop=START + 39 * NS)
    assert_fails("settling", tmp_path, "ringing window")


def test_settling_no_pulse(tmp_path):
    settling_run(tmp_path, 5 * NS, source_height=0.0)
    assert_fails("settling", tmp_path, "no pulse")


# ==============================================================================
# startup
# ==============================================================================

TIME = np.linspace(0, 40 * US, 4001)


def startup_case(path, supply, gate=0.01, ripple=0.0):
    """The leg's gate high until 25 us, then falling to `gate` by 26 us."""
    supply = np.interp(TIME, *zip(*supply)) + ripple * (TIME >= 38 * US) * np.cos(2 * np.pi * TIME / (0.25 * US))
    gate = np.interp(TIME, [0, 25 * US, 26 * US, 40 * US], [0.8, 0.8, gate, gate])
    write_wrdata(path, "time", TIME, {"i_pail": supply, "v_leg_gate": gate})


def startup_run(folder, supply, gate=0.01, operating=1e-3, zero=None, ripple=0.0):
    startup_case(folder / "startup.txt", supply, gate, ripple)
    startup_case(folder / "startup_zero.txt", ZERO_STARTS if zero is None else zero)
    (folder / "startup_ref.txt").write_text(f"i_typical = 2.0e-03\ni_operating = {operating:.6e}\n")


# A fast rise to half the current, then a slow tail. The 90% point is at
# 29 us, half the current is reached at 21 us and 45% at 20.9 us.
STARTS = [(0, 0), (20 * US, 0), (21 * US, 0.5e-3), (31 * US, 1e-3), (40 * US, 1e-3)]
ZERO_STARTS = [(0, 1e-5), (1 * US, 1e-5), (3 * US, 1e-3), (40 * US, 1e-3)]
ZERO_AT = 1 + 2 * (0.9e-3 - 1e-5) / (1e-3 - 1e-5)


def test_startup_starts(tmp_path):
    startup_run(tmp_path, STARTS)
    result = figures("startup", tmp_path)
    assert result["start_us"] == pytest.approx(29.0, abs=1e-9)
    assert result["start_ramp_us"] == pytest.approx(29.0, abs=1e-9)
    assert result["start_zero_us"] == pytest.approx(ZERO_AT, abs=1e-9)


def test_startup_threshold_is_the_run_own_current(tmp_path):
    # settles 8% above i_operating, so 90% is 0.972 mA
    startup_run(tmp_path, [(0, 0), (20 * US, 0), (21 * US, 0.54e-3), (31 * US, 1.08e-3), (40 * US, 1.08e-3)])
    assert figures("startup", tmp_path)["start_ramp_us"] == pytest.approx(29.0, abs=1e-9)


def test_startup_settled_current_is_a_mean(tmp_path):
    # The ripple over the last 2 us ends on a crest 5% high, so the last sample alone
    # would give 29.9 us.
    startup_run(tmp_path, STARTS, ripple=0.05e-3)
    assert figures("startup", tmp_path)["start_ramp_us"] == pytest.approx(29.0, abs=0.02)


@pytest.mark.parametrize("ramp, zero, expected", [
    (STARTS, ZERO_STARTS, 29.0),
    (ZERO_STARTS, STARTS, 29.0),
    (ZERO_STARTS, [(0, 0), (8 * US, 0), (10 * US, 1e-3), (40 * US, 1e-3)], 9.8),
], ids=["ramp slower", "zero state slower", "both fast"])
def test_startup_takes_slower_case(tmp_path, ramp, zero, expected):
    startup_run(tmp_path, ramp, zero=zero)
    result = figures("startup", tmp_path)
    assert result["start_us"] == pytest.approx(expected, abs=1e-9)
    assert max(result["start_ramp_us"], result["start_zero_us"]) == result["start_us"]


def test_startup_restart_takes_last_upward_crossing(tmp_path):
    # The last downward crossing is at 25.2 us, the first upward one at 3.6 us.
    startup_run(tmp_path, [(0, 0), (4 * US, 1e-3), (10 * US, 1e-3), (12 * US, 0), (20 * US, 0),
                           (25 * US, 1e-3), (26 * US, 0.5e-3), (28 * US, 1e-3), (40 * US, 1e-3)])
    assert figures("startup", tmp_path)["start_us"] == pytest.approx(27.6, abs=1e-9)


def not_started(folder, case, reason):
    result, comments = printed("startup", folder)
    assert float(result["start_us"]) == pytest.approx(40.0)
    assert float(result[f"start_{case}_us"]) == pytest.approx(40.0)
    assert any("not started" in line and reason in line for line in comments)


def test_startup_dead_zero_state(tmp_path):
    startup_run(tmp_path, STARTS, zero=[(0, 0), (40 * US, 2e-5)])
    not_started(tmp_path, "zero", "startup_zero.txt: not started, i_pail ends at")


@pytest.mark.parametrize("supply, options, reason", [
    ([(0, 0), (20 * US, 0), (25 * US, 1e-3), (30 * US, 1e-3), (32 * US, 1e-4), (40 * US, 1e-4)], {}, "ends at"),
    ([(0, 0), (20 * US, 0), (25 * US, 1e-3), (39.5 * US, 1e-3), (40 * US, 0.85e-3)], {}, "falls below"),
    ([(0, 0), (20 * US, 0), (25 * US, 3e-4), (40 * US, 3e-4)], {}, "ends at"),
    (STARTS, {"gate": 0.5}, "leg still on (its gate at 0.5 V"),
    (STARTS, {"gate": 0.16}, "leg still on (its gate at 0.16 V"),
    (STARTS, {"operating": 1.2e-3}, "i_operating"),
], ids=["collapses", "sags at the end", "never starts", "leg on", "leg just on", "off operating point"])
def test_startup_not_started(tmp_path, supply, options, reason):
    startup_run(tmp_path, supply, **options)
    not_started(tmp_path, "ramp", reason)


def test_startup_no_rise(tmp_path):
    startup_run(tmp_path, STARTS, zero=[(0, 1e-3), (40 * US, 1e-3)])
    assert_fails("startup", tmp_path, "never rises")


def startup_leg_run(folder, ramp_leg, zero_leg, reference=-60e-6):
    """Leg and reference currents (negative ids for the pmos) that settle from 30 us."""
    for name, leg in (("startup_leg.txt", ramp_leg), ("startup_leg_zero.txt", zero_leg)):
        settled = np.interp(TIME, [0, 30 * US, 40 * US], [1e-5, leg, leg])
        write_wrdata(folder / name, "time", TIME,
                     {"i_startup": settled, "i_reference": np.full(TIME.size, reference)})


@pytest.mark.parametrize("ramp_leg, zero_leg", [(0.3e-6, 0.6e-6), (0.6e-6, 0.3e-6)])
def test_startup_leg_takes_larger_run(tmp_path, ramp_leg, zero_leg):
    startup_leg_run(tmp_path, ramp_leg, zero_leg)
    assert figures("startup_leg", tmp_path)["leg_pct"] == pytest.approx(1.0, rel=1e-9)


def test_startup_leg_dead_reference_and_missing_run(tmp_path):
    startup_leg_run(tmp_path, 1e-9, 1e-9, reference=0.0)
    assert_fails("startup_leg", tmp_path, "no reference current")
    startup_leg_run(tmp_path, 1e-9, 1e-9)
    (tmp_path / "startup_leg_zero.txt").unlink()
    assert_fails("startup_leg", tmp_path, "startup_leg_zero.txt")


def test_startup_zero_state_missing(tmp_path):
    startup_run(tmp_path, STARTS)
    (tmp_path / "startup_zero.txt").unlink()
    assert_fails("startup", tmp_path, "file missing")


def test_startup_short_run(tmp_path):
    startup_run(tmp_path, STARTS)
    table = (tmp_path / "startup.txt").read_text().splitlines()
    (tmp_path / "startup.txt").write_text("\n".join(table[:3000]) + "\n")
    assert_fails("startup", tmp_path, "needed")


@pytest.mark.parametrize("how", ["text line", "nan", "short row", "no rows"])
def test_startup_garbled(tmp_path, how):
    startup_run(tmp_path, STARTS)
    garble(tmp_path / "startup_zero.txt", how)
    assert_fails("startup", tmp_path)


@pytest.mark.parametrize("text", ["i_operating = nan\n", "i_operating = 0\n", "i_typical = 9.1e-3\n",
                                  "i_operating 1e-3\n", ""])
def test_startup_garbled_reference(tmp_path, text):
    startup_run(tmp_path, STARTS)
    (tmp_path / "startup_ref.txt").write_text(text)
    assert_fails("startup", tmp_path, "startup_ref.txt")


# ==============================================================================
# power
# ==============================================================================

def power_run(folder, sign=1.0, stop=200 * NS):
    time = grid(stop, 50e-12, extra=[99 * NS, 100 * NS])
    current = sign * np.interp(time, [0, 99 * NS, 100 * NS, 200 * NS], [20e-3, 20e-3, 5e-3, 5e-3])
    voltage = np.interp(time, [0, 100 * NS, 200 * NS], [1.2, 1.2, 1.1])
    write_wrdata(folder / "power.txt", "time", time, {"i_pail": current, "v(pin)": voltage})


def test_power_average_over_window(tmp_path):
    power_run(tmp_path)
    assert figures("power", tmp_path)["pdc_mw"] == pytest.approx(5e-3 * 1.15 * 1e3, rel=1e-9)


def test_power_wrong_sign(tmp_path):
    power_run(tmp_path, sign=-1.0)
    assert_fails("power", tmp_path, "sign")


def test_power_window_not_covered(tmp_path):
    power_run(tmp_path, stop=150 * NS)
    assert_fails("power", tmp_path, "needed")


# ==============================================================================
# linearity
# ==============================================================================

def two_tone(centre, time, emf):
    """Source EMF of two tones 5 MHz either side of centre, and the voltage at a matched input."""
    tones = sum(np.sin(2 * np.pi * (centre + offset) * MHZ * time) for offset in (-5, 5))
    return emf * tones, emf / 2 * tones


def linearity_file(path, centre, a1, a3, emf=2e-3, stop=300 * NS):
    time = grid(stop, 5e-12, seed=centre)
    source, x = two_tone(centre, time, emf)
    write_wrdata(path, "time", time, {"v(src)": source, "v(rfout)": 0.3 + a1 * x + a3 * x ** 3})


def cubic(ip3, a1=10.0, sign=-1.0):
    """Coefficients of y = a1 x + a3 x^3 whose IP3 at the input is ip3 V peak."""
    return a1, sign * 4 / 3 * a1 / ip3 ** 2


def ip3_dbm(ip3):
    return 10 * np.log10(ip3 ** 2 / (2 * 50) / 1e-3)


def linearity_run(folder, ip3_900=0.1, ip3_400=0.2, emf=2e-3, stop=300 * NS):
    linearity_file(folder / "linearity_900.txt", 900, *cubic(ip3_900), emf=emf, stop=stop)
    linearity_file(folder / "linearity_400.txt", 400, *cubic(ip3_400, sign=1.0), emf=emf, stop=stop)


@pytest.mark.parametrize("emf", [2e-3, 4e-3])
def test_linearity_cubic(tmp_path, emf):
    linearity_run(tmp_path, emf=emf)
    result = figures("linearity", tmp_path)
    assert result["iip3_900_dbm"] == pytest.approx(ip3_dbm(0.1), abs=0.02)
    assert result["iip3_400_dbm"] == pytest.approx(ip3_dbm(0.2), abs=0.02)


def test_linearity_command_line(tmp_path):
    linearity_run(tmp_path, ip3_900=0.05)
    result, _ = printed("linearity", tmp_path)
    assert set(result) == {"iip3_900_dbm", "iip3_400_dbm"}
    assert float(result["iip3_900_dbm"]) == pytest.approx(ip3_dbm(0.05), abs=0.02)


@pytest.mark.parametrize("lower, upper", [(2e-4, 1e-4), (1e-4, 2e-4)])
def test_linearity_worse_side(tmp_path, lower, upper):
    time = grid(300 * NS, 5e-12)
    source, _ = two_tone(900, time, 2e-3)
    output = 0.3 + sum(amplitude * np.sin(2 * np.pi * frequency * MHZ * time + phase)
                       for amplitude, frequency, phase in ((0.01, 895, 0.3), (0.01, 905, 1.1),
                                                           (lower, 885, 2.0), (upper, 915, -0.7)))
    write_wrdata(tmp_path / "linearity_900.txt", "time", time, {"v(src)": source, "v(rfout)": output})
    linearity_file(tmp_path / "linearity_400.txt", 400, *cubic(0.2))
    pin = 10 * np.log10(2e-3 ** 2 / (8 * 50) / 1e-3)
    expected = pin + 20 * np.log10(0.01 / 2e-4) / 2
    assert figures("linearity", tmp_path)["iip3_900_dbm"] == pytest.approx(expected, abs=0.01)


def test_linearity_side_against_its_own_tone(tmp_path):
    time = grid(300 * NS, 5e-12)
    source, _ = two_tone(400, time, 2e-3)
    output = sum(amplitude * np.sin(2 * np.pi * frequency * MHZ * time)
                 for amplitude, frequency in ((0.02, 395), (0.01, 405), (2e-4, 385), (1e-4, 415)))
    write_wrdata(tmp_path / "linearity_400.txt", "time", time, {"v(src)": source, "v(rfout)": output})
    linearity_file(tmp_path / "linearity_900.txt", 900, *cubic(0.1))
    pin = 10 * np.log10(2e-3 ** 2 / (8 * 50) / 1e-3)
    assert figures("linearity", tmp_path)["iip3_400_dbm"] == pytest.approx(pin + 20, abs=0.01)


def test_linearity_files_swapped(tmp_path):
    linearity_run(tmp_path)
    (tmp_path / "linearity_900.txt").rename(tmp_path / "swap.txt")
    (tmp_path / "linearity_400.txt").rename(tmp_path / "linearity_900.txt")
    (tmp_path / "swap.txt").rename(tmp_path / "linearity_400.txt")
    assert_fails("linearity", tmp_path, "895 and 905 MHz")


def test_linearity_no_im3(tmp_path):
    linearity_run(tmp_path)
    linearity_file(tmp_path / "linearity_400.txt", 400, 10.0, 0.0)
    assert_fails("linearity", tmp_path, "IM3 at 385 MHz")


def test_linearity_window_too_short(tmp_path):
    linearity_run(tmp_path, stop=290 * NS)
    assert_fails("linearity", tmp_path, "too short")


def test_linearity_second_file_missing(tmp_path):
    linearity_run(tmp_path)
    (tmp_path / "linearity_400.txt").unlink()
    assert_fails("linearity", tmp_path, "linearity_400.txt: file missing")


@pytest.mark.parametrize("how", ["text line", "nan", "short row", "no rows"])
def test_linearity_garbled(tmp_path, how):
    linearity_run(tmp_path)
    garble(tmp_path / "linearity_400.txt", how)
    assert_fails("linearity", tmp_path, "linearity_400.txt")


# ==============================================================================
# op
# ==============================================================================

NMOS = """@n.xdut.xin.xmn1.nsg13_lv_nmos[vds] = 5.0000000000e-01
@n.xdut.xin.xmn1.nsg13_lv_nmos[vdss] = 1.9000000000e-01
@n.xdut.xin.xmn1.nsg13_lv_nmos[ids] = 2.1000000000e-03
"""
PMOS = """@n.xdut.xin.xmp1.nsg13_lv_pmos[vds] = -4.0000000000e-01
@n.xdut.xin.xmp1.nsg13_lv_pmos[vdss] = -2.2000000000e-01
@n.xdut.xin.xmp1.nsg13_lv_pmos[ids] = -2.1000000000e-03
"""
OTHER = """@n.xdut.xbias.xmn2.nsg13_lv_nmos[vds] = 1.0000000000e-02
v(xdut.z) = 5.1000000000e-01
"""
GM = """@n.xdut.xcomb.xmna.nsg13_lv_nmos[gm] = 2.0000000000e-03
@n.xdut.xcomb.xmnb.nsg13_lv_nmos[gm] = 1.0000000000e-02
@n.xdut.xcomb.xmpa.nsg13_lv_pmos[gm] = 1.5000000000e-03
@n.xdut.xcomb.xmpb.nsg13_lv_pmos[gm] = 8.5000000000e-03
"""


@pytest.mark.parametrize("text", [NMOS + PMOS + OTHER + GM, GM + OTHER + PMOS + NMOS], ids=["pmos last", "pmos first"])
def test_op_least_margin(tmp_path, text):
    (tmp_path / "op.txt").write_text(text)
    result, comments = printed("op", tmp_path)
    assert float(result["margin_min_v"]) == pytest.approx(0.18)
    assert float(result["z_dc_v"]) == pytest.approx(0.51)
    assert any("least" in line and "xmp1" in line for line in comments)
    assert not any("xmn2" in line for line in comments + list(result))
    assert float(result["combiner_gm_ratio"]) == pytest.approx(1.2)


def test_op_combiner_ratio_is_nmos_over_pmos(tmp_path):
    swapped = """@n.xdut.xcomb.xmna.nsg13_lv_nmos[gm] = 1.5000000000e-03
@n.xdut.xcomb.xmnb.nsg13_lv_nmos[gm] = 8.5000000000e-03
@n.xdut.xcomb.xmpa.nsg13_lv_pmos[gm] = 2.0000000000e-03
@n.xdut.xcomb.xmpb.nsg13_lv_pmos[gm] = 1.0000000000e-02
"""
    (tmp_path / "op.txt").write_text(NMOS + PMOS + OTHER + swapped)
    assert figures("op", tmp_path)["combiner_gm_ratio"] == pytest.approx(1 / 1.2)


@pytest.mark.parametrize("text, reason", [
    (NMOS + PMOS + GM, "v(xdut.z)"),
    (OTHER + GM, "both vds and vdss"),
    (NMOS + OTHER + GM + "@n.xdut.xin.xmn1.nsg13_lv_nmos[vdss] = abc\n", "name = value"),
    (NMOS + PMOS + OTHER + "\n".join(GM.splitlines()[:3]) + "\n", "gm for n.xdut.xcomb.xmpb"),
    (NMOS + PMOS + OTHER + "\n".join(GM.splitlines()[1:]) + "\n", "gm for n.xdut.xcomb.xmna"),
], ids=["no z", "no vdss", "garbled", "no switched pmos gm", "no always-on nmos gm"])
def test_op_failures(tmp_path, text, reason):
    (tmp_path / "op.txt").write_text(text)
    assert_fails("op", tmp_path, reason)


# ==============================================================================
# standby and powerdown
# ==============================================================================

STANDBY_STOP = 30 * US


def standby_run(folder, pieces, level=1.2, stop=STANDBY_STOP):
    """Piecewise-linear current into vdd, power_down held at level."""
    time = np.unique(np.concatenate((np.linspace(0, stop, 3001), [at for at, _ in pieces])))
    current = np.interp(time, *zip(*pieces))
    write_wrdata(folder / "standby.txt", "time", time,
                 {"i_pail": current, "v(power_down)": np.full(time.size, level)})


def test_standby_mean_and_peak(tmp_path):
    # 0.5 uA from 28 to 30 us; a 3 us pulse of 4 uA earlier
    standby_run(tmp_path, [(0, 0), (5 * US, 0), (5 * US, 4e-6), (8 * US, 4e-6), (8 * US, 0.5e-6),
                           (30 * US, 0.5e-6)])
    result = figures("standby", tmp_path)
    assert result["standby_ua"] == pytest.approx(0.5, rel=1e-3)
    assert result["standby_peak_ua"] == pytest.approx(4.0, rel=1e-3)


@pytest.mark.parametrize("early, late", [(4e-6, 2e-6), (2e-6, 4e-6)])
def test_standby_peak_is_the_larger_pulse(tmp_path, early, late):
    standby_run(tmp_path, [(0, 0), (3 * US, 0), (3 * US, early), (5 * US, early), (5 * US, 0),
                           (20 * US, 0), (20 * US, late), (22 * US, late), (22 * US, 0), (30 * US, 0)])
    assert figures("standby", tmp_path)["standby_peak_ua"] == pytest.approx(4.0, rel=1e-3)


def test_standby_power_down_low(tmp_path):
    standby_run(tmp_path, [(0, 0), (30 * US, 1e-6)], level=0.0)
    assert_fails("standby", tmp_path, "not held high")


def test_standby_short_run(tmp_path):
    standby_run(tmp_path, [(0, 0), (2 * US, 1e-6)], stop=2 * US)
    assert_fails("standby", tmp_path, "too short")


@pytest.mark.parametrize("how", ["text line", "nan", "short row", "no rows"])
def test_standby_garbled(tmp_path, how):
    standby_run(tmp_path, [(0, 0), (30 * US, 1e-6)])
    garble(tmp_path / "standby.txt", how)
    assert_fails("standby", tmp_path)


WAKE_EDGE = 30 * US
WAKE_STOP = 51 * US
WAKE_EMF = 6.325e-3


def wake_gain(time, woken=2 * US, dips=(), settled_db=20.0):
    """Gain in dB: 20 dB below settled before the edge + woken, settled after,
    and 3 dB below it inside each dip (start, stop)."""
    gain = np.where(time < WAKE_EDGE + woken, settled_db - 20.0, settled_db)
    for start, stop in dips:
        gain[(time >= WAKE_EDGE + start) & (time < WAKE_EDGE + stop)] = settled_db - 3.0
    return gain


def powerdown_run(folder, woken=2 * US, dips=(), droops=(), late_db=20.0, wake_ma=9.9, cold_ma=10.0,
                  falls=(WAKE_EDGE,), stop=WAKE_STOP):
    """Wake-up table with tone bursts from the edge for 6 us and from 18.5 to
    19 us after it, and a cold-start table. droops are (time after the edge,
    depth in V) of 100 ns triangles on the die's 1.2 V vdd."""
    bursts = [(WAKE_EDGE, WAKE_EDGE + 6 * US), (WAKE_EDGE + 18.5 * US, WAKE_EDGE + 19 * US)]
    pieces = [np.linspace(0, stop, 5001)] + [np.arange(start, min(end, stop) + 1e-15, 100e-12)
                                            for start, end in bursts]
    time = np.unique(np.concatenate(pieces + [np.array(falls)]))
    on = np.zeros(time.size, bool)
    for start, end in bursts:
        on |= (time >= start) & (time <= end)
    source = np.where(on, WAKE_EMF * np.sin(2 * np.pi * 400 * MHZ * time), 0.0)
    gain = wake_gain(time, woken, dips)
    gain[time >= WAKE_EDGE + 18 * US] = late_db
    output = 0.5 + 10 ** (gain / 20) * np.where(on, WAKE_EMF / 2 * np.sin(2 * np.pi * 400 * MHZ * time - 0.7), 0.0)
    level = np.interp(time, [0, 20 * US, 50 * US], [0, 1.2, 1.2])
    for edge in falls:
        level[time >= edge] = 0.0 if level[time >= edge].max() > 0.6 else 1.2
    vdd = np.full(time.size, 1.2)
    for at, depth in droops:
        vdd -= depth * np.clip(1 - np.abs(time - WAKE_EDGE - at) / (50 * NS), 0, None)
    current = np.where(time < WAKE_EDGE + 1 * US, 1e-7, wake_ma * 1e-3)
    # the leg's gate rises to 0.3 V from 0.2 to 0.4 us after the edge, 10 mV after
    leg = np.where((time > WAKE_EDGE + 0.2 * US) & (time < WAKE_EDGE + 0.4 * US), 0.3, 0.01)
    write_wrdata(folder / "powerdown_wake.txt", "time", time,
                 {"i_pail": current, "v_leg_gate": leg, "v(vdd)": vdd, "v(power_down)": level,
                  "v(src)": source, "v(rfout)": output})
    cold_time = np.linspace(0, stop, 2001)
    write_wrdata(folder / "powerdown_cold.txt", "time", cold_time,
                 {"i_pail": np.where(cold_time < 22 * US, 0.0, cold_ma * 1e-3),
                  "v(vdd)": np.full(cold_time.size, 1.2), "v(power_down)": np.zeros(cold_time.size)})


def test_powerdown_known_answers(tmp_path):
    # the first window that holds 88% of the settled tone ends 8.8 ns after
    # the gain's step, on a 2.5 ns grid
    powerdown_run(tmp_path, droops=[(0.5 * US, 0.012)])
    result = figures("powerdown", tmp_path)
    assert result["wake_us"] == pytest.approx(2.0 + 10e-3, abs=2.6e-3)
    assert result["droop_mv"] == pytest.approx(12.0, abs=0.01)
    assert result["wake_current_ma"] == pytest.approx(9.9, rel=1e-6)
    assert result["cold_current_ma"] == pytest.approx(10.0, rel=1e-6)
    assert result["wake_current_error_pct"] == pytest.approx(1.0, rel=1e-4)
    assert result["leg_gate_peak_mv"] == pytest.approx(300.0, rel=1e-6)
    assert result["leg_gate_end_mv"] == pytest.approx(10.0, rel=1e-6)


def test_powerdown_later_dip_sets_the_wake_up(tmp_path):
    powerdown_run(tmp_path, woken=1 * US, dips=[(3 * US, 3.1 * US)])
    assert figures("powerdown", tmp_path)["wake_us"] == pytest.approx(3.1 + 10e-3, abs=2.6e-3)


@pytest.mark.parametrize("first, second", [(0.005, 0.02), (0.02, 0.005)])
def test_powerdown_deepest_droop(tmp_path, first, second):
    powerdown_run(tmp_path, droops=[(0.3 * US, first), (4 * US, second)])
    assert figures("powerdown", tmp_path)["droop_mv"] == pytest.approx(20.0, abs=0.01)


def test_powerdown_droop_before_the_edge_ignored(tmp_path):
    powerdown_run(tmp_path, droops=[(-0.5 * US, 0.03), (1 * US, 0.004)])
    # the level before the edge is a 1 us mean, which the earlier dip lowers by 1.5 mV
    assert figures("powerdown", tmp_path)["droop_mv"] == pytest.approx(4.0 - 1.5, abs=0.01)


@pytest.mark.parametrize("wake_ma, cold_ma", [(10.3, 10.0), (9.7, 10.0)])
def test_powerdown_current_error_either_sign(tmp_path, wake_ma, cold_ma):
    powerdown_run(tmp_path, wake_ma=wake_ma, cold_ma=cold_ma)
    assert figures("powerdown", tmp_path)["wake_current_error_pct"] == pytest.approx(3.0, rel=1e-4)


def test_powerdown_not_woken_gives_the_burst(tmp_path):
    powerdown_run(tmp_path, woken=7 * US)
    result, comments = printed("powerdown", tmp_path)
    assert float(result["wake_us"]) == pytest.approx(6.0)
    assert any("end of the wake-up burst" in line for line in comments)


def test_powerdown_settled_from_the_late_burst(tmp_path):
    # the wake-up burst ends 2 dB from the late burst's gain, so it never settles
    powerdown_run(tmp_path, late_db=22.0)
    assert figures("powerdown", tmp_path)["wake_us"] == pytest.approx(6.0)


@pytest.mark.parametrize("options, reason", [
    (dict(falls=()), "must fall once"),
    (dict(falls=(WAKE_EDGE, 40 * US, 45 * US)), "must fall once"),
    (dict(stop=45 * US), "needed"),
], ids=["no fall", "two falls", "short run"])
def test_powerdown_failures(tmp_path, options, reason):
    powerdown_run(tmp_path, **options)
    assert_fails("powerdown", tmp_path, reason)


def test_powerdown_cold_start_missing(tmp_path):
    powerdown_run(tmp_path)
    (tmp_path / "powerdown_cold.txt").unlink()
    assert_fails("powerdown", tmp_path, "file missing")


def test_powerdown_cold_start_dead(tmp_path):
    powerdown_run(tmp_path, cold_ma=0.0)
    assert_fails("powerdown", tmp_path, "no current to compare")


@pytest.mark.parametrize("how", ["text line", "nan", "short row", "no rows"])
def test_powerdown_garbled(tmp_path, how):
    powerdown_run(tmp_path)
    garble(tmp_path / "powerdown_wake.txt", how)
    assert_fails("powerdown", tmp_path)


# ==============================================================================
# Run folder from the environment
# ==============================================================================

def test_signoff_dir_variable(tmp_path):
    power_run(tmp_path)
    done = subprocess.run([sys.executable, "-m", "measure", "power"], cwd=ROOT, capture_output=True,
                          text=True, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 0, done.stderr
    assert done.stdout.startswith("pdc_mw = 5.75")


# ==============================================================================
# noise parameters
# ==============================================================================

PARAM_SOURCES = [(50, 1e-15, 1), (25, 1e-15, 1), (100, 1e-15, 1), (50, 8e-9, 1), (50, 1e-15, 5e-12)]
PARAM_FREQUENCY = np.array([300e6, 600e6, 1e9])


def param_inoise(r, l, c, fmin=1.6, yopt=0.015 + 0.006j, rn=30.0):
    y = 1 / (r + 2j * np.pi * PARAM_FREQUENCY * l + 1 / (2j * np.pi * PARAM_FREQUENCY * c))
    factor = fmin + rn / y.real * np.abs(y - yopt) ** 2
    return np.sqrt((factor - 1) * 4 * BOLTZMANN * 290 * r)


@pytest.mark.parametrize("yopt", [0.015 + 0.006j, 0.03 - 0.01j])
def test_noise_parameters_recovered(yopt):
    inoise = [param_inoise(*source, yopt=yopt) for source in PARAM_SOURCES]
    fmin, found, rn = noise_parameters(PARAM_FREQUENCY, PARAM_SOURCES, inoise)
    assert fmin == pytest.approx(np.full(3, 1.6), rel=1e-9)
    assert found == pytest.approx(np.full(3, yopt), rel=1e-9)
    assert rn == pytest.approx(np.full(3, 30.0), rel=1e-9)


def test_noise_parameters_refuse_bad_runs():
    inoise = [param_inoise(*source) for source in PARAM_SOURCES]
    with pytest.raises(MeasureError, match="four sources or more"):
        noise_parameters(PARAM_FREQUENCY, PARAM_SOURCES[:3], inoise[:3])
    # one run's noise doubled is no linear two-port
    inoise[3] = 2 * inoise[3]
    with pytest.raises(MeasureError, match="linear two-port"):
        noise_parameters(PARAM_FREQUENCY, PARAM_SOURCES, inoise)


def test_noise_params_figures(tmp_path):
    lines = []
    for index, source in enumerate(PARAM_SOURCES, 1):
        lines += [f"source{index}_{part} = {value}" for part, value in zip("rlc", source)]
        write_wrdata(tmp_path / f"noise_params_{index}.txt", "frequency", PARAM_FREQUENCY,
                     {"inoise_spectrum": param_inoise(*source)})
    (tmp_path / "sources.txt").write_text("\n".join(lines) + "\n")
    result = figures("noise_params", tmp_path)
    assert result["nfmin_max_db"] == pytest.approx(10 * np.log10(1.6), rel=1e-9)
    assert result["rn_max_ohm"] == pytest.approx(30.0, rel=1e-9)
    (tmp_path / "sources.txt").write_text("\n".join(lines[:-1]) + "\n")
    assert_fails("noise_params", tmp_path, "no source5_c")
