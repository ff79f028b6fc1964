import argparse
import json
import os
import shutil
import subprocess
import sys
import tempfile

from elm_shield import liberty

TYPICAL = "build/lib/elm_shield_typ_1p20V_25C.lib"
TIEHI = ("TIEHI", "L_HI")
TIELO = ("TIELO", "L_LO")
BUFFER = ("BUF_X2", "A", "X")
FLOP = ("DICE_DFFR_X1", "CLK", "D", "RESET_B", "Q")
KIT_PREFIX = "sg13g2_"


class MappingError(RuntimeError):
    pass


def script(verilog, top, library, netlist):
    """Yosys commands that map an RTL file onto one Liberty, with ties and pass-through buffers as ORFS adds them."""
    return "\n".join([
        f"read_liberty -lib {library}",
        f"read_verilog {verilog}",
        f"synth -top {top} -flatten",
        # dfflibmap legalises each flip-flop to a type that the library holds before it maps, so a register
        # without reset becomes DICE_DFFR_X1 with RESET_B tied to a constant 1, which hilomap turns into a TIEHI.
        f"dfflibmap -liberty {library}",
        f"abc -liberty {library}",
        "opt_clean -purge",
        # One tie a constant bit, so each constant load has a tie of its own.
        f"hilomap -hicell {' '.join(TIEHI)} -locell {' '.join(TIELO)}",
        # The ties' new wires become the ports they drive, so insbuf finds no pass-through after a tie.
        "opt_clean",
        f"insbuf -buf {' '.join(BUFFER)}",
        "opt_clean",
        "check -assert -mapped",
        f"write_json {netlist}",
    ]) + "\n"


def synthesise(verilog, top, library, folder):
    """The Yosys JSON netlist of top, mapped onto library alone."""
    if shutil.which("yosys") is None:
        raise MappingError("yosys is not on PATH")
    for path in (verilog, library):
        if not os.path.isfile(path):
            raise MappingError(f"{path}: not found")
    netlist = os.path.join(folder, f"{top}.json")
    commands = os.path.join(folder, f"{top}.ys")
    with open(commands, "w") as handle:
        handle.write(script(os.path.abspath(verilog), top, os.path.abspath(library), netlist))
    # abc stalls when TMPDIR is a long path, so it gets /tmp.
    environment = dict(os.environ, TMPDIR="/tmp")
    done = subprocess.run(["yosys", "-q", "-l", os.path.join(folder, f"{top}.log"), "-s", commands], cwd=folder,
                          env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    if done.returncode != 0:
        raise MappingError(f"yosys exited with {done.returncode}: {done.stdout.strip()[-400:]}")
    with open(netlist) as handle:
        return json.load(handle)["modules"][top]


class Netlist:
    """Drivers and loads of each bit of a flat Yosys JSON module."""

    def __init__(self, module, directions):
        self.cells = module["cells"]
        self.ports = module["ports"]
        self.driver = {}
        self.loads = {}
        for name, port in self.ports.items():
            for bit in port["bits"]:
                if port["direction"] == "input":
                    self.driver[bit] = ("port", name)
                else:
                    self.loads.setdefault(bit, []).append(("port", name))
        for name, cell in self.cells.items():
            pins = directions.get(cell["type"])
            if pins is None:
                raise MappingError(f"{name} is a {cell['type']}, which the library does not hold")
            for pin, bits in cell["connections"].items():
                if pin not in pins:
                    raise MappingError(f"{name}: {cell['type']} has no pin {pin}")
                for bit in bits:
                    if pins[pin] == "output":
                        if bit in self.driver:
                            raise MappingError(f"bit {bit} has two drivers")
                        self.driver[bit] = (name, pin)
                    else:
                        self.loads.setdefault(bit, []).append((name, pin))

    def port_bits(self, name):
        return self.ports[name]["bits"]

    def driving_cell(self, bit):
        """(cell name, cell type, output pin) that drives bit, or None for a port or a constant."""
        found = self.driver.get(bit)
        if found is None or found[0] == "port":
            return None
        return found[0], self.cells[found[0]]["type"], found[1]

    def input_bit(self, name, pin):
        return self.cells[name]["connections"][pin][0]


def directions(library):
    """{cell: {pin: direction}} of every cell of a Liberty file."""
    found = {}
    for cell in library.all("cell"):
        found[cell.name] = {pin.name: pin.get("direction", "") for pin in cell.all("pin")}
    return found


def sequential(library):
    """Names of the cells of a Liberty file that hold a flip-flop or a latch."""
    return {cell.name for cell in library.all("cell") if cell.all("ff") or cell.all("latch")}


def check(netlist, constants, fanned, clock=None, registers=None, storage=()):
    """Problems with the mapping: each constant output driven by its tie, each fanned-out output by a buffer of the input,
    each register bit by a DICE_DFFR_X1 of its own, and no kit cell anywhere.

    constants is {output port: 0 or 1}, fanned is {output port: input port}, registers is {output port: (data port,
    reset port, or None where a TIEHI must hold RESET_B high)}, and storage names the library's sequential cells.
    """
    problems = []
    registers = registers or {}
    used = {cell["type"] for cell in netlist.cells.values()}
    needed = {TIEHI[0] if level else TIELO[0] for level in constants.values()}
    needed |= {BUFFER[0]} if fanned else set()
    needed |= {FLOP[0]} if registers else set()
    needed |= {TIEHI[0]} if any(reset is None for _, reset in registers.values()) else set()
    for cell in sorted(needed):
        if cell not in used:
            problems.append(f"no {cell} in the netlist")
    for name, cell in sorted(netlist.cells.items()):
        if cell["type"].startswith(KIT_PREFIX):
            problems.append(f"{name} is the kit cell {cell['type']}")
    for port, level in constants.items():
        tie, pin = TIEHI if level else TIELO
        for bit in netlist.port_bits(port):
            driver = netlist.driving_cell(bit)
            if driver is None or driver[1:] != (tie, pin):
                problems.append(f"{port} bit {bit} is not driven by {tie}.{pin}")
    for port, source in fanned.items():
        wanted = netlist.port_bits(source)
        for bit in netlist.port_bits(port):
            driver = netlist.driving_cell(bit)
            if driver is None or driver[1:] != (BUFFER[0], BUFFER[2]):
                problems.append(f"{port} bit {bit} is not driven by {BUFFER[0]}.{BUFFER[2]}")
            elif netlist.input_bit(driver[0], BUFFER[1]) not in wanted:
                problems.append(f"{port} bit {bit} is buffered from bit {netlist.input_bit(driver[0], BUFFER[1])}, not from {source}")
    if registers:
        problems += check_registers(netlist, clock, registers, storage)
    return problems


def check_registers(netlist, clock, registers, storage):
    """Each register bit comes from a DICE_DFFR_X1 clocked by the clock port, with D from the same bit of its data
    port and RESET_B from the reset port or a TIEHI; the netlist holds no other storage cell."""
    cell_name, clock_pin, data_pin, reset_pin, output_pin = FLOP
    problems = []
    clock_bits = netlist.port_bits(clock)
    width = 0
    for port, (data, reset) in registers.items():
        for index, bit in enumerate(netlist.port_bits(port)):
            width += 1
            driver = netlist.driving_cell(bit)
            if driver is None or driver[1:] != (cell_name, output_pin):
                problems.append(f"{port} bit {bit} is not driven by {cell_name}.{output_pin}")
                continue
            flop = driver[0]
            if netlist.input_bit(flop, clock_pin) not in clock_bits:
                problems.append(f"{flop}.{clock_pin} is not on {clock}")
            if netlist.input_bit(flop, data_pin) != netlist.port_bits(data)[index]:
                problems.append(f"{flop}.{data_pin} is not on bit {index} of {data}")
            source = netlist.input_bit(flop, reset_pin)
            if reset is not None and source not in netlist.port_bits(reset):
                problems.append(f"{flop}.{reset_pin} is not on {reset}")
            if reset is None:
                tie = netlist.driving_cell(source)
                if tie is None or tie[1:] != TIEHI:
                    problems.append(f"{flop}.{reset_pin} is not held high by {TIEHI[0]}.{TIEHI[1]}")
    flops = sorted(name for name, cell in netlist.cells.items() if cell["type"] == cell_name)
    if len(flops) != width:
        problems.append(f"{len(flops)} {cell_name} for {width} register bits")
    for name, cell in sorted(netlist.cells.items()):
        if cell["type"] in storage and cell["type"] != cell_name:
            problems.append(f"{name} is a {cell['type']}, not a {cell_name}")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="Map an RTL example onto our Liberty alone and check its ties and buffers.")
    parser.add_argument("verilog")
    parser.add_argument("--top", required=True)
    parser.add_argument("--liberty", default=TYPICAL)
    parser.add_argument("--constant", action="append", default=[], help="PORT=0 or PORT=1")
    parser.add_argument("--fanned", action="append", default=[], help="OUTPUT=INPUT")
    parser.add_argument("--clock", help="the input that clocks every register")
    parser.add_argument("--register", action="append", default=[],
                        help="OUTPUT=DATA,RESET: a register from DATA, reset by the input RESET, or by nothing where RESET is 1")
    args = parser.parse_args(argv)
    try:
        constants = {port: int(level) for port, level in (item.split("=") for item in args.constant)}
        fanned = dict(item.split("=") for item in args.fanned)
        registers = {}
        for item in args.register:
            port, sources = item.split("=")
            data, reset = sources.split(",")
            registers[port] = (data, None if reset == "1" else reset)
        if registers and not args.clock:
            raise ValueError("--register needs --clock")
        with tempfile.TemporaryDirectory() as folder:
            module = synthesise(args.verilog, args.top, args.liberty, folder)
        library = liberty.read(args.liberty)
        netlist = Netlist(module, directions(library))
        problems = check(netlist, constants, fanned, args.clock, registers, sequential(library))
    except (MappingError, liberty.LibertyError, OSError, ValueError, KeyError) as error:
        print(f"mapping: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"mapping: {problem}", file=sys.stderr)
    counts = {}
    for cell in netlist.cells.values():
        counts[cell["type"]] = counts.get(cell["type"], 0) + 1
    print("mapping: " + ", ".join(f"{count} {name}" for name, count in sorted(counts.items())))
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
