"""Command bench of the macro model: block decks at the corner, the model in Icarus, and a
short transistor read of the whole macro, compared.

signoff runs it as bench model from the project root. By hand it needs the SIGNOFF_ variables
and SPICE_USERINIT_DIR of a signoff run folder.
"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches.command import Corner, SimulationError, children_cpu_s, run  # noqa: E402
from model import decks  # noqa: E402
from model.measure import (MeasureError, bisect_step, crossing, device_sigma_mv, error_pct,  # noqa: E402
                           input_sigma_mv, input_weight, inversion_from_gm_id, lag, least, linear_growth,
                           read_table, slope_capacitance, turn_on_lag, value_at, worst)
from sizing.avt_fit import Fit  # noqa: E402

MODEL = ROOT / "model" / "sram32x8_model.sv"
TESTBENCH = ROOT / "model" / "read_tb.sv"
BITS = 8

# Pair coefficients of our own fit (doc/avt_fit.md, sizing.avt_fit on build/avt/pairs.csv).
AVT_FIT = Fit(avt_mv_um=5.05, avt_error=0.12, abeta_pct_um=0.66, abeta_error=0.54,
              floor_pct=0.0, floor_error=0.47, points=18, chi2_per_dof=2.2)
# The fit covers sg13_lv_nmos only. PMOS take the kit's 2.2 mV um a device (3.1 mV um a
# pair) with the NMOS current-factor terms, as in the sense amplifier's offset budget.
PMOS_AVT_MV_UM = 3.1
# slope factor n of the nominal devices that sizing.pairs characterises, by length; other
# lengths and the PMOS take the 0.5 um figure, which only sets their small current-factor terms
SLOPE_BY_LENGTH = {0.25: 1.211, 0.5: 1.173}

PERIOD_NS = 7.0
HIGH_NS = 4.0
PATH_PERIOD_NS = 7.0
CAPACITANCE_UA = 12.0
SENSE_MV = (5, 10, 20, 50, 100, 200, 400)
WEIGHT_DEVICES = ("XM1", "XM2", "XM3", "XM4", "XM5", "XM6", "XM0", "XM7", "XM9")
MIRRORS = {"XM8": "XM7", "XM10": "XM9"}
GATE_STEP_MV = 10.0
# The schematic amplifier is exactly symmetric, so the range is off centre to keep
# every bisection step away from a split of exactly zero.
WEIGHT_RANGE_MV = (-30.0, 29.3)
WEIGHT_HALVINGS = 12


class BenchError(RuntimeError):
    pass


DECK_CPU_S = {}


def run_ngspice(corner, name, text):
    log, cpu = run(text, corner.folder, name)
    group = name.split("_")[0]
    DECK_CPU_S[group] = DECK_CPU_S.get(group, 0.0) + cpu
    return log


def printed(log, name):
    """The numbers that a reused bench printed as 'name = number'."""
    values = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", log, re.M)
    if not values:
        raise BenchError(f"the deck printed no {name}")
    try:
        return [float(value) for value in values]
    except ValueError:
        raise BenchError(f"{name} is not a number: {values}") from None


# block decks

def path_parameters(corner):
    text, edges = decks.path_deck(corner.header, corner.netlist, "path.txt", corner.vdd, PATH_PERIOD_NS)
    run_ngspice(corner, "path", text)
    table = read_table(corner.folder / "path.txt")
    time = table["time"] * 1e9
    half = corner.vdd / 2
    wordline = table[f"v(xdut.wl{decks.FAR_ROW})"]
    found = []
    for edge in edges:
        clock = crossing(time, table["v(clk)"], half, True, after=edge - 0.2)
        rise = crossing(time, wordline, half, True, after=clock)
        replica = crossing(time, table["v(xdut.wlr)"], half, True, after=clock)
        tap = crossing(time, table["v(xdut.tap)"], half, True, after=replica)
        sense = crossing(time, table["v(xdut.sae)"], half, True, after=tap)
        low = crossing(time, table["v(xdut.sae)"], 0.1 * corner.vdd, True, after=clock)
        high = crossing(time, table["v(xdut.sae)"], 0.9 * corner.vdd, True, after=low)
        start = crossing(time, wordline, 0.1 * corner.vdd, True, after=clock)
        end = crossing(time, wordline, 0.9 * corner.vdd, True, after=start)
        found.append(dict(clock=clock, wordline=rise, replica=replica, tap=tap, sense=sense,
                          sae_rise=(high - low) / 0.8, wordline_rise=(end - start) / 0.8))
    normal, margin = found
    current = table["i(v.xdut.xarray.vprobe)"] * 1e6
    parameters = {
        "clk_to_wl_ns": normal["wordline"] - normal["clock"],
        "wl_to_wlr_ns": normal["replica"] - normal["wordline"],
        "tap_normal_ns": normal["tap"] - normal["replica"],
        "tap_early_ns": margin["tap"] - margin["replica"],
        "tap_to_sae_ns": normal["sense"] - normal["tap"],
    }
    extra = {"tap_to_sae_early_ns": margin["sense"] - margin["tap"],
             "sae_rise_ns": normal["sae_rise"], "wl_rise_ns": normal["wordline_rise"]}
    return parameters, extra, (time, current, normal, margin, table)


def cell_current(corner):
    log = run_ngspice(corner, "cell", decks.reuse_deck("bitcell_read_current.sp", corner.header, corner.netlist))
    values = printed(log, "read_ua")
    if len(values) != 1 or values[0] <= 0:
        raise BenchError(f"cell read current {values} uA")
    return values[0]


def wordline_lag(corner, waves, current_ua):
    time, current, normal, margin, _ = waves
    lags = []
    for cycle in (normal, margin):
        baseline = (cycle["clock"] - 1.0, cycle["clock"] - 0.1)
        lags.append(turn_on_lag(time, current, cycle["wordline"], cycle["sense"], current_ua, baseline))
    return lags


def capacitance(corner):
    """Capacitance of each side and the unselected column's pull on the data-line
    differential under a known current, and the data line's lag behind its bitline."""
    text = decks.capacitance_deck(corner.header, corner.netlist, "capacitance.txt", CAPACITANCE_UA)
    run_ngspice(corner, "capacitance", text)
    table = read_table(corner.folder / "capacitance.txt")
    time = table["time"] * 1e9
    supply = value_at(time, table["v(vdd)"], 0.5)
    differential = table["v(xdut.dl)"] - table["v(xdut.dlb)"]
    # timed from 30 to 150 mV down, the range a read uses
    line = slope_capacitance(time, table["v(bl0)"], differential, CAPACITANCE_UA, 0.03, 0.15, supply, after=0.8)
    complement = -slope_capacitance(time, table["v(blb0)"], differential, CAPACITANCE_UA, 0.03, 0.15, supply,
                                    after=3.3)
    cross = slope_capacitance(time, table["v(bl1)"], differential, CAPACITANCE_UA, 0.03, 0.15, supply, after=5.8)
    mux = lag(time, table["v(bl0)"], table["v(xdut.dl)"], supply - 0.1, False, after=0.8)
    for name, value in (("dl", line), ("dlb", complement)):
        if not 5 < value < 500:
            raise BenchError(f"{name} capacitance {value:.1f} fF is not a bitline's")
    if not 0 <= mux < 0.5:
        raise BenchError(f"data line lags its bitline by {mux:.3f} ns")
    if cross <= 0:
        raise BenchError(f"the unselected column moves the data lines the wrong way ({cross:.0f} fF)")
    return dict(c_bl_ramp_ff=line, c_blb_ramp_ff=complement, t_mux_ns=mux), cross


def windows(timing):
    """Wordline 50% to SAE 50% in normal and in margin mode, as the model sums them."""
    shared = timing["wl_to_wlr_ns"] + timing["tap_to_sae_ns"]
    return shared + timing["tap_normal_ns"], shared + timing["tap_early_ns"]


def column_growth(corner, timing, waves, current_ua, cross_ff):
    """Effective capacitance of each side, the lag t0 and each column's start-up
    differential, from what the far cell builds at the two sense windows. The
    unselected column holds the opposite data, so its pull through cross_ff is added
    back to find each side's own capacitance."""
    normal, margin = windows(timing)
    time, _, cycle, _, table = waves
    start = cycle["clock"] - 1.0
    stop = cycle["wordline"] + normal + 0.1
    text = decks.column_deck(corner.header, corner.netlist, "column.txt",
                             decks.waveform_pwl(time, table[f"v(xdut.wl{decks.FAR_ROW})"], start, stop),
                             decks.waveform_pwl(time, table["v(xdut.pre_n)"], start, stop), stop - start)
    run_ngspice(corner, "column", text)
    column = read_table(corner.folder / "column.txt")
    local = column["time"] * 1e9
    rise = crossing(local, column["v(wl)"], corner.vdd / 2, True, after=0.5)
    found, kicks = {}, {}
    for slice_index in range(4):
        selected, reads = divmod(slice_index, 2)
        differential = 1e3 * (column[f"v(xs{slice_index}.dl)"] - column[f"v(xs{slice_index}.dlb)"])
        kick = value_at(local, differential, rise - 0.05)
        kicks.setdefault(selected, []).append(kick)
        points = [(window, value_at(local, differential, rise + window)) for window in (margin, normal)]
        if any((value > 0) != bool(reads) for _, value in points):
            raise BenchError(f"column {selected} reading {reads} built {points[0][1]:.1f} and {points[1][1]:.1f} mV")
        slope, zero = linear_growth(*[(t, v - kick) for t, v in points])
        own = 1.0 / (abs(slope) * 1e-3 / current_ua + 1.0 / cross_ff)
        found[slice_index] = (own, zero, points, kick)
    growth = dict(c_bl_ff=0.5 * (found[0][0] + found[2][0]), c_blb_ff=0.5 * (found[1][0] + found[3][0]),
                  t0_ns=sum(f[1] for f in found.values()) / 4,
                  kick0_mv=sum(kicks[0]) / 2, kick1_mv=sum(kicks[1]) / 2)
    return growth, found


def sense_curve(corner, sae_rise_ns):
    points = [sign * m for m in SENSE_MV for sign in (1, -1)]
    text = decks.sense_deck(corner.header, corner.netlist, "sense.txt", points, sae_rise_ns)
    run_ngspice(corner, "sense", text)
    table = read_table(corner.folder / "sense.txt")
    time = table["time"] * 1e9
    half = corner.vdd / 2
    curves = {1: [], 0: []}
    outputs = {1: [], 0: []}
    for k, millivolts in enumerate(points):
        reads = 1 if millivolts > 0 else 0
        sense = crossing(time, table[f"v(sae{k})"], half, True, after=0.5)
        before = sense - 0.05
        seen = 1e3 * (value_at(time, table[f"v(x{k}.dl)"], before) - value_at(time, table[f"v(x{k}.dlb)"], before))
        latch = crossing(time, table[f"v(x{k}.xsa_q)"], half, bool(reads), after=sense)
        out = crossing(time, table[f"v(dout{k})"], half, bool(reads), after=latch - 0.2)
        final = value_at(time, table[f"v(dout{k})"], time[-1])
        if (final > half) != bool(reads):
            raise BenchError(f"slice with {millivolts} mV read {1 - reads}")
        if seen * (1 if reads else -1) <= 0:
            raise BenchError(f"slice with {millivolts} mV saw {seen:.1f} mV at SAE")
        curves[reads].append((abs(seen), latch - sense))
        outputs[reads].append(out - latch)
    return curves, {reads: sum(values) / len(values) for reads, values in outputs.items()}


def systematic_offset(corner):
    log = run_ngspice(corner, "offset", decks.reuse_deck("offset.sp", corner.header, corner.netlist))
    values = printed(log, "offset_mv")
    if len(values) != 1:
        raise BenchError(f"offset bench printed {values}")
    return values[0]


def weights(corner, line_ff):
    """Each device's input weight, by bisection on every copy at once."""
    devices = decks.sense_amp_devices(decks.sense_amp_text(corner.netlist))
    missing = [name for name in WEIGHT_DEVICES if name not in devices]
    if missing:
        raise BenchError(f"sense_amp has no {', '.join(missing)}")
    names = ["nominal"] + list(WEIGHT_DEVICES)
    brackets = [WEIGHT_RANGE_MV for _ in names]
    probes = [f"@n.xsa0.{d.lower()}.n{devices[d][0]}[{q}]" for d in ("XM1", "XM3", "XM5") for q in ("ids", "gm")]
    probes.append("@n.xsa0.xm5.nsg13_lv_pmos[vth]")

    def decide(splits, name):
        text, _ = decks.weight_deck(corner.header, corner.netlist, f"{name}.txt", WEIGHT_DEVICES, splits,
                                    line_ff, GATE_STEP_MV, probes)
        run_ngspice(corner, name, text)
        table = read_table(corner.folder / f"{name}.txt")
        reads = []
        for k in range(len(names)):
            gap = table[f"v(xsa{k}.outdlb)"][-1] - table[f"v(xsa{k}.outdl)"][-1]
            # A split close to a copy's offset resolves late, so only the sign is read.
            if abs(gap) < 1e-3:
                raise BenchError(f"copy {names[k]} undecided at {splits[k]:.3f} mV")
            reads.append(gap > 0)
        return reads, table

    for step in range(2):
        ends = [bracket[step] for bracket in brackets]
        reads, _ = decide(ends, f"weights_end{step}")
        if any(read != bool(step) for read in reads):
            raise BenchError(f"a copy's offset lies outside {WEIGHT_RANGE_MV} mV")
    for step in range(WEIGHT_HALVINGS):
        middles = [0.5 * (low + high) for low, high in brackets]
        reads, _ = decide(middles, "weights_step")
        brackets = [bisect_step(low, high, read) for (low, high), read in zip(brackets, reads)]
    splits = [0.5 * (low + high) for low, high in brackets]
    _, table = decide(splits, "weights_final")

    # differential actually seen just before SAE, and the operating point for the fit
    time = table["time"] * 1e9
    sense = crossing(time, table["v(sae0)"], corner.vdd / 2, True, after=1.0)
    seen = [1e3 * (value_at(time, table[f"v(dl{k})"], sense - 0.02) - value_at(time, table[f"v(dlb{k})"], sense - 0.02))
            for k in range(len(names))]
    threshold = abs(value_at(time, table["@n.xsa0.xm5.nsg13_lv_pmos[vth]"], sense))
    mean = 0.5 * (table["v(xsa0.outdl)"] + table["v(xsa0.outdlb)"])
    end = crossing(time, mean, corner.vdd - threshold, False, after=sense)
    middle = 0.5 * (sense + end)
    weight = {name: input_weight(seen[k + 1], seen[0], GATE_STEP_MV) for k, name in enumerate(WEIGHT_DEVICES)}
    weight.update({mirror: weight[source] for mirror, source in MIRRORS.items()})
    points = {}
    for device in ("XM1", "XM3", "XM5"):
        model = devices[device][0]
        current = abs(value_at(time, table[f"@n.xsa0.{device.lower()}.n{model}[ids]"], middle))
        transconductance = abs(value_at(time, table[f"@n.xsa0.{device.lower()}.n{model}[gm]"], middle))
        if current <= 0 or transconductance <= 0:
            raise BenchError(f"{device} carries no current halfway through the integration")
        points[device] = transconductance / current
    return weight, points, devices, seen[0]


def predicted_sigma(corner, weight, gm_id, devices):
    partner = {"XM2": "XM1", "XM4": "XM3", "XM6": "XM5"}
    sigmas, levels = {}, {}
    for name in weight:
        model, width, length = devices[name]
        source = partner.get(name, name)
        slope = SLOPE_BY_LENGTH.get(length, SLOPE_BY_LENGTH[0.5])
        level = inversion_from_gm_id(gm_id[source], slope, corner.temp) if source in gm_id else 0.0
        levels[name] = level
        avt = PMOS_AVT_MV_UM if model.endswith("pmos") else None
        sigmas[name] = device_sigma_mv(AVT_FIT, width * length, level, slope, corner.temp, avt)
    return input_sigma_mv(weight, sigmas), sigmas, levels


# model and transistors

def write_parameters(corner, parameters, curves, outputs):
    lines = [f"# model parameters, {corner.name}, from the model bench's block decks"]
    lines += [f"{name} = {value:.6g}" for name, value in parameters.items()]
    for reads in (1, 0):
        points = sorted(curves[reads])
        lines.append(f"sense{reads}_points = {len(points)}")
        for k, (millivolts, delay) in enumerate(points):
            lines += [f"sense{reads}_mv_{k} = {millivolts:.6g}", f"sense{reads}_ns_{k} = {delay:.6g}"]
    lines += [f"out_rise_ns = {outputs[1]:.6g}", f"out_fall_ns = {outputs[0]:.6g}"]
    path = corner.folder / "model_params.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_model(corner, parameters_file):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")
    binary = corner.folder / "read_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(MODEL), str(TESTBENCH)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed: {build.stderr.strip()[:300]}")
    done = subprocess.run(["vvp", "-n", str(binary), f"+sram_params={parameters_file}"],
                          capture_output=True, text=True)
    (corner.folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout or "ERROR" in done.stdout:
        raise BenchError(f"model run failed: {(done.stdout + done.stderr).strip()[-300:]}")
    return parse_model_reads(done.stdout)


def parse_model_reads(text):
    """Lines 'read TM EXPECTED DOUT ACCESS_NS DV0 .. DV7' of the model testbench."""
    reads = []
    for line in text.splitlines():
        if not line.startswith("read "):
            continue
        fields = line.split()
        if len(fields) != 5 + BITS:
            raise BenchError(f"model printed {line!r}")
        try:
            tm, expected, dout = int(fields[1]), int(fields[2], 16), fields[3]
            access = float(fields[4])
            differentials = [float(value) for value in fields[5:]]
        except ValueError:
            raise BenchError(f"model printed {line!r}") from None
        reads.append(dict(tm=tm, expected=expected, dout=dout, access=access, dv=differentials))
    if len(reads) != 4:
        raise BenchError(f"model printed {len(reads)} reads, expected 4")
    return reads


def transistor_read(corner):
    text, edges, modes, expected = decks.read_deck(corner.header, corner.netlist, "read.txt", corner.vdd,
                                                   PERIOD_NS, HIGH_NS)
    run_ngspice(corner, "read", text)
    table = read_table(corner.folder / "read.txt")
    return read_figures(table, edges, modes, expected, corner.vdd)


def read_figures(table, edges, modes, expected, vdd):
    """Access (worst bit and edge, normal mode) and each bit's differential at SAE 50%."""
    time = table["time"] * 1e9
    half = vdd / 2
    reads = []
    for k, edge in enumerate(edges):
        clock = crossing(time, table["v(clk)"], half, True, after=edge - 0.2)
        sense = crossing(time, table["v(xdut.sae)"], half, True, after=clock)
        access, differentials = [], []
        for b in range(BITS):
            bit = (expected[k] >> b) & 1
            out = crossing(time, table[f"v(dout{b})"], half, bool(bit), after=clock)
            if out > clock + PERIOD_NS:
                raise MeasureError(f"DOUT{b} of read {k} moved only after the next edge")
            access.append(out - clock)
            differentials.append(1e3 * (value_at(time, table[f"v(xdut.xs{b}.dl)"], sense)
                                        - value_at(time, table[f"v(xdut.xs{b}.dlb)"], sense)))
            if (differentials[-1] > 0) != bool(bit):
                raise MeasureError(f"bit {b} of read {k} has {differentials[-1]:.1f} mV against its data")
        reads.append(dict(tm=modes[k], expected=expected[k], access=access, dv=differentials))
    return reads


def compare(model_reads, transistor_reads):
    """Figures of the model against the transistors, read by read and bit by bit."""
    figures = {}
    normal = [r for r in transistor_reads if r["tm"] == 0]
    figures["access_transistor_ns"] = worst(a for r in normal for a in r["access"])
    figures["access_ns"] = worst(r["access"] for r in model_reads if r["tm"] == 0)
    figures["access_error_pct"] = error_pct(figures["access_ns"], figures["access_transistor_ns"])

    def pairs(reads):
        by = {}
        for r in reads:
            by.setdefault(r["expected"], {})[r["tm"]] = r["dv"]
        return by

    model_by, transistor_by = pairs(model_reads), pairs(transistor_reads)
    if set(model_by) != set(transistor_by) or any(set(v) != {0, 1} for v in model_by.values()):
        raise MeasureError("model and transistor reads do not pair up")
    normal_mv, margin_pct, normal_tr, margin_tr, margin_error, normal_error = [], [], [], [], [], []
    for data in sorted(model_by):
        model_normal, model_margin = model_by[data][0], model_by[data][1]
        for b in range(BITS):
            tr_normal, tr_margin = transistor_by[data][0][b], transistor_by[data][1][b]
            normal_mv.append(abs(model_normal[b]))
            margin_pct.append(100 * model_margin[b] / model_normal[b])
            normal_tr.append(abs(tr_normal))
            margin_tr.append(100 * tr_margin / tr_normal)
            margin_error.append(error_pct(model_margin[b], tr_margin))
            normal_error.append(error_pct(model_normal[b], tr_normal))
    figures["dv_normal_mv"] = least(normal_mv)
    figures["dv_margin_pct"] = [least(margin_pct), worst(margin_pct)]
    figures["dv_normal_transistor_mv"] = least(normal_tr)
    figures["dv_margin_transistor_pct"] = [least(margin_tr), worst(margin_tr)]
    figures["margin_dv_error_pct"] = worst(margin_error)
    figures["normal_dv_error_pct"] = worst(normal_error)
    return figures


def main():
    corner = Corner()

    timing, extra, waves = path_parameters(corner)
    current = cell_current(corner)
    turn_on, turn_on_margin = wordline_lag(corner, waves, current)
    ramps, cross = capacitance(corner)
    growth, columns = column_growth(corner, timing, waves, current, cross)
    curves, outputs = sense_curve(corner, extra["sae_rise_ns"])
    offset = systematic_offset(corner)
    weight, gm_id, devices, nominal_seen = weights(corner, 0.5 * (growth["c_bl_ff"] + growth["c_blb_ff"]))
    sigma, sigmas, levels = predicted_sigma(corner, weight, gm_id, devices)

    parameters = dict(timing, cell_current_ua=current, **growth, c_cross_ff=cross, offset_mv=offset,
                      offset_sigma_mv=sigma)
    model_reads = run_model(corner, write_parameters(corner, parameters, curves, outputs))
    known = all(re.fullmatch(r"[0-9a-fA-F]{2}", r["dout"]) for r in model_reads)
    errors = [r for r in model_reads if not known or int(r["dout"], 16) != r["expected"]]
    figures = compare(model_reads, transistor_read(corner))

    for name, value in figures.items():
        for item in (value if isinstance(value, list) else [value]):
            print(f"{name} = {item:.4g}")
    print(f"model_read_errors = {len(errors)}")
    for name, value in {**parameters, **extra, **ramps}.items():
        print(f"{name} = {value:.4g}")
    print(f"t0_current_ns = {turn_on:.4g}")
    print(f"t0_current_margin_ns = {turn_on_margin:.4g}")
    for slice_index, (capacitance_ff, zero, points, kick) in columns.items():
        selected, reads = divmod(slice_index, 2)
        print(f"column {selected} reading {reads}: " + ", ".join(f"{mv:.1f} mV at {ns:.3f} ns" for ns, mv in points)
              + f", {kick:.1f} mV before the wordline, t0 {zero:.4f} ns, {capacitance_ff:.2f} fF")
    print(f"out_rise_ns = {outputs[1]:.4g}")
    print(f"out_fall_ns = {outputs[0]:.4g}")
    for reads in (1, 0):
        for millivolts, delay in sorted(curves[reads]):
            print(f"sense{reads} {millivolts:.1f} mV: {delay:.4f} ns")
    print(f"offset_weights_nominal_mv = {nominal_seen:.4g}")
    for name in sorted(weight, key=lambda n: int(n[2:])):
        print(f"weight_{name.lower()} = {weight[name]:.4g}")
        print(f"sigma_{name.lower()}_mv = {sigmas[name]:.4g}")
    for name in ("XM1", "XM3", "XM5"):
        print(f"inversion_{name.lower()} = {levels[name]:.4g}")
        print(f"gm_id_{name.lower()} = {gm_id[name]:.4g}")
    for group, seconds in DECK_CPU_S.items():
        print(f"cpu {group}: {seconds:.1f} s")
    print(f"cpu_s = {children_cpu_s():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, SimulationError, MeasureError, decks.DeckError, OSError) as error:
        sys.exit(f"model bench: {error}")
