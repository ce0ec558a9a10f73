import json
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).parent.parent
PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

# writes a GDS of rectangles, given as layer, datatype and corners in um
DRAW = """
import json, sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("t")
for (gds, dt, x0, y0, x1, y1) in json.loads(sys.argv[2]):
    top.shapes(layout.layer(gds, dt)).insert(db.DBox(x0, y0, x1, y1))
layout.write(sys.argv[1])
"""


def draw(path, shapes):
    subprocess.run([PYTHON, "-c", DRAW, str(path), json.dumps(shapes)], check=True)
    return path


def tie(x0, y0, x1, y1, contact=True):
    shapes = [(1, 0, x0, y0, x1, y1), (14, 0, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)]
    if contact:
        shapes.append((6, 0, x0 + 0.07, y0 + 0.07, x0 + 0.23, y0 + 0.23))
    return shapes


def check(path, *args):
    result = subprocess.run([PYTHON, str(ROOT / "layout" / "latchup.py"), str(path), *args],
                            capture_output=True, text=True)
    found = re.search(r"lies ([\d.]+) um from", result.stdout)
    parts = [tuple(map(float, m)) for m in
             re.findall(r"beyond [\d.]+ um: ([\d.]+) by ([\d.]+) um at \(([-\d.]+), ([-\d.]+)\)", result.stdout)]
    return result.returncode, float(found.group(1)) if found else None, parts


# an N+ active 50 um long with a contacted tie 2 um off each end: its middle is
# 27 um from both ties, and the part from 18 to 32 um is beyond 20 um
DEVICE = [(1, 0, 0, 0, 50, 2)]
END_TIES = tie(-3, 0, -2, 1) + tie(52, 0, 53, 1)


def test_long_device_with_end_ties_fails_in_its_middle(tmp_path):
    code, far, parts = check(draw(tmp_path / "ends.gds", DEVICE + END_TIES))
    assert code == 1
    assert abs(far - 27.0) < 0.05
    assert len(parts) == 1
    width, height, x, y = parts[0]
    assert abs(width - 14.0) < 0.1 and abs(height - 2.0) < 0.01
    assert abs(x - 25.0) < 0.05 and abs(y - 1.0) < 0.01


def test_tie_along_the_device_passes(tmp_path):
    strip = tie(-3, -3.0, 53, -2.4)
    code, far, parts = check(draw(tmp_path / "strip.gds", DEVICE + END_TIES + strip))
    assert code == 0 and parts == []
    # the top edge of the device is 4.4 um above the strip
    assert abs(far - 4.4) < 0.05


def test_reach_argument_is_applied(tmp_path):
    path = draw(tmp_path / "ends.gds", DEVICE + END_TIES)
    assert check(path, "27.5")[0] == 0
    assert check(path, "26.5")[0] == 1


def test_tie_without_contact_is_not_a_tie(tmp_path):
    strip = tie(-3, -3.0, 53, -2.4, contact=False)
    code, far, parts = check(draw(tmp_path / "open.gds", DEVICE + END_TIES + strip))
    assert code == 1 and abs(far - 27.0) < 0.05


def test_n_active_in_nwell_and_p_active_are_not_judged(tmp_path):
    # an N+ tap in NWell and a P+ active, each 60 um from any tie, and a short
    # N+ device beside its tie
    shapes = tie(0, 0, 1, 1) + [(1, 0, 3, 0, 5, 1), (31, 0, 58, -2, 66, 4), (1, 0, 60, 0, 62, 2),
                                (1, 0, 60, 10, 62, 12), (14, 0, 59.9, 9.9, 62.1, 12.1)]
    code, far, parts = check(draw(tmp_path / "others.gds", shapes))
    assert code == 0 and abs(far - 4.0) < 0.05


def test_the_farthest_of_two_devices_in_either_order(tmp_path):
    # one device whose far end is 31 um east of the tie, one 26 um west; the worst is 31 um
    east, west = (1, 0, 31, 0, 32, 1), (1, 0, -26, 0, -25, 1)
    for name, order in (("ew", [east, west]), ("we", [west, east])):
        code, far, parts = check(draw(tmp_path / f"{name}.gds", tie(0, 0, 1, 1) + order))
        assert code == 1 and abs(far - 31.0) < 0.05
        centres = sorted(x for _, _, x, _ in parts)
        assert len(centres) == 2 and abs(centres[0] + 25.5) < 0.01 and abs(centres[1] - 31.5) < 0.01


def test_missing_garbled_and_empty_layouts_fail(tmp_path):
    assert check(tmp_path / "none.gds")[0] == 2
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    assert check(garbled)[0] == 2
    # nothing to judge is not a pass
    assert check(draw(tmp_path / "ties_only.gds", tie(0, 0, 1, 1)))[0] == 2
    # N+ active without any tie fails
    assert check(draw(tmp_path / "no_tie.gds", DEVICE))[0] == 1
