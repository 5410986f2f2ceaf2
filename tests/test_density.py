# ==============================================================================
# test_density.py: current-density check of the drawn core
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

from density import (LAYERS, Cell, DensityError, evaluate, read_currents,  # noqa: E402
                     read_limits, read_paths, worst)

LIMITS = {"Metal1": 1.0, "Via1": 0.4, "Metal2": 2.0, "Via2": 0.4, "Metal3": 2.0, "Via3": 0.4,
          "Metal4": 2.0, "Via4": 0.4, "Metal5": 2.0, "TopVia1": 1.4, "TopMetal1": 15.0}
CUT = 0.19
PITCH = 0.48


# ==============================================================================
# Helpers
# ==============================================================================

def write_gds(path, shapes):
    """One flat cell; shapes maps a layer name to a list of (x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for layer, boxes in shapes.items():
        index = layout.layer(*LAYERS[layer])
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def via_array(x0, y0, columns, rows):
    return [(x0 + i * PITCH, y0 + j * PITCH, x0 + i * PITCH + CUT, y0 + j * PITCH + CUT)
            for i in range(columns) for j in range(rows)]


def write_lef(path, limits, extra=""):
    lines = ["VERSION 5.7 ;", "UNITS", "  DATABASE MICRONS 1000 ;", "END UNITS", ""]
    for layer, value in limits.items():
        kind = "CUT" if "Via" in layer else "ROUTING"
        lines += [f"LAYER {layer}", f"  TYPE {kind} ;",
                  f"  DCCURRENTDENSITY AVERAGE {value} ; #mA/um", f"END {layer}", ""]
    lines += ["VIA Via1_DC DEFAULT", "  LAYER Metal1 ;", "    RECT -0.1 -0.1 0.1 0.1 ;",
              "  LAYER Via1 ;", "    RECT -0.095 -0.095 0.095 0.095 ;", "END Via1_DC", extra]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_op(path, currents):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["@n.xdut.xa.xmn1.nsg13_lv_nmos[vds] = 5.0e-01"]
    lines += [f"@n.xdut.{device}.nsg13_lv_nmos[ids] = {value:.6e}" for device, value in currents.items()]
    lines += ["v(xdut.z) = 0.51"]
    path.write_text("\n".join(lines) + "\n")
    return path


def path_line(name, layer, window, flow, devices, share):
    return f"{name} {layer} {' '.join(f'{value:.3f}' for value in window)} {flow} {devices} {share:.4f}"


def one_path(layer, window, flow, devices="xa.xmn1", share=1.0):
    x1, y1, x2, y2 = window
    return {"name": "wire", "layer": layer, "window": db.DBox(x1, y1, x2, y2), "flow": flow,
            "devices": devices.split(","), "share": share, "where": "test"}


@pytest.fixture
def wires(tmp_path):
    """A 0.4 um and a 0.8 um Metal1 wire along x, a 0.4 um wire along y, a 3 x 4 Via1 array."""
    return Cell(write_gds(tmp_path / "wires.gds", {
        "Metal1": [(0, 0, 10, 0.4), (0, 5, 10, 5.8), (20, 0, 20.4, 10)],
        "Via1": via_array(30, 0, 3, 4),
    }))


# ==============================================================================
# Geometry
# ==============================================================================

def test_width_reads_back(wires):
    narrow = wires.width("Metal1", db.DBox(4, -1, 4.2, 1), "x")
    wide = wires.width("Metal1", db.DBox(4, 4, 4.2, 7), "x")
    assert narrow == pytest.approx(0.4)
    assert wide == pytest.approx(0.8)


def test_flow_axis(wires):
    across_x = db.DBox(4, -1, 4.2, 1)
    assert wires.width("Metal1", across_x, "x") == pytest.approx(0.4)
    assert wires.width("Metal1", across_x, "y") == pytest.approx(0.04)
    across_y = db.DBox(19, 4, 21, 4.2)
    assert wires.width("Metal1", across_y, "y") == pytest.approx(0.4)
    assert wires.width("Metal1", across_y, "x") == pytest.approx(0.04)


def test_overlapping_shapes_count_once(tmp_path):
    cell = Cell(write_gds(tmp_path / "overlap.gds", {"Metal2": [(0, 0, 10, 0.4), (0, 0.2, 10, 0.6)]}))
    assert cell.width("Metal2", db.DBox(4, -1, 4.2, 1), "x") == pytest.approx(0.6)


def test_via_array_count(wires):
    assert wires.cuts("Via1", db.DBox(29.9, -0.1, 31.5, 2)) == 12
    assert wires.cuts("Via1", db.DBox(29.9, -0.1, 30.7, 2)) == 8


def test_cut_centre_outside_window(tmp_path):
    cell = Cell(write_gds(tmp_path / "edge.gds", {"Via2": [(0.90, 0, 1.09, 0.19), (2.95, 0, 3.14, 0.19)]}))
    assert cell.cuts("Via2", db.DBox(0, -1, 1.0, 1)) == 1
    assert cell.cuts("Via2", db.DBox(1.5, -1, 3.0, 1)) == 0
    assert cell.cuts("Via2", db.DBox(1.5, -1, 3.1, 1)) == 1


def test_empty_window_fails(wires):
    currents = {"tt": {"xa.xmn1": 1e-3}}
    with pytest.raises(DensityError, match="no Metal1 in the window"):
        evaluate(wires, [one_path("Metal1", (4, 1, 4.2, 3), "x")], LIMITS, currents)
    with pytest.raises(DensityError, match="no Metal2 in the window"):
        evaluate(wires, [one_path("Metal2", (4, -1, 4.2, 1), "x")], LIMITS, currents)
    with pytest.raises(DensityError, match="no Via1 cut"):
        evaluate(wires, [one_path("Via1", (0, 0, 10, 0.4), "-")], LIMITS, currents)


def test_missing_or_garbled_gds(tmp_path):
    with pytest.raises(DensityError, match="file missing"):
        Cell(tmp_path / "none.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file")
    with pytest.raises(DensityError):
        Cell(garbled)


# ==============================================================================
# Tech LEF
# ==============================================================================

def test_lef_values(tmp_path):
    lef = write_lef(tmp_path / "tech.lef", {**LIMITS, "Metal1": 1.5, "Cont": 0.1})
    limits = read_limits(lef, LAYERS)
    assert limits["Metal1"] == 1.5
    assert limits["Via1"] == 0.4
    assert limits["TopVia1"] == 1.4
    assert limits["TopMetal1"] == 15.0
    assert set(limits) == set(LAYERS)


def test_lef_missing_layer(tmp_path):
    limits = {layer: value for layer, value in LIMITS.items() if layer != "Via3"}
    with pytest.raises(DensityError, match="Via3"):
        read_limits(write_lef(tmp_path / "tech.lef", limits), LAYERS)


@pytest.mark.parametrize("value", ["two", "", "-1", "0"])
def test_lef_garbled_value(tmp_path, value):
    with pytest.raises(DensityError, match="Metal3"):
        read_limits(write_lef(tmp_path / "tech.lef", {**LIMITS, "Metal3": value}), LAYERS)


def test_lef_missing_file(tmp_path):
    with pytest.raises(DensityError, match="file missing"):
        read_limits(tmp_path / "tech.lef", LAYERS)


# ==============================================================================
# Path lists and operating points
# ==============================================================================

def test_paths_read(tmp_path):
    lines = [path_line("a_trunk", "Metal5", (1, 2, 3, 4), "y", "xa.xmn1,xa.xmn2", 0.5),
             path_line("a_trunk", "Via4", (1, 2, 3, 4), "-", "xa.xmn1", 1.0)]
    (tmp_path / "cell.paths").write_text("\n".join(lines) + "\n")
    paths = read_paths(tmp_path / "cell.paths")
    assert [path["layer"] for path in paths] == ["Metal5", "Via4"]
    assert paths[0]["devices"] == ["xa.xmn1", "xa.xmn2"]
    assert paths[0]["window"] == db.DBox(1, 2, 3, 4)
    assert paths[0]["share"] == 0.5


@pytest.mark.parametrize("line", [
    "a_trunk Metal5 1 2 3 4 y xa.xmn1",
    "a_trunk Metal5 1 2 3 4 y xa.xmn1 0.5 extra",
    "a_trunk Metal9 1 2 3 4 y xa.xmn1 0.5",
    "a_trunk Metal5 1 2 three 4 y xa.xmn1 0.5",
    "a_trunk Metal5 3 2 1 4 y xa.xmn1 0.5",
    "a_trunk Metal5 1 2 3 4 - xa.xmn1 0.5",
    "a_trunk Via4 1 2 3 4 x xa.xmn1 0.5",
    "a_trunk Metal5 1 2 3 4 y xa.xmn1 0",
    "a_trunk Metal5 1 2 3 4 y xa.xmn1,,xa.xmn2 0.5",
    "",
])
def test_paths_garbled(tmp_path, line):
    good = path_line("a_trunk", "Metal5", (1, 2, 3, 4), "y", "xa.xmn1", 0.5)
    (tmp_path / "cell.paths").write_text(good + "\n" + line + "\n")
    if not line:
        (tmp_path / "cell.paths").write_text("\n")
    with pytest.raises(DensityError):
        read_paths(tmp_path / "cell.paths")


def test_paths_missing(tmp_path):
    with pytest.raises(DensityError, match="file missing"):
        read_paths(tmp_path / "cell.paths")


def test_op_read(tmp_path):
    currents = read_currents(write_op(tmp_path / "op.txt", {"xa.xmn1": 1e-3, "xa.xmp1": -2e-3}))
    assert currents == {"xa.xmn1": pytest.approx(1e-3), "xa.xmp1": pytest.approx(2e-3)}


def test_op_missing_or_garbled(tmp_path):
    with pytest.raises(DensityError, match="file missing"):
        read_currents(tmp_path / "op.txt")
    op = write_op(tmp_path / "op.txt", {"xa.xmn1": 1e-3})
    op.write_text(op.read_text() + "@n.xdut.xa.xmn2.nsg13_lv_nmos[ids] 2e-3\n")
    with pytest.raises(DensityError, match="not a 'name = value' line"):
        read_currents(op)
    op.write_text("v(xdut.z) = 0.51\n")
    with pytest.raises(DensityError, match="no drain currents"):
        read_currents(op)


def test_op_missing_device(wires):
    currents = {"tt": {"xa.xmn1": 1e-4}, "ss_hot": {"xa.xmn2": 1e-4}}
    with pytest.raises(DensityError, match="xa.xmn1 at ss_hot"):
        evaluate(wires, [one_path("Metal1", (4, -1, 4.2, 1), "x")], LIMITS, currents)


# ==============================================================================
# Ratios and worst corner
# ==============================================================================

def test_ratio(wires):
    path = one_path("Metal1", (4, -1, 4.2, 1), "x", "xa.xmn1,xa.xmn2", 0.5)
    currents = {"tt": {"xa.xmn1": 0.3e-3, "xa.xmn2": 0.1e-3}}
    row, = evaluate(wires, [path], LIMITS, currents)
    assert row["limit"] == pytest.approx(0.4)
    assert row["current"]["tt"] == pytest.approx(0.2)
    assert row["ratios"]["tt"] == pytest.approx(0.5)


@pytest.mark.parametrize("first, second, expected", [(0.5, 0.7, "ss_hot"), (0.7, 0.5, "tt")])
def test_worst_corner(first, second, expected):
    assert worst({"tt": first, "ss_hot": second}) == (expected, 0.7)


@pytest.mark.parametrize("first, second, expected", [(1e-4, 3e-4, "ss_hot"), (3e-4, 1e-4, "tt")])
def test_worst_corner_of_a_path(wires, first, second, expected):
    currents = {"tt": {"xa.xmn1": first}, "ss_hot": {"xa.xmn1": second}}
    row, = evaluate(wires, [one_path("Via1", (29.9, -0.1, 31.5, 2), "-")], LIMITS, currents)
    assert row["worst"][0] == expected
    assert row["worst"][1] == pytest.approx(3e-4 * 1e3 / (12 * 0.4))


# ==============================================================================
# Command line
# ==============================================================================

def bench(folder, current_tt, current_hot):
    """A 0.4 um Metal1 wire and a 2 x 2 Via1 array, each carrying xa.xmn1."""
    write_gds(folder / "cell.gds", {"Metal1": [(0, 0, 10, 0.4)], "Via1": via_array(2, 0, 2, 2)})
    lines = [path_line("cell_wire", "Metal1", (4, -1, 4.2, 1), "x", "xa.xmn1", 1.0),
             path_line("cell_vias", "Via1", (1.9, -0.1, 3, 1), "-", "xa.xmn1", 1.0)]
    (folder / "cell.paths").write_text("\n".join(lines) + "\n")
    write_op(folder / "op" / "tt" / "op.txt", {"xa.xmn1": current_tt})
    write_op(folder / "op" / "ss_hot" / "op.txt", {"xa.xmn1": current_hot})
    write_lef(folder / "tech.lef", LIMITS)


def run(folder, *options):
    return subprocess.run(
        [sys.executable, str(ROOT / "layout" / "density.py"), "--op", str(folder / "op"),
         "--corners", "tt,ss_hot", "--lef", str(folder / "tech.lef"),
         "--out", str(folder / "density.rst"), *options, str(folder / "cell")],
        capture_output=True, text=True, timeout=120)


def test_run_passes(tmp_path):
    bench(tmp_path, 0.2e-3, -0.3e-3)
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    text = (tmp_path / "density.rst").read_text()
    assert text.startswith(".. Generated by layout/density.py")
    assert "cell_wire" in text and "0.750" in text and "ss_hot" in text
    assert "cell_vias" in done.stdout and "4 cuts" in done.stdout


def test_run_fails_above_limit(tmp_path):
    bench(tmp_path, 0.2e-3, 0.5e-3)
    done = run(tmp_path)
    assert done.returncode == 1
    assert "cell_wire (Metal1) carries 1.25 times its limit at ss_hot, above 1" in done.stderr
    assert "cell_vias" not in done.stderr


def test_run_bar_below_the_limit(tmp_path):
    # the wire at 0.75 of its limit at ss_hot passes a bar of 0.8 and fails 0.7
    bench(tmp_path, 0.2e-3, 0.3e-3)
    assert run(tmp_path, "--bar", "0.8").returncode == 0
    done = run(tmp_path, "--bar", "0.7")
    assert done.returncode == 1
    assert "cell_wire (Metal1) carries 0.75 times its limit at ss_hot, above 0.7" in done.stderr


@pytest.mark.parametrize("missing", ["cell.gds", "cell.paths", "tech.lef", "op/ss_hot/op.txt"])
def test_run_fails_on_missing_file(tmp_path, missing):
    bench(tmp_path, 0.2e-3, 0.3e-3)
    (tmp_path / missing).unlink()
    done = run(tmp_path)
    assert done.returncode == 1
    assert "file missing" in done.stderr
    assert not (tmp_path / "density.rst").exists()


def test_run_fails_on_undrawn_path(tmp_path):
    bench(tmp_path, 0.2e-3, 0.3e-3)
    with open(tmp_path / "cell.paths", "a") as paths:
        paths.write(path_line("cell_gap", "Metal2", (4, -1, 4.2, 1), "x", "xa.xmn1", 1.0) + "\n")
    done = run(tmp_path)
    assert done.returncode == 1
    assert "cell_gap: no Metal2 in the window" in done.stderr
