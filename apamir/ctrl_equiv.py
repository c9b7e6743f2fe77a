"""Equivalence of ip/apamir_ctrl.spice and the flow's synthesised netlist, by Yosys."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
KIT_LIBERTY = Path("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
SUPPLIES = {"VDD": "1'b1", "VSS": "1'b0"}
CAPACITOR = "cap_cmim"
SCRIPT = ROOT / "flow" / "ctrl_equiv.tcl"

_NAME = r"[A-Za-z_][A-Za-z0-9_]*"
_HEADER = re.compile(rf"\bmodule\s+({_NAME})\s*\(([^)]*)\)\s*;")
_DIRECTION = re.compile(rf"^\s*(input|output)\s+({_NAME})\s*;", re.M)


class EquivError(RuntimeError):
    pass


def kit_pins(text):
    """{cell: [pins]} from the .subckt lines of the kit's SPICE."""
    pins = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    return pins


def read_spice(text):
    """(name, ports, [(instance, cell, nets)]) of the one subcircuit in text."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise EquivError("a continuation line opens the file")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    name, ports, instances, ended = None, None, [], False
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise EquivError("more than one subcircuit")
            name, ports = fields[1], fields[2:]
        elif keyword == ".ends":
            ended = True
        elif keyword.startswith("x") and name is not None and not ended:
            # the kit's MIM capacitors on the latch's nets carry no logic
            words = [f for f in fields if "=" not in f]
            if words[-1].lower() == CAPACITOR and len(words) == 4:
                continue
            if len(fields) < 3 or any("=" in f for f in fields):
                raise EquivError(f"instance not understood: {line.strip()!r}")
            instances.append((fields[0], fields[-1], fields[1:-1]))
        else:
            raise EquivError(f"line not understood: {line.strip()!r}")
    if name is None or not ended:
        raise EquivError("no complete .subckt ... .ends")
    if not instances:
        raise EquivError(f"subcircuit {name} holds no cell")
    return name, ports, instances


def port_directions(verilog):
    """(module, [(port, direction)]) in the header's order, from a flat netlist."""
    text = re.sub(r"\(\*.*?\*\)", " ", verilog, flags=re.S)
    header = _HEADER.search(text)
    if not header:
        raise EquivError("the netlist has no module header")
    directions = dict((port, direction) for direction, port in _DIRECTION.findall(text))
    ports = [p.strip() for p in header.group(2).split(",")]
    missing = [p for p in ports if p not in directions]
    if missing:
        raise EquivError(f"no direction for port {', '.join(missing)}")
    return header.group(1), [(p, directions[p]) for p in ports]


def to_verilog(spice, cells, module, directions):
    """The subcircuit as a Verilog netlist with the ports and directions of the flow's module, each
    cell's pins taken in the kit's SPICE order and its supplies dropped."""
    name, ports, instances = spice
    wanted = [p for p, _ in directions] + list(SUPPLIES)
    if name != module or [p.upper() for p in ports] != [p.upper() for p in wanted]:
        raise EquivError(f"the SPICE's ports ({name} {' '.join(ports)}) are not the netlist's "
                         f"({module} {' '.join(wanted)}) in that order")
    spelling = {p.upper(): p for p in wanted}
    def net(spice_net):
        key = spice_net.upper()
        return SUPPLIES.get(key) or spelling.get(key) or f"n_{spice_net.lower()}"
    lines = [f"module {module} ({', '.join(p for p, _ in directions)});"]
    lines += [f"  {direction} {port};" for port, direction in directions]
    for instance, cell, nets in instances:
        if cell not in cells:
            raise EquivError(f"{instance}: {cell} is not a cell of the kit")
        pins = cells[cell]
        if len(pins) != len(nets):
            raise EquivError(f"{instance} ({cell}) has {len(nets)} nets for {len(pins)} pins")
        for pin, supply in zip(pins, nets):
            if pin in SUPPLIES and supply.upper() != pin:
                raise EquivError(f"{instance} ({cell}) has its {pin} pin on {supply}")
        connections = ", ".join(f".{p}({net(n)})" for p, n in zip(pins, nets) if p not in SUPPLIES)
        lines.append(f"  {cell} {instance} ({connections});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def prove(gold, gate, module, liberty, log):
    """The number of signals that Yosys proves equal in gate and gold; its log goes to log.

    The enable latch's loop is cut at ON, which both netlists name, so the proof holds for a
    common latch state. The delay cells are buffers to Yosys, so the break before make is timed by
    the flow and simulated by the bbm bench instead (doc/failures.md, item 28)."""
    environment = dict(os.environ, CTRL_GOLD=str(gold), CTRL_GATE=str(gate), CTRL_MODULE=module,
                       CTRL_LIBERTY=str(liberty))
    try:
        result = subprocess.run(["yosys", "-q", "-l", str(log), "-c", str(SCRIPT)], env=environment,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise EquivError("yosys is not on PATH") from None
    text = Path(log).read_text(errors="replace") if Path(log).exists() else ""
    proven = re.findall(r"Of those cells (\d+) are proven and 0 are unproven", text)
    if result.returncode or "Equivalence successfully proven!" not in text or not proven:
        unproven = sorted(set(re.findall(r"Unproven \$equiv \S+: \\?(\S+?)_gold ", text)))
        detail = f", not proven for {', '.join(unproven)}" if unproven else ""
        raise EquivError(f"Yosys did not prove the SPICE equal to the netlist (status {result.returncode}, "
                         f"log in {log}){detail}")
    return int(proven[-1])


def check(netlist, spice, work):
    """Write the SPICE as Verilog into work and prove it equal to netlist; the outputs proven."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise EquivError("PDK_ROOT is not set: the kit's cells can't be read")
    try:
        cells = kit_pins(Path(root, KIT_CELLS).read_text())
        liberty = Path(root, KIT_LIBERTY)
        if not liberty.is_file():
            raise EquivError(f"no Liberty at {liberty}")
        module, directions = port_directions(Path(netlist).read_text())
        verilog = to_verilog(read_spice(Path(spice).read_text()), cells, module, directions)
    except OSError as error:
        raise EquivError(f"can't read {error.filename}: {error.strerror}") from None
    Path(work).mkdir(parents=True, exist_ok=True)
    gate = Path(work, "apamir_ctrl_spice.v")
    gate.write_text(verilog)
    return prove(Path(netlist).resolve(), gate.resolve(), module, liberty, Path(work, "ctrl_equiv.log"))


def main(argv=None):
    parser = argparse.ArgumentParser(
        formatter_class=argparse.RawDescriptionHelpFormatter,
        description="Show by Yosys that ip/apamir_ctrl.spice is the same logic as the flow's synthesised netlist.",
        epilog="The SPICE subcircuit is written into WORK as a Verilog netlist of the same kit cells, and\n"
               "flow/ctrl_equiv.tcl has Yosys prove every output equal, each cell taken as its function in\n"
               "the kit's Liberty. The ports must be the same, in the same order.\n\n"
               "Exit status 1, said on stderr: a SPICE file that can't be read, differing ports, a missing\n"
               "tool, or an output not proven equal.")
    parser.add_argument("netlist", help="the flow's synthesised netlist, 1_2_yosys.v")
    parser.add_argument("--spice", default=str(ROOT / "ip" / "apamir_ctrl.spice"),
                        help="the control's subcircuit (default ip/apamir_ctrl.spice)")
    parser.add_argument("--work", default=str(ROOT / "build" / "ctrl_equiv"),
                        help="folder of the Verilog and Yosys's log (default build/ctrl_equiv)")
    args = parser.parse_args(argv)
    try:
        proven = check(args.netlist, args.spice, args.work)
    except EquivError as error:
        print(f"ctrl_equiv: {error}", file=sys.stderr)
        return 1
    print(f"ctrl_equiv: {args.spice} equals {args.netlist}, {proven} signals proven")
    return 0


if __name__ == "__main__":
    sys.exit(main())
