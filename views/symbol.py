import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SYMBOL = ROOT / "views" / "kagelo.sym"
MODEL = ROOT / "views" / "kagelo_model.sv"
DATASHEET = ROOT / "doc" / "datasheet.rst"
RTL = ROOT / "rtl"

PIN = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{([^}]*)\}", re.M)
PIN_KINDS = {"in": "ipin", "out": "opin", "inout": "iopin"}

# datasheet directions of the IP's own pins; rows between kg_ctrl and kg_pll are inside the IP
DIRECTIONS = {"supply": "inout", "in": "in", "out": "out"}
INSIDE = ("kg_ctrl to kg_pll", "kg_pll to kg_ctrl")


class SymbolError(RuntimeError):
    pass


def symbol_pins(path=SYMBOL):
    """{name: (direction, x, y)} of the symbol's pins, in file order."""
    path = Path(path)
    if not path.is_file():
        raise SymbolError(f"missing symbol {path}")
    pins = {}
    for match in PIN.finditer(path.read_text()):
        fields = dict(item.split("=", 1) for item in match.group(5).split())
        if "name" not in fields or fields.get("dir") not in PIN_KINDS:
            raise SymbolError(f"{path}: pin without a name or direction: {match.group(0)}")
        x = (float(match.group(1)) + float(match.group(3))) / 2
        y = (float(match.group(2)) + float(match.group(4))) / 2
        pins[fields["name"]] = (fields["dir"], x, y)
    if not pins:
        raise SymbolError(f"{path}: no pins")
    return pins


def table_rows(text, title):
    """Rows of the first list-table after the section heading title, as lists of cells."""
    section = re.search(rf"^{re.escape(title)}\n-+\n(.*?)(?=^\S[^\n]*\n-+\n|\Z)", text, re.M | re.S)
    if not section:
        raise SymbolError(f"no section {title!r} in the datasheet")
    rows = []
    for line in section.group(1).splitlines():
        cell = re.match(r"^   ([* ]) - (.*)$", line)
        if not cell:
            continue
        if cell.group(1) == "*":
            rows.append([cell.group(2).strip()])
        elif rows:
            rows[-1].append(cell.group(2).strip())
    if len(rows) < 2 or any(len(row) != len(rows[0]) for row in rows):
        raise SymbolError(f"the {title} table does not parse")
    return rows[1:]


def datasheet_pins(path=DATASHEET):
    """({name: direction} of the IP's pins, [names inside the IP]) from the port table.

    A row that names one net for each block ("ref_clk (kg_ctrl), ref (kg_pll)") gives one pin,
    the first name.
    """
    path = Path(path)
    if not path.is_file():
        raise SymbolError(f"missing datasheet {path}")
    pins = {}
    inside = []
    for port, direction, _ in table_rows(path.read_text(), "Ports"):
        names = [name.strip() for name in port.split(",")]
        if direction in INSIDE:
            inside += names
            continue
        if all("(" in name for name in names):
            names = [names[0].split("(")[0].strip()]
        directions = [part.strip() for part in direction.split(",")]
        if len(directions) == 1:
            directions *= len(names)
        if len(directions) != len(names) or any(part not in DIRECTIONS for part in directions):
            raise SymbolError(f"port row {port!r} has directions {direction!r}")
        for name, part in zip(names, directions):
            pins[name] = DIRECTIONS[part]
    return pins, inside


def test_schematic(path, symbol=SYMBOL):
    """A schematic holding one instance of the symbol with a port pin on each of its pins."""
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"C {{{Path(symbol).resolve()}}} 0 0 0 0 {{name=x1}}"]
    for index, (name, (direction, x, y)) in enumerate(symbol_pins(symbol).items()):
        flip = 1 if x < 0 and direction != "in" else 0
        lines.append(f"C {{devices/{PIN_KINDS[direction]}.sym}} {x:g} {y:g} 0 {flip} "
                     f"{{name=p{index} lab={name}}}")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def xschem(schematic, folder, kind):
    """Netlist schematic in batch mode (kind -s or -w); return the netlist and the log."""
    if shutil.which("xschem") is None:
        raise SymbolError("xschem is not installed")
    if "PDK_ROOT" not in os.environ:
        raise SymbolError("PDK_ROOT is not set")
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "xschem" / "xschemrc"
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    log = Path(folder) / f"xschem{kind}.log"
    command = ["xschem", "-n", kind, "-q", "-x", "-l", str(log), "--rcfile", str(rc),
               "--tcl", "set undo_type memory; set top_is_subckt 1", "-o", str(folder),
               str(schematic)]
    result = subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                            timeout=120)
    text = log.read_text() if log.is_file() else ""
    output = Path(folder) / (Path(schematic).stem + (".spice" if kind == "-s" else ".v"))
    if result.returncode != 0 or re.search(r"^(Error|Warning)", text, re.M) or not output.is_file():
        raise SymbolError(f"xschem {kind} failed ({result.returncode}): "
                          f"{(text + result.stderr).strip()[-2000:]}")
    return output.read_text(), text


def check(folder, symbol=SYMBOL):
    """Load the symbol in xschem, netlist it both ways and compile the Verilog with the model."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    pins = symbol_pins(symbol)
    schematic = test_schematic(folder / "kagelo_top.sch", symbol)

    spice, _ = xschem(schematic, folder, "-s")
    call = re.search(r"^x1 (.*?) kagelo$", spice.replace("\n+", ""), re.M)
    if not call:
        raise SymbolError("the SPICE netlist has no call of kagelo")
    if re.search(r"^\.subckt kagelo\b", spice, re.M):
        raise SymbolError("xschem wrote a stand-in .subckt kagelo")

    verilog, _ = xschem(schematic, folder, "-w")
    if re.search(r"^module kagelo\b", verilog, re.M):
        raise SymbolError("xschem wrote a stand-in module kagelo")
    if shutil.which("iverilog") is None:
        raise SymbolError("iverilog is not installed")
    (folder / "kagelo_top.v").write_text(verilog)
    command = ["iverilog", "-g2012", "-o", str(folder / "kagelo_top.vvp"), "-s", "kagelo_top",
               str(folder / "kagelo_top.v"), str(MODEL)]
    command += [str(path) for path in sorted(RTL.glob("*.sv"))]
    result = subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    complaints = [line for line in result.stderr.splitlines() if re.search(r"[Pp]ort|error", line)]
    if result.returncode != 0 or complaints:
        raise SymbolError(f"the model does not take the symbol's netlist: "
                          f"{(complaints or [result.stderr.strip()])[:5]}")
    return pins, call.group(1).split()


def main():
    parser = argparse.ArgumentParser(
        description="netlist the IP symbol in xschem and bind it to the model")
    parser.add_argument("--folder", default="build/views")
    args = parser.parse_args()
    pins, nets = check(args.folder)
    print(f"symbol pins = {len(pins)}")
    print(f"netlist nets = {len(nets)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SymbolError as error:
        print(f"symbol check failed: {error}", file=sys.stderr)
        sys.exit(1)
