import math
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "model"
MODEL = ROOT / "model" / "sram32x8_model.sv"
PARAMETERS = CASES / "tt_params.txt"

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")


def parameters(path=PARAMETERS):
    values = {}
    for line in path.read_text().splitlines():
        if line and not line.startswith("#"):
            key, value = (field.strip() for field in line.split("="))
            values[key] = float(value)
    return values


def sense_ns(p, side, overdrive_mv):
    points = [(p[f"sense{side}_mv_{k}"], p[f"sense{side}_ns_{k}"]) for k in range(int(p[f"sense{side}_points"]))]
    if overdrive_mv >= points[-1][0]:
        return points[-1][1]
    k = max([0] + [j for j in range(1, len(points) - 1) if overdrive_mv >= points[j][0]])
    (x0, y0), (x1, y1) = points[k], points[k + 1]
    return y0 + (math.log(overdrive_mv) - math.log(x0)) * (y1 - y0) / (math.log(x1) - math.log(x0))


def expected_read_one(p, margin, amps):
    """Access and differential of a stored 1 through column 0, from the model's equations."""
    window = p["wl_to_wlr_ns"] + p["tap_early_ns" if margin else "tap_normal_ns"] + p["tap_to_sae_ns"]
    dv_mv = p["kick0_mv"] + amps * (window - p["t0_ns"]) * 1e-9 / (p["c_blb_ff"] * 1e-15) * 1e3
    overdrive = dv_mv - p["offset_mv"]
    access = p["clk_to_wl_ns"] + window + sense_ns(p, 1, abs(overdrive)) + p["out_rise_ns"]
    return access, dv_mv, overdrive > 0


def run(tmp_path, params, weak_ua=1.0):
    binary = tmp_path / "plant.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(MODEL), str(CASES / "plant_tb.sv")],
                   check=True, capture_output=True, text=True)
    arguments = ["vvp", "-n", str(binary), f"+weak_ua={weak_ua}"]
    if params is not None:
        arguments.append(f"+sram_params={params}")
    done = subprocess.run(arguments, capture_output=True, text=True, timeout=60)
    return done, [line.split() for line in done.stdout.splitlines() if line.startswith(("read", "start"))]


def weak_current_ua(p):
    """A cell current that beats the column's offset in normal mode only."""
    need = []
    for margin in (0, 1):
        window = p["wl_to_wlr_ns"] + p["tap_early_ns" if margin else "tap_normal_ns"] + p["tap_to_sae_ns"]
        need.append((p["offset_mv"] - p["kick0_mv"]) * 1e-3 * p["c_blb_ff"] * 1e-15 / ((window - p["t0_ns"]) * 1e-9))
    assert 0 < need[0] < need[1]
    return 1e6 * math.sqrt(need[0] * need[1])


def test_write_then_read_at_the_expected_time(tmp_path):
    p = parameters()
    done, lines = run(tmp_path, PARAMETERS)
    assert done.returncode == 0, done.stdout + done.stderr
    assert lines[0] == ["start", "00"]
    for margin, line in zip((0, 1), lines[1:3]):
        access, dv_mv, correct = expected_read_one(p, margin, 1e-6 * p["cell_current_ua"])
        assert correct
        assert line[:3] == ["read", str(margin), "ff"]
        assert float(line[3]) == pytest.approx(access, abs=1e-4)
        assert float(line[4]) == pytest.approx(dv_mv, abs=1e-3)


def test_weak_cell_fails_only_in_margin_mode(tmp_path):
    p = parameters()
    weak = weak_current_ua(p)
    done, lines = run(tmp_path, PARAMETERS, weak)
    assert done.returncode == 0, done.stdout + done.stderr
    normal, margin = lines[3], lines[4]
    assert normal[:3] == ["read", "0", "ff"]
    assert margin[:3] == ["read", "1", "fb"]
    access, dv_mv, correct = expected_read_one(p, 0, 1e-6 * weak)
    assert correct and float(normal[3]) == pytest.approx(access, abs=1e-4)


def test_typed_in_defaults_read(tmp_path):
    done, lines = run(tmp_path, None)
    assert done.returncode == 0, done.stdout + done.stderr
    assert [line[2] for line in lines[1:3]] == ["ff", "ff"]


@pytest.mark.parametrize("change", ["drop t0_ns", "garble c_bl_ff", "add unknown", "missing file"])
def test_bad_parameter_file_is_fatal(tmp_path, change):
    text = PARAMETERS.read_text().splitlines()
    path = tmp_path / "params.txt"
    if change == "drop t0_ns":
        text = [line for line in text if not line.startswith("t0_ns")]
    elif change == "garble c_bl_ff":
        text = [("c_bl_ff = forty" if line.startswith("c_bl_ff") else line) for line in text]
    elif change == "add unknown":
        text.append("c_wordline_ff = 12")
    if change != "missing file":
        path.write_text("\n".join(text) + "\n")
    done, lines = run(tmp_path, path)
    assert done.returncode != 0 or "FATAL" in done.stdout + done.stderr
    assert not any(line[0] == "read" for line in lines)


def test_unselected_neighbour_opposite_data_works_against_the_read(tmp_path):
    p = parameters()
    binary = tmp_path / "read.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(MODEL), str(ROOT / "model" / "read_tb.sv")],
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(binary), f"+sram_params={PARAMETERS}"], capture_output=True, text=True,
                          timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    reads = [line.split() for line in done.stdout.splitlines() if line.startswith("read ")]
    amps = 1e-6 * p["cell_current_ua"]
    window = p["wl_to_wlr_ns"] + p["tap_normal_ns"] + p["tap_to_sae_ns"]
    develop = (window - p["t0_ns"]) * 1e-9 * 1e3
    # read 2 is 0xFF through column 0, with column 1 holding 0x00
    one = p["kick0_mv"] + (amps / (p["c_blb_ff"] * 1e-15) - amps / (p["c_cross_ff"] * 1e-15)) * develop
    # read 1 is 0x00 through column 1, with column 0 holding 0xFF
    zero = p["kick1_mv"] + (-amps / (p["c_bl_ff"] * 1e-15) + amps / (p["c_cross_ff"] * 1e-15)) * develop
    assert float(reads[1][5]) == pytest.approx(one, abs=1e-3)
    assert float(reads[0][5]) == pytest.approx(zero, abs=1e-3)
