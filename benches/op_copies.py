import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
BIAS_CELL = ROOT / "cells" / "ina_bias.spice"

# The 29 sink copies of benches/op.sp, from V(FOLDA) - 100 mV to V(FOLDA) + 40 mV in 5 mV steps.
OFFSETS_MV = range(-100, 45, 5)

# The reference stack copies of benches/op.sp and benches/bias.sp, from V(left_stack) - 150 mV to
# V(left_stack) + 60 mV.
REFERENCE_OFFSETS_MV = range(-150, 65, 5)
REFERENCE_NODE = "xdut.xamp.xbias.left_stack"
REFERENCE_GATE = "xdut.xamp.xbias.rref_top"
REFERENCE_UNITS = re.compile(r"^xstack_left\d+\s")
DEVICE_SIZE = re.compile(r"\b(w|l|nf|ad|as|pd|ps)=(\S+)")


def copies(prefix="copy", node="xdut.xamp.xcore.folda", offsets=OFFSETS_MV):
    lines = []
    for index, offset in enumerate(offsets):
        lines.append(f"e{prefix}{index} {prefix}_drive{index} 0 {node} 0 1")
        lines.append(f"v{prefix}{index} {prefix}_drive{index} {prefix}_drain{index} {-offset / 1000:g}")
        lines.append(f"x{prefix}{index} {prefix}_drain{index} {prefix}_gate 0 {prefix}_stack")
    return lines


def edge_search(edge, node, prefix="copy", offsets=OFFSETS_MV):
    """Control lines that set EDGE to the drain voltage at which a copy gives 99 % of the current at 0.6 V."""
    offsets = list(offsets)
    step = offsets[1] - offsets[0]
    return [f"let {prefix}_full = -i(v{prefix}_top)",
            "let previous_ratio = 0",
            "let previous_offset = 0",
            f"let offset = {offsets[0] / 1000:g}",
            "foreach index " + " ".join(str(index) for index in range(len(offsets))),
            f"  let ratio = i(v{prefix}$index) / {prefix}_full",
            "  if ratio >= 0.99",
            "    if previous_ratio < 0.99",
            "      if $index > 0",
            f"        let {edge} = {node} + previous_offset + (offset - previous_offset) * (0.99 - previous_ratio)"
            " / (ratio - previous_ratio)",
            "      end",
            "    end",
            "  end",
            "  let previous_ratio = ratio",
            "  let previous_offset = offset",
            f"  let offset = offset + {step / 1000:g}",
            "end"]


def reference_units(cell=BIAS_CELL):
    """Size parameters of each device of the reference stack, top first."""
    units = []
    for line in pathlib.Path(cell).read_text().splitlines():
        if REFERENCE_UNITS.match(line):
            units.append(" ".join(f"{name}={value}" for name, value in DEVICE_SIZE.findall(line.split("$")[0])))
    if not units:
        raise SystemExit(f"op_copies: no xstack_left devices in {cell}")
    return units


def reference_netlist(cell=BIAS_CELL):
    """Copies of the reference stack, gated from rref_top, and the corner temperature as a node voltage."""
    prefix = "ref_copy"
    lines = [f"v{prefix}_top {prefix}_top 0 0.6",
             f"x{prefix}_top {prefix}_top {prefix}_gate 0 {prefix}_stack",
             f"e{prefix}_gate {prefix}_gate 0 {REFERENCE_GATE} 0 1",
             *copies(prefix, REFERENCE_NODE, REFERENCE_OFFSETS_MV),
             f".subckt {prefix}_stack drain gate bulk"]
    units = reference_units(cell)
    for index, size in enumerate(units, start=1):
        source = "bulk" if index == len(units) else f"s{index}"
        drain = "drain" if index == 1 else f"s{index - 1}"
        lines.append(f"xs{index} {drain} gate {source} bulk sky130_fd_pr__nfet_01v8 {size}")
    lines += [f".ends {prefix}_stack",
              "btemperature temperature 0 v = temper"]
    return lines


def reference_figures():
    """Control lines for the two bias margins. casc_right_vds must be set before them."""
    return ["let left_stack = v(xdut.xamp.xbias.left_stack)",
            *edge_search("ref_stack_edge", "left_stack", "ref_copy", REFERENCE_OFFSETS_MV),
            "let four_ut_mv = 4000 * boltz * (v(temperature) - kelvin) / echarge",
            "* A bias left in its zero-current state still shows an edge from leakage, so it gets no margins.",
            "if ref_copy_full > 1e-7",
            "  let ref_stack_margin_mv = (left_stack - ref_stack_edge) * 1000",
            "  let casc_right_margin_mv = casc_right_vds * 1000 - four_ut_mv",
            "end"]


BLOCKS = {"sink": copies, "sink-search": lambda: edge_search("sink_edge", "folda"),
          "reference": reference_netlist, "reference-figures": reference_figures}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BLOCKS:
        raise SystemExit("usage: op_copies.py " + "|".join(BLOCKS))
    sys.stdout.write("\n".join(BLOCKS[sys.argv[1]]()) + "\n")
