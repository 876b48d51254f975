"""ngspice decks of the model bench, each written for one corner's header and netlist."""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "cells"))
import gen_array  # noqa: E402

ROWS = 16
BITS = 8
FAR_ROW = 15
INPUT_EDGE_NS = 0.05
INPUT_DELAY_NS = 0.125


class DeckError(RuntimeError):
    pass


def head(title, header, netlist, extra=()):
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in extra]
    return lines


def control(saves, table, analysis, extra=()):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            "option numdgt=12", "save " + " ".join(saves), analysis, *extra,
            f"wrdata {table} " + " ".join(saves), ".endc", ".end", ""]


def array_wire_ff():
    """Bitline and wordline wire of one column and one row, from the array's generator."""
    return gen_array.bitline_ff(), gen_array.wordline_ff()


def pwl(points):
    return "pwl(" + " ".join(f"{t:.4f}n {v:.4g}" for t, v in points) + ")"


def level_pwl(levels, edges, vdd):
    """Input that takes levels[k] for the edge edges[k], changing just after the edge before."""
    points = [(0.0, levels[0] * vdd)]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            start = edges[k - 1] + INPUT_DELAY_NS
            points += [(start, levels[k - 1] * vdd), (start + INPUT_EDGE_NS, levels[k] * vdd)]
    return pwl(points)


def macro_sources(cycles, first_edge, period, high, vdd):
    """CLK through 200 Ohm and the inputs through 1 kOhm, as on the read bench."""
    edges = [first_edge + k * period for k in range(len(cycles))]
    clock = [(0.0, 0.0)]
    for edge in edges:
        clock += [(edge - INPUT_EDGE_NS / 2, 0.0), (edge + INPUT_EDGE_NS / 2, vdd),
                  (edge + high - INPUT_EDGE_NS / 2, vdd), (edge + high + INPUT_EDGE_NS / 2, 0.0)]
    lines = [f"vclk clk_src 0 {pwl(clock)}", "rclk clk_src clk 200"]
    signals = {f"a{i}": [(c["addr"] >> i) & 1 for c in cycles] for i in range(5)}
    signals.update({f"din{i}": [(c["din"] >> i) & 1 for c in cycles] for i in range(BITS)})
    signals["we"] = [c["we"] for c in cycles]
    signals["tm"] = [c["tm"] for c in cycles]
    for name, levels in signals.items():
        lines += [f"v{name} {name}_src 0 {level_pwl(levels, edges, vdd)}", f"r{name} {name}_src {name} 1k"]
    return lines, edges


def macro_instance():
    pins = ("clk a0 a1 a2 a3 a4 " + " ".join(f"din{b}" for b in range(BITS)) + " we tm "
            + " ".join(f"dout{b}" for b in range(BITS)))
    lines = [f"xdut {pins} vdd 0 sram32x8"]
    lines += [f"cl{b} dout{b} 0 10f" for b in range(BITS)]
    return lines


def light_array():
    """The array with only the far row, whose last cell has its bitlines held at VDD
    through zero-volt sources so that its current can be watched."""
    bitline_ff, wordline_ff = array_wire_ff()
    columns = range(ROWS)
    lines = [".subckt array " + " ".join(f"BL{c}" for c in columns),
             "+ " + " ".join(f"BLB{c}" for c in columns),
             "+ " + " ".join(f"WL{r}" for r in range(ROWS)) + " VDD VSS"]
    for c in range(ROWS - 1):
        lines.append(f"xr{FAR_ROW}c{c} BL{c} BLB{c} WL{FAR_ROW} VDD VSS bitcell")
    last = ROWS - 1
    lines += [f"vprobe VDD probe_bl 0", f"vprobeb VDD probe_blb 0",
              f"xr{FAR_ROW}c{last} probe_bl probe_blb WL{FAR_ROW} VDD VSS bitcell"]
    for c in columns:
        lines += [f"cbl{c} BL{c} VSS {bitline_ff:g}f", f"cblb{c} BLB{c} VSS {bitline_ff:g}f"]
    # The other rows' 32 access gates are about as much again as their wire.
    for r in range(ROWS):
        load = wordline_ff if r == FAR_ROW else 2 * wordline_ff
        lines.append(f"cwl{r} WL{r} VSS {load:g}f")
    lines.append(".ends array")
    return lines


def far_row_ic(prefix):
    """Checkerboard .ic of the far row only."""
    line = gen_array.ic_lines("checker", prefix)[FAR_ROW]
    return [line]


def path_deck(header, netlist, table, vdd, period):
    """Decoder, driver and chain: one normal read and one margin read of the far row."""
    far = (FAR_ROW << 1) | 1
    cycles = [dict(addr=far, we=0, tm=0, din=0), dict(addr=far, we=0, tm=1, din=0)]
    sources, edges = macro_sources(cycles, 2.0, period, period / 2, vdd)
    lines = head("* model bench: clock to wordline, replica wordline, chain taps and SAE",
                 header, netlist, [ROOT / "cells" / "sram32x8.sp", ROOT / "benches" / "top_wire.inc"])
    lines += ["vsupply vdd 0 {vdd}", *macro_instance(), *light_array(), *sources,
              *far_row_ic("xdut.xarray")]
    # At reltol 1e-3 SAE moved by up to 14 ps against 1e-4 (fs_cold), a tenth of the margin
    # window, so the path deck, which sets the model's windows, runs at 1e-4.
    lines.append(".options method=gear reltol=1e-4 klu")
    saves = ["v(clk)", f"v(xdut.wl{FAR_ROW})", "v(xdut.wlr)", "v(xdut.tap)", "v(xdut.sae)",
             "i(v.xdut.xarray.vprobe)", "i(v.xdut.xarray.vprobeb)", "v(xdut.pre_n)"]
    stop = edges[-1] + period / 2
    lines += control(saves, table, f"tran 5p {stop:.3f}n 0 20p uic")
    return "\n".join(lines), edges


def reuse_deck(bench, header, netlist):
    """A project bench with its own cell includes replaced by the corner's header and netlist."""
    text = (ROOT / "benches" / bench).read_text().splitlines()
    if not text:
        raise DeckError(f"benches/{bench} is empty")
    kept = [line for line in text[1:] if not re.match(r"\.include \.\./cells/", line, re.I)]
    return "\n".join([text[0], f".include {header}", f".include {netlist}", *kept, ""])


def capacitance_deck(header, netlist, table, current_ua):
    """Bitlines and data lines of one slice, column 0 selected: a known current into BL0,
    then BLB0, then the unselected column's BL1, each after a precharge."""
    bitline_ff, _ = array_wire_ff()
    lines = head("* model bench: bitline and data-line capacitance at bias", header, netlist)
    lines += ["vdd vdd 0 {vdd}",
              "vpre pre_src 0 pwl(0 0 0.5n 0 0.55n {vdd} 2.5n {vdd} 2.55n 0 3n 0 3.05n {vdd}"
              " 5n {vdd} 5.05n 0 5.5n 0 5.55n {vdd})",
              "rpre pre_src pre_n 200",
              "vsel0 sel0 0 {vdd}", "vsel0n sel0_n 0 0", "vsel1 sel1 0 0", "vsel1n sel1_n 0 {vdd}",
              "vwden wden 0 0", "vd d 0 0", "vsae sae 0 0",
              "xdut bl0 blb0 bl1 blb1 pre_n sel0 sel0_n sel1 sel1_n d wden sae dout vdd 0 column_slice",
              "cdout dout 0 10f"]
    states, starts = [], []
    for column in (0, 1):
        lines += [f"cbl{column} bl{column} 0 {bitline_ff:g}f", f"cblb{column} blb{column} 0 {bitline_ff:g}f"]
        starts.append(f"v(bl{column})={{vdd}} v(blb{column})={{vdd}}")
        for r in range(ROWS):
            cell = f"xcell{column}_{r}"
            lines.append(f"{cell} bl{column} blb{column} 0 vdd 0 bitcell")
            high, low = ("{vdd}", "0") if (r + column) % 2 else ("0", "{vdd}")
            states.append(f"v({cell}.q)={high} v({cell}.qb)={low}")
    lines.append(".ic " + " ".join(states))
    lines.append(".ic " + " ".join(starts) + " v(xdut.dl)={vdd} v(xdut.dlb)={vdd}")
    amps = current_ua * 1e-6
    for name, node, start in (("ibl", "bl0", 0.8), ("iblb", "blb0", 3.3), ("iother", "bl1", 5.8)):
        lines.append(f"{name} {node} 0 pwl(0 0 {start}n 0 {start + 0.01:g}n {amps:g}"
                     f" {start + 1:g}n {amps:g} {start + 1.01:g}n 0)")
    lines.append(".options method=gear reltol=1e-4")
    saves = ["v(vdd)", "v(bl0)", "v(blb0)", "v(bl1)", "v(xdut.dl)", "v(xdut.dlb)"]
    lines += control(saves, table, "tran 2p 6.9n 0 10p uic")
    return "\n".join(lines)


def waveform_pwl(time_ns, values, start_ns, stop_ns, points=120):
    """A PWL copy of a simulated waveform between two times, shifted to start at 0."""
    grid = np.linspace(start_ns, stop_ns, points)
    samples = np.interp(grid, time_ns, values)
    return pwl([(t - start_ns, v) for t, v in zip(grid, samples)])


def column_deck(header, netlist, table, wordline_pwl, precharge_pwl, stop_ns):
    """Four slices with both their columns of cells, the far row's wordline and PRE_N
    copied from the path deck. Slices 0 and 1 read a 0 and a 1 through column 0, slices
    2 and 3 through column 1, and each unselected column holds the opposite, as in the
    checkerboard."""
    bitline_ff, _ = array_wire_ff()
    lines = head("* model bench: bitline differential growth of one column pair", header, netlist)
    lines += ["vdd vdd 0 {vdd}", f"vpre pre_n 0 {precharge_pwl}", f"vwl wl 0 {wordline_pwl}",
              "vwden wden 0 0", "vd d 0 0", "vsae sae 0 0",
              "von on 0 {vdd}", "voff off 0 0"]
    states, starts = [], []
    saves = ["v(vdd)", "v(wl)"]
    for slice_index in range(4):
        prefix = f"s{slice_index}"
        selected = slice_index // 2
        reads = slice_index % 2
        selects = "on off off on" if selected == 0 else "off on on off"
        lines += [f"x{prefix} {prefix}bl0 {prefix}blb0 {prefix}bl1 {prefix}blb1 pre_n {selects}"
                  f" d wden sae {prefix}dout vdd 0 column_slice", f"c{prefix}dout {prefix}dout 0 10f"]
        starts.append(f"v(x{prefix}.dl)={{vdd}} v(x{prefix}.dlb)={{vdd}}")
        for column in (0, 1):
            bl, blb = f"{prefix}bl{column}", f"{prefix}blb{column}"
            lines += [f"c{bl} {bl} 0 {bitline_ff:g}f", f"c{blb} {blb} 0 {bitline_ff:g}f"]
            starts.append(f"v({bl})={{vdd}} v({blb})={{vdd}}")
            for r in range(ROWS):
                cell = f"x{prefix}c{column}r{r}"
                gate = "wl" if r == FAR_ROW else "0"
                lines.append(f"{cell} {bl} {blb} {gate} vdd 0 bitcell")
                bit = (r + FAR_ROW + reads + (column != selected)) % 2
                high, low = ("{vdd}", "0") if bit else ("0", "{vdd}")
                states.append(f"v({cell}.q)={high} v({cell}.qb)={low}")
        saves += [f"v(x{prefix}.dl)", f"v(x{prefix}.dlb)"]
    lines.append(".ic " + " ".join(states))
    lines.append(".ic " + " ".join(starts))
    lines.append(".options method=gear reltol=1e-4")
    lines += control(saves, table, f"tran 2p {stop_ns:.3f}n 0 10p uic")
    return "\n".join(lines)


def sense_deck(header, netlist, table, differentials_mv, sae_rise_ns):
    """One extracted slice a differential, bitlines held through 2 kOhm, SAE at 1 ns."""
    lines = head("* model bench: SAE to latch and latch to DOUT against the differential",
                 header, netlist)
    lines += ["vdd vdd 0 {vdd}", "vpre pre_n 0 {vdd}", "vsel0 sel0 0 {vdd}", "vsel0n sel0_n 0 0",
              "vsel1 sel1 0 0", "vsel1n sel1_n 0 {vdd}", "vwden wden 0 0", "vd d 0 0",
              "vidle idle_bl 0 {vdd}", "vidleb idle_blb 0 {vdd}",
              f"vsae sae_src 0 pwl(0 0 1n 0 {1 + sae_rise_ns:.4f}n {{vdd}})"]
    ics = []
    saves = ["v(vdd)"]
    for k, millivolts in enumerate(differentials_mv):
        volts = abs(millivolts) * 1e-3
        bl, blb = ("{vdd}", f"{{vdd-{volts:g}}}") if millivolts > 0 else (f"{{vdd-{volts:g}}}", "{vdd}")
        lines += [f"vin{k} in{k}_src 0 {bl}", f"vinb{k} inb{k}_src 0 {blb}",
                  f"rin{k} in{k}_src in{k} 2k", f"rinb{k} inb{k}_src inb{k} 2k",
                  f"cin{k} in{k} 0 40f", f"cinb{k} inb{k} 0 40f",
                  f"rsae{k} sae_src sae{k} 200",
                  f"x{k} in{k} inb{k} idle_bl idle_blb pre_n sel0 sel0_n sel1 sel1_n d wden sae{k} dout{k} vdd 0 column_slice",
                  f"cdout{k} dout{k} 0 10f"]
        start = "0" if millivolts > 0 else "{vdd}"
        other = "{vdd}" if millivolts > 0 else "0"
        ics.append(f".ic v(in{k})={bl} v(inb{k})={blb} v(x{k}.dl)={bl} v(x{k}.dlb)={blb}"
                   f" v(x{k}.xsa_q)={start} v(x{k}.xsa_qb)={other}")
        saves += [f"v(sae{k})", f"v(x{k}.dl)", f"v(x{k}.dlb)", f"v(x{k}.xsa_q)", f"v(dout{k})"]
    lines += ics + [".options method=gear reltol=1e-4"]
    lines += control(saves, table, "tran 2p 4n 0 10p uic")
    return "\n".join(lines)


GATE_DEVICE = re.compile(r"^(XM\d+) (\S+) (\S+) (\S+) (\S+) (sg13_lv_[np]mos) (.*)$", re.I)


def sense_amp_text(netlist):
    """The sense_amp subcircuit of the corner's netlist."""
    text = Path(netlist).read_text()
    found = re.search(r"^\.subckt sense_amp .*?^\.ends sense_amp\s*$", text, re.M | re.S | re.I)
    if not found:
        raise DeckError(f"{netlist} has no sense_amp subcircuit")
    return found.group(0)


def sense_amp_devices(text):
    """Name, model, W and L (um) of each transistor of a subcircuit text."""
    devices = {}
    for line in text.splitlines():
        match = GATE_DEVICE.match(line.strip())
        if match:
            width = re.search(r"\bw=([0-9.]+)u", match.group(7))
            length = re.search(r"\bl=([0-9.]+)u", match.group(7))
            if not width or not length:
                raise DeckError(f"no w or l on {line.strip()}")
            devices[match.group(1).upper()] = (match.group(6).lower(), float(width.group(1)),
                                               float(length.group(1)))
    if not devices:
        raise DeckError("no transistors in the sense_amp subcircuit")
    return devices


def shifted_sense_amp(text, device, name):
    """A copy of the sense amplifier with a source in series with one device's gate,
    whose value is the parameter gate_step."""
    lines = []
    found = False
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.lower().startswith(".subckt sense_amp"):
            line = re.sub(r"sense_amp", name, line, count=1, flags=re.I)
        elif stripped.lower().startswith(".ends"):
            line = f".ends {name}"
        else:
            match = GATE_DEVICE.match(stripped)
            if match and match.group(1).upper() == device:
                instance, drain, gate, source, bulk, model, rest = match.groups()
                lines.append(f"vshift {instance}_gate {gate} {{gate_step}}")
                line = f"{instance} {drain} {instance}_gate {source} {bulk} {model} {rest}"
                found = True
        lines.append(line)
    if not found:
        raise DeckError(f"no device {device} in the sense_amp subcircuit")
    return "\n".join(lines)


def weight_deck(header, netlist, table, devices, splits_mv, line_ff, step_mv, probes):
    """The nominal sense amplifier and one copy a shifted device, inputs floating on the
    measured line capacitance as in the offset testbench; splits_mv[k] is copy k's
    programmed differential."""
    text = sense_amp_text(netlist)
    names = ["nominal"] + list(devices)
    if len(splits_mv) != len(names):
        raise DeckError("one split a copy")
    lines = head("* model bench: input weights of the sense amplifier's devices", header, netlist)
    lines += [f".param gate_step={step_mv * 1e-3:g}", f".param cline={line_ff:g}f",
              ".param vdrop=50m", ".param tdis=0.85n"]
    for device in devices:
        lines.append(shifted_sense_amp(text, device, f"sense_amp_{device.lower()}"))
    lines += ["vdd vdd 0 {vdd}",
              "vpre pre_src 0 pwl(0 0 0.5n 0 0.55n {vdd})", "rpre pre_src pre_n 200",
              "vsaein saein_src 0 pwl(0 {vdd} 1.45n {vdd} 1.5n 0)", "rsaein saein_src saein 200"]
    saves = ["v(vdd)"]
    for k, name in enumerate(names):
        cell = "sense_amp" if name == "nominal" else f"sense_amp_{name.lower()}"
        split = splits_mv[k] * 1e-3
        lines += [f"xdrvp{k} sae{k} saein vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1",
                  f"xdrvn{k} sae{k} saein 0 0 sg13_lv_nmos w=1u l=0.13u ng=1",
                  f"csae{k} sae{k} 0 40f",
                  f"xpre{k} dl{k} dlb{k} pre_n vdd precharge",
                  f"cdl{k} dl{k} 0 {{cline}}", f"cdlb{k} dlb{k} 0 {{cline}}",
                  f"idl{k} dl{k} 0 pwl(0 0 0.6n 0 0.61n {{cline*(vdrop-({split:g})/2)/tdis}}"
                  f" 1.45n {{cline*(vdrop-({split:g})/2)/tdis}} 1.46n 0)",
                  f"idlb{k} dlb{k} 0 pwl(0 0 0.6n 0 0.61n {{cline*(vdrop+({split:g})/2)/tdis}}"
                  f" 1.45n {{cline*(vdrop+({split:g})/2)/tdis}} 1.46n 0)",
                  f".ic v(dl{k})={{vdd}} v(dlb{k})={{vdd}}",
                  f"xsa{k} dl{k} dlb{k} sae{k} dout{k} vdd 0 {cell}",
                  f"cdout{k} dout{k} 0 10f"]
        saves += [f"v(xsa{k}.outdl)", f"v(xsa{k}.outdlb)", f"v(dl{k})", f"v(dlb{k})"]
    saves += ["v(sae0)"] + probes
    lines += [".options method=gear reltol=1e-4"]
    # 4 ns after SAE: at sf_hot a split close to a copy's offset left both
    # outputs near 0.48 V, less than 1 mV apart, 2 ns after SAE (commit 4f9e60b).
    lines += control(saves, table, "tran 2p 5.5n 0 10p uic")
    return "\n".join(lines), names


def read_deck(header, netlist, table, vdd, period, high):
    """The whole macro from .ic: normal then margin reads of the far row, both polarities."""
    far = FAR_ROW << 1
    cycles = [dict(addr=far | 1, we=0, tm=0, din=0), dict(addr=far, we=0, tm=0, din=0),
              dict(addr=far | 1, we=0, tm=1, din=0), dict(addr=far, we=0, tm=1, din=0)]
    sources, edges = macro_sources(cycles, 2.0, period, high, vdd)
    lines = head("* model bench: short transistor read of the macro", header, netlist,
                 [ROOT / "cells" / "array.sp", ROOT / "cells" / "sram32x8.sp",
                  ROOT / "benches" / "array_wire.inc", ROOT / "benches" / "top_wire.inc"])
    lines += ["vsupply vdd 0 {vdd}", *macro_instance(), *sources]
    lines += gen_array.ic_lines("checker", "xdut.xarray")
    # Lines start precharged and each output latch holds the opposite of the first read.
    lines.append(".ic " + " ".join(f"v(xdut.bl{c})={{vdd}} v(xdut.blb{c})={{vdd}}" for c in range(ROWS)))
    lines.append(".ic " + " ".join(f"v(xdut.xs{b}.dl)={{vdd}} v(xdut.xs{b}.dlb)={{vdd}}"
                                   f" v(xdut.xs{b}.xsa_q)={{vdd}} v(xdut.xs{b}.xsa_qb)=0"
                                   f" v(dout{b})={{vdd}}" for b in range(BITS)))
    # reltol 1e-3, since 1e-4 would more than double the bench's cost. At 1e-3 the
    # chain's delays can wander by tens of ps from one read to the next, which the
    # 10% agreement rows absorb; the read bench itself runs at 1e-4.
    lines.append(".options method=gear reltol=1e-3 klu")
    saves = ["v(clk)", "v(xdut.sae)"] + [f"v(dout{b})" for b in range(BITS)]
    saves += [f"v(xdut.xs{b}.dl)" for b in range(BITS)] + [f"v(xdut.xs{b}.dlb)" for b in range(BITS)]
    stop = edges[-1] + high
    lines += control(saves, table, f"tran 10p {stop:.3f}n 0 200p uic")
    expected = [0x00, 0xFF, 0x00, 0xFF]
    return "\n".join(lines), edges, [c["tm"] for c in cycles], expected
