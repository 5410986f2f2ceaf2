# ==============================================================================
# __main__.py: the model bench, python3 -m model
# ==============================================================================

import argparse
import math
import os
import sys
from pathlib import Path

from . import params as parameter_file
from .network import ModelError
from .predict import index_at, intercept, small_signal
from .simulate import block_parameters, circuit_noise

AGREEMENT_HZ = (400e6, 900e6)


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
    """Block runs, model, whole-circuit noise, and the agreement figure."""
    needed = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise ModelError(f"not run by signoff: {', '.join(missing)} unset")
    folder = Path(os.environ["SIGNOFF_DIR"])
    temperature_k = float(os.environ["SIGNOFF_TEMP"]) + 273.15

    raw = block_parameters(folder / "model", Path(os.environ["SIGNOFF_HEADER"]),
                           Path(os.environ["SIGNOFF_NETLIST"]), os.environ["SIGNOFF_CORNER"],
                           temperature_k)
    path = folder / "params.json"
    parameter_file.save(raw, path)
    figures = model_figures(parameter_file.load(path))

    frequency, nf = circuit_noise(folder / "model")
    transistors = {}
    for target in AGREEMENT_HZ:
        mhz = int(target / 1e6)
        transistors[mhz] = _at(frequency, nf, target)
        figures.append((f"nf_transistor_{mhz}_db", transistors[mhz]))
    model = {mhz: dict(figures)[f"nf_model_{mhz}_db"] for mhz in transistors}
    figures.append(("nf_error_db", agreement(model, transistors)))
    return figures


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
