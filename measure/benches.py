# ==============================================================================
# benches.py: figures of each PAIL testbench
# ==============================================================================

from math import ceil, floor, gcd

import numpy as np
from scipy import constants

from .files import MeasureError, read_assignments, read_wrdata
from .signals import REL_TOL, STEP, average, band, covered, crossing, db20, first_rise, resample, tone

BOLTZMANN = constants.k
ZERO_CELSIUS = constants.zero_Celsius
T0 = 290.0
R_SOURCE = 50.0
R_LOAD = 50.0

BAND_LOW = 300e6
BAND_HIGH = 1e9
MHZ = 1e6
NS = 1e-9
US = 1e-6
MILLIWATT = 1e-3
MILLIVOLT = 1e-3

# the combiner's always-on and switched parts, nmos then pmos
COMBINER_PAIR = (
    ("n.xdut.xcomb.xmna.nsg13_lv_nmos", "n.xdut.xcomb.xmnb.nsg13_lv_nmos"),
    ("n.xdut.xcomb.xmpa.nsg13_lv_pmos", "n.xdut.xcomb.xmpb.nsg13_lv_pmos"),
)

START_FRACTION = 0.9
# XMSU's gate settles within 15 mV of vss once the reference runs; 0.15 V
# is still far below its threshold
LEG_OFF_VOLTS = 0.15

# bands searched for clock spurs
SPUR_BANDS = (
    ("spur_mics_dbm", 402 * MHZ, 405 * MHZ),
    ("spur_868_dbm",  863 * MHZ, 870 * MHZ),
    ("spur_915_dbm",  902 * MHZ, 928 * MHZ),
)


class Result:
    def __init__(self):
        self.figures = []
        self.comments = []

    def add(self, name, value):
        self.figures.append((name, float(value)))


# ==============================================================================
# Small signal
# ==============================================================================

def read_sparam(path):
    table = read_wrdata(path, "frequency")
    return table.scale, [table.complex(name) for name in ("s_1_1", "s_2_1", "s_1_2", "s_2_2")]


def sparam_figures(path):
    frequency, (s11, s21, s12, s22) = read_sparam(path)

    # stability factor mu
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore", invalid="ignore"):
        mu = (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))
    mu_x, mu_y = band(frequency, mu, 10 * MHZ, 10e9, f"{path} mu")
    worst = np.argmin(mu_y)

    gain = band(frequency, db20(s21), BAND_LOW, BAND_HIGH, f"{path} S21")[1]

    result = Result()
    result.add("s21_min_db", gain.min())
    result.add("s21_flatness_db", gain.max() - gain.min())
    result.add("s11_max_db", band(frequency, db20(s11), BAND_LOW, BAND_HIGH, f"{path} S11")[1].max())
    result.add("mu_min", mu_y[worst])
    result.add("mu_min_freq_mhz", mu_x[worst] / MHZ)
    result.add("s12_max_low_db", band(frequency, db20(s12), 10 * MHZ, 100 * MHZ, f"{path} S12")[1].max())
    return result


def sparam(folder):
    return sparam_figures(folder / "sparam.txt")


def gain_step(high_path, low_path):
    """Least of high-gain S21 less low-gain S21 over the band, and its spread."""
    high_frequency, high = read_sparam(high_path)
    low_frequency, low = read_sparam(low_path)
    if len(high_frequency) != len(low_frequency) or not np.allclose(high_frequency, low_frequency,
                                                                     rtol=REL_TOL):
        raise MeasureError(f"{low_path}: frequencies differ from {high_path}")
    step = db20(high[1]) - db20(low[1])
    _, inside = band(high_frequency, step, BAND_LOW, BAND_HIGH, f"{low_path} gain step")
    return inside.min(), inside.max() - inside.min()


def lowgain(folder):
    result = sparam_figures(folder / "sparam_low.txt")
    step, flatness = gain_step(folder / "sparam_high.txt", folder / "sparam_low.txt")
    result.add("step_min_db", step)
    result.add("step_flatness_db", flatness)
    return result


def noise_figure_db(inoise):
    """NF of the amplifier's own input noise (V/sqrt(Hz)), 290 K source."""
    return 10 * np.log10(1 + inoise ** 2 / (4 * BOLTZMANN * T0 * R_SOURCE))


def noise_figures(path):
    table = read_wrdata(path, "frequency")
    frequency = table.scale
    nf = noise_figure_db(table.real("inoise_spectrum"))
    x, y = band(frequency, nf, BAND_LOW, BAND_HIGH, f"{path} noise figure")

    result = Result()
    result.add("nf_max_db", y.max())
    result.add("nf_400_db", np.interp(400 * MHZ, x, y))
    result.add("nf_900_db", np.interp(900 * MHZ, x, y))
    return result


def noise(folder):
    return noise_figures(folder / "noise.txt")


def noise_low(folder):
    return noise_figures(folder / "noise_low.txt")



# ==============================================================================
# Noise parameters from .noise at several source impedances
# ==============================================================================

SOURCES = 5
FIT_RESIDUAL = 0.02


def noise_parameters(frequency, sources, inoise):
    """Fmin (a ratio), Yopt (S) and Rn (ohm) at each frequency.

    sources holds (R, L, C) of each noiseless series source impedance, inoise
    the amplifier's own input noise (V/sqrt(Hz)) with it. F(Ys) = Fmin +
    Rn/Gs |Ys - Yopt|^2 is linear in Fmin - 2 Rn Gopt, Rn, -2 Rn Bopt and
    Rn |Yopt|^2 once multiplied by Gs, so four sources or more fix it.
    """
    if len(sources) < 4 or len(sources) != len(inoise):
        raise MeasureError(f"noise parameters need four sources or more, with a run each; "
                           f"got {len(sources)} sources and {len(inoise)} runs")
    omega = 2 * np.pi * np.asarray(frequency)
    fmin, yopt, rn = [], [], []
    for k, w in enumerate(omega):
        rows, right = [], []
        for (r, l, c), noise in zip(sources, inoise):
            y = 1 / (r + 1j * w * l + 1 / (1j * w * c))
            factor = 1 + noise[k] ** 2 / (4 * BOLTZMANN * T0 * r)
            rows.append([y.real, abs(y) ** 2, y.imag, 1.0])
            right.append(factor * y.real)
        rows, right = np.array(rows), np.array(right)
        (a, resistance, c_term, d), *_ = np.linalg.lstsq(rows, right, rcond=None)
        residual = np.max(np.abs(rows @ [a, resistance, c_term, d] - right) / np.abs(right))
        if residual > FIT_RESIDUAL:
            raise MeasureError(f"at {frequency[k]:.4g} Hz the noise of the runs departs {100 * residual:.2g}% "
                               "from a linear two-port's")
        b_opt = -c_term / (2 * resistance) if resistance > 0 else 0.0
        g_squared = d / resistance - b_opt ** 2 if resistance > 0 else -1.0
        if g_squared <= 0:
            raise MeasureError(f"at {frequency[k]:.4g} Hz the fit gives no positive Rn and Gopt")
        g_opt = np.sqrt(g_squared)
        fmin.append(a + 2 * resistance * g_opt)
        yopt.append(g_opt + 1j * b_opt)
        rn.append(resistance)
    return np.array(fmin), np.array(yopt), np.array(rn)


def noise_runs(folder, stem):
    """Frequency, source impedances and input noise of the runs of one mode."""
    entries = dict(read_assignments(folder / "sources.txt"))
    sources, inoise, frequency = [], [], None
    for index in range(1, SOURCES + 1):
        try:
            sources.append(tuple(entries[f"source{index}_{part}"] for part in "rlc"))
        except KeyError as missing:
            raise MeasureError(f"{folder / 'sources.txt'}: no {missing.args[0]}") from None
        table = read_wrdata(folder / f"{stem}_{index}.txt", "frequency")
        if frequency is None:
            frequency = table.scale
        elif len(table.scale) != len(frequency) or not np.allclose(table.scale, frequency, rtol=1e-9):
            raise MeasureError(f"{table.path}: frequencies differ from the first run's")
        inoise.append(table.real("inoise_spectrum"))
    return frequency, sources, inoise


def noise_parameter_figures(folder, stem):
    frequency, sources, inoise = noise_runs(folder, stem)
    fmin, yopt, rn = noise_parameters(frequency, sources, inoise)
    result = Result()
    result.add("nfmin_max_db", float(np.max(10 * np.log10(fmin))))
    result.add("rn_max_ohm", float(np.max(rn)))
    return result


def noise_params(folder):
    return noise_parameter_figures(folder, "noise_params")


def noise_params_low(folder):
    return noise_parameter_figures(folder, "noise_params_low")


def noise_parts(folder):
    result = Result()
    result.add("bias_noise_share_pct", bias_noise_share(folder / "noise_parts.txt"))
    return result


def bias_noise_share(path):
    entries = [(name, value) for name, value in read_assignments(path)
               if name.startswith("onoise_total")]
    totals = [value for name, value in entries if name == "onoise_total"]
    if len(totals) != 1:
        raise MeasureError(f"{path}: expected one onoise_total line, found {len(totals)}")
    total = totals[0] ** 2
    if total <= 0:
        raise MeasureError(f"{path}: onoise_total is zero")

    # Sum the innermost entries, not the device totals. ngspice 45 prints a wrong
    # integrated total for OSDI instances (rppd, PSP) while their sources are right.
    # For built-in devices the leaves are _thermal and _1overf and add up to the total.
    parts = [(name[len("onoise_total_"):], value) for name, value in entries
             if name.startswith("onoise_total_")]
    names = {name for name, _ in parts}
    leaves = [(name, value) for name, value in parts
              if not any(other.startswith(name + "_") for other in names)]
    if not leaves:
        raise MeasureError(f"{path}: no onoise_total_<device> lines")

    bias = [value for name, value in leaves
            if any(part.startswith("xrb") for part in name.split("."))]
    if not bias:
        raise MeasureError(f"{path}: no bias resistor (path component xrb*) among the devices")
    every = sum(value ** 2 for _, value in leaves)
    if abs(every - total) > 0.02 * total:
        raise MeasureError(f"{path}: device noise adds up to {100 * every / total:.1f}% "
                           "of onoise_total squared, more than 2% off")
    return 100 * sum(value ** 2 for value in bias) / total


# ==============================================================================
# Supply rejection
# ==============================================================================

def psrr(folder):
    signal = read_wrdata(folder / "psrr_signal.txt", "frequency")
    supply = read_wrdata(folder / "psrr_supply.txt", "frequency")
    _, signal_db = band(signal.scale, db20(signal.complex("gain")), BAND_LOW, BAND_HIGH,
                        f"{signal.path} gain")
    supply_gain_db = db20(supply.complex("gain"))
    supply_x, supply_db = band(supply.scale, supply_gain_db, 20 * MHZ, 200 * MHZ, f"{supply.path} gain")
    inband_x, inband_db = band(supply.scale, supply_gain_db, BAND_LOW, BAND_HIGH, f"{supply.path} gain")
    worst = np.argmax(supply_db)
    inband_worst = np.argmax(inband_db)

    result = Result()
    result.add("s21_inband_min_db", signal_db.min())
    result.add("supply_gain_max_db", supply_db[worst])
    result.add("psrr_min_db", signal_db.min() - supply_db[worst])
    result.add("psrr_worst_freq_mhz", supply_x[worst] / MHZ)
    result.add("psrr_inband_min_db", signal_db.min() - inband_db[inband_worst])
    result.add("psrr_inband_worst_freq_mhz", inband_x[inband_worst] / MHZ)
    return result


# ==============================================================================
# Transients
# ==============================================================================

def aggressor(folder):
    tone_frequency = 400 * MHZ
    start, stop = 100 * NS, 225 * NS

    # AC reference point
    ac = read_wrdata(folder / "aggressor_ac.txt", "frequency")
    error = np.abs(ac.scale / tone_frequency - 1)
    if error.min() > REL_TOL:
        raise MeasureError(f"{ac.path}: no point at 400 MHz")
    ac_gain = np.abs(ac.complex("gain")[np.argmin(error)])

    # Transient tone. The 125 ns window holds whole periods of 400 MHz and 48 MHz,
    # so the aggressor falls on a null of the rectangular window.
    tran = read_wrdata(folder / "aggressor_tran.txt", "time")
    start, stop = covered(tran.scale, start, stop, f"{tran.path} DFT window")
    grid, source = resample(tran.scale, tran.real("v(src)"), start, stop, endpoint=False)
    _, output = resample(tran.scale, tran.real("v(rfout)"), start, stop, endpoint=False)
    source_amplitude = np.abs(tone(grid, source, tone_frequency))
    if source_amplitude == 0:
        raise MeasureError(f"{tran.path}: v(src) has no 400 MHz tone")
    gain_db = db20(2 * np.abs(tone(grid, output, tone_frequency)) / source_amplitude)
    ac_gain_db = db20(ac_gain)

    result = Result()
    result.add("gain_db", gain_db)
    result.add("ac_gain_db", ac_gain_db)
    result.add("gain_error_db", abs(gain_db - ac_gain_db))

    # Clock spurs. The 250 ns window resolves 4 MHz, which is the coarsest step
    # with a bin inside 402 to 405 MHz, and holds whole periods of 400 and 48 MHz.
    # Every product of the tone and the clock lies on a multiple of 16 MHz, so the
    # one bin there (404 MHz) reads the floor of that band.
    start, stop = covered(tran.scale, 100 * NS, 350 * NS, f"{tran.path} spur window")
    grid, output = resample(tran.scale, tran.real("v(rfout)"), start, stop, endpoint=False)
    for name, low, high in SPUR_BANDS:
        result.add(name, spur_dbm(grid, output, stop - start, ac, low, high))
    return result


def spur_dbm(grid, output, length, ac, low, high):
    """Largest DFT bin of the output inside [low, high], referred to the input.

    The bins are the multiples of 1/length. Each bin's power into the load is
    referred to the input by the AC table's |S21| in dB, interpolated at the bin.
    """
    first = ceil(low * length * (1 - REL_TOL))
    last = floor(high * length * (1 + REL_TOL))
    bins = np.arange(first, last + 1) / length
    if bins.size == 0:
        raise MeasureError(f"no DFT bin of a {length:.6g} s window between "
                           f"{low / MHZ:g} and {high / MHZ:g} MHz")
    covered(ac.scale, bins[0], bins[-1], f"{ac.path} S21 for the spurs")
    gain_db = db20(ac.complex("gain"))
    spurs = [output_power_dbm(np.abs(tone(grid, output, bin_frequency)))
             - np.interp(bin_frequency, ac.scale, gain_db) for bin_frequency in bins]
    return max(spurs)


def output_power_dbm(amplitude, rl=R_LOAD):
    """Power of a sine of this peak amplitude across the load."""
    return 10 * np.log10(amplitude ** 2 / (2 * rl) / MILLIWATT)


MODE_TONE = 400 * MHZ
MODE_WINDOW = 10 * NS
MODE_SETTLED = 100 * NS
MODE_TOLERANCE_DB = 0.5


def mode(folder):
    """Time from each gain_low edge until the tone's gain stays within 0.5 dB
    of the new mode's settled gain."""
    table = read_wrdata(folder / "mode.txt", "time")
    time = table.scale
    edges = level_edges(time, table.real("v(gain_low)"), f"{table.path} v(gain_low)")
    if [direction for direction, _ in edges] != ["rise", "fall"]:
        raise MeasureError(f"{table.path}: v(gain_low) must rise once and then fall once, "
                           f"found {[direction for direction, _ in edges]}")
    ends, gain = windowed_gain(time, table.real("v(src)"), table.real("v(rfout)"), MODE_TONE,
                               MODE_WINDOW, f"{table.path}")

    result = Result()
    stops = [edge for _, edge in edges[1:]] + [time[-1]]
    settled, settles = {}, []
    for (direction, edge), stop in zip(edges, stops):
        settled[direction], settle = settle_time(ends, gain, edge, stop, f"{table.path} after the {direction}")
        settles.append(settle)
        result.add(f"settle_{direction}_ns", settle / NS)
    result.add("settle_ns", max(settles) / NS)
    result.add("gain_low_db", settled["rise"])
    result.add("gain_high_db", settled["fall"])
    result.add("step_db", settled["fall"] - settled["rise"])
    return result


def level_edges(time, level, what):
    """Crossings of a logic level through half its swing, in order."""
    low, high = level.min(), level.max()
    if high - low < 0.5:
        raise MeasureError(f"{what}: swings {high - low:.3g} V, it does not toggle")
    middle = (low + high) / 2
    above = level >= middle
    changes = np.flatnonzero(above[:-1] != above[1:])
    return [("rise" if above[index + 1] else "fall", crossing(time, level, middle, index))
            for index in changes]


def windowed_gain(time, source, output, frequency, length, what):
    """Tone gain 2|out|/|source| in dB over sliding windows of whole periods,
    one period apart; each window is stamped at its end."""
    period = 1 / frequency
    per_window = int(round(length / period))
    if per_window < 1 or abs(per_window * period - length) > REL_TOL * length:
        raise MeasureError(f"{what}: a {length:.6g} s window is no whole number of periods")
    start, stop = time[0], time[-1]
    grid, source = resample(time, source, start, stop, endpoint=False)
    _, output = resample(time, output, start, stop, endpoint=False)
    points = int(round(period / STEP))
    periods = len(grid) // points
    if periods < per_window:
        raise MeasureError(f"{what}: shorter than one {length:.6g} s window")

    # one DFT sum per period, then sliding sums of whole windows
    phase = np.exp(-2j * np.pi * frequency * grid[:periods * points])
    source_sums = (source[:periods * points] * phase).reshape(periods, points).sum(axis=1)
    output_sums = (output[:periods * points] * phase).reshape(periods, points).sum(axis=1)
    kernel = np.ones(per_window)
    source_window = np.abs(np.convolve(source_sums, kernel, "valid"))
    output_window = np.abs(np.convolve(output_sums, kernel, "valid"))
    if (source_window == 0).any():
        raise MeasureError(f"{what}: the source has no tone at {frequency / MHZ:g} MHz")
    ends = start + period * np.arange(per_window, periods + 1)
    return ends, db20(2 * output_window / source_window)


def settle_time(ends, gain, edge, stop, what):
    """Settled gain over the last 100 ns before stop, and the time from the edge
    to the end of the first window after which every window stays within
    0.5 dB of it."""
    after = (ends - MODE_WINDOW >= edge) & (ends <= stop)
    tail = after & (ends > stop - MODE_SETTLED)
    if not tail.any() or (ends[after][0] > stop - MODE_SETTLED):
        raise MeasureError(f"{what}: fewer than {MODE_SETTLED / NS:g} ns of windows before the next edge")
    settled = gain[tail].mean()
    if np.ptp(gain[tail]) > MODE_TOLERANCE_DB:
        raise MeasureError(f"{what}: the gain moves {np.ptp(gain[tail]):.3g} dB over its last "
                           f"{MODE_SETTLED / NS:g} ns, it has not settled")
    times = ends[after]
    outside = np.flatnonzero(np.abs(gain[after] - settled) > MODE_TOLERANCE_DB)
    settle = times[outside[-1] + 1] if outside.size else times[0]
    return settled, settle - edge


def settling(folder):
    table = read_wrdata(folder / "settling.txt", "time")
    time = table.scale
    source = table.real("v(src)")
    output = table.real("v(rfout)")

    # pulse start at half height
    height = source.max() - source[0]
    start = first_rise(time, source, source[0] + 0.5 * height) if height > 1e-6 else None
    if start is None:
        raise MeasureError(f"{table.path}: v(src) has no pulse")
    covered(time, start, start + 40 * NS, f"{table.path} ringing window")

    first = np.ptp(resample(time, output, start, start + 3 * NS)[1])
    late = np.ptp(resample(time, output, start + 20 * NS, start + 40 * NS)[1])
    if first == 0:
        raise MeasureError(f"{table.path}: v(rfout) does not move in the first 3 ns")

    result = Result()
    result.add("ring_db", db20(late / first))
    return result


def startup(folder):
    references = dict(read_assignments(folder / "startup_ref.txt"))
    if references.get("i_operating", 0) <= 0:
        raise MeasureError(f"{folder / 'startup_ref.txt'}: i_operating missing or not positive")
    operating = references["i_operating"]

    # Both cases must start; the slower one is the figure.
    result = Result()
    times = {}
    for case, name in (("ramp", "startup.txt"), ("zero", "startup_zero.txt")):
        times[case], failure = start_time(read_wrdata(folder / name, "time"), operating)
        if failure:
            result.comments.append(f"{name}: not started, {failure}; the run's length is given")
    result.add("start_us", max(times.values()) / US)
    for case, time in times.items():
        result.add(f"start_{case}_us", time / US)
    return result


def start_time(table, operating):
    """Last upward crossing by i_pail of 90% of the run's own settled current.

    A run that has not started by its end gives its length, a lower bound of the
    start-up time, and the reason. The start-up leg is judged off by its gate,
    v_leg_gate, because its current cannot be read on the extracted bias block.
    """
    time = table.scale
    supply = table.real("i_pail")
    gate = table.real("v_leg_gate")
    end = time[-1]
    covered(time, 0, 40 * US, f"{table.path} run")

    # The end state is judged first, because a dead run settles on its leakage
    # and would cross 90% of that at once.
    window = f"{table.path} last 1 us"
    settled = average(time, supply, end - US, end, window)
    if abs(settled - operating) > 0.1 * operating:
        return end, f"i_pail ends at {settled:.4g} A, more than 10% from i_operating {operating:.4g} A"
    gate_mean = average(time, gate, end - US, end, window)
    if gate_mean > LEG_OFF_VOLTS:
        return end, f"start-up leg still on (its gate at {gate_mean:.3g} V, above {LEG_OFF_VOLTS:g} V)"

    # last upward crossing
    threshold = START_FRACTION * settled
    above = supply >= threshold
    rises = np.flatnonzero(~above[:-1] & above[1:])
    if rises.size == 0:
        raise MeasureError(f"{table.path}: i_pail never rises through {threshold:.4g} A, "
                           f"{100 * START_FRACTION:g}% of its settled {settled:.4g} A, so the run "
                           "does not start below its operating point")
    if not above[rises[-1] + 1:].all():
        return end, f"i_pail falls below {threshold:.4g} A after its last rise"
    return crossing(time, supply, threshold, rises[-1]), None



def startup_leg(folder):
    """Start-up leg's current against the reference's over the last 1 us of
    both start-up runs, on the schematic, where device currents can be read."""
    result = Result()
    ratios = []
    for name in ("startup_leg.txt", "startup_leg_zero.txt"):
        table = read_wrdata(folder / name, "time")
        time = table.scale
        end = time[-1]
        covered(time, 0, 40 * US, f"{table.path} run")
        window = f"{table.path} last 1 us"
        leg = average(time, np.abs(table.real("i_startup")), end - US, end, window)
        reference = average(time, np.abs(table.real("i_reference")), end - US, end, window)
        if reference == 0:
            raise MeasureError(f"{table.path}: no reference current over the last 1 us")
        ratios.append(100 * leg / reference)
    result.add("leg_pct", max(ratios))
    return result


def power(folder):
    table = read_wrdata(folder / "power.txt", "time")
    product = table.real("i_pail") * table.real("v(pin)")
    pdc = average(table.scale, product, 100 * NS, 200 * NS, f"{table.path} power window")
    if pdc <= 0:
        raise MeasureError(f"{table.path}: the block delivers power ({pdc:.4g} W), check the sign of i_pail")

    result = Result()
    result.add("pdc_mw", pdc * 1e3)
    return result


# ==============================================================================
# Power-down
# ==============================================================================

WAKE_TONE = 400 * MHZ
WAKE_WINDOW = 10 * NS
WAKE_SETTLED = 300 * NS
WAKE_FLAT_DB = 0.2
WAKE_TOLERANCE_DB = 1.0
WAKE_BURST = 6 * US
WAKE_REFERENCE = 18.5 * US
WAKE_REFERENCE_LENGTH = 0.5 * US
WAKE_CURRENT_AFTER = 20 * US
STANDBY_WINDOW = 2 * US
CURRENT_WINDOW = 1 * US
MICROAMP = 1e-6
MILLIAMP = 1e-3


def standby(folder):
    """Current into PAIL's vdd through a supply ramp with power_down high: the
    mean over the run's last 2 us, and the largest 1 us mean from its start."""
    table = read_wrdata(folder / "standby.txt", "time")
    time, current = table.scale, table.real("i_pail")
    level = table.real("v(power_down)")
    end = time[-1]
    if end < STANDBY_WINDOW + CURRENT_WINDOW:
        raise MeasureError(f"{table.path}: the run is {end / US:.3g} us, too short for its windows")
    # power_down must be high at the end, at the rail's level
    if level[-1] < 0.9 * level.max() or level.max() < 0.5:
        raise MeasureError(f"{table.path}: v(power_down) ends at {level[-1]:.3g} V, it is not held high")

    result = Result()
    result.add("standby_ua", average(time, current, end - STANDBY_WINDOW, end,
                                     f"{table.path} standby window") / MICROAMP)
    result.add("standby_peak_ua", largest_mean(time, current, 0, end, f"{table.path}") / MICROAMP)
    return result


def largest_mean(time, values, start, stop, what):
    """Largest mean over 1 us windows, half a window apart, inside [start, stop]."""
    starts = np.arange(start, stop - CURRENT_WINDOW * (1 - REL_TOL), CURRENT_WINDOW / 2)
    if starts.size == 0:
        raise MeasureError(f"{what}: shorter than one {CURRENT_WINDOW / US:g} us window")
    return max(average(time, values, first, first + CURRENT_WINDOW, f"{what} window")
               for first in starts)


def powerdown(folder):
    """Wake-up time, droop and supply current after wake-up.

    powerdown_wake.txt holds a supply ramp with power_down high, then its fall
    with a 400 MHz tone from that edge; powerdown_cold.txt the same ramp with
    power_down low. Currents are into PAIL's own vdd pin.
    """
    wake = read_wrdata(folder / "powerdown_wake.txt", "time")
    cold = read_wrdata(folder / "powerdown_cold.txt", "time")
    time = wake.scale
    edge = power_down_fall(wake)
    covered(time, edge - US, edge + WAKE_CURRENT_AFTER + CURRENT_WINDOW / 2, f"{wake.path} run")

    result = Result()
    result.add("wake_us", wake_time(wake, edge, result) / US)

    # the gate of the reference's start-up leg: its peak after the edge, and
    # its mean over the run's last microsecond, when the leg must be off again
    gate = wake.real("v_leg_gate")
    _, fired = band(time, gate, edge, edge + WAKE_BURST, f"{wake.path} start-up leg's gate")
    result.add("leg_gate_peak_mv", fired.max() / MILLIVOLT)
    result.add("leg_gate_end_mv", average(time, gate, time[-1] - CURRENT_WINDOW, time[-1],
                                          f"{wake.path} start-up leg's gate at the end") / MILLIVOLT)

    # droop of the die's vdd against its level just before the edge
    vdd = wake.real("v(vdd)")
    before = average(time, vdd, edge - US, edge, f"{wake.path} vdd before the edge")
    _, after = band(time, vdd, edge, time[-1], f"{wake.path} vdd after the edge")
    result.add("droop_mv", (before - after.min()) / MILLIVOLT)

    # supply current 20 us after the edge against the cold start at the same time
    start = edge + WAKE_CURRENT_AFTER - CURRENT_WINDOW / 2
    stop = start + CURRENT_WINDOW
    woken = average(time, wake.real("i_pail"), start, stop, f"{wake.path} current after wake-up")
    started = average(cold.scale, cold.real("i_pail"), start, stop, f"{cold.path} current")
    if started <= 0:
        raise MeasureError(f"{cold.path}: the cold start draws {started:.4g} A, no current to compare")
    result.add("wake_current_ma", woken / MILLIAMP)
    result.add("cold_current_ma", started / MILLIAMP)
    result.add("wake_current_error_pct", 100 * abs(woken - started) / started)
    return result


def power_down_fall(table):
    """Time of the one fall of v(power_down), which must be its last edge."""
    edges = level_edges(table.scale, table.real("v(power_down)"), f"{table.path} v(power_down)")
    falls = [edge for direction, edge in edges if direction == "fall"]
    if len(falls) != 1 or edges[-1][0] != "fall":
        raise MeasureError(f"{table.path}: v(power_down) must fall once, after its rise, "
                           f"found {[direction for direction, _ in edges]}")
    return falls[0]


def wake_time(table, edge, result):
    """Time from the edge to the end of the first 10 ns window after which the
    tone's gain stays within 1 dB of its settled value.

    The tone runs for 6 us from the edge, and again from 18.5 to 19 us after
    it; the settled value is the mean gain over that late burst's last 300 ns.
    A wake-up not within 1 dB by the end of the first burst gives the burst's
    length, a lower bound, with the reason.
    """
    time = table.scale
    source, output = table.real("v(src)"), table.real("v(rfout)")

    def burst_gain(start, stop, what):
        covered(time, start, stop, f"{table.path} {what}")
        inside = (time >= start) & (time <= stop)
        return windowed_gain(time[inside], source[inside], output[inside], WAKE_TONE, WAKE_WINDOW,
                             f"{table.path} {what}")

    ends, gain = burst_gain(edge + WAKE_REFERENCE, edge + WAKE_REFERENCE + WAKE_REFERENCE_LENGTH,
                            "reference burst")
    tail = ends > ends[-1] - WAKE_SETTLED
    if np.ptp(gain[tail]) > WAKE_FLAT_DB:
        raise MeasureError(f"{table.path}: the gain moves {np.ptp(gain[tail]):.3g} dB over the reference "
                           f"burst's last {WAKE_SETTLED / NS:g} ns, it has not settled")
    settled = gain[tail].mean()

    ends, gain = burst_gain(edge, edge + WAKE_BURST, "wake-up burst")
    outside = np.flatnonzero(np.abs(gain - settled) > WAKE_TOLERANCE_DB)
    if outside.size and outside[-1] == len(gain) - 1:
        result.comments.append(f"{table.path}: the gain is {gain[-1] - settled:+.3g} dB from its settled "
                               f"{settled:.4g} dB at the end of the wake-up burst; the burst's length is given")
        return WAKE_BURST
    settle = ends[outside[-1] + 1] if outside.size else ends[0]
    return settle - edge

# ==============================================================================
# Two-tone intermodulation
# ==============================================================================

def linearity(folder):
    result = Result()
    for centre, name in ((900, "linearity_900.txt"), (400, "linearity_400.txt")):
        table = read_wrdata(folder / name, "time")
        low, high = (centre - 5) * MHZ, (centre + 5) * MHZ
        result.add(f"iip3_{centre}_dbm", iip3_dbm(table, low, high, settle=100 * NS))
    return result


def iip3_dbm(table, low, high, settle):
    """IIP3 of the worse IM3 side, referred to the available power of one tone.

    Each side is taken against its own neighbouring tone: 2 low - high against
    low, 2 high - low against high.
    """
    spacing = high - low
    lower, upper = 2 * low - high, 2 * high - low

    # The bins halfway between the tones and products carry only products of
    # very high order (78th at 400 MHz), so they give the floor.
    empty = (low - spacing / 2, (low + high) / 2, high + spacing / 2)

    # window at the end of the run, whole periods of every bin
    frequencies = (low, high, lower, upper) + empty
    start, stop = dft_window(table, frequencies, settle)
    time = table.scale
    grid, source = resample(time, table.real("v(src)"), start, stop, endpoint=False)
    _, output = resample(time, table.real("v(rfout)"), start, stop, endpoint=False)

    # source must be the two tones and nothing else
    emf = {frequency: np.abs(tone(grid, source, frequency)) for frequency in (low, high)}
    ac_power = np.var(source)
    tones_power = sum(amplitude ** 2 / 2 for amplitude in emf.values())
    if ac_power == 0 or tones_power < 0.99 * ac_power or min(emf.values()) < 0.5 * max(emf.values()):
        raise MeasureError(f"{table.path}: v(src) is not two tones of like amplitude at "
                           f"{low / MHZ:g} and {high / MHZ:g} MHz")

    out = {frequency: np.abs(tone(grid, output, frequency)) for frequency in frequencies}
    floor = max(out[frequency] for frequency in empty)
    figures = []
    for fundamental, product in ((low, lower), (high, upper)):
        if not out[product] > 10 * floor:
            raise MeasureError(f"{table.path}: IM3 at {product / MHZ:g} MHz ({out[product]:.3g} V) is not "
                               f"20 dB above the floor of the empty bins ({floor:.3g} V)")
        figures.append(available_power_dbm(emf[fundamental])
                       + (db20(out[fundamental]) - db20(out[product])) / 2)
    return min(figures)


def dft_window(table, frequencies, settle):
    """The longest window at the end of the run, after settle, that holds whole
    periods of every frequency."""
    period = 1 / gcd(*(int(round(frequency)) for frequency in frequencies))
    time = table.scale
    periods = int(np.floor((time[-1] - settle) / period + REL_TOL))
    if periods < 1:
        raise MeasureError(f"{table.path}: {time[-1] - settle:.6g} s after {settle:.6g} s of settling "
                           f"is too short for one whole period of {period:.6g} s")
    return covered(time, time[-1] - periods * period, time[-1], f"{table.path} DFT window")


def available_power_dbm(emf_amplitude, rs=R_SOURCE):
    """Available power of a source whose EMF has this peak amplitude."""
    return 10 * np.log10(emf_amplitude ** 2 / (8 * rs) / MILLIWATT)


# ==============================================================================
# Operating point
# ==============================================================================

def op(folder):
    path = folder / "op.txt"
    devices = {}
    values = {}
    for name, value in read_assignments(path):
        if name in values:
            raise MeasureError(f"{path}: '{name}' appears twice")
        values[name] = value
        if name.startswith("@") and name.endswith("]") and "[" in name:
            device, _, parameter = name[1:-1].partition("[")
            devices.setdefault(device, {})[parameter] = value

    rows = [(device, entry["vds"], entry["vdss"], abs(entry["vds"]) - abs(entry["vdss"]), entry.get("ids"))
            for device, entry in sorted(devices.items()) if "vds" in entry and "vdss" in entry]
    if not rows:
        raise MeasureError(f"{path}: no device has both vds and vdss")
    if "v(xdut.z)" not in values:
        raise MeasureError(f"{path}: v(xdut.z) missing")
    worst = min(rows, key=lambda row: row[3])

    # combiner weights: nmos gm over pmos gm, each summed over its two parts
    gm = []
    for side in COMBINER_PAIR:
        total = 0.0
        for device in side:
            value = devices.get(device, {}).get("gm")
            if value is None or value <= 0:
                raise MeasureError(f"{path}: no positive gm for {device}")
            total += value
        gm.append(total)

    result = Result()
    width = max(len(row[0]) for row in rows)
    result.comments.append(f"{'device':<{width}}  {'vds':>9}  {'vdss':>9}  {'margin':>9}  {'ids':>10}")
    for device, vds, vdss, margin, ids in rows:
        current = "-" if ids is None else f"{ids:.3e}"
        result.comments.append(f"{device:<{width}}  {vds:9.4f}  {vdss:9.4f}  {margin:9.4f}  {current:>10}")
    result.comments.append(f"least margin: {worst[0]}")
    result.add("margin_min_v", worst[3])
    result.add("z_dc_v", values["v(xdut.z)"])
    result.add("combiner_gm_ratio", gm[0] / gm[1])
    return result


BENCHES = {
    "sparam":    sparam,
    "lowgain":   lowgain,
    "noise":     noise,
    "noise_low": noise_low,
    "noise_parts": noise_parts,
    "noise_params": noise_params,
    "noise_params_low": noise_params_low,
    "psrr":      psrr,
    "aggressor": aggressor,
    "mode":      mode,
    "settling":  settling,
    "startup":   startup,
    "startup_leg": startup_leg,
    "power":     power,
    "linearity": linearity,
    "op":        op,
    "standby":   standby,
    "powerdown": powerdown,
}
