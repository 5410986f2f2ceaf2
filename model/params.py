# ==============================================================================
# params.py: the model's parameter file, written and checked
# ==============================================================================

import json
import math

import numpy as np

from .network import ModelError

# Ports each block must have; the input stage's first three are the pair's nodes.
BLOCK_PORTS = {
    "input":    ["x", "y1", "y2"],
    "combiner": ["y1", "y2", "z"],
    "driver":   ["z", "out"],
    "bias":     [],
    "bypass":   [],
    "passives": ["rfin", "rfout"],
}
STAGES = ["input", "combiner", "driver"]


# ==============================================================================
# Writing
# ==============================================================================

def plain(value):
    if isinstance(value, complex):
        return {"real": value.real, "imag": value.imag}
    if isinstance(value, np.ndarray):
        if np.iscomplexobj(value):
            return {"real": value.real.tolist(), "imag": value.imag.tolist()}
        return value.tolist()
    if isinstance(value, dict):
        return {key: plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [plain(item) for item in value]
    if isinstance(value, (np.floating, np.integer)):
        return value.item()
    return value


def save(params, path):
    path.write_text(json.dumps(plain(params), indent=1) + "\n")


# ==============================================================================
# Reading
# ==============================================================================

def _require(table, key, where):
    if not isinstance(table, dict) or key not in table:
        raise ModelError(f"{where}: '{key}' is missing")
    return table[key]


def _array(value, shape, where, complex_values=False):
    try:
        if complex_values:
            array = (np.array(_require(value, "real", where), dtype=float)
                     + 1j * np.array(_require(value, "imag", where), dtype=float))
        else:
            array = np.array(value, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{where}: not an array of numbers") from None
    if array.shape != shape:
        raise ModelError(f"{where}: shape {array.shape}, expected {shape}")
    if not np.isfinite(array).all():
        raise ModelError(f"{where}: NaN or inf")
    return array


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{where}: {value!r} is not a finite number")
    return float(value)


def load(path):
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ModelError(f"{path}: file missing") from None
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    try:
        raw = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    return check(raw, str(path))


def check(raw, where="parameters", stages=True):
    params = {"corner": str(_require(raw, "corner", where))}
    params["temperature_k"] = _number(_require(raw, "temperature_k", where), f"{where}: temperature_k")
    if params["temperature_k"] <= 0:
        raise ModelError(f"{where}: temperature_k must be above 0 K")

    frequency = np.array(_require(raw, "frequency_hz", where), dtype=float)
    if frequency.ndim != 1 or len(frequency) == 0 or not np.isfinite(frequency).all() \
            or (np.diff(frequency) <= 0).any() or frequency[0] <= 0:
        raise ModelError(f"{where}: frequency_hz must rise strictly from above 0 Hz")
    params["frequency_hz"] = frequency
    count = len(frequency)

    # small-signal blocks
    blocks = {}
    raw_blocks = _require(raw, "blocks", where)
    for name, needed in BLOCK_PORTS.items():
        block = _require(raw_blocks, name, f"{where}: blocks")
        here = f"{where}: blocks.{name}"
        ports = _require(block, "ports", here)
        if (not isinstance(ports, list) or not ports or len(set(ports)) != len(ports)
                or not all(isinstance(port, str) for port in ports)):
            raise ModelError(f"{here}: ports must be a list of distinct names")
        if name == "input" and ports[:3] != needed or not set(needed) <= set(ports):
            raise ModelError(f"{here}: ports {ports} lack {needed}")
        size = len(ports)
        noise = _array(_require(block, "noise", here), (count, size), f"{here}.noise")
        if (noise < 0).any():
            raise ModelError(f"{here}.noise: a PSD is negative")
        blocks[name] = {
            "ports": ports,
            "y": _array(_require(block, "y", here), (count, size, size), f"{here}.y", True),
            "noise": noise,
            "levels": {key: _number(value, f"{here}.levels.{key}")
                       for key, value in block.get("levels", {}).items()},
        }
    params["blocks"] = blocks
    if not stages:
        return params

    # IM3 ratios of each stage's own two-tone run, one for each side
    ratios = {}
    raw_stages = _require(raw, "stages", where)
    for name in STAGES:
        stage = _require(raw_stages, name, f"{where}: stages")
        here = f"{where}: stages.{name}"
        ratios[name] = {}
        for side in ("low", "high"):
            value = _require(stage, f"ratio_{side}", here)
            where_ratio = f"{here}.ratio_{side}"
            ratio = complex(_number(_require(value, "real", where_ratio), f"{where_ratio}.real"),
                            _number(_require(value, "imag", where_ratio), f"{where_ratio}.imag"))
            if ratio == 0:
                raise ModelError(f"{where_ratio}: the IM3 ratio must be nonzero")
            bound = stage.get(f"bound_{side}", False)
            if not isinstance(bound, bool):
                raise ModelError(f"{here}.bound_{side}: {bound!r} is not true or false")
            ratios[name][f"ratio_{side}"] = ratio
            ratios[name][f"bound_{side}"] = bound
    params["stages"] = ratios
    return params
