# ==============================================================================
# test_lef.py: pin reach and width of LEF abstracts
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from layout.density import read_paths  # noqa: E402
from layout.lef_check import LefError, check, main, read_lef  # noqa: E402

LIMITS = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0,
          "TopMetal1": 15.0, "TopMetal2": 16.0}

# 4 mA into vss at ff_cold, 1 mA at tt
CURRENTS = {"tt": {"xdut.xmn": 1e-3}, "ff_cold": {"xdut.xmn": 4e-3}}


def write_lef(folder, vss_rects, obstructions, name="cell"):
    """One macro with a vss pin and a signal pin a on Metal5."""
    lines = ["VERSION 5.7 ;", f"MACRO {name}", "  CLASS BLOCK ;", "  PIN a", "    USE SIGNAL ;",
             "    PORT", "      LAYER Metal5 ;", "        RECT 50.0 50.0 52.0 52.0 ;", "    END",
             "  END a", "  PIN vss", "    USE GROUND ;", "    PORT", "      LAYER Metal5 ;"]
    lines += [f"        RECT {x1} {y1} {x2} {y2} ;" for x1, y1, x2, y2 in vss_rects]
    lines += ["    END", "  END vss", "  OBS"]
    for layer, rects in obstructions.items():
        lines.append(f"      LAYER {layer} ;")
        lines += [f"        RECT {x1} {y1} {x2} {y2} ;" for x1, y1, x2, y2 in rects]
    lines += ["  END", f"END {name}", "END LIBRARY"]
    path = folder / f"{name}.lef"
    path.write_text("\n".join(lines) + "\n")
    return path


def write_paths(folder, name="cell", entry=True):
    path = folder / f"{name}.paths"
    lines = ["drain     Metal3 0 0 1 1 x xdut.xmn 1.0"]
    if entry:
        lines.append("pin_vss   Metal5 0 0 1 4 x xdut.xmn 1.0")
    path.write_text("\n".join(lines) + "\n")
    return read_paths(path)


# 4 um wide strap on Metal5 carries 8 mA
STRAP = [(0.0, 0.0, 40.0, 4.0)]


def test_good_pin_passes(tmp_path):
    lef = write_lef(tmp_path, STRAP, {"Metal5": [(0.0, 10.0, 40.0, 40.0)], "Metal4": [(0.0, 0.0, 40.0, 4.0)]})
    lines, failures = check(lef, write_paths(tmp_path), LIMITS, CURRENTS)
    assert failures == []
    vss = next(line for line in lines if line.startswith("cell.vss"))
    assert "4.00 um wide" in vss and "4.00 mA at ff_cold" in vss and "8.00 mA" in vss


def test_buried_pin_fails(tmp_path):
    # TopMetal1 obstruction over the whole strap, as Magic's hidden abstract wrote
    lef = write_lef(tmp_path, STRAP, {"TopMetal1": [(-1.0, -1.0, 60.0, 60.0)]})
    _, failures = check(lef, write_paths(tmp_path), LIMITS, CURRENTS)
    assert any("cell.vss: no shape free" in failure for failure in failures)
    assert any("cell.a: no shape free" in failure for failure in failures)


def test_pin_inside_its_own_layer_obstruction_fails(tmp_path):
    lef = write_lef(tmp_path, STRAP, {"Metal5": [(-1.0, -1.0, 60.0, 60.0)]})
    _, failures = check(lef, write_paths(tmp_path), LIMITS, CURRENTS)
    assert len(failures) == 2


def test_partly_covered_pin_passes(tmp_path):
    # the left half of the strap stays open from above: 19.5 x 3.5 um inside the margin
    lef = write_lef(tmp_path, STRAP, {"TopMetal1": [(20.0, -1.0, 60.0, 60.0)]})
    lines, failures = check(lef, write_paths(tmp_path), LIMITS, CURRENTS)
    assert [failure for failure in failures if "vss" in failure] == []
    assert any(line.startswith("cell.vss: 68.2 um2 free") for line in lines)


def test_obstruction_two_layers_up_does_not_bury(tmp_path):
    lef = write_lef(tmp_path, STRAP, {"TopMetal2": [(-1.0, -1.0, 60.0, 60.0)]})
    _, failures = check(lef, write_paths(tmp_path), LIMITS, CURRENTS)
    assert failures == []


def test_narrow_supply_pin_fails(tmp_path):
    # 1.5 um carries 3 mA against 4 mA at ff_cold; 2.5 um carries 5 mA
    for width, fails in ((1.5, True), (2.5, False)):
        lef = write_lef(tmp_path, [(0.0, 0.0, 40.0, width)], {})
        _, failures = check(lef, write_paths(tmp_path), LIMITS, CURRENTS)
        assert any("narrower than 4.00 mA at ff_cold" in failure for failure in failures) == fails


def test_worst_corner_in_either_order(tmp_path):
    lef = write_lef(tmp_path, [(0.0, 0.0, 40.0, 1.5)], {})
    for currents in (CURRENTS, dict(reversed(list(CURRENTS.items())))):
        _, failures = check(lef, write_paths(tmp_path), LIMITS, currents)
        assert any("at ff_cold" in failure for failure in failures)


def test_widest_strap_counts(tmp_path):
    # a thin tab beside a wide strap does not make the pin narrow
    lef = write_lef(tmp_path, [(0.0, 0.0, 40.0, 4.0), (60.0, 0.0, 61.0, 20.0)], {})
    _, failures = check(lef, write_paths(tmp_path), LIMITS, CURRENTS)
    assert failures == []


def test_supply_pin_without_entry_fails(tmp_path):
    lef = write_lef(tmp_path, STRAP, {})
    _, failures = check(lef, write_paths(tmp_path, entry=False), LIMITS, CURRENTS)
    assert failures == ["cell.vss: supply pin with no pin entry path 'pin_vss'"]


def test_garbled_or_missing_lef_fails(tmp_path):
    lef = write_lef(tmp_path, STRAP, {})
    lef.write_text(lef.read_text().replace("RECT 0.0 0.0 40.0 4.0 ;", "RECT 0.0 zero 40.0 4.0 ;"))
    with pytest.raises(LefError, match="not a 'RECT"):
        read_lef(lef)
    with pytest.raises(LefError, match="file missing"):
        read_lef(tmp_path / "none.lef")
    (tmp_path / "empty.lef").write_text("VERSION 5.7 ;\n")
    with pytest.raises(LefError, match="no MACRO"):
        read_lef(tmp_path / "empty.lef")


def test_command_line_fails_on_missing_op(tmp_path):
    write_lef(tmp_path, STRAP, {})
    write_paths(tmp_path)
    tech = tmp_path / "tech.lef"
    tech.write_text("".join(f"LAYER {layer}\n  DCCURRENTDENSITY AVERAGE {value} ;\nEND {layer}\n"
                            for layer, value in LIMITS.items()))
    status = main([str(tmp_path / "cell"), "--op", str(tmp_path / "op"), "--lef", str(tech),
                   "--corners", "tt"])
    assert status == 2
