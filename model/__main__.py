# ==============================================================================
# __main__.py: the model bench, python3 -m model
# ==============================================================================

import argparse
import math
import os
import sys
from pathlib import Path

from measure.benches import ZERO_CELSIUS

from . import params as parameter_file
from .network import ModelError
from .predict import index_at, intercept, small_signal
from .simulate import MODES, block_parameters, circuit_noise

AGREEMENT_HZ = (400e6, 900e6)
PARAMETER_FILES = {"high": "params.json", "low": "params_low.json"}


def _at(frequency, values, target):
    return values[index_at(frequency, target)]


def model_figures(params):
    """Model figures at the agreement frequencies and the intercept."""
    rows = small_signal(params)
    frequency = [row["frequency"] for row in rows]
    figures = []
    for target in AGREEMENT_HZ:
        mhz = int(target / 1e6)
        figures.append((f"nf_model_{mhz}_db", _at(frequency, [row["nf_db"] for row in rows], target)))
        figures.append((f"s21_model_{mhz}_db", _at(frequency, [row["s21_db"] for row in rows], target)))
    linear = intercept(params)
    figures.append(("iip3_dbm", linear["iip3_dbm"]))
    for stage, value in linear["stage_iip3_dbm"].items():
        figures.append((f"iip3_{stage}_alone_dbm", value))
    return figures


def bench():
    """Block runs, model, whole-circuit noise and the agreement figure, in each mode."""
    needed = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise ModelError(f"not run by signoff: {', '.join(missing)} unset")
    folder = Path(os.environ["SIGNOFF_DIR"])
    temperature_k = float(os.environ["SIGNOFF_TEMP"]) + ZERO_CELSIUS

    figures = []
    for mode in MODES:
        work = folder / "model" / mode
        raw = block_parameters(work, Path(os.environ["SIGNOFF_HEADER"]),
                               Path(os.environ["SIGNOFF_NETLIST"]), os.environ["SIGNOFF_CORNER"],
                               temperature_k, mode)
        path = folder / PARAMETER_FILES[mode]
        parameter_file.save(raw, path)
        own = model_figures(parameter_file.load(path))

        frequency, nf = circuit_noise(work, mode)
        transistors = {}
        for target in AGREEMENT_HZ:
            mhz = int(target / 1e6)
            transistors[mhz] = _at(frequency, nf, target)
            own.append((f"nf_transistor_{mhz}_db", transistors[mhz]))
        model = {mhz: dict(own)[f"nf_model_{mhz}_db"] for mhz in transistors}
        own.append(("nf_error_db", agreement(model, transistors)))
        figures += [(mode_name(name, mode), value) for name, value in own]
    return figures


def mode_name(name, mode):
    """Figure name in a mode: the high-gain mode keeps the plain names, the
    others put the mode before the unit (iip3_dbm becomes iip3_low_dbm)."""
    if mode == "high":
        return name
    stem, _, unit = name.rpartition("_")
    return f"{stem}_{mode}_{unit}"


def agreement(model, transistors):
    """Larger magnitude of the model's noise figure error over the frequencies."""
    if not model or set(model) != set(transistors):
        raise ModelError("model and transistor noise figures are not at the same frequencies")
    return max(abs(model[key] - transistors[key]) for key in model)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model",
                                     description="PAIL's model of gain, noise and IIP3.")
    parser.add_argument("--params", type=Path,
                        help="evaluate this parameter file only, with no simulation")
    arguments = parser.parse_args(argv)

    try:
        figures = model_figures(parameter_file.load(arguments.params)) if arguments.params else bench()
        for name, value in figures:
            if not math.isfinite(value):
                raise ModelError(f"{name} is {value}")
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print("\n".join(f"{name} = {float(value)!r}" for name, value in figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
