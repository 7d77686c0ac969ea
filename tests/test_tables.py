import importlib.util
import math
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("make_tables", ROOT / "scripts" / "make_tables.py")
make_tables = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(make_tables)

CASES = ROOT / "tests" / "cases" / "tables"


def band_ends(middle, gain, span=0.4):
    """Band ends (GHz) around a mid frequency whose slope over the span is gain times the mid frequency."""
    ratio = (gain * span + math.sqrt((gain * span) ** 2 + 4)) / 2
    return middle / ratio, middle * ratio


def figures(speeds=None, gains=None, windows=None):
    speeds = speeds or {"tt": 1.0, "ss": 1.0, "ff": 1.0}
    gains = gains or [0.5] * 16
    windows = windows or {}
    lines = [
        "run bench a bench run",
        "design 24e-6 3e9 6e9 bench",
    ]
    for corner in ("tt", "ss", "ff"):
        lines.append(f"supply {corner} 0.7")
        for band in range(16):
            bottom, top = band_ends(speeds[corner] * 8 * 0.9 ** band, gains[band])
            lines.append(f"band {corner} {band} {bottom:.9f} {top:.9f} bench")
        for rate in ("4.8", "5.6", "6.4"):
            low, high = windows.get((corner, rate), (0, 63))
            lines.append(f"window {corner} {rate} {low} {high} bench")
    return "\n".join(lines) + "\n"


def icp_codes(text):
    return [int(code) for code in re.findall(r"4'd\d+: return 4'd(\d+);", text)]


def preset_codes(text):
    table = {}
    for rate, band, code in re.findall(r"\{2'd(\d), 4'd(\d+)\}: return 6'd(\d+);", text):
        table[int(rate), int(band)] = int(code)
    return table


def test_pump_code_holds_icp_times_relative_gain():
    # design point 24 uA x 3 GHz/V / 6 GHz = 12 uA/V; a band of gain 12 / (15 + 3k) per volt needs code k
    gains = [12 / (15 + 3 * code) for code in range(16)]
    assert icp_codes(make_tables.generate(figures(gains=gains))) == list(range(16))


def test_pump_code_follows_its_own_band_in_both_orders():
    gains = [0.5] * 16
    gains[2], gains[11] = 12 / 18, 12 / 60
    codes = icp_codes(make_tables.generate(figures(gains=gains)))
    assert codes[2] == 1 and codes[11] == 15
    assert codes[0] == 3 and codes[15] == 3
    gains[2], gains[11] = gains[11], gains[2]
    codes = icp_codes(make_tables.generate(figures(gains=gains)))
    assert codes[2] == 15 and codes[11] == 1


def test_preset_interpolates_window_centres_by_band_found():
    # 6.4 GHz lands at band 0 (ss), 2 (tt) and 8 (ff) at mid control
    speeds = {"ss": 0.8, "tt": 0.8 / 0.9 ** 2, "ff": 0.8 / 0.9 ** 8}
    windows = {("ss", "6.4"): (20, 60), ("tt", "6.4"): (10, 30), ("ff", "6.4"): (5, 15)}
    table = preset_codes(make_tables.generate(figures(speeds=speeds, windows=windows)))
    assert len(table) == 48
    assert [table[2, band] for band in (0, 1, 2, 5, 8, 15)] == [40, 30, 20, 15, 10, 10]
    assert all(table[rate, band] == 32 for rate in (0, 1) for band in range(16))


def test_preset_outside_a_corner_window_fails():
    speeds = {"ss": 0.8, "tt": 0.8 / 0.9 ** 2, "ff": 0.8 / 0.9 ** 8}
    windows = {("ss", "6.4"): (20, 60), ("tt", "6.4"): (10, 30), ("ff", "6.4"): (5, 8)}
    # wide bands, so band 7 also brackets 6.4 GHz at ff and its preset (9) misses the window
    make_tables.generate(figures(speeds=speeds, windows=windows))
    with pytest.raises(make_tables.TableError, match="preset 9 for band 7"):
        make_tables.generate(figures(speeds=speeds, gains=[0.8] * 16, windows=windows))


@pytest.mark.parametrize("change, message", [
    (lambda text: text + "band tt 3 oops 5.0 bench\n", "not a number"),
    (lambda text: text + "bandwidth tt 3\n", "cannot read"),
    (lambda text: text.replace("band ff 7 ", "# band ff 7 "), "band 7 missing at ff"),
    (lambda text: text.replace("window ss 5.6 0 63", "window ss 5.6 40 12"), "out of order"),
    (lambda text: text.replace("window tt 4.8 0 63 bench", "window tt 4.8 0 63 other"), "not listed"),
    (lambda text: text.replace("design 24e-6 3e9 6e9 bench", ""), "no design"),
    (lambda text: text.replace("supply ss 0.7", ""), "no supply at ss"),
    (lambda text: text + "band tt 16 1 2 bench\n", "out of range"),
])
def test_garbled_figures_fail(change, message):
    with pytest.raises(make_tables.TableError, match=message):
        make_tables.generate(change(figures()))


def test_swapped_band_ends_fail():
    text = figures()
    line = next(line for line in text.splitlines() if line.startswith("band tt 4 "))
    fields = line.split()
    fields[3], fields[4] = fields[4], fields[3]
    with pytest.raises(make_tables.TableError, match="not ascending"):
        make_tables.generate(text.replace(line, " ".join(fields)))


def test_main_fails_on_a_missing_or_garbled_input_and_writes_nothing(tmp_path):
    output = tmp_path / "tables.sv"
    assert make_tables.main(["--input", str(tmp_path / "absent.txt"), "--output", str(output)]) == 1
    garbled = CASES / "garbled_figures.txt"
    assert make_tables.main(["--input", str(garbled), "--output", str(output)]) == 1
    assert not output.exists()


def test_committed_tables_match_their_figures():
    text = make_tables.generate((ROOT / "scripts" / "table_figures.txt").read_text())
    assert (ROOT / "rtl" / "rouqa_tables.sv").read_text() == text
